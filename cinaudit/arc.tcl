namespace eval cinaudit {
    # arcs by cell and PIN-OUT
    variable arcs
    array set arcs {}
    # table points an axis
    variable ARC_POINTS 8
    variable ARC_POINTS_MAX 12
    # first load above own capacitance
    variable ARC_FIRST_ABOVE 0.5e-15
    # the input edge starts here
    variable ARC_START 20e-12
    # stop near the far rail
    variable ARC_DONE 0.01
    # run limit
    variable ARC_LIMIT_FIXED 10e-9
    variable ARC_LIMIT_TAUS 20
    # size the maximum step from the output's time constant, not from the
    # ramp alone, because a slow input still gives a fast output
    variable ARC_STEP_SHARE 0.02
    variable ARC_STEP_TIME 20e-12
    variable ARC_STEP_RAMP 0.002
}

proc cinaudit::define_arc {args} {
    variable arcs
    variable ARC_POINTS
    variable ARC_POINTS_MAX
    set cmd define_arc
    parse_key_args $cmd args keys {-points -points_at} flags {}
    check_argc $cmd $args 3 "CELL PIN OUT"
    lassign $args cellname pin out
    if {[listed_elsewhere $cellname]} return
    set c [input_pin $cellname $pin $cmd]
    if {$out ni [dict get $c outputs]} {
        error "$cmd: $cellname $out is not an output (outputs: [dict get $c outputs])"
    }
    set n $ARC_POINTS
    if {[info exists keys(-points)]} { set n $keys(-points) }
    set at [dict create]
    if {[info exists keys(-points_at)]} {
        if {[llength $keys(-points_at)] % 2} {
            error "$cmd: -points_at needs NETLIST/CORNER N pairs, got '$keys(-points_at)'"
        }
        foreach {unit m} $keys(-points_at) {
            if {![regexp {^[A-Za-z0-9_-]+/[A-Za-z0-9_]+$} $unit]} {
                error "$cmd: -points_at: '$unit' is not NETLIST/CORNER"
            }
            dict set at $unit $m
        }
    }
    foreach m [concat $n [dict values $at]] {
        if {![string is integer -strict $m] || $m < 2 || $m > $ARC_POINTS_MAX} {
            error "$cmd: $cellname $pin-$out: $m points an axis is outside 2 to $ARC_POINTS_MAX"
        }
    }

    # side state drives OUT
    set p [plan $cellname $pin]
    if {[dict get $p output] ne $out} {
        error "$cmd: $cellname $pin: its switching state drives [dict get $p output], not $out"
    }
    dict set arcs($cellname) $pin-$out [dict create pin $pin out $out points $n points_at $at]
    return $pin-$out
}

proc cinaudit::cell_arcs {cellname} {
    variable arcs
    if {![info exists arcs($cellname)]} { return {} }
    return [dict keys $arcs($cellname)]
}

proc cinaudit::arc_def {cellname arc} {
    variable arcs
    if {![info exists arcs($cellname)] || ![dict exists $arcs($cellname) $arc]} {
        error "arc: no arc $arc of $cellname defined (define_arc)"
    }
    return [dict get $arcs($cellname) $arc]
}

proc cinaudit::arc_points {cellname arc corner_name} {
    set d [arc_def $cellname $arc]
    set unit [dict get [cell $cellname] netlist]/$corner_name
    if {[dict exists $d points_at $unit]} { return [dict get $d points_at $unit] }
    return [dict get $d points]
}

# when condition of a state
proc cinaudit::state_when {cellname state} {
    set terms {}
    foreach p [dict get [cell $cellname] pins] {
        set n [dict get $p name]
        if {![dict exists $state $n]} continue
        lappend terms [expr {[dict get $state $n] ? $n : "!$n"}]
    }
    if {![llength $terms]} {
        error "state_when: $cellname: the state names no pin"
    }
    return [join $terms &]
}

