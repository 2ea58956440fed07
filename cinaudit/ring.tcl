namespace eval cinaudit {
    # ring definitions by name
    variable rings
    variable ring_order {}
    # each kit's rings, in order
    variable kit_rings [dict create]
    # rings set aside, with reasons
    variable rings_aside [dict create]
    array set rings {}
    variable RING_STAGES 7
    # start-up and timed periods
    variable RING_SKIP 2
    variable RING_COUNT 3
    # run this many times the estimated time of the last timed crossing, so
    # that a ring slower than its arc tables say still finishes its count
    variable RING_MARGIN 1.5
    # step share of stage delay
    variable RING_STEP_SHARE 0.02
    # kick resistance and release
    variable RING_KICK_OHMS 1.0
    variable RING_RELEASE 1e-12
    # stage drive, on and open
    variable RING_DRIVE_ON 1e-3
    variable RING_DRIVE_OFF 1e15
    # start a stage's first ramp here and let its run last this many
    # estimated periods, because its second edge comes up to a period after
    # the first, as in the ring
    variable RING_RAMP_START 20e-12
    variable RING_STAGE_PERIODS 3
    # stage sum tolerance
    variable RING_SUM_TOL 1e-4
}

proc cinaudit::define_ring {args} {
    variable rings
    variable ring_order
    variable kit_rings
    variable rings_aside
    variable RING_STAGES
    set cmd define_ring
    parse_key_args $cmd args keys {-stages -n} flags {}
    check_argc $cmd $args 1 "a ring name"
    set name [lindex $args 0]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$cmd: ring name '$name' may hold letters, digits and _ only"
    }
    if {![info exists keys(-stages)]} { error "$cmd: $name: -stages is required" }
    set pairs $keys(-stages)
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "$cmd: $name: -stages needs CELL PIN pairs, got '$pairs'"
    }

    # stages from the pairs
    set n [expr {[llength $pairs] / 2}]
    if {[info exists keys(-n)]} {
        set want $keys(-n)
        if {![string is integer -strict $want] || $want < 3} {
            error "$cmd: $name: -n must be a whole number of 3 or more, got '$want'"
        }
        if {$n == 1} {
            set pairs [lrepeat $want {*}$pairs]
        } elseif {$want != $n} {
            error "$cmd: $name: -n $want but -stages gives $n stages"
        }
    } elseif {$n == 1} {
        set pairs [lrepeat $RING_STAGES {*}$pairs]
    }
    set n [expr {[llength $pairs] / 2}]
    if {$n < 3} {
        error "$cmd: $name: a ring needs 3 or more stages, got $n"
    }

    # rings with unlisted cells
    set missing {}
    foreach {cellname pin} $pairs {
        if {[cell_kit $cellname] eq "" && $cellname ni $missing} { lappend missing $cellname }
    }
    if {[llength $missing]} {
        dict set rings_aside $name "no cell list names [join $missing {, }]"
        return $name
    }
    dict unset rings_aside $name

    # stage pins
    set stage 0
    foreach {cellname pin} $pairs {
        stage_pin_check $cmd $name [incr stage] $cellname $pin
    }

    # another kit's ring, listed
    set elsewhere [lmap {cellname pin} $pairs {listed_elsewhere $cellname}]
    if {1 in $elsewhere} {
        set kitnames [lsort -unique [lmap {cellname pin} $pairs {cell_kit $cellname}]]
        if {0 in $elsewhere || [llength $kitnames] > 1} {
            error "$cmd: $name: its stages are cells of more than one kit"
        }
        if {![dict exists $kit_rings $kitnames] || $name ni [dict get $kit_rings $kitnames]} {
            dict lappend kit_rings $kitnames $name
        }
        return $name
    }

    # stages from ring arcs
    set stages {}
    set inverting 0
    foreach {cellname pin} $pairs {
        set out ""
        foreach arc [cell_arcs $cellname] {
            if {[dict get [arc_def $cellname $arc] pin] eq $pin} { set out [dict get [arc_def $cellname $arc] out] }
        }
        if {$out eq ""} {
            error "$cmd: $name: $cellname $pin has no ring arc (define_arc $cellname $pin OUT comes first)"
        }
        set sense [state_sense $cellname $pin $out [dict get [plan $cellname $pin] switch]]
        if {$sense eq "negative_unate"} { incr inverting }
        lappend stages [dict create cell $cellname pin $pin out $out sense $sense]
    }
    if {$inverting % 2 == 0} {
        error "$cmd: $name: $inverting inverting stages of $n; a ring needs an odd count, else it latches"
    }
    set rings($name) [dict create name $name stages $stages]
    if {$name ni $ring_order} { lappend ring_order $name }
    return $name
}

