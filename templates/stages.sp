*@ ramp
* stage {stage} alone, input {edge}: a ramp with the slew of n{node}'s {edge} in the ring
let {name}_tr = abs(r{node}{x}_hi - r{node}{x}_lo) / {span}
print {name}_tr
{vertices}

*@ vertex
let {name}_t{k} = {start} + {share} * {name}_tr
set {name}_t{k} = "$&{name}_t{k}"

*@ run
* stage {stage} alone, input {edge}, the rest of the ring its load
alter rdrv{stage} = {on}
alter @vdrv{stage}[pwl] = [ {pwl} ]
stop when v(n{out}) {op} {done}
tran {tstep} {tstop} 0 {tmax}
meas tran {name}_in when v(n{in})={mid_in} {edge}=1
meas tran {name}_start find v(n{out}) at={start}
meas tran {name}_out when v(n{out})={mid_out} {out_edge}=1
meas tran {name}_done when v(n{out})={done} {out_edge}=1
print {name}_in
print {name}_start
print {name}_out
print {name}_done
alter rdrv{stage} = {off}
delete all
destroy all
