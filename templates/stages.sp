*@ ramp
* stage {stage} ramps, input {edge}
let {name}_tr0 = abs(r{node}{x0}_hi - r{node}{x0}_lo) / {span0}
let {name}_tr = abs(r{node}{x}_hi - r{node}{x}_lo) / {span}
let {name}_gap = r{node}{x}_mid - r{node}{x0}_mid
let {name}_gap = {name}_gap + 2 * ring_half * ({name}_gap lt 0)
{vertices}
print {name}_tr0
print {name}_tr
print {name}_gap
print {name}_a4
print {name}_b0

*@ vertex
let {name}_{k} = {time}
set {name}_{k} = "$&{name}_{k}"

*@ run
* stage {stage} alone, input {edge}
alter rdrv{stage} = {on}
alter @vdrv{stage}[pwl] = [ {pwl} ]
alter @vgate[pwl] = [ 0 0 ${name}_b0 0 ${name}_b1 1 ]
stop when v(gate) > 0.5 when v(n{out}) {op} {done}
tran {tstep} {tstop} 0 {tmax}
meas tran {name}_start0 find v(n{out}) at={start}
meas tran {name}_in0 when v(n{in})={mid_in0} {first}=1
meas tran {name}_out0 when v(n{out})={mid_out0} {out_first}=1
meas tran {name}_start find v(n{out}) at=${name}_b0
meas tran {name}_in when v(n{in})={mid_in} {edge}=1 td=${name}_b0
meas tran {name}_out when v(n{out})={mid_out} {out_edge}=1 td=${name}_b0
meas tran {name}_done when v(n{out})={done} {out_edge}=1 td=${name}_b0
print {name}_start0
print {name}_in0
print {name}_out0
print {name}_start
print {name}_in
print {name}_out
print {name}_done
alter rdrv{stage} = {off}
delete all
destroy all