# shipped arc's index span
proc cinaudit::kit_arc_range {cellname pin out sense corner_name} {
    set lib [dict get [corner $corner_name] liberty]
    set cg [liberty_cell $lib $cellname]
    foreach pg [lib_groups [lindex $cg 3] pin] {
        if {[lindex $pg 2 0] ne $out} continue
        foreach tg [lib_groups [lindex $pg 3] timing] {
            set st [lindex $tg 3]
            if {[lib_attr $st related_pin ""] ne $pin || [lib_attr $st timing_sense ""] ne $sense} continue
            set t [lindex [lib_groups $st cell_rise] 0]
            if {$t eq ""} continue
            set i1 [lib_numbers [lindex [lib_complexes [lindex $t 3] index_1] 0]]
            set i2 [lib_numbers [lindex [lib_complexes [lindex $t 3] index_2] 0]]
            if {[llength $i1] < 2 || [llength $i2] < 2} {
                error "kit index of $cellname $pin-$out ($sense) in $lib: cannot read index_1 '$i1' or index_2 '$i2'"
            }
            return [list [lindex $i1 0] [lindex $i1 end] [lindex $i2 0] [lindex $i2 end]]
        }
    }
    error "$lib: $cellname has no $sense timing group from $pin to $out with a cell_rise table"
}

# log-spaced index points
proc cinaudit::log_points {a b n} {
    if {!($a > 0 && $b > $a)} {
        error "log_points: needs 0 < $a < $b"
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [lib_num [expr {$a * pow($b / double($a), $i / double($n - 1))}]]
    }
    if {[llength [lsort -real -unique $out]] != $n} {
        error "log_points: $n points from $a to $b do not differ once rounded"
    }
    return $out
}

# output's own written capacitance
proc cinaudit::arc_output_caps {cellname out corner_name} {
    if {$out ni [measured_pins $cellname]} { return [dict create rise 0.0 fall 0.0] }
    set header [dict get [corner $corner_name] header]
    set cu [dict get $header cap_f]
    set w [dict get [pin_results $cellname $out $corner_name] written]
    set out [dict create]
    foreach e {rise fall} {
        dict set out $e [expr {[lib_num [expr {[dict get $w [edge_kind $w $e]] / $cu}]] * $cu}]
    }
    return $out
}

# arc plan, indices in SI
proc cinaudit::arc_plan {cellname arc corner_name} {
    variable ARC_FIRST_ABOVE
    set d [arc_def $cellname $arc]
    set pin [dict get $d pin]
    set out [dict get $d out]
    set p [plan $cellname $pin]
    set state [dict get $p switch]
    set sense [state_sense $cellname $pin $out $state]
    if {$sense eq ""} {
        error "arc $cellname $arc: $out does not follow $pin in the ring's state $state"
    }
    set header [dict get [corner $corner_name] header]
    set tu [dict get $header time_s]
    set cu [dict get $header cap_f]
    set n [arc_points $cellname $arc $corner_name]
    lassign [kit_arc_range $cellname $pin $out $sense $corner_name] s0 s1 c0 c1

    # count the output pin's own capacitance in the load index and give the
    # deck's capacitor the rest, because OpenSTA adds it to the net
    set own [arc_output_caps $cellname $out $corner_name]
    set most [expr {max([dict get $own rise], [dict get $own fall])}]
    if {$most > 0} {
        set c0 [expr {($most + $ARC_FIRST_ABOVE) / $cu}]
    }
    set i1 [log_points $s0 $s1 $n]
    set i2 [log_points $c0 $c1 $n]
    # output resistance estimate
    return [dict create cell $cellname arc $arc pin $pin out $out state $state sense $sense \
        when [state_when $cellname $state] points $n \
        index_1 [lmap s $i1 {expr {$s * $tu}}] index_2 [lmap c $i2 {expr {$c * $cu}}] \
        index_1_lib $i1 index_2_lib $i2 own_caps $own \
        r_est [expr {$s1 * $tu / ($c1 * $cu)}]]
}

# one edge's timing
proc cinaudit::arc_timing {header edge slew load r_est} {
    variable ARC_START
    variable ARC_LIMIT_FIXED
    variable ARC_LIMIT_TAUS
    variable ARC_STEP_SHARE
    variable ARC_STEP_TIME
    variable ARC_STEP_RAMP
    set g [edge_geometry $header $edge $slew]
    set ramp [dict get $g tr]
    set tau [expr {$r_est * $load}]
    set ta $ARC_START
    set times [lmap p [dict get $g p] {num [expr {$ta + $p * $ramp}]}]
    set limit [expr {$ta + $ramp + $ARC_LIMIT_FIXED + $ARC_LIMIT_TAUS * $tau}]

    # two digits, as pin decks
    set tmax [format %.1e [expr {max($ARC_STEP_SHARE * ($ARC_STEP_TIME + $tau), $ARC_STEP_RAMP * $ramp)}]]
    return [dict create ta [num $ta] tstop [num $limit] tmax [num $tmax] edge $g times $times]
}