proc cinaudit::ring {name {cmd ring}} {
    variable rings
    variable rings_aside
    if {[dict exists $rings_aside $name]} {
        error "$cmd: ring '$name' is set aside: [dict get $rings_aside $name]"
    }
    if {![info exists rings($name)]} {
        error "$cmd: no ring '$name' defined (defined: [lsort [array names rings]])"
    }
    return $rings($name)
}

# stage arcs and loads
proc cinaudit::ring_stage_arcs {name corner_name} {
    set stages [dict get [ring $name] stages]
    set n [llength $stages]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set s [lindex $stages $k]
        set next [lindex $stages [expr {($k + 1) % $n}]]
        set r [dict get [arc_base_results [dict get $s cell] $corner_name] [dict get $s pin]-[dict get $s out]]
        set w [dict get [pin_results [dict get $next cell] [dict get $next pin] $corner_name] written]
        lappend out [dict create sense [dict get $s sense] index_1 [dict get $r index_1] \
            index_2 [dict get $r index_2] tables [dict get $r tables] own [dict get $r own_caps] \
            load_rise [dict get $w rise_capacitance] load_fall [dict get $w fall_capacitance] \
            stage $s next $next]
    }
    return $out
}

# ring timed through arc tables
proc cinaudit::ring_chain {stages slew} {
    set n [llength $stages]
    set at [dict create rise $slew fall $slew]
    set last ""
    for {set loop 0} {$loop < 50} {incr loop} {
        set rows {}
        set total 0.0
        foreach st $stages {
            set next [dict create]
            set row [dict create]
            foreach ie {rise fall} {
                set oe [out_edge [dict get $st sense] $ie]
                set load [expr {[dict get $st own $oe] + [dict get $st load_$oe]}]
                set s [dict get $at $ie]
                set i1 [dict get $st index_1]
                set i2 [dict get $st index_2]
                if {[catch {
                    set d [interp2 $i1 $i2 [dict get $st tables cell_$oe] $s $load]
                    set t [interp2 $i1 $i2 [dict get $st tables ${oe}_transition] $s $load]
                } msg]} {
                    error "ring_chain: stage [expr {[llength $rows] + 1}], input $ie at [num $s] s into [num $load] F: $msg"
                }
                dict set row delay_$oe $d
                dict set row slew_in_$ie $s
                dict set next $oe $t
                set total [expr {$total + $d}]
            }
            lappend rows $row
            set at $next
        }
        set change [expr {$last eq "" ? 1.0 : max(abs([dict get $at rise] - [dict get $last rise]), abs([dict get $at fall] - [dict get $last fall]))}]
        set last $at
        if {$change < 1e-16} {
            return [dict create period $total stages $rows]
        }
    }
    error "ring_chain: the slew at stage 1 has not settled in 50 rounds"
}

