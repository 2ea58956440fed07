* cinaudit charge-method blocks

*@ supply
v{name} {node} 0 {volts}

*@ driver
v{pin} {node} 0 pwl({pwl})

*@ series
* the measured pin's source drives it through rdrv_{pin}: {ohms} ohm under the ramps, R of the peer steps
v{pin} drv_{node} 0 pwl({pwl})
rdrv_{pin} drv_{node} {node} {ohms}

*@ integrator
* the charge into {pin}, integrated by the simulator: V(chg_{node}) = Q / {farads}
bchg_{pin} chg_{node} 0 i = i(v{pin})
cchg_{pin} chg_{node} 0 {farads}
rchg_{pin} chg_{node} 0 {ohms}

*@ load
c{out} {node} 0 {farads}

*@ pull
rpull_{out} {node} {ground} {ohms}

*@ instance
x1 {nodes} {cell}

*@ point
* point {point}: {what}
{alters}
tran {tstep} {tstop} 0 {tmax}
{measures}
destroy all

*@ peer_r
* peer {edge} step: R * C * {ln_slew} = {slew} s, C from point {point}
let rpeer{point}_{x} = {factor} / (k{point}_{x}_v3 - k{point}_{x}_v1)
set rpeer{point}_{x} = "$&rpeer{point}_{x}"

*@ peer
* point {point}: {what}
alter rdrv_{pin} = ${var}
{alters}
tran {tstep} {tstop} 0 {tmax}
let k{point}_r = @rdrv_{pin}[resistance]
print k{point}_r
{measures}
destroy all

*@ alter
alter @v{pin}[pwl] = [ {pwl} ]


*@ at
meas tran {name} find v({node}) at={at}
print {name}

*@ when
meas tran {name} when v({node})={volts} {edge}=1
print {name}

*@ max
meas tran {name} max v({node}) from={from} to={to}
print {name}

*@ min
meas tran {name} min v({node}) from={from} to={to}
print {name}
