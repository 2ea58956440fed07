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
    # a three-state output's pull to VGND (ohm), weak against the enabled driver
    variable PULL_DEFAULT 100e3
    # a pulled output settles in five time constants of the pull into its
    # load plus this
    variable PULL_CAP 20e-15
    # size the input integrators so their node (Q / INTEG_C) stays near 1 V
    # and leaks over 10 ms, far past any run
    variable INTEG_C 1e-15
    variable INTEG_R 1e13
}

proc cinaudit::define_pin_cap {args} {
    variable cells
    set cmd define_pin_cap
    parse_key_args $cmd args keys {-slews -load -pull} flags {}
    check_argc $cmd $args 2 "CELL PIN"
    lassign $args cellname pin
    set c [measured_pin $cellname $pin $cmd]
    set p [plan $cellname $pin]
    set h [liberty_header [dict get $c liberty]]
    if {[info exists keys(-slews)]} {
        set sl {}
        foreach s $keys(-slews) {
            lappend sl [expr {[check_real $cmd -slews $s 0] * [dict get $h time_s]}]
        }
        if {[llength $sl] != 3 || !([lindex $sl 0] < [lindex $sl 1] && [lindex $sl 1] < [lindex $sl 2])} {
            error "$cmd: -slews needs three rising slews, got '$keys(-slews)'"
        }
        dict set p slews $sl
    }
    if {[info exists keys(-load)]} {
        dict set p load [expr {[check_real $cmd -load $keys(-load) 0] * [dict get $h cap_f]}]
    }
    if {[info exists keys(-pull)]} {
        if {![pulled_pin $cellname $pin]} {
            error "$cmd: -pull: $cellname $pin drives no three-state output"
        }
        if {[dict get $h pulling_resistance_unit] eq ""} {
            error "$cmd: -pull: [dict get $c liberty] has no pulling_resistance_unit"
        }
        set ru [lib_unit [dict get $h pulling_resistance_unit] pulling_resistance_unit [dict get $c liberty]]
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

# sensitisation and options, sensitising the pin if needed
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

# miller part: switching minus hold, sign kept
proc cinaudit::miller {c_switch c_hold} {
    return [expr {$c_switch - $c_hold}]
}

# full ramp at a Liberty slew, with its vertices in time order
proc cinaudit::edge_geometry {h edge slew} {
    set lo [dict get $h lo_$edge]
    set hi [dict get $h hi_$edge]
    set mid [dict get $h mid_$edge]
    set der [dict get $h slew_derate_from_library]
    set tr [expr {$slew * $der / ($hi - $lo)}]
    if {$edge eq "rise"} {
        set ps [list 0.0 $lo $mid $hi 1.0]
        set vs $ps
    } else {
        set ps [list 0.0 [expr {1 - $hi}] [expr {1 - $mid}] [expr {1 - $lo}] 1.0]
        set vs [list 1.0 $hi $mid $lo 0.0]
    }
    return [dict create tr $tr p $ps v $vs]
}

# rise then fall, each with its settle time
proc cinaudit::point_timing {h slew load {pull 0}} {
    variable SETTLE_RAMPS
    variable SETTLE_FIXED
    variable R_BOUND
    variable STEP_PER_RAMP
    variable PULL_CAP
    set r [edge_geometry $h rise $slew]
    set f [edge_geometry $h fall $slew]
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

# vertices added at most VERTEX_PER_RAMP apart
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

# pin rises, then falls
proc cinaudit::charge_point {tpl id cellname pin kind state outs sense slew load pull corner_name what} {
    set c [corner $corner_name]
    set h [dict get $c header]
    set vdd [dict get $c vdd]
    set t [point_timing $h $slew $load $pull]

    # sources
    set alters {}
    foreach i [driven_pins $cellname $pin] {
        if {$i eq $pin} {
            set pw [list 0 0]
            foreach e {rise fall} {
                lappend pw {*}[ramp_pwl [dict get $t ${e}_t] [lmap v [dict get $t $e v] {expr {$v * $vdd}}]]
            }
        } else {
            set lv [num [expr {[dict get $state $i] * $vdd}]]
            set pw [list 0 $lv 1 $lv]
        }
        lappend alters [render $tpl alter [dict create pin [spice_name $i] pwl [join $pw " "]]]
    }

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
        tstep [dict get $t tmax] tstop [dict get $t tstop] tmax [dict get $t tmax] measures [join $meas \n]]]
    return [dict create text $text expect $expect timing $t id $id pin $pin kind $kind \
                state $state outs $outs levels $levels sense $sense slew $slew what $what]
}

proc cinaudit::settled_ok {v want vdd} {
    variable SETTLE_TOL
    return [expr {abs($v - $want) <= $SETTLE_TOL * $vdd}]
}

# mid as a share of VDD
proc cinaudit::hold_crossed {level vmin vmax mid vdd} {
    if {$level} {
        return [expr {$vmin < $mid * $vdd}]
    }
    return [expr {$vmax > $mid * $vdd}]
}

proc cinaudit::hold_problem {level samples windows h vdd} {
    variable SETTLE_TOL
    set rail [expr {$level * $vdd}]
    set mid [dict get $h [expr {$level ? "output_threshold_pct_fall" : "output_threshold_pct_rise"}]]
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

# supplies, drivers and instance
proc cinaudit::deck_frame {tpl cellname corner_name driven} {
    set c [corner $corner_name]
    set cl [cell $cellname]
    set h [dict get $c header]
    set vmap [dict get $h voltage_map]
    set sup {}
    foreach pg [dict get $cl pg_pins] {
        set vn [dict get $pg voltage_name]
        if {![dict exists $vmap $vn]} {
            error "$cellname: pg_pin [dict get $pg name]: no voltage_map for $vn in [dict get $c liberty]"
        }
        lappend sup [render $tpl supply [dict create name [spice_name [dict get $pg name]] \
            node [spice_name [dict get $pg name]] volts [num [dict get $vmap $vn]]]]
    }

    variable INTEG_C
    variable INTEG_R
    set drv {}
    foreach i $driven {
        lappend drv [render $tpl driver [dict create pin [spice_name $i] node [spice_name $i] pwl "0 0"]]
        lappend drv [render $tpl integrator [dict create pin [spice_name $i] node [spice_name $i] \
            farads [num $INTEG_C] ohms [num $INTEG_R]]]
    }

    set nodes {}
    foreach p [dict get $cl ports] { lappend nodes [spice_name $p] }
    set inst [render $tpl instance [dict create nodes [join $nodes " "] cell $cellname]]
    return [dict create supplies [join $sup \n] drivers [join $drv \n] instance $inst]
}

# loads and three-state pulls
proc cinaudit::deck_loads {tpl cellname load pull driven} {
    set cl [cell $cellname]
    set ground ""
    foreach pg [dict get $cl pg_pins] {
        if {[dict get $pg pg_type] eq "primary_ground"} { set ground [spice_name [dict get $pg name]] }
    }
    set ld {}
    foreach o [dict get $cl outputs] {
        if {$o in $driven} continue
        lappend ld [render $tpl load [dict create out [spice_name $o] node [spice_name $o] farads [num $load]]]
        if {$pull > 0 && $o in [dict get $cl tristate]} {
            if {$ground eq ""} {
                error "$cellname: no primary_ground pg_pin for the pull on $o"
            }
            lappend ld [render $tpl pull [dict create out [spice_name $o] node [spice_name $o] \
                ground $ground ohms [num $pull]]]
        }
    }
    return [join $ld \n]
}

# shared by a deck's points
proc cinaudit::deck_bench {cellname pin load pull} {
    return [dict create load $load pull $pull driven [driven_pins $cellname $pin]]
}

# every point in one deck
proc cinaudit::charge_deck {template cellname cn bench points head} {
    set tpl charge.sp
    set c [corner $cn]
    set cl [cell $cellname]
    set driven [dict get $bench driven]
    return [render $template deck [dict merge [deck_frame $tpl $cellname $cn $driven] $head [dict create \
        cell $cellname corner $cn netlist [dict get $cl netlist] \
        models [dict get [kit [dict get $c kit]] models_deck] section [dict get $c section] \
        netlist_file [file tail [dict get $cl netlist_file]] temp [num [dict get $c temp]] \
        loads [deck_loads $tpl $cellname [dict get $bench load] [dict get $bench pull] $driven] \
        points [join [lmap pt $points {dict get $pt text}] \n]]]]
}

# figures of each point
proc cinaudit::run_charge_deck {template cellname cn bench points head where rundir} {
    set deck [charge_deck $template $cellname $cn $bench $points $head]
    set expect [concat {*}[lmap pt $points {dict get $pt expect}]]
    set vals [run_deck $deck [dict get [cell $cellname] netlist_file] $cn $expect $rundir]
    return [lmap pt $points {charge_figures $pt $vals $cn $where}]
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

proc cinaudit::char_pin_cap {args} {
    set cmd char_pin_cap
    parse_key_args $cmd args keys {-corner} flags {}
    check_argc $cmd $args 2 "CELL PIN"
    lassign $args cellname pin
    if {![info exists keys(-corner)]} {
        error "$cmd: -corner is required"
    }
    set cn $keys(-corner)
    set c [corner $cn $cmd]
    set cl [measured_pin $cellname $pin $cmd]
    set p [plan $cellname $pin]
    set slews [pin_slews $cellname $pin $cn]
    set load [dict get $p load]
    set pull [dict get $p pull]
    set tpl charge.sp

    # base slews and probes
    set at {}
    set si 0
    foreach s $slews { lappend at [list s[incr si] $s] }
    set probes [lmap pr [grid_probes $slews] {lrange $pr 0 1}]

    # points, hold at the base slews only
    set points {}
    set labels {}
    set id 0
    if {[dict get $p bench] eq "disabled"} {
        dict for {level state} [dict get $p levels] {
            foreach ls [concat $at $probes] {
                lassign $ls label s
                lappend points [charge_point $tpl [incr id] $cellname $pin $level $state {} "" \
                    $s $load $pull $cn "$level $label [num $s] s"]
                lappend labels $label
            }
        }
    } else {
        foreach kind [expr {[has_hold $p] ? {switch hold} : {switch}}] {
            set outs [expr {$kind eq "switch" ? [list [dict get $p output]] : [dict get $p held]}]
            foreach ls [expr {$kind eq "switch" ? [concat $at $probes] : $at}] {
                lassign $ls label s
                lappend points [charge_point $tpl [incr id] $cellname $pin $kind [dict get $p $kind] \
                    $outs [dict get $p sense] $s $load $pull $cn "$kind $label [num $s] s"]
                lappend labels $label
            }
        }
    }

    set where "$cmd $cellname $pin ($cn, [dict get $cl netlist])"
    set figs [run_charge_deck pincap.sp $cellname $cn [deck_bench $cellname $pin $load $pull] $points \
        [dict create pin $pin] $where [run_folder $cellname $cn]]
    set runs [dict create]
    foreach pt $points f $figs label $labels {
        dict set runs [dict get $pt kind] $label $f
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
    set h [dict get $c header]
    set spans [dict create rise [edge_spans $h rise] fall [edge_spans $h fall]]
    set grid [refine_grid $slews [dict get $runs switch] $spans]
    return [pin_result $cellname $pin $cn $p $slews $runs $grid]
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

# scalars at s2, tables on the final grid
proc cinaudit::pin_result {cellname pin cn p slews runs grid} {
    set r [dict create cell $cellname pin $pin corner $cn netlist [dict get [cell $cellname] netlist] \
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
    dict set r miller $mil
    return $r
}