# ring plan from the period
proc cinaudit::ring_plan {senses header vdd period} {
    variable RING_SKIP
    variable RING_COUNT
    variable RING_MARGIN
    variable RING_STEP_SHARE
    variable RING_RELEASE
    variable RING_RAMP_START
    variable RING_STAGE_PERIODS
    set n [llength $senses]
    foreach e {rise fall} {
        if {[dict get $header mid_$e] != [output_share $header $e]} {
            error "ring: input_threshold_pct_$e and output_threshold_pct_$e differ; every ring node is an input and an output"
        }
    }
    if {!($period > 0)} {
        error "ring: estimated period '$period' is not above 0"
    }
    set first [expr {$RING_SKIP + 1}]
    set last [expr {$first + $RING_COUNT}]
    set step [format %.1e [expr {$RING_STEP_SHARE * $period / (2.0 * $n)}]]
    set tstop [format %.2g [expr {$RING_RELEASE + $RING_MARGIN * $last * $period}]]
    set stage_stop [format %.2g [expr {$RING_RAMP_START + $RING_STAGE_PERIODS * $period}]]
    return [dict create n $n senses $senses header $header vdd $vdd period $period first $first last $last \
        count $RING_COUNT skip $RING_SKIP tmax $step tstop $tstop stage_stop $stage_stop]
}

# control part of a deck
proc cinaudit::ring_control {rp} {
    variable RING_DRIVE_ON
    variable RING_DRIVE_OFF
    variable RING_RAMP_START
    variable ARC_DONE
    set n [dict get $rp n]
    set header [dict get $rp header]
    set vdd [dict get $rp vdd]
    set step [dict get $rp tmax]
    set expect {ring_first ring_last}

    # node edges, first timed period
    set nodes {}
    for {set j 0} {$j < $n} {incr j} {
        foreach e {rise fall} x {r f} {
            set name r$j$x
            lappend nodes [render ring.sp node [dict create node $j edge $e name $name \
                mid [num [expr {[dict get $header mid_$e] * $vdd}]] \
                lo [num [expr {[dict get $header lo_$e] * $vdd}]] hi [num [expr {[dict get $header hi_$e] * $vdd}]]]]
            lappend expect ${name}_mid ${name}_lo ${name}_hi
        }
    }

    # stage runs, one an edge
    set ramps {}
    set runs {}
    for {set k 1} {$k <= $n} {incr k} {
        set in [expr {$k - 1}]
        set out [expr {$k % $n}]
        set sense [lindex [dict get $rp senses] [expr {$k - 1}]]
        foreach ie {rise fall} x {r f} io {fall rise} x0 {f r} {
            set name s$k$x
            set first [edge_geometry $header $io 1.0]
            set main [edge_geometry $header $ie 1.0]
            set p50 [lindex [dict get $first p] 2]
            set m50 [lindex [dict get $main p] 2]
            set vertices {}
            set pwl [list 0 [num [expr {[lindex [dict get $first v] 0] * $vdd}]]]
            set start [num $RING_RAMP_START]
            foreach tag {a b} g [list $first $main] tr [list ${name}_tr0 ${name}_tr] mid [list 0 $m50] \
                at [list $start "$start + [num $p50] * ${name}_tr0 + ${name}_gap"] {
                set i 0
                foreach p [dict get $g p] v [dict get $g v] {
                    lappend vertices [render stages.sp vertex [dict create name $name k $tag$i \
                        time "$at + [num [expr {$p - $mid}]] * $tr"]]
                    lappend pwl \$${name}_$tag$i [num [expr {$v * $vdd}]]
                    incr i
                }
            }
            lappend ramps [render stages.sp ramp [dict create stage $k edge $ie node $in x $x x0 $x0 name $name \
                span [num [expr {[dict get $header hi_$ie] - [dict get $header lo_$ie]}]] \
                span0 [num [expr {[dict get $header hi_$io] - [dict get $header lo_$io]}]] vertices [join $vertices \n]]]
            lappend expect ${name}_tr0 ${name}_tr ${name}_gap ${name}_a4 ${name}_b0

            set oe [out_edge $sense $ie]
            set o0 [out_edge $sense $io]
            set done [expr {$oe eq "rise" ? (1 - $ARC_DONE) * $vdd : $ARC_DONE * $vdd}]
            lappend runs [render stages.sp run [dict create stage $k first $io edge $ie name $name in $in out $out \
                on [num $RING_DRIVE_ON] off [num $RING_DRIVE_OFF] pwl [join $pwl " "] \
                op [expr {$oe eq "rise" ? ">" : "<"}] done [num $done] out_edge $oe out_first $o0 \
                tstep $step tstop [dict get $rp stage_stop] tmax $step start [num $RING_RAMP_START] \
                mid_in0 [num [expr {[dict get $header mid_$io] * $vdd}]] mid_out0 [num [expr {[output_share $header $o0] * $vdd}]] \
                mid_in [num [expr {[dict get $header mid_$ie] * $vdd}]] mid_out [num [expr {[output_share $header $oe] * $vdd}]]]]
            lappend expect {*}[lmap m {start0 in0 out0 start in out done} {string cat ${name}_ $m}]
        }
    }
    set ring [render ring.sp ring_run [dict create count [dict get $rp count] \
        tstep $step tstop [dict get $rp tstop] tmax $step volts [num [expr {[dict get $header mid_rise] * $vdd}]] \
        first [dict get $rp first] last [dict get $rp last] halves [expr {2 * [dict get $rp count]}] \
        nodes [join $nodes \n] ramps [join $ramps \n]]]
    return [dict create ring_run $ring stage_runs [join $runs \n] expect $expect]
}

