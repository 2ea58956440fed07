namespace eval cinaudit {
    # settle time per edge
    variable SETTLE_RAMPS 3
    variable SETTLE_FIXED 0.3e-9
    # wait five time constants of this bound on a cell's output resistance
    # into the load
    variable R_BOUND 50e3
    # space the PWL vertices and cap the step as shares of the ramp, because
    # the vertices keep the step fine within the ramp, where the charge is
    # read, while the settle runs at the larger step
    variable VERTEX_PER_RAMP 0.05
    variable STEP_PER_RAMP 0.25
    # settle tolerance, share of VDD
    variable SETTLE_TOL 0.02
    # default output load (F)
    variable DEFAULT_LOAD 5e-15
    # three-state pull to VGND (ohm)
    variable PULL_DEFAULT 100e3
    # extra load for pull settle
    variable PULL_CAP 20e-15
    # size the input integrators so their node (Q / INTEG_C) stays near 1 V
    # and leaks over 10 ms, far past any run
    variable INTEG_C 1e-15
    variable INTEG_R 1e13
    # an integrator that the point does not read is shunted by this (ohm),
    # so that its capacitor holds next to no charge and takes no part in
    # the step control, as in a bench without integrators
    variable INTEG_SHUNT 1.0
    # peer step and run
    variable PEER_STEP 1e-12
    variable PEER_RCS 6
    variable PEER_STEP_PER_RC 0.02
    # series resistor when driving (ohm)
    variable RDRV_RAMP 1e-3
    # unused resistor or pull (ohm)
    variable OPEN_OHMS 1e15
    # the deck hands R to alter as a six-digit string, so the R it ran with
    # may differ from the computed one by this share
    variable PEER_R_TOL 1e-4
}

proc cinaudit::define_pin_cap {args} {
    variable cells
    set cmd define_pin_cap
    parse_key_args $cmd args keys {-slews -load -pull} flags {}
    check_argc $cmd $args 2 "CELL PIN"
    lassign $args cellname pin
    if {[listed_elsewhere $cellname]} return
    set c [measured_pin $cellname $pin $cmd]
    set p [plan $cellname $pin]
    set header [liberty_header [dict get $c liberty]]
    if {[info exists keys(-slews)]} {
        set sl {}
        foreach s $keys(-slews) {
            lappend sl [expr {[check_real $cmd -slews $s 0] * [dict get $header time_s]}]
        }
        if {[llength $sl] != 3 || !([lindex $sl 0] < [lindex $sl 1] && [lindex $sl 1] < [lindex $sl 2])} {
            error "$cmd: -slews needs three rising slews, got '$keys(-slews)'"
        }
        dict set p slews $sl
    }
    if {[info exists keys(-load)]} {
        dict set p load [expr {[check_real $cmd -load $keys(-load) 0] * [dict get $header cap_f]}]
    }
    if {[info exists keys(-pull)]} {
        if {![pulled_pin $cellname $pin]} {
            error "$cmd: -pull: $cellname $pin drives no three-state output"
        }
        if {[dict get $header pulling_resistance_unit] eq ""} {
            error "$cmd: -pull: [dict get $c liberty] has no pulling_resistance_unit"
        }
        set ru [lib_unit [dict get $header pulling_resistance_unit] pulling_resistance_unit [dict get $c liberty]]
        set r [check_real $cmd -pull $keys(-pull)]
        if {$r <= 0} {
            error "$cmd: -pull must be above 0, got $keys(-pull)"
        }
        dict set p pull [expr {$r * $ru}]
    }
    dict set cells($cellname) plans $pin $p
    return $p
}

# input or disabled three-state output
proc cinaudit::measured_pin {cell pin cmd} {
    set c [cell $cell $cmd]
    cell_pin $cell $pin $cmd
    if {$pin ni [dict get $c inputs] && $pin ni [dict get $c tristate]} {
        error "$cmd: $cell $pin is neither an input nor a three-state output"
    }
    return $c
}

# in Liberty pin order
proc cinaudit::measured_pins {cellname} {
    set c [cell $cellname]
    set out {}
    foreach p [dict get $c pins] {
        set n [dict get $p name]
        if {$n in [dict get $c inputs] || $n in [dict get $c tristate]} { lappend out $n }
    }
    return $out
}

proc cinaudit::pulled_pin {cellname pin} {
    foreach o [pin_outputs $cellname $pin] {
        if {$o in [dict get [cell $cellname] tristate]} { return 1 }
    }
    return 0
}

# pins with a source
proc cinaudit::driven_pins {cellname pin} {
    set d [dict get [cell $cellname] inputs]
    if {$pin ni $d} { lappend d $pin }
    return $d
}

