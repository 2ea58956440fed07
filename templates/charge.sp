* cinaudit charge-method blocks

*@ supply
v{name} {node} 0 {volts}

*@ driver
v{pin} {node} 0 pwl({pwl})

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

*@ alter
alter @v{pin}[pwl] = [ {pwl} ]


*@ at
meas tran {name} find v({node}) at={at}
print {name}

*@ max
meas tran {name} max v({node}) from={from} to={to}
print {name}

*@ min
meas tran {name} min v({node}) from={from} to={to}
print {name}