# output edge for input edge
proc cinaudit::out_edge {sense in_edge} {
    if {$sense eq "positive_unate"} { return $in_edge }
    return [expr {$in_edge eq "rise" ? "fall" : "rise"}]
}

# shunt the integrators on an arc's bench, because their capacitors in the
# step control moved a delay at the largest load by 0.2% (xor3_1 A-X, plain
# ss) against the arc's deck of its own
proc cinaudit::arc_bench {ap load} {
    set cellname [dict get $ap cell]
    set driven [concat [list [dict get $ap pin]] [dict keys [dict get $ap state]]]
    foreach i [dict get [cell $cellname] inputs] {
        if {$i ni $driven} {
            error "arc $cellname [dict get $ap arc]: the ring's state gives $i no level"
        }
    }
    return [dict create driven $driven loads [dict create [dict get $ap out] $load] pulls {} integrate 0]
}

# one run an input edge
proc cinaudit::arc_point {tpl ap id slew c_index corner_name} {
    variable ARC_DONE
    set c [corner $corner_name]
    set header [dict get $c header]
    set vdd [dict get $c vdd]
    set pin [spice_name [dict get $ap pin]]
    set on [spice_name [dict get $ap out]]
    set text {}
    set expect {}
    set timing [dict create]
    foreach ie {rise fall} x {r f} {
        set t [arc_timing $header $ie $slew $c_index [dict get $ap r_est]]
        dict set timing $ie $t
        set oe [out_edge [dict get $ap sense] $ie]
        set load [expr {$c_index - [dict get $ap own_caps $oe]}]
        if {$load <= 0} {
            error "arc [dict get $ap cell] [dict get $ap arc]: index point $c_index F leaves no load beside the output's own $oe capacitance [dict get $ap own_caps $oe] F"
        }
        set v0 [lindex [dict get $t edge v] 0]
        set pw [list 0 [num [expr {$v0 * $vdd}]] {*}[ramp_pwl [dict get $t times] [lmap v [dict get $t edge v] {expr {$v * $vdd}}]]]
        set alters [concat [bench_alters charge.sp [dict get $ap cell] [arc_bench $ap $load]] \
            [list [render charge.sp alter [dict create pin $pin pwl [join $pw " "]]]]]
        dict for {p v} [dict get $ap state] {
            set lv [num [expr {$v * $vdd}]]
            lappend alters [render charge.sp alter [dict create pin [spice_name $p] pwl "0 $lv 1 $lv"]]
        }

        # crossings, start level, arrival
        set meas {}
        foreach k {lo mid hi} {
            set share [expr {$k eq "mid" ? [output_share $header $oe] : [dict get $header ${k}_$oe]}]
            set n a${id}_${x}_$k
            lappend meas [render charge.sp when [dict create name $n node $on volts [num [expr {$share * $vdd}]] edge $oe]]
            lappend expect $n
        }
        set n a${id}_${x}_start
        lappend meas [render charge.sp at [dict create name $n node $on at [dict get $t ta]]]
        lappend expect $n
        set done [expr {$oe eq "rise" ? (1 - $ARC_DONE) * $vdd : $ARC_DONE * $vdd}]
        set n a${id}_${x}_done
        lappend meas [render charge.sp when [dict create name $n node $on volts [num $done] edge $oe]]
        lappend expect $n
        lappend text [render $tpl point [dict create point $id what "input $ie, slew [num $slew] s, load [num $c_index] F" \
            alters [join $alters \n] node $on op [expr {$oe eq "rise" ? ">" : "<"}] volts [num $done] \
            tstep [dict get $t tmax] tstop [dict get $t tstop] tmax [dict get $t tmax] measures [join $meas \n]]]
    }
    return [dict create id $id text [join $text \n] expect $expect timing $timing slew $slew index $c_index]
}