# kick and stage drives
proc cinaudit::ring_sources {senses vdd} {
    variable RING_KICK_OHMS
    variable RING_RELEASE
    variable RING_DRIVE_OFF
    set n [llength $senses]
    set levels {}
    set v 0
    foreach s [lrange $senses 0 end-1] {
        lappend levels "v(n[llength $levels])=[num [expr {$v * $vdd}]]"
        if {$s eq "negative_unate"} { set v [expr {1 - $v}] }
    }
    lappend levels "v(n[llength $levels])=[num [expr {$v * $vdd}]]"
    set drives {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend drives [render ring.sp drive [dict create stage $k node n[expr {$k - 1}] ohms [num $RING_DRIVE_OFF]]]
    }
    lappend drives [render ring.sp gate {}]
    return [dict create kick [render ring.sp kick [dict create release [num $RING_RELEASE] ohms [num $RING_KICK_OHMS] \
        levels [join $levels " "]]] \
        drives [join $drives \n]]
}

# delay wrapped into (-T/2, T/2]
proc cinaudit::ring_wrap {d period} {
    set d [expr {$d - $period * round($d / $period)}]
    if {$d <= -$period / 2.0} { set d [expr {$d + $period}] }
    return $d
}

# measure or named error
proc cinaudit::ring_value {vals name where what} {
    if {![dict exists $vals $name]} {
        error "$where: $what: no measure $name in the deck's results"
    }
    set v [dict get $vals $name]
    if {![string is double -strict $v]} {
        error "$where: $what: measure $name is '$v', not a number"
    }
    return $v
}

# node crossings and slews
proc cinaudit::ring_node_edges {rp vals where} {
    set n [dict get $rp n]
    set der [dict get $rp header slew_derate_from_library]
    set mid [dict create]
    set slew [dict create]
    for {set j 0} {$j < $n} {incr j} {
        foreach e {rise fall} x {r f} {
            set what "stage [expr {$j ? $j : $n}] in the ring, its output n$j $e"
            set lo [ring_value $vals r$j${x}_lo $where $what]
            set m [ring_value $vals r$j${x}_mid $where $what]
            set hi [ring_value $vals r$j${x}_hi $where $what]
            set ok [expr {$e eq "rise" ? ($lo < $m && $m < $hi) : ($hi < $m && $m < $lo)}]
            if {!$ok} {
                error "$where: n$j $e crosses its thresholds out of order in the ring (lower $lo s, 50% $m s, upper $hi s)"
            }
            dict set mid $j $e $m
            dict set slew $j $e [expr {abs($hi - $lo) / $der}]
        }
    }
    return [list $mid $slew]
}

