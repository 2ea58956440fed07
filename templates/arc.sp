*@ point
* point {point}: {what}
{alters}
stop when v({node}) {op} {volts}
tran {tstep} {tstop} 0 {tmax}
{measures}
delete all
destroy all