# data levels, driver disabled
proc cinaudit::disabled_levels {cellname pin} {
    set f [dict get [cell $cellname] functions $pin]
    set enable [dict get $f support_ts]
    set data {}
    foreach i [dict get $f support] {
        if {$i ni $enable} { lappend data $i }
    }
    set off ""
    foreach st [logic_states $enable] {
        if {[logic_eval [dict get $f compiled_ts] $st]} { set off $st; break }
    }
    if {$off eq ""} {
        error "$cellname $pin: no state of [join $enable ,] disables the driver"
    }

    # other inputs low
    set levels [dict create]
    foreach st [logic_states $data] {
        set full [dict create]
        foreach i [dict get [cell $cellname] inputs] { dict set full $i 0 }
        set full [dict merge $full $off $st]
        if {![logic_eval [dict get $f compiled_ts] $full]} {
            error "$cellname $pin: the driver is not disabled in state $full"
        }
        dict set levels [join [lmap {k v} $st {string cat $k = $v}] ,] $full
    }
    return $levels
}

# pin plan, sensitised on demand
proc cinaudit::plan {cellname pin} {
    variable DEFAULT_LOAD
    variable PULL_DEFAULT
    set c [cell $cellname plan]
    if {$pin in [dict get $c tristate]} {
        if {![dict exists $c plans $pin levels]} {
            set z [dict create bench disabled levels [disabled_levels $cellname $pin] \
                output "" sense "" switch "" hold "" held {} \
                hold_reason "$pin is measured with its driver disabled, so no output switches"]
            if {[dict exists $c plans $pin]} { set z [dict merge [dict get $c plans $pin] $z] }
            dict set ::cinaudit::cells($cellname) plans $pin $z
            set c [cell $cellname plan]
        }
    } elseif {![dict exists $c plans $pin output]} {
        sensitise $cellname $pin
        set c [cell $cellname plan]
    }
    set p [dict get $c plans $pin]
    if {![dict exists $p bench]} { dict set p bench input }
    if {![dict exists $p load]} { dict set p load $DEFAULT_LOAD }
    if {![dict exists $p slews]} { dict set p slews "" }
    if {![dict exists $p pull]} {
        dict set p pull [expr {[dict get $p bench] eq "input" && [pulled_pin $cellname $pin] ? $PULL_DEFAULT : 0}]
    }
    return $p
}

# miller part, sign kept
proc cinaudit::miller {c_switch c_hold} {
    return [expr {$c_switch - $c_hold}]
}

# full ramp at a slew
proc cinaudit::edge_geometry {header edge slew} {
    set lo [dict get $header lo_$edge]
    set hi [dict get $header hi_$edge]
    set mid [dict get $header mid_$edge]
    set der [dict get $header slew_derate_from_library]
    set tr [expr {$slew * $der / ($hi - $lo)}]
    if {$edge eq "rise"} {
        set shares [list 0.0 $lo $mid $hi 1.0]
        set vs $shares
    } else {
        set shares [list 0.0 [expr {1 - $hi}] [expr {1 - $mid}] [expr {1 - $lo}] 1.0]
        set vs [list 1.0 $hi $mid $lo 0.0]
    }
    return [dict create tr $tr p $shares v $vs]
}

# rise, fall and settle times
proc cinaudit::point_timing {header slew load {pull 0}} {
    variable SETTLE_RAMPS
    variable SETTLE_FIXED
    variable R_BOUND
    variable STEP_PER_RAMP
    variable PULL_CAP
    set r [edge_geometry $header rise $slew]
    set f [edge_geometry $header fall $slew]
    set tl [expr {$SETTLE_FIXED + 5 * $R_BOUND * $load}]
    if {$pull > 0} {
        set tl [expr {$tl + 5 * $pull * ($load + $PULL_CAP)}]
    }
    set ta [dict get $r tr]
    set tb [expr {$ta + [dict get $r tr] * (1 + $SETTLE_RAMPS) + $tl}]
    set tc [expr {$tb + [dict get $f tr] * (1 + $SETTLE_RAMPS) + $tl}]
    set rt {}
    foreach p [dict get $r p] { lappend rt [num [expr {$ta + $p * [dict get $r tr]}]] }
    set ft {}
    foreach p [dict get $f p] { lappend ft [num [expr {$tb + $p * [dict get $f tr]}]] }

    # round the step to two digits, because ngspice was seen to stop at the
    # stop time with "timestep too small" when the step divides the run exactly
    set tmax [format %.1e [expr {$STEP_PER_RAMP * min([dict get $r tr], [dict get $f tr])}]]
    return [dict create ta [num $ta] tb [num $tb] tc [num $tc] tstop [num [expr {$tc + $tmax}]] rise $r fall $f \
                rise_t $rt fall_t $ft tmax [num $tmax]]
}

# ramp with added vertices
proc cinaudit::ramp_pwl {times volts} {
    variable VERTEX_PER_RAMP
    if {[llength $times] != [llength $volts] || [llength $times] < 2} {
        error "ramp_pwl: [llength $times] times and [llength $volts] voltages"
    }
    set gap [expr {$VERTEX_PER_RAMP * ([lindex $times end] - [lindex $times 0])}]
    if {$gap <= 0} {
        error "ramp_pwl: the ramp does not run forward in time: $times"
    }
    set out [list [lindex $times 0] [num [lindex $volts 0]]]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $volts [expr {$i - 1}]]
        set v1 [lindex $volts $i]
        if {$t1 <= $t0} {
            error "ramp_pwl: the ramp does not run forward in time: $times"
        }
        set n [expr {max(1, int(ceil(($t1 - $t0) / $gap - 1e-9)))}]
        for {set k 1} {$k < $n} {incr k} {
            lappend out [num [expr {$t0 + ($t1 - $t0) * $k / $n}]] [num [expr {$v0 + ($v1 - $v0) * $k / double($n)}]]
        }
        lappend out $t1 [num $v1]
    }
    return $out
}