# ring figures
proc cinaudit::ring_figures {rp vals where} {
    variable RING_SUM_TOL
    variable SETTLE_TOL
    set n [dict get $rp n]
    set vdd [dict get $rp vdd]
    set count [dict get $rp count]
    set period [expr {([ring_value $vals ring_last $where "the whole ring"] - [ring_value $vals ring_first $where "the whole ring"]) / double($count)}]
    if {!($period > 0)} {
        error "$where: ring period [num $period] s is not above 0"
    }
    set tol [format %g [expr {$SETTLE_TOL * 100}]]

    lassign [ring_node_edges $rp $vals $where] mid slew

    # stages in the ring
    set stages {}
    set sum 0.0
    set summed 0.0
    set summed_op 0.0
    for {set k 1} {$k <= $n} {incr k} {
        set in [expr {$k - 1}]
        set out [expr {$k % $n}]
        set sense [lindex [dict get $rp senses] [expr {$k - 1}]]
        set st [dict create stage $k sense $sense]
        foreach ie {rise fall} {
            set d [dict create]
            foreach oe {rise fall} {
                dict set d $oe [ring_wrap [expr {[dict get $mid $out $oe] - [dict get $mid $in $ie]}] $period]
            }
            set seen [expr {abs([dict get $d rise]) < abs([dict get $d fall]) ? "rise" : "fall"}]
            set want [out_edge $sense $ie]
            if {$seen ne $want} {
                error "$where: stage $k: its output [expr {$seen eq "rise" ? "rises" : "falls"}] after its input's $ie in the ring, where its arc ($sense) says it [expr {$want eq "rise" ? "rises" : "falls"}]"
            }
            set tp [expr {$want eq "rise" ? "tplh" : "tphl"}]
            dict set st $tp [dict get $d $want]
            dict set st slew_in_$ie [dict get $slew $in $ie]
            dict set st edge_after_$ie $want
            set sum [expr {$sum + [dict get $d $want]}]
        }

        # stage alone
        foreach ie {rise fall} x {r f} io {fall rise} {
            set name s$k$x
            set what "stage $k alone, input $io then $ie"
            set oe [out_edge $sense $ie]
            set o0 [out_edge $sense $io]
            set t [dict create]
            foreach m {tr0 tr gap a4 b0 start0 in0 out0 start in out done} {
                dict set t $m [ring_value $vals ${name}_$m $where $what]
            }
            if {!([dict get $t a4] < [dict get $t b0])} {
                error "$where: $what: the ring's interval of [num [dict get $t gap]] s starts the $ie ramp at [num [dict get $t b0]] s, before the $io ramp ends at [num [dict get $t a4]] s"
            }
            foreach m {start0 start} rail [list [expr {$o0 eq "fall" ? $vdd : 0.0}] [expr {$oe eq "fall" ? $vdd : 0.0}]] \
                edge [list $io $ie] {
                if {![settled_ok [dict get $t $m] $rail $vdd]} {
                    error "$where: $what: n$out is at [dict get $t $m] V as the $edge ramp starts, not within $tol% of VDD of $rail V"
                }
            }
            if {!([dict get $t out0] < [dict get $t b0])} {
                error "$where: $what: n$out crosses 50% after the $io at [num [dict get $t out0]] s, once the $ie ramp has started at [num [dict get $t b0]] s"
            }
            if {!([dict get $t out] < [dict get $t done])} {
                error "$where: $what: n$out crosses 50% at [num [dict get $t out]] s, after it is near its rail at [num [dict get $t done]] s"
            }
            set alone [expr {[dict get $t out] - [dict get $t in]}]
            set first [expr {[dict get $t out0] - [dict get $t in0]}]
            dict set st alone_[expr {$oe eq "rise" ? "tplh" : "tphl"}] $alone
            dict set st op_[expr {$o0 eq "rise" ? "tplh" : "tphl"}] $first
            dict set st ramp_$ie [dict get $t tr]
            dict set st interval_$ie [dict get $t gap]
            set summed [expr {$summed + $alone}]
            set summed_op [expr {$summed_op + $first}]
        }
        lappend stages $st
    }

    # one edge round the ring
    set waves [expr {round($sum / $period)}]
    if {$waves != 1 || abs($sum - $period) > $RING_SUM_TOL * $period} {
        error "$where: the stage delays in the ring add up to [num $sum] s, [expr {$waves == 1 ? "not to" : "$waves periods of"}] [num $period] s: more than one edge runs round the ring"
    }
    return [dict create period $period summed $summed additivity [expr {$summed - $period}] \
        summed_op $summed_op start_state [expr {$summed_op - $summed}] stage_sum $sum stages $stages]
}

