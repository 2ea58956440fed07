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
    # the four tables of an arc
    variable ARC_TABLES {cell_rise cell_fall rise_transition fall_transition}
    # gate 4 bound between points
    variable ARC_BETWEEN_REL 0.05
    variable ARC_BETWEEN_ABS 2e-12
    # split a cell whose middle reads past this share of gate 4's bound,
    # because a geometric middle reads 94% of an even curvature's peak
    # between points two to three times apart
    variable ARC_REFINE_SHARE 0.9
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

# geometric middles of an index
proc cinaudit::index_middles {index} {
    set out {}
    foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
        set m [lib_num [expr {sqrt($a * $b)}]]
        if {!($m > $a && $m < $b)} {
            error "index_middles: the geometric middle of $a and $b rounds to $m, not between them"
        }
        lappend out $m
    }
    return $out
}

# grid points, ids from idvar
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

proc cinaudit::arc_between_bound {direct} {
    variable ARC_BETWEEN_REL
    variable ARC_BETWEEN_ABS
    return [expr {max($ARC_BETWEEN_REL * abs($direct), $ARC_BETWEEN_ABS)}]
}

proc cinaudit::arc_bound_words {} {
    variable ARC_BETWEEN_REL
    variable ARC_BETWEEN_ABS
    return "max([format %g [expr {100 * $ARC_BETWEEN_REL}]]%, [format %g [expr {$ARC_BETWEEN_ABS * 1e12}]] ps)"
}

# base tables, rows by slew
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

# gate 4 points at the cells' middles, ids from idvar
proc cinaudit::arc_check_points {r cells corner_name idvar} {
    upvar 1 $idvar id
    set header [dict get [corner $corner_name] header]
    set tu [dict get $header time_s]
    set cu [dict get $header cap_f]
    set points {}
    foreach cl $cells {
        lassign [arc_cell_middle $cl] s c
        set pt [arc_point arc.sp $r [incr id] [expr {$s * $tu}] [expr {$c * $cu}] $corner_name]
        dict set pt cell_key $cl
        lappend points $pt
    }
    return $points
}

# grid points, ids from idvar
proc cinaudit::arc_grid_points {r pairs corner_name idvar} {
    upvar 1 $idvar id
    set header [dict get [corner $corner_name] header]
    set tu [dict get $header time_s]
    set cu [dict get $header cap_f]
    set points {}
    foreach sc $pairs {
        lassign $sc s c
        set pt [arc_point arc.sp $r [incr id] [expr {$s * $tu}] [expr {$c * $cu}] $corner_name]
        dict set pt pair $sc
        lappend points $pt
    }
    return $points
}

# cells of a grid, as {s_lo s_hi c_lo c_hi}
proc cinaudit::arc_cells {i1 i2} {
    set out {}
    foreach sa [lrange $i1 0 end-1] sb [lrange $i1 1 end] {
        foreach ca [lrange $i2 0 end-1] cb [lrange $i2 1 end] {
            lappend out [list $sa $sb $ca $cb]
        }
    }
    return $out
}

# geometric middle of a cell, in index units
proc cinaudit::arc_cell_middle {cl} {
    lassign $cl sa sb ca cb
    return [list [lindex [index_middles [list $sa $sb]] 0] [lindex [index_middles [list $ca $cb]] 0]]
}

# why an arc cannot be written, "" where it can
proc cinaudit::arc_unwritable {netlist corner_name cellname arc pending g1} {
    if {!$g1} { return "the corner is left out by gate 1" }
    set key [arc_key $netlist $corner_name $cellname $arc]
    if {[dict exists $pending $key]} { return "the arc stands in signoff/pending as $key" }
    return ""
}

# gate 4 points of the base grid
proc cinaudit::arc_between_part {r corner_name idvar} {
    upvar 1 $idvar id
    set cells [arc_cells [dict get $r index_1_lib] [dict get $r index_2_lib]]
    return [dict create plan $r points [arc_check_points $r $cells $corner_name id]]
}

# gate 4 figures, cell -> {slew load figures}
proc cinaudit::arc_between_figures {part vals corner_name where} {
    set ap [dict get $part plan]
    set out [dict create]
    foreach pt [dict get $part points] {
        dict set out [dict get $pt cell_key] [list {*}[arc_cell_middle [dict get $pt cell_key]] \
            [arc_figures $ap $pt $vals $corner_name $where]]
    }
    return $out
}