proc cinaudit::spice_name {pin} {
    return [string tolower $pin]
}

# pin waveform, others at levels
proc cinaudit::source_alters {tpl cellname pin state pin_pwl vdd} {
    set alters {}
    foreach i [driven_pins $cellname $pin] {
        if {$i eq $pin} {
            set pw $pin_pwl
        } else {
            set lv [num [expr {[dict get $state $i] * $vdd}]]
            set pw [list 0 $lv 1 $lv]
        }
        lappend alters [render $tpl alter [dict create pin [spice_name $i] pwl [join $pw " "]]]
    }
    return $alters
}

# charge point, extra lines last
proc cinaudit::charge_point {tpl id cellname pin kind state outs sense slew load pull corner_name what {extra {}}} {
    set c [corner $corner_name]
    set header [dict get $c header]
    set vdd [dict get $c vdd]
    set t [point_timing $header $slew $load $pull]

    # sources
    set pw [list 0 0]
    foreach e {rise fall} {
        lappend pw {*}[ramp_pwl [dict get $t ${e}_t] [lmap v [dict get $t $e v] {expr {$v * $vdd}}]]
    }
    set alters [concat [bench_alters $tpl $cellname [pin_bench $cellname $pin $load $pull]] \
        [source_alters $tpl $cellname $pin $state $pw $vdd]]

    # integrate in the simulator: meas integ loses half a step at the 0% vertex
    set meas {}
    set expect {}
    foreach e {rise fall} x {r f} {
        set ts [dict get $t ${e}_t]
        for {set k 0} {$k < 4} {incr k} {
            set n k${id}_${x}_v$k
            lappend meas [render $tpl at [dict create name $n node chg_[spice_name $pin] at [lindex $ts $k]]]
            lappend expect $n
        }
    }

    # output measures
    set levels [dict create]
    foreach o $outs {
        set on [spice_name $o]
        foreach tag {a b c} {
            set n k${id}_${on}_$tag
            lappend meas [render $tpl at [dict create name $n node $on at [dict get $t t$tag]]]
            lappend expect $n
        }
        if {$kind eq "hold"} {
            dict set levels $o [pulled_value $cellname $o [dict merge $state [list $pin 0]]]
            foreach e {rise fall} from {ta tb} to {tb tc} {
                foreach b {max min} {
                    set n k${id}_${on}_${e}_$b
                    lappend meas [render $tpl $b [dict create name $n node $on \
                        from [dict get $t $from] to [dict get $t $to]]]
                    lappend expect $n
                }
            }
        }
    }

    set text [render $tpl point [dict create point $id what $what alters [join $alters \n] \
        tstep [dict get $t tmax] tstop [dict get $t tstop] tmax [dict get $t tmax] \
        measures [join [concat $meas $extra] \n]]]
    return [dict create text $text expect $expect timing $t id $id pin $pin kind $kind \
                state $state outs $outs levels $levels sense $sense slew $slew what $what]
}

# t/RC to reach a share
proc cinaudit::rc_time {share} {
    check_real rc_time share $share
    if {!($share > 0 && $share < 1)} {
        error "rc_time: share $share is not between 0 and 1"
    }
    return [expr {-log(1.0 - $share)}]
}

# thresholds as swing shares
proc cinaudit::edge_shares {header edge} {
    set lo [dict get $header lo_$edge]
    set mid [dict get $header mid_$edge]
    set hi [dict get $header hi_$edge]
    if {$edge eq "rise"} {
        return [list $lo $mid $hi]
    }
    return [list [expr {1 - $hi}] [expr {1 - $mid}] [expr {1 - $lo}]]
}

# exponential's ln_slew and ln_mid
proc cinaudit::peer_factors {header edge} {
    lassign [edge_shares $header $edge] lo mid hi
    return [dict create ln_slew [expr {[rc_time $hi] - [rc_time $lo]}] ln_mid [rc_time $mid] mid $mid]
}

proc cinaudit::peer_c {t50 r ln_mid} {
    return [expr {$t50 / ($r * $ln_mid)}]
}

