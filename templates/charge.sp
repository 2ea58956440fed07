*@ deck
{title}
.lib "{models}" {section}
.include {netlist_file}
.temp {temp}
{supplies}
{drivers}
{instance}
{loads}
.control
set numdgt=7
{points}
rusage everything
.endc
.end

*@ supply
v{name} {node} 0 {volts}

*@ series
* {pin} source through rdrv_{pin}
v{pin} drv_{node} 0 pwl({pwl})
rdrv_{pin} drv_{node} {node} {ohms}

*@ integrator
* charge integrator of {pin}
bchg_{pin} chg_{node} 0 i = i(v{pin})
cchg_{pin} chg_{node} 0 {farads}
rchg_{pin} chg_{node} 0 {ohms}

*@ load
* load on {out}
cload_{out} {node} 0 {farads}

*@ pull
* pull on {out}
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
* set R so that R * C * {ln_slew} = {slew} s for the peer {edge} step, C from point {point}
let rpeer{point}_{x} = {factor} / (k{point}_{x}_v3 - k{point}_{x}_v1)
set rpeer{point}_{x} = "$&rpeer{point}_{x}"

*@ peer
* point {point}: {what}
{alters}
alter rdrv_{pin} = ${var}
tran {tstep} {tstop} 0 {tmax}
let k{point}_r = @rdrv_{pin}[resistance]
print k{point}_r
{measures}
destroy all

*@ alter
alter @v{pin}[pwl] = [ {pwl} ]

*@ set
alter {element} = {value}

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