proc cinaudit::output_share {header edge} {
    set v [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
    if {!($v > [dict get $header lo_$edge] && $v < [dict get $header hi_$edge])} {
        error "output_threshold_pct_$edge [dict get $header output_threshold_pct_$edge] is not between the slew thresholds"
    }
    return $v
}

# delays and transitions
proc cinaudit::arc_figures {ap pt vals corner_name where} {
    variable SETTLE_TOL
    set c [corner $corner_name]
    set header [dict get $c header]
    set vdd [dict get $c vdd]
    set id [dict get $pt id]
    set sense [dict get $ap sense]

    set out [dict create]
    foreach ie {rise fall} x {r f} {
        set oe [out_edge $sense $ie]
        set t [dict get $pt timing $ie]

        # output starts at its rail
        set start [expr {$oe eq "fall" ? $vdd : 0.0}]
        set v [dict get $vals a${id}_${x}_start]
        if {![settled_ok $v $start $vdd]} {
            error "$where: point $id (input $ie, [dict get $pt slew] s, [dict get $pt index] F): [dict get $ap out] is at $v V as the input starts to $ie, not within [format %g [expr {$SETTLE_TOL * 100}]]% of VDD of $start V"
        }

        set tin [lindex [dict get $t times] 2]
        set lo [dict get $vals a${id}_${x}_lo]
        set mid [dict get $vals a${id}_${x}_mid]
        set hi [dict get $vals a${id}_${x}_hi]
        set done [dict get $vals a${id}_${x}_done]
        set order [expr {$oe eq "rise" ? ($lo < $mid && $mid < $hi && $hi < $done) : ($hi < $mid && $mid < $lo && $lo < $done)}]
        if {!$order} {
            error "$where: point $id (input $ie): [dict get $ap out] $oe crosses its thresholds out of order (lower $lo s, 50% $mid s, upper $hi s, near the rail $done s)"
        }
        dict set out cell_$oe [expr {$mid - $tin}]
        dict set out ${oe}_transition [expr {abs($hi - $lo) / [dict get $header slew_derate_from_library]}]
    }
    return $out
}

# arc points, ids from idvar
proc cinaudit::arc_part {cellname arc corner_name idvar} {
    upvar 1 $idvar id
    set ap [arc_plan $cellname $arc $corner_name]
    set points {}
    foreach s [dict get $ap index_1] {
        foreach cap [dict get $ap index_2] {
            lappend points [arc_point arc.sp $ap [incr id] $s $cap $corner_name]
        }
    }
    return [dict create plan $ap points $points]
}

# tables, rows by slew
proc cinaudit::arc_tables {part vals corner_name where} {
    set ap [dict get $part plan]
    set tables [dict create]
    set n [llength [dict get $ap index_2]]
    set row {}
    foreach pt [dict get $part points] {
        set f [arc_figures $ap $pt $vals $corner_name $where]
        dict for {k v} $f { dict lappend row $k $v }
        if {[llength [dict get $row cell_rise]] == $n} {
            dict for {k v} $row { dict lappend tables $k $v }
            set row {}
        }
    }
    return [dict merge $ap [dict create netlist [dict get [cell [dict get $ap cell]] netlist] corner $corner_name tables $tables]]
}

proc cinaudit::arc_results {cellname corner_name {file ""}} {
    set nl [dict get [cell $cellname] netlist]
    if {$file eq ""} { set file [build_path arcs $nl $corner_name $cellname.tcl] }
    set all [read_dict_file $file "arc results of $cellname"]
    foreach arc [cell_arcs $cellname] {
        if {![dict exists $all $arc tables]} {
            error "arc results of $cellname at $corner_name ($nl): no tables of $arc"
        }
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $all $arc tables $k]} {
                error "arc results of $cellname at $corner_name ($nl): $arc has no $k table"
            }
        }
    }
    return $all
}

proc cinaudit::arc_template_name {n1 n2} {
    return cinaudit_delay_${n1}x$n2
}