# one peer edge's timing
proc cinaudit::peer_timing {header edge slew load pull} {
    variable PEER_STEP
    variable PEER_RCS
    variable PEER_STEP_PER_RC
    variable SETTLE_FIXED
    variable R_BOUND
    variable PULL_CAP
    set f [peer_factors $header $edge]
    set rc [expr {$slew * [dict get $header slew_derate_from_library] / [dict get $f ln_slew]}]
    set tl [expr {$SETTLE_FIXED + 5 * $R_BOUND * $load}]
    if {$pull > 0} {
        set tl [expr {$tl + 5 * $pull * ($load + $PULL_CAP)}]
    }
    set t0 $PEER_STEP
    set tend [expr {$t0 + $PEER_STEP + $PEER_RCS * $rc + $tl}]
    set tmax [format %.1e [expr {$PEER_STEP_PER_RC * $rc}]]
    return [dict merge $f [dict create rc $rc t0 [num $t0] t1 [num [expr {$t0 + $PEER_STEP}]] \
        tend [num $tend] tmax [num $tmax] tstop [num [expr {$tend + $tmax}]]]]
}

# peer R from s2 charge
proc cinaudit::peer_r_lines {tpl id slew corner_name} {
    variable INTEG_C
    set c [corner $corner_name]
    set header [dict get $c header]
    set vdd [dict get $c vdd]
    set s [expr {$slew * [dict get $header slew_derate_from_library]}]
    set out {}
    foreach e {rise fall} x {r f} {
        set vs [dict get [edge_geometry $header $e $slew] v]
        set dv [expr {([lindex $vs 3] - [lindex $vs 1]) * $vdd}]
        set ln [dict get [peer_factors $header $e] ln_slew]
        lappend out [render $tpl peer_r [dict create edge $e point $id x $x \
            ln_slew [format %.6f $ln] slew [num $s] factor [num [expr {$s * $dv / ($INTEG_C * $ln)}]]]]
    }
    return $out
}

# ideal step through R
proc cinaudit::peer_point {tpl id cellname pin kind state outs sense edge rpoint slew load pull corner_name what} {
    set c [corner $corner_name]
    set header [dict get $c header]
    set vdd [dict get $c vdd]
    set t [peer_timing $header $edge $slew $load $pull]
    set x [string index $edge 0]
    set v0 [expr {$edge eq "rise" ? 0 : $vdd}]
    set pw [list 0 [num $v0] [dict get $t t0] [num $v0] [dict get $t t1] [num [expr {$vdd - $v0}]]]
    set alters [concat [bench_alters $tpl $cellname [pin_bench $cellname $pin $load $pull]] \
        [source_alters $tpl $cellname $pin $state $pw $vdd]]

    # crossing, pin end, outputs
    set pn [spice_name $pin]
    set vmid [expr {[dict get $header mid_$edge] * $vdd}]
    set meas [list [render $tpl when [dict create name k${id}_x node $pn volts [num $vmid] edge $edge]]]
    lappend meas [render $tpl at [dict create name k${id}_pin node $pn at [dict get $t tend]]]
    set expect [list k${id}_r k${id}_x k${id}_pin]
    foreach o $outs {
        set on [spice_name $o]
        foreach tag {a b} at [list [dict get $t t0] [dict get $t tend]] {
            lappend meas [render $tpl at [dict create name k${id}_${on}_$tag node $on at $at]]
            lappend expect k${id}_${on}_$tag
        }
    }

    set text [render $tpl peer [dict create point $id what $what pin $pn var rpeer${rpoint}_$x \
        alters [join $alters \n] tstep [dict get $t tmax] tstop [dict get $t tstop] tmax [dict get $t tmax] \
        measures [join $meas \n]]]
    return [dict create text $text expect $expect timing $t id $id pin $pin kind $kind edge $edge \
                state $state outs $outs sense $sense slew $slew what $what]
}

# R, t50 and C_peer
proc cinaudit::peer_figures {pt vals c_edge corner_name where} {
    variable PEER_R_TOL
    variable PEER_STEP
    set c [corner $corner_name]
    set header [dict get $c header]
    set vdd [dict get $c vdd]
    set id [dict get $pt id]
    set t [dict get $pt timing]
    set e [dict get $pt edge]
    set what "$where: point $id ([dict get $pt what])"

    set r [dict get $vals k${id}_r]
    set want [expr {[dict get $pt slew] * [dict get $header slew_derate_from_library] / ($c_edge * [dict get $t ln_slew])}]
    if {!($r > 0) || abs($r - $want) > $PEER_R_TOL * $want} {
        error "$what: the step ran through $r ohm, not the $want ohm that C = $c_edge F gives"
    }
    set t50 [expr {[dict get $vals k${id}_x] - ([dict get $t t0] + [dict get $t mid] * $PEER_STEP)}]
    if {$t50 <= 0} {
        error "$what: the pin crossed its threshold [dict get $vals k${id}_x] s, before the step's own crossing"
    }
    set rail [expr {$e eq "rise" ? $vdd : 0.0}]
    if {![settled_ok [dict get $vals k${id}_pin] $rail $vdd]} {
        error "$what: the pin is at [dict get $vals k${id}_pin] V at the end, not within [format %g [expr {$::cinaudit::SETTLE_TOL * 100}]]% of VDD of $rail V"
    }

    # output before and after
    if {[dict get $pt kind] eq "switch"} {
        set neg [expr {[dict get $pt sense] eq "negative_unate"}]
        set start [expr {($neg == ($e eq "rise")) ? $vdd : 0.0}]
        foreach o [dict get $pt outs] {
            set on [spice_name $o]
            foreach tag {a b} want [list $start [expr {$vdd - $start}]] when {"before the step" "at the end"} {
                set v [dict get $vals k${id}_${on}_$tag]
                if {![settled_ok $v $want $vdd]} {
                    error "$what: switching output $o is at $v V $when, not within [format %g [expr {$::cinaudit::SETTLE_TOL * 100}]]% of VDD of $want V"
                }
            }
        }
    }
    set cp [peer_c $t50 $r [dict get $t ln_mid]]
    return [dict create r $r t50 $t50 c $cp]
}