# figures hold the four tables
proc cinaudit::arc_figures_check {figs what} {
    variable ARC_TABLES
    foreach k $ARC_TABLES {
        if {[catch {dict exists $figs $k} has] || !$has || ![string is double -strict [dict get $figs $k]]} {
            error "$what has no $k"
        }
    }
}

proc cinaudit::arc_between_results {cellname corner_name {file ""}} {
    set nl [dict get [cell $cellname] netlist]
    if {$file eq ""} { set file [build_path arcs $nl $corner_name $cellname.between.tcl] }
    set all [read_dict_file $file "gate 4 runs of $cellname"]
    set base [arc_base_results $cellname $corner_name]
    set what "gate 4 runs of $cellname at $corner_name ($nl)"
    foreach arc [cell_arcs $cellname] {
        if {![dict exists $all $arc] || [catch {dict size [dict get $all $arc]}]
            || ![dict exists $all $arc not_run] || ![dict exists $all $arc cells]
            || [catch {dict size [dict get $all $arc cells]}]} {
            error "$what: no record of $arc in $file"
        }
        set got [dict get $all $arc cells]
        if {[dict get $all $arc not_run] ne ""} {
            if {[dict size $got]} {
                error "$what: $arc is not run ([dict get $all $arc not_run]) but has points in $file"
            }
            continue
        }
        set r [dict get $base $arc]
        set cells [arc_cells [dict get $r index_1_lib] [dict get $r index_2_lib]]
        foreach cl $cells {
            if {![dict exists $got $cl]} {
                error "$what: $arc: no point in the cell $cl of the base grid ($file)"
            }
            set p [dict get $got $cl]
            if {[llength $p] != 3 || [lrange $p 0 1] ne [arc_cell_middle $cl]} {
                error "$what: $arc: the point of cell $cl is not {[arc_cell_middle $cl] figures}: '$p'"
            }
            arc_figures_check [lindex $p 2] "$what: $arc: the point of cell $cl"
        }
        if {[dict size $got] != [llength $cells]} {
            error "$what: $arc: [dict size $got] points for the [llength $cells] cells of the base grid"
        }
    }
    return $all
}

# gate 4 rows of an arc, checks {slew load figures}
proc cinaudit::arc_between_rows {r checks header} {
    variable ARC_TABLES
    set tu [dict get $header time_s]
    set cu [dict get $header cap_f]
    set rows {}
    foreach p $checks {
        lassign $p s c figs
        foreach k $ARC_TABLES {
            set t [interp2 [dict get $r index_1] [dict get $r index_2] [dict get $r tables $k] [expr {$s * $tu}] [expr {$c * $cu}]]
            set d [dict get $figs $k]
            set b [arc_between_bound $d]
            lappend rows [list [dict get $r cell] [dict get $r arc] $k \
                [format %.6g [expr {$s * $tu * 1e9}]] [format %.6g [expr {$c * $cu * 1e15}]] \
                [format %.2f [expr {$t * 1e12}]] [format %.2f [expr {$d * 1e12}]] \
                [format %+.2f [expr {($t - $d) * 1e12}]] [format %.2f [expr {$b * 1e12}]] \
                [expr {abs($t - $d) <= $b ? "pass" : "fail"}] [expr {abs($t - $d) / $b}]]
        }
    }
    return $rows
}

# worst gate 4 row, ties to first
proc cinaudit::arc_between_worst {rows} {
    set worst ""
    foreach r $rows {
        if {$worst eq "" || [lindex $r 10] > [lindex $worst 10]} { set worst $r }
    }
    if {$worst eq ""} { return "" }
    return "[join [lrange $worst 0 8] { }] ([format %.0f [expr {100 * [lindex $worst 10]}]]% of the bound)"
}

# gate 4 of a cell's arcs
proc cinaudit::arc_between_gate {cellname corner_name} {
    set header [dict get [corner $corner_name] header]
    set ar [arc_results $cellname $corner_name]
    set out [dict create]
    foreach arc [cell_arcs $cellname] {
        set r [dict get $ar $arc]
        if {[dict get $r not_run] ne ""} {
            dict set out $arc [dict create run 0 why [dict get $r not_run] ok 0 rows {} misses {} worst ""]
            continue
        }
        set rows [arc_between_rows $r [dict get $r checks] $header]
        if {![llength $rows]} {
            error "gate 4 of $cellname $arc at $corner_name: the final tables have no point to read"
        }
        set miss [lsearch -all -inline -index 9 $rows fail]
        dict set out $arc [dict create run 1 why "" ok [expr {![llength $miss]}] rows $rows misses $miss \
            worst [arc_between_worst $rows]]
    }
    return $out
}