proc cinaudit::ring_run_folder {name corner_name} {
    variable root
    variable current_netlist
    return [file join $root build run $current_netlist $corner_name rings $name]
}

# ring deck, optional fixed step
proc cinaudit::ring_deck {name corner_name {step ""}} {
    set tpl ring.sp
    set c [corner $corner_name]
    set header [dict get $c header]
    set vdd [dict get $c vdd]
    set stages [dict get [ring $name] stages]
    set n [llength $stages]

    # estimated period
    set est [ring_chain [ring_stage_arcs $name $corner_name] [lindex [dict get $c slews] 1]]
    set rp [ring_plan [lmap s $stages {dict get $s sense}] $header $vdd [dict get $est period]]

    # supplies, levels and stages
    set supplies [dict create]
    set files {}
    set lines {}
    set netlist ""
    set k 0
    foreach s $stages {
        incr k
        set cl [cell [dict get $s cell]]
        set netlist [dict get $cl netlist]
        if {[dict get $cl netlist_file] ni $files} { lappend files [dict get $cl netlist_file] }
        if {[catch {supply_volts [dict get $s cell] $corner_name} volts]} {
            error "ring $name: $volts"
        }
        dict for {pin v} $volts {
            set node [spice_name $pin]
            if {[dict exists $supplies $node] && [dict get $supplies $node] != $v} {
                error "ring $name: supply $node is at [dict get $supplies $node] V in one cell and $v V in another"
            }
            dict set supplies $node $v
        }
        set state [dict get [plan [dict get $s cell] [dict get $s pin]] switch]
        set nodes {}
        foreach p [dict get $cl ports] {
            if {$p eq [dict get $s pin]} {
                lappend nodes n[expr {$k - 1}]
            } elseif {$p eq [dict get $s out]} {
                lappend nodes n[expr {$k % $n}]
            } elseif {[dict exists $state $p]} {
                lappend nodes [expr {[dict get $state $p] ? "high" : "low"}]
            } elseif {$p in [dict get $cl outputs]} {
                lappend nodes x${k}_[spice_name $p]
            } else {
                lappend nodes [spice_name $p]
            }
        }
        lappend lines [render $tpl stage [dict create stage $k nodes [join $nodes " "] cell [dict get $s cell]]]
    }
    set sup {}
    dict for {node v} $supplies {
        lappend sup [render $tpl supply [dict create name $node node $node volts [num $v]]]
    }
    set levels [list [render $tpl supply [dict create name high node high volts [num $vdd]]] \
        [render $tpl supply [dict create name low node low volts 0]]]
    set models [list [render $tpl models [dict create models [dict get [kit [dict get $c kit]] models_deck] \
        section [dict get $c section]]]]
    foreach f $files {
        lappend models [render $tpl include [dict create netlist_file [file tail $f]]]
    }

    if {$step ne ""} {
        dict set rp tmax [num $step]
    }
    set ctl [ring_control $rp]
    if {$step ne ""} {
        dict set ctl stage_runs ""
        dict set ctl expect [lsearch -all -inline -not [dict get $ctl expect] s*]
    }
    set src [ring_sources [dict get $rp senses] $vdd]
    set deck [render $tpl deck [dict create ring $name corner $corner_name netlist $netlist \
        models [join $models \n] temp [num [dict get $c temp]] supplies [join $sup \n] \
        levels [join $levels \n] stages [join $lines \n] kick [dict get $src kick] drives [dict get $src drives] \
        ring_run [dict get $ctl ring_run] stage_runs [dict get $ctl stage_runs]]]
    return [dict create deck $deck plan $rp files $files expect [dict get $ctl expect] estimate $est netlist $netlist]
}