proc cinaudit::settled_ok {v want vdd} {
    variable SETTLE_TOL
    return [expr {abs($v - $want) <= $SETTLE_TOL * $vdd}]
}

# mid: share of VDD
proc cinaudit::hold_crossed {level vmin vmax mid vdd} {
    if {$level} {
        return [expr {$vmin < $mid * $vdd}]
    }
    return [expr {$vmax > $mid * $vdd}]
}

proc cinaudit::hold_problem {level samples windows header vdd} {
    variable SETTLE_TOL
    set rail [expr {$level * $vdd}]
    set mid [dict get $header [expr {$level ? "output_threshold_pct_fall" : "output_threshold_pct_rise"}]]
    foreach e {rise fall} w $windows {
        lassign $w vmin vmax
        if {[hold_crossed $level $vmin $vmax [expr {$mid / 100.0}] $vdd]} {
            return "crossed its [format %g $mid]% threshold during the $e edge (min $vmin V, max $vmax V)"
        }
    }
    foreach v $samples what {"before the rise" "after the rise settled" "after the fall settled"} {
        if {![settled_ok $v $rail $vdd]} {
            return "is at $v V $what, not back within [format %g [expr {$SETTLE_TOL * 100}]]% of VDD of $rail V"
        }
    }
    return ""
}

# per-edge figures
proc cinaudit::charge_figures {pt vals corner_name where} {
    variable INTEG_C
    set c [corner $corner_name]
    set vdd [dict get $c vdd]
    set id [dict get $pt id]
    set out [dict create]
    foreach e {rise fall} x {r f} {
        set vs [dict get $pt timing $e v]
        set q {}
        set dv {}
        for {set k 0} {$k < 3} {incr k} {
            # charge over window k
            lappend q [expr {$INTEG_C * ([dict get $vals k${id}_${x}_v[expr {$k + 1}]] - [dict get $vals k${id}_${x}_v$k])}]
            lappend dv [expr {([lindex $vs [expr {$k + 1}]] - [lindex $vs $k]) * $vdd}]
        }
        lassign $q q0 q1 q2
        lassign $dv d0 d1 d2
        set fig [dict create \
            c [expr {($q1 + $q2) / ($d1 + $d2)}] \
            c1 [expr {$q1 / $d1}] c2 [expr {$q2 / $d2}] \
            c0_50 [expr {($q0 + $q1) / ($d0 + $d1)}] \
            w1 [expr {abs($d1)}] w2 [expr {abs($d2)}]]
        foreach k {c c1 c2 c0_50} {
            if {[dict get $fig $k] <= 0} {
                error "$where: point $id ([dict get $pt pin] $e): $k is [dict get $fig $k] F, not positive"
            }
        }
        dict set out $e $fig
    }

    # output checks
    set sense [dict get $pt sense]
    foreach o [dict get $pt outs] {
        set on [spice_name $o]
        if {[dict get $pt kind] eq "switch"} {
            # wanted level at each sample
            set start [expr {$sense eq "negative_unate" ? $vdd : 0.0}]
            set want [list $start [expr {$vdd - $start}] $start]
            dict set out rise output [list [dict get $vals k${id}_${on}_a] [dict get $vals k${id}_${on}_b]]
            dict set out fall output [list [dict get $vals k${id}_${on}_b] [dict get $vals k${id}_${on}_c]]
            foreach tag {a b c} w $want what {"before the rise" "after the rise" "after the fall"} {
                set v [dict get $vals k${id}_${on}_$tag]
                if {![settled_ok $v $w $vdd]} {
                    error "$where: point $id ([dict get $pt what]): switching output $o is at $v V $what, not within [format %g [expr {$::cinaudit::SETTLE_TOL * 100}]]% of VDD of its rail at $w V: it did not follow [dict get $pt pin] across 50% or has not settled"
                }
            }
        } else {
            set level [dict get $pt levels $o]
            set rail [expr {$level * $vdd}]
            set samples [lmap tag {a b c} {dict get $vals k${id}_${on}_$tag}]
            set windows {}
            foreach e {rise fall} {
                set vmin [dict get $vals k${id}_${on}_${e}_min]
                set vmax [dict get $vals k${id}_${on}_${e}_max]
                lappend windows [list $vmin $vmax]
                dict set out $e peak $o [expr {max($vmax - $rail, $rail - $vmin)}]
            }
            set p [hold_problem $level $samples $windows [dict get $c header] $vdd]
            if {$p ne ""} {
                error "$where: point $id ([dict get $pt what]): held output $o $p: the state does not hold it"
            }
        }
    }
    return $out
}

