* cinaudit arc blocks

*@ point
* point {point}: {what}
{alters}
stop when v({node}) {op} {volts}
tran {tstep} {tstop} 0 {tmax}
{measures}
delete all
destroy all

*@ cross
meas tran {name} when v({node})={volts} {edge}=1
print {name}

*@ at
meas tran {name} find v({node}) at={at}
print {name}