# timing group in Liberty units
proc cinaudit::arc_timing_text {r header} {
    set tu [dict get $header time_s]
    set n1 [llength [dict get $r index_1_lib]]
    set n2 [llength [dict get $r index_2_lib]]
    set L {}
    lappend L "            timing () \{"
    lappend L "                related_pin : \"[dict get $r pin]\";"
    lappend L "                timing_sense : \"[dict get $r sense]\";"
    lappend L "                timing_type : \"combinational\";"
    lappend L "                when : \"[dict get $r when]\";"
    lappend L "                sdf_cond : \"[dict get $r when]\";"
    foreach k {cell_fall cell_rise fall_transition rise_transition} {
        set rows [dict get $r tables $k]
        if {[llength $rows] != $n1 || [lsort -unique [lmap x $rows {llength $x}]] ne $n2} {
            error "arc [dict get $r cell] [dict get $r arc]: $k is not $n1 x $n2"
        }
        lappend L "                $k (\"[arc_template_name $n1 $n2]\") \{"
        lappend L "                    index_1 (\"[join [dict get $r index_1_lib] {, }]\");"
        lappend L "                    index_2 (\"[join [dict get $r index_2_lib] {, }]\");"
        set vs [lmap row $rows {string cat \" [join [lmap v $row {lib_num [expr {$v / $tu}]}] {, }] \"}]
        lappend L "                    values ([join $vs ", \\\n                        "]);"
        lappend L "                \}"
    }
    lappend L "            \}"
    return [join $L \n]
}

# 2-D lookup, no clamp
proc cinaudit::interp2 {xs ys rows x y} {
    if {[llength $rows] != [llength $xs]} {
        error "interp2: [llength $rows] rows for [llength $xs] points of index_1"
    }
    set col {}
    foreach row $rows {
        if {[llength $row] != [llength $ys]} {
            error "interp2: a row of [llength $row] values for [llength $ys] points of index_2"
        }
        if {[catch {interp1 $ys $row $y} v]} {
            error "interp2: index_2: $v"
        }
        lappend col $v
    }
    if {[catch {interp1 $xs $col $x} v]} {
        error "interp2: index_1: $v"
    }
    return $v
}

# signoff/pending key of an arc
proc cinaudit::arc_key {netlist corner_name cellname arc} {
    return "brief:arc:$cellname/$arc/$corner_name/$netlist"
}

# written arcs, PIN-OUT
proc cinaudit::written_arcs {cellgroup} {
    set out {}
    foreach pg [lib_groups [lindex $cellgroup 3] pin] {
        foreach tg [lib_groups [lindex $pg 3] timing] {
            lappend out "[lib_attr [lindex $tg 3] related_pin ""]-[lindex $pg 2 0]"
        }
    }
    return $out
}

# library against signoff/pending arcs
proc cinaudit::arc_rule_problems {netlist corner_name written present pending} {
    variable cell_order
    set problems {}
    set lines {}
    set known {}
    foreach cellname $cell_order {
        foreach arc [cell_arcs $cellname] {
            set key [arc_key $netlist $corner_name $cellname $arc]
            lappend known $key
            set listed [dict exists $pending $key]
            if {!$written || ![dict exists $present $cellname]} {
                if {$listed} {
                    lappend problems "$key stands in signoff/pending, but [expr {$written ? "$cellname is left out of the library" : "the corner is left out"}] and its own row covers the arc: remove the arc's row"
                }
                continue
            }
            set in [expr {$arc in [written_arcs [dict get $present $cellname]]}]
            if {$in && $listed} {
                lappend problems "$key stands in signoff/pending but the arc is in the library: remove the row or leave the arc out"
            } elseif {!$in && !$listed} {
                lappend problems "$cellname $arc is left out of the library and not listed as $key in signoff/pending"
            } elseif {$in} {
                lappend lines "$cellname $arc: written"
            } else {
                lappend lines "$cellname $arc: left out, listed: [dict get $pending $key]"
            }
        }
    }
    foreach key [dict keys $pending] {
        if {[string match "brief:arc:*/$corner_name/$netlist" $key] && $key ni $known} {
            lappend problems "$key stands in signoff/pending but names no ring arc (define_arc): remove the row"
        }
    }
    return [list $problems $lines]
}

# grid line of an arc
proc cinaudit::arc_grid_line {r header} {
    set i1 [dict get $r index_1_lib]
    set i2 [dict get $r index_2_lib]
    return "ring arc [dict get $r cell] [dict get $r arc] grid [llength $i1] x [llength $i2]: input_net_transition [lindex $i1 0] to [lindex $i1 end], total_output_net_capacitance [lindex $i2 0] to [lindex $i2 end] (when [dict get $r when], [dict get $r sense])"
}