# cell bench of every deck
proc cinaudit::cell_frame {tpl cellname corner_name} {
    variable INTEG_C
    variable INTEG_R
    variable OPEN_OHMS
    set c [corner $corner_name]
    set cl [cell $cellname]
    set volts [supply_volts $cellname $corner_name]
    set sup {}
    set ground ""
    foreach pg [dict get $cl pg_pins] {
        lappend sup [render $tpl supply [dict create name [spice_name [dict get $pg name]] \
            node [spice_name [dict get $pg name]] volts [num [dict get $volts [dict get $pg name]]]]]
        if {[dict get $pg pg_type] eq "primary_ground"} { set ground [spice_name [dict get $pg name]] }
    }

    set drv {}
    foreach i [source_pins $cellname] {
        lappend drv [render $tpl series [dict create pin [spice_name $i] node [spice_name $i] pwl "0 0 1 0" \
            ohms [num $OPEN_OHMS]]]
        lappend drv [render $tpl integrator [dict create pin [spice_name $i] node [spice_name $i] \
            farads [num $INTEG_C] ohms [num $INTEG_R]]]
    }

    set ld {}
    foreach o [dict get $cl outputs] {
        lappend ld [render $tpl load [dict create out [spice_name $o] node [spice_name $o] farads 0]]
        if {$o in [dict get $cl tristate]} {
            if {$ground eq ""} {
                error "$cellname: no primary_ground pg_pin for the pull on $o"
            }
            lappend ld [render $tpl pull [dict create out [spice_name $o] node [spice_name $o] \
                ground $ground ohms [num $OPEN_OHMS]]]
        }
    }

    set nodes {}
    foreach p [dict get $cl ports] { lappend nodes [spice_name $p] }
    set inst [render $tpl instance [dict create nodes [join $nodes " "] cell $cellname]]
    return [dict create supplies [join $sup \n] drivers [join $drv \n] loads [join $ld \n] instance $inst]
}

# inputs and three-state outputs
proc cinaudit::source_pins {cellname} {
    set cl [cell $cellname]
    return [concat [dict get $cl inputs] [dict get $cl tristate]]
}

# charge or peer bench
proc cinaudit::pin_bench {cellname pin load pull} {
    set cl [cell $cellname]
    set driven [driven_pins $cellname $pin]
    set loads [dict create]
    set pulls [dict create]
    foreach o [dict get $cl outputs] {
        if {$o in $driven} continue
        dict set loads $o $load
        if {$pull > 0 && $o in [dict get $cl tristate]} { dict set pulls $o $pull }
    }
    return [dict create driven $driven loads $loads pulls $pulls]
}

# set every element of the bench at every point, so that no point takes a
# value from the point before it
proc cinaudit::bench_alters {tpl cellname bench} {
    variable RDRV_RAMP
    variable OPEN_OHMS
    variable INTEG_R
    variable INTEG_SHUNT
    set cl [cell $cellname]
    set sources [source_pins $cellname]
    set driven [dict get $bench driven]
    set loads [dict get $bench loads]
    set pulls [dict get $bench pulls]
    foreach p $driven {
        if {$p ni $sources} {
            error "bench of $cellname: $p has no source (sources: $sources)"
        }
    }
    foreach o [concat [dict keys $loads] [dict keys $pulls]] {
        if {$o ni [dict get $cl outputs] || $o in $driven} {
            error "bench of $cellname: $o is not an output that no source drives"
        }
    }
    foreach o [dict keys $pulls] {
        if {$o ni [dict get $cl tristate]} {
            error "bench of $cellname: $o is not a three-state output, so it has no pull"
        }
    }

    set integrate [expr {[dict exists $bench integrate] ? [dict get $bench integrate] : 1}]
    if {$integrate ni {0 1}} {
        error "bench of $cellname: integrate is '$integrate', not 0 or 1"
    }

    set out {}
    foreach p $sources {
        set pn [spice_name $p]
        lappend out [render $tpl set [dict create element rchg_$pn value [num [expr {$integrate ? $INTEG_R : $INTEG_SHUNT}]]]]
        if {$p in $driven} {
            lappend out [render $tpl set [dict create element rdrv_$pn value [num $RDRV_RAMP]]]
        } else {
            lappend out [render $tpl set [dict create element rdrv_$pn value [num $OPEN_OHMS]]]
            lappend out [render $tpl alter [dict create pin $pn pwl "0 0 1 0"]]
        }
    }
    foreach o [dict get $cl outputs] {
        set on [spice_name $o]
        lappend out [render $tpl set [dict create element cload_$on \
            value [num [expr {[dict exists $loads $o] ? [dict get $loads $o] : 0.0}]]]]
        if {$o in [dict get $cl tristate]} {
            lappend out [render $tpl set [dict create element rpull_$on \
                value [num [expr {[dict exists $pulls $o] ? [dict get $pulls $o] : $OPEN_OHMS}]]]]
        }
    }
    return $out
}