# tables of a grid from its values
proc cinaudit::arc_grid_tables {i1 i2 values} {
    variable ARC_TABLES
    set tables [dict create]
    foreach k $ARC_TABLES {
        dict set tables $k [lmap s $i1 {lmap c $i2 {dict get $values [list $s $c] $k}}]
    }
    return $tables
}

# cells past the refinement share, worst first
proc cinaudit::arc_cell_misses {r checks header limit} {
    set out {}
    dict for {cl p} $checks {
        set share 0.0
        foreach row [arc_between_rows $r [list $p] $header] {
            set share [expr {max($share, [lindex $row 10])}]
        }
        if {$share > $limit} { lappend out [list $cl $share] }
    }
    # lower slew, then lower load, on a tie
    set out [lsort -real -index {0 2} $out]
    set out [lsort -real -index {0 0} $out]
    return [lsort -real -decreasing -index 1 $out]
}

# middles that join the grid
proc cinaudit::arc_joins {i1 i2 misses most} {
    set new1 {}
    set new2 {}
    foreach m $misses {
        lassign [arc_cell_middle [lindex $m 0]] s c
        if {$s ni $new1 && [llength $i1] + [llength $new1] < $most} { lappend new1 $s }
        if {$c ni $new2 && [llength $i2] + [llength $new2] < $most} { lappend new2 $c }
    }
    return [list $new1 $new2]
}

# one round: the joins, the missed middles that become grid values, the
# checks of the cells left whole, the grid points and cells still to run
proc cinaudit::arc_refine_step {i1 i2 values checks misses most} {
    lassign [arc_joins $i1 $i2 $misses $most] new1 new2
    set i1 [lsort -real [concat $i1 $new1]]
    set i2 [lsort -real [concat $i2 $new2]]
    foreach m $misses {
        set p [dict get $checks [lindex $m 0]]
        if {[lindex $p 0] in $i1 && [lindex $p 1] in $i2} {
            dict set values [lrange $p 0 1] [lindex $p 2]
        }
    }
    set cells [arc_cells $i1 $i2]
    set kept [dict create]
    foreach cl $cells {
        if {[dict exists $checks $cl]} { dict set kept $cl [dict get $checks $cl] }
    }
    set pairs {}
    foreach s $i1 {
        foreach c $i2 {
            if {![dict exists $values [list $s $c]]} { lappend pairs [list $s $c] }
        }
    }
    set fresh [lmap cl $cells {expr {[dict exists $kept $cl] ? [continue] : $cl}}]
    return [dict create joined_slews $new1 joined_loads $new2 index_1 $i1 index_2 $i2 \
        values $values checks $kept pairs $pairs fresh $fresh]
}

# grid values from a table set
proc cinaudit::arc_grid_values {r} {
    variable ARC_TABLES
    set values [dict create]
    set i 0
    foreach s [dict get $r index_1_lib] {
        set j 0
        foreach c [dict get $r index_2_lib] {
            set figs [dict create]
            foreach k $ARC_TABLES {
                dict set figs $k [lindex [dict get $r tables $k] $i $j]
            }
            dict set values [list $s $c] $figs
            incr j
        }
        incr i
    }
    return $values
}