# read a missing ring_first or ring_last as a ring that has not
# oscillated: n0 has not made its count of rising edges by the end of the run
proc cinaudit::ring_run {deck files corner_name expect rundir rp where} {
    variable RING_MARGIN
    if {[catch {run_deck $deck $files $corner_name $expect $rundir} vals opts]} {
        if {[regexp {ring_(first|last)} $vals]} {
            error "$where: the ring has not oscillated: n0 has not made [dict get $rp last] rising edges in [dict get $rp tstop] s, $RING_MARGIN times the time an estimated period of [num [dict get $rp period]] s gives them: $vals"
        }
        return -options $opts $vals
    }
    return $vals
}

proc cinaudit::char_ring {args} {
    set cmd char_ring
    parse_key_args $cmd args keys {-corner} flags {}
    check_argc $cmd $args 1 NAME
    set name [lindex $args 0]
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    set corner_name $keys(-corner)
    corner $corner_name $cmd
    ring $name $cmd
    set d [ring_deck $name $corner_name]
    set rp [dict get $d plan]
    set nl [dict get $d netlist]
    set where "$cmd $name ($corner_name, $nl)"
    set vals [ring_run [dict get $d deck] [dict get $d files] $corner_name [dict get $d expect] [ring_run_folder $name $corner_name] $rp $where]
    set f [ring_figures $rp $vals $where]
    set stages [dict get [ring $name] stages]
    set r [dict create ring $name corner $corner_name netlist $nl n [dict get $rp n] \
        skip [dict get $rp skip] count [dict get $rp count] tstop [dict get $rp tstop] tmax [dict get $rp tmax] \
        estimate [dict get $d estimate period] cells [lmap s $stages {dict get $s cell}] \
        pins [lmap s $stages {dict get $s pin}] outs [lmap s $stages {dict get $s out}]]
    return [dict merge $r $f]
}

proc cinaudit::ring_results {name corner_name {netlist ""}} {
    variable current_netlist
    if {$netlist eq ""} { set netlist $current_netlist }
    set r [read_dict_file [build_path rings $netlist $corner_name $name.tcl] "ring $name at $corner_name ($netlist)"]
    foreach k {period summed summed_op stages cells pins} {
        if {![dict exists $r $k]} {
            error "ring $name at $corner_name ($netlist): no $k in [build_path rings $netlist $corner_name $name.tcl]"
        }
    }
    return $r
}

# ring slews of a pin
proc cinaudit::ring_heldout {cellname pin corner_name} {
    variable ring_order
    set tu [dict get [corner $corner_name] header time_s]
    set out {}
    foreach name $ring_order {
        set here {}
        set k 0
        foreach s [dict get [ring $name] stages] {
            if {[dict get $s cell] eq $cellname && [dict get $s pin] eq $pin} { lappend here $k }
            incr k
        }
        if {![llength $here]} continue
        set stages [dict get [ring_results $name $corner_name] stages]
        foreach e {rise fall} {
            set sum 0.0
            foreach k $here { set sum [expr {$sum + [dict get [lindex $stages $k] slew_in_$e]}] }
            lappend out [expr {[format %.4g [expr {$sum / [llength $here] / $tu}]] * $tu}]
        }
    }
    return [lsort -real -unique $out]
}

# s2 from the ring slews
proc cinaudit::ring_s2 {corner_name} {
    variable ring_order
    set slews {}
    foreach nl [dict get [kit [dict get [corner $corner_name] kit]] netlists] {
        foreach name $ring_order {
            foreach st [dict get [ring_results $name $corner_name $nl] stages] {
                lappend slews [dict get $st slew_in_rise] [dict get $st slew_in_fall]
            }
        }
    }
    if {![llength $slews]} {
        error "ring_s2: no ring is defined (rings.tcl)"
    }
    return [s2_of_slews $slews]
}

proc cinaudit::s2_of_slews {slews} {
    set m [median $slews]
    return [dict create median $m s2 [expr {round($m / 10e-12) * 10e-12}] count [llength $slews]]
}