# one deck under TEMPLATE's title
proc cinaudit::charge_deck {template cellname corner_name texts head} {
    set c [corner $corner_name]
    set cl [cell $cellname]
    set title [render $template title [dict merge $head [dict create \
        cell $cellname corner $corner_name netlist [dict get $cl netlist]]]]
    return [render charge.sp deck [dict merge [cell_frame charge.sp $cellname $corner_name] [dict create \
        title $title models [dict get [kit [dict get $c kit]] models_deck] section [dict get $c section] \
        netlist_file [file tail [dict get $cl netlist_file]] temp [num [dict get $c temp]] \
        points [join $texts \n]]]]
}

# points in one process
proc cinaudit::run_points {template cellname corner_name points head} {
    set deck [charge_deck $template $cellname $corner_name [lmap pt $points {dict get $pt text}] $head]
    return [run_deck $deck [dict get [cell $cellname] netlist_file] $corner_name \
        [concat {*}[lmap pt $points {dict get $pt expect}]] [run_folder $cellname $corner_name]]
}

proc cinaudit::pin_slews {cellname pin corner_name} {
    set p [plan $cellname $pin]
    if {[llength [dict get $p slews]]} { return [dict get $p slews] }
    return [dict get [corner $corner_name] slews]
}

proc cinaudit::run_folder {cellname corner_name} {
    variable root
    set cl [cell $cellname]
    return [file join $root build run [dict get $cl netlist] $corner_name $cellname]
}

# pin points, ids from idvar
proc cinaudit::pin_points {cellname pin corner_name idvar} {
    upvar 1 $idvar id
    set p [plan $cellname $pin]
    set slews [pin_slews $cellname $pin $corner_name]
    set load [dict get $p load]
    set pull [dict get $p pull]
    set tpl charge.sp

    # base slews and probes
    set at {}
    set si 0
    foreach s $slews { lappend at [list s[incr si] $s] }
    set probes [lmap pr [grid_probes $slews] {lrange $pr 0 1}]

    # points, hold at base slews
    set points {}
    set labels {}
    set peer_from {}
    if {[dict get $p bench] eq "disabled"} {
        set kinds [dict keys [dict get $p levels]]
    } else {
        set kinds [expr {[has_hold $p] ? {switch hold} : {switch}}]
    }
    foreach kind $kinds {
        if {[dict get $p bench] eq "disabled"} {
            set state [dict get $p levels $kind]
            set outs {}
            set sense ""
            set slews_here [concat $at $probes]
        } else {
            set state [dict get $p $kind]
            set outs [expr {$kind eq "switch" ? [list [dict get $p output]] : [dict get $p held]}]
            set sense [dict get $p sense]
            set slews_here [expr {$kind eq "switch" ? [concat $at $probes] : $at}]
        }
        foreach ls $slews_here {
            lassign $ls label s
            incr id
            set extra {}
            if {$label eq "s2" && $kind ne "hold"} {
                set extra [peer_r_lines $tpl $id $s $corner_name]
                lappend peer_from [list $kind $state $outs $sense $s $id]
            }
            lappend points [charge_point $tpl $id $cellname $pin $kind $state $outs $sense \
                $s $load $pull $corner_name "$kind $label [num $s] s" $extra]
            lappend labels $label
        }
    }

    # peer steps last
    set peers {}
    foreach pf $peer_from {
        lassign $pf kind state outs sense s rpoint
        foreach e {rise fall} {
            lappend peers [peer_point $tpl [incr id] $cellname $pin $kind $state $outs $sense $e \
                $rpoint $s $load $pull $corner_name "peer $kind $e [num $s] s"]
        }
    }
    return [dict create pin $pin points $points labels $labels peers $peers]
}

# one deck, pin after pin
proc cinaudit::pins_deck {cellname pins corner_name} {
    set id 0
    set parts {}
    set texts {}
    set expect {}
    foreach pin $pins {
        set d [pin_points $cellname $pin $corner_name id]
        lappend parts $d
        foreach pt [concat [dict get $d points] [dict get $d peers]] {
            lappend texts [dict get $pt text]
            lappend expect {*}[dict get $pt expect]
        }
    }
    set deck [charge_deck pincap.sp $cellname $corner_name $texts [dict create pins [join $pins ,]]]
    return [dict create deck $deck parts $parts expect $expect]
}

# pins of a cell
proc cinaudit::char_pins {cellname pins corner_name cmd} {
    set c [corner $corner_name $cmd]
    set cl [cell $cellname $cmd]
    foreach pin $pins { measured_pin $cellname $pin $cmd }
    set d [pins_deck $cellname $pins $corner_name]
    set vals [run_deck [dict get $d deck] [dict get $cl netlist_file] $corner_name [dict get $d expect] [run_folder $cellname $corner_name]]
    set out [dict create]
    foreach part [dict get $d parts] {
        set pin [dict get $part pin]
        set where "$cmd $cellname $pin ($corner_name, [dict get $cl netlist])"
        dict set out $pin [pin_figures $cellname $pin $corner_name $part $vals $where]
    }
    return $out
}