# where a cell's middle reads past ARC_REFINE_SHARE of gate 4's bound, the
# middle's slew and load join the grid, each new cell gets its own middle
# point, and the cells are read again; one deck a round. An arc that cannot
# be written keeps its base grid
proc cinaudit::arc_refine_all {cellname corner_name where} {
    variable ARC_POINTS_MAX
    variable ARC_REFINE_SHARE
    set header [dict get [corner $corner_name] header]
    set tu [dict get $header time_s]
    set cu [dict get $header cap_f]
    set nl [dict get [cell $cellname] netlist]

    set all [dict create]
    if {[llength [cell_arcs $cellname]]} {
        set base [arc_base_results $cellname $corner_name]
        set between [arc_between_results $cellname $corner_name]
    }
    foreach arc [cell_arcs $cellname] {
        set r [dict get $base $arc]
        set i1 [dict get $r index_1_lib]
        set i2 [dict get $r index_2_lib]
        set values [arc_grid_values $r]
        set checks [dict get $between $arc cells]
        set rounds 0
        set joined1 {}
        set joined2 {}
        set ran 0
        dict set r not_run [dict get $between $arc not_run]
        while {[dict get $r not_run] eq ""} {
            set misses [arc_cell_misses $r $checks $header $ARC_REFINE_SHARE]
            if {![llength $misses]} break
            set step [arc_refine_step $i1 $i2 $values $checks $misses $ARC_POINTS_MAX]
            if {![llength [dict get $step joined_slews]] && ![llength [dict get $step joined_loads]]} break
            incr rounds
            lappend joined1 {*}[dict get $step joined_slews]
            lappend joined2 {*}[dict get $step joined_loads]
            set i1 [dict get $step index_1]
            set i2 [dict get $step index_2]
            set values [dict get $step values]
            set checks [dict get $step checks]

            set id 0
            set gp [arc_grid_points $r [dict get $step pairs] $corner_name id]
            set cp [arc_check_points $r [dict get $step fresh] $corner_name id]
            set vals [run_points gate.sp $cellname $corner_name [concat $gp $cp] \
                [dict create generator char_ring_gate what "ring arc $arc gate 4 round $rounds"]]
            incr ran [expr {[llength $gp] + [llength $cp]}]
            set at "$where, arc $arc, round $rounds"
            foreach pt $gp {
                dict set values [dict get $pt pair] [arc_figures $r $pt $vals $corner_name $at]
            }
            foreach pt $cp {
                set cl [dict get $pt cell_key]
                dict set checks $cl [list {*}[arc_cell_middle $cl] [arc_figures $r $pt $vals $corner_name $at]]
            }
            dict set r index_1_lib $i1
            dict set r index_2_lib $i2
            dict set r index_1 [lmap s $i1 {expr {$s * $tu}}]
            dict set r index_2 [lmap c $i2 {expr {$c * $cu}}]
            dict set r tables [arc_grid_tables $i1 $i2 $values]
        }
        dict set r joined_slews [lsort -real $joined1]
        dict set r joined_loads [lsort -real $joined2]
        dict set r rounds $rounds
        dict set r refine_points $ran
        dict set r checks [dict values $checks]
        dict set all $arc $r
    }
    return $all
}

proc cinaudit::arc_base_results {cellname corner_name {file ""}} {
    set nl [dict get [cell $cellname] netlist]
    if {$file eq ""} { set file [build_path arcs $nl $corner_name $cellname.tcl] }
    return [arc_results_read $cellname $corner_name $file {} "base tables"]
}

proc cinaudit::arc_results {cellname corner_name {file ""}} {
    set nl [dict get [cell $cellname] netlist]
    if {$file eq ""} { set file [build_path arcs $nl $corner_name $cellname.final.tcl] }
    return [arc_results_read $cellname $corner_name $file {checks joined_slews joined_loads rounds not_run} "final tables"]
}

proc cinaudit::arc_results_read {cellname corner_name file keys what} {
    variable ARC_TABLES
    set nl [dict get [cell $cellname] netlist]
    set all [read_dict_file $file "arc results of $cellname"]
    foreach arc [cell_arcs $cellname] {
        if {![dict exists $all $arc tables]} {
            error "arc results of $cellname at $corner_name ($nl): no tables of $arc"
        }
        foreach k $ARC_TABLES {
            if {![dict exists $all $arc tables $k]} {
                error "arc results of $cellname at $corner_name ($nl): $arc has no $k table"
            }
        }
        foreach k $keys {
            if {![dict exists $all $arc $k]} {
                error "arc results of $cellname at $corner_name ($nl): $arc has no $k in its $what ($file)"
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
    set joined {}
    foreach {k words} {joined_slews input_net_transition joined_loads total_output_net_capacitance} {
        if {[llength [dict get $r $k]]} { lappend joined "$words [join [dict get $r $k] {, }]" }
    }
    return "ring arc [dict get $r cell] [dict get $r arc] grid [llength $i1] x [llength $i2]: input_net_transition [lindex $i1 0] to [lindex $i1 end], total_output_net_capacitance [lindex $i2 0] to [lindex $i2 end] ([expr {[llength $joined] ? "joined by gate 4 in [dict get $r rounds] round(s): [join $joined {; }]" : "no point joined"}]) (when [dict get $r when], [dict get $r sense])"
}