# one pin, own deck
proc cinaudit::char_pin_cap {args} {
    set cmd char_pin_cap
    parse_key_args $cmd args keys {-corner} flags {}
    check_argc $cmd $args 2 "CELL PIN"
    lassign $args cellname pin
    if {![info exists keys(-corner)]} {
        error "$cmd: -corner is required"
    }
    return [dict get [char_pins $cellname [list $pin] $keys(-corner) $cmd] $pin]
}

# pin result from measures
proc cinaudit::pin_figures {cellname pin corner_name part vals where} {
    set c [corner $corner_name]
    set p [plan $cellname $pin]
    set slews [pin_slews $cellname $pin $corner_name]
    set points [dict get $part points]
    set labels [dict get $part labels]
    set peers [dict get $part peers]
    set figs [lmap pt $points {charge_figures $pt $vals $corner_name $where}]
    set runs [dict create]
    foreach pt $points f $figs label $labels {
        dict set runs [dict get $pt kind] $label $f
    }
    set peer [dict create]
    foreach pt $peers {
        set kind [dict get $pt kind]
        set e [dict get $pt edge]
        dict set peer $kind $e [peer_figures $pt $vals [dict get $runs $kind s2 $e c] $corner_name $where]
    }

    # disabled driver, mean of levels
    if {[dict get $p bench] eq "disabled"} {
        set levels [dict create]
        foreach level [dict keys [dict get $p levels]] {
            dict set levels $level [dict get $runs $level]
        }
        set runs [dict create switch [mean_runs $levels] levels $levels]
    }

    # final grid
    set header [dict get $c header]
    set spans [dict create rise [edge_spans $header rise] fall [edge_spans $header fall]]
    set grid [refine_grid $slews [dict get $runs switch] $spans]
    set r [pin_result $cellname $pin $corner_name $p $slews $runs $grid]
    dict set r peer $peer
    return $r
}

proc cinaudit::mean_runs {levels} {
    set names [dict keys $levels]
    set first [dict get $levels [lindex $names 0]]
    set out [dict create]
    dict for {label edges} $first {
        foreach e {rise fall} {
            foreach k {c c1 c2 c0_50} {
                set sum 0.0
                foreach l $names {
                    if {![dict exists $levels $l $label $e $k]} {
                        error "mean_runs: level $l has no $k of $e at $label"
                    }
                    set sum [expr {$sum + [dict get $levels $l $label $e $k]}]
                }
                dict set out $label $e $k [expr {$sum / [llength $names]}]
            }
            foreach k {w1 w2} { dict set out $label $e $k [dict get $edges $e $k] }
        }
    }
    return $out
}

# scalars at s2, final tables
proc cinaudit::pin_result {cellname pin corner_name p slews runs grid} {
    set r [dict create cell $cellname pin $pin corner $corner_name netlist [dict get [cell $cellname] netlist] \
        bench [dict get $p bench] output [dict get $p output] sense [dict get $p sense] switch [dict get $p switch] \
        hold [dict get $p hold] held [dict get $p held] hold_reason [dict get $p hold_reason] \
        slews $slews load [dict get $p load] pull [dict get $p pull] runs $runs \
        grid [dict get $grid grid] grid_slews [dict get $grid slews] probes [dict get $grid probes] \
        unmet [dict get $grid unmet]]
    if {[dict exists $p levels]} { dict set r levels [dict get $p levels] }

    set mil [dict create]
    foreach e {rise fall} {
        set vals {}
        foreach si {s1 s2 s3} {
            lappend vals [dict get $runs switch $si $e c]
            if {[dict exists $runs hold $si]} {
                dict set mil $e $si [miller [dict get $runs switch $si $e c] [dict get $runs hold $si $e c]]
            }
        }
        if {[dict get $p bench] eq "input"} {
            dict set r written ${e}_capacitance [dict get $runs switch s2 $e c]
            dict set r written miller_${e}_capacitance [expr {[dict exists $mil $e s2] ? [dict get $mil $e s2] : ""}]
        }
        dict set r range $e [list [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]]
        foreach k {c1 c2} {
            dict set r written receiver_${k}_$e [lmap l [dict get $grid grid] {dict get $runs switch $l $e $k}]
        }
        dict set r written receiver_w_$e [list [dict get $runs switch s2 $e w1] [dict get $runs switch s2 $e w2]]
    }

    dict set r written receiver_index [dict get $grid slews]
    dict set r written capacitance [expr {([dict get $runs switch s2 rise c] + [dict get $runs switch s2 fall c]) / 2.0}]

    # write a disabled driver's rise and fall, the mean of its levels, only
    # where the shipped pin has them
    if {[dict get $p bench] eq "disabled"} {
        set ship [shipped_caps $corner_name $cellname $pin]
        foreach e {rise fall} {
            if {[dict exists $ship ${e}_capacitance]} {
                dict set r written ${e}_capacitance [dict get $runs switch s2 $e c]
            }
        }
    }
    dict set r miller $mil
    return $r
}
