namespace eval cinaudit {
    # gate 1 median bars
    variable KIT_MEDIAN_BAR [dict create plain 0.25 extracted 0.10]
    # gate 2 bounds
    variable HELDOUT_REL 0.05
    variable HELDOUT_ABS 0.05e-15
    variable SCALAR_REL 0.001
}

# gate bounds
proc cinaudit::kit_median_ok {median netlist} {
    variable KIT_MEDIAN_BAR
    set kind [limit_kind $netlist]
    if {![dict exists $KIT_MEDIAN_BAR $kind]} {
        error "kit median: no bar for netlist '$netlist'"
    }
    return [expr {$median <= [dict get $KIT_MEDIAN_BAR $kind]}]
}

proc cinaudit::heldout_ok {model direct} {
    variable HELDOUT_REL
    variable HELDOUT_ABS
    return [expr {abs($model - $direct) <= max($HELDOUT_REL * $direct, $HELDOUT_ABS)}]
}

proc cinaudit::scalar_ok {written direct} {
    variable SCALAR_REL
    return [expr {abs($written - $direct) <= $SCALAR_REL * $direct}]
}

# a pin's gate 2 runs
proc cinaudit::gate_points {cellname pin corner_name slews s2hold idvar} {
    upvar 1 $idvar id
    set tpl charge.sp
    set p [plan $cellname $pin]
    set s2 [lindex [pin_slews $cellname $pin $corner_name] 1]
    set points {}
    if {[dict get $p bench] eq "disabled"} {
        dict for {level state} [dict get $p levels] {
            foreach s $slews {
                lappend points [charge_point $tpl [incr id] $cellname $pin $level $state {} "" \
                    $s [dict get $p load] [dict get $p pull] $corner_name "$pin $level [num $s] s"]
            }
        }
        return $points
    }
    foreach s $slews {
        lappend points [charge_point $tpl [incr id] $cellname $pin switch [dict get $p switch] \
            [list [dict get $p output]] [dict get $p sense] $s [dict get $p load] [dict get $p pull] \
            $corner_name "$pin switch [num $s] s"]
    }
    if {$s2hold && [has_hold $p]} {
        lappend points [charge_point $tpl [incr id] $cellname $pin hold [dict get $p hold] \
            [dict get $p held] [dict get $p sense] $s2 [dict get $p load] [dict get $p pull] \
            $corner_name "$pin hold [num $s2] s"]
    }
    return $points
}

# gate 2 rows by pin
proc cinaudit::gate_rows_of {points vals corner_name where} {
    set out [dict create]
    foreach pt $points {
        set f [charge_figures $pt $vals $corner_name $where]
        dict lappend out [dict get $pt pin] [list [dict get $pt kind] [dict get $pt slew] \
            [dict get $f rise c] [dict get $f fall c]]
    }
    return $out
}

# second process of a cell
proc cinaudit::char_gate {args} {
    set cmd char_gate
    lassign [cell_command_args $cmd $args] cellname corner_name
    set c [corner $corner_name]
    set nl [dict get [cell $cellname] netlist]

    set id 0
    set points {}
    foreach pin [measured_pins $cellname] {
        set r [pin_results $cellname $pin $corner_name]
        set held [heldout_slews [dict get $r grid_slews] [lmap d [dict get $r probes] {dict get $d slew}] \
            [dict get $c heldout]]
        set s2 [lindex [pin_slews $cellname $pin $corner_name] 1]
        lappend points {*}[gate_points $cellname $pin $corner_name [lsort -real [concat $held [list $s2]]] 1 id]
    }
    set aid 0
    set parts [lmap arc [cell_arcs $cellname] {arc_part $cellname $arc $corner_name aid}]
    set arcs [join [lmap part $parts {dict get $part plan arc}] ,]
    set vals [run_points gate.sp $cellname $corner_name [concat $points {*}[lmap part $parts {dict get $part points}]] \
        [dict create generator char_gate \
            what "gate runs at the held-out slews and s2[expr {$arcs eq "" ? "" : ", ring arcs $arcs"}]"]]

    set where "$cmd $cellname ($corner_name, $nl)"
    set out [gate_rows_of $points $vals $corner_name $where]
    set all [dict create]
    foreach part $parts {
        set ap [dict get $part plan]
        dict set all [dict get $ap arc] [arc_tables $part $vals $corner_name "$where, arc [dict get $ap arc]"]
    }
    write_dict_file [build_path arcs $nl $corner_name $cellname.tcl] $all \
        "ring arcs of $cellname at $corner_name, $nl netlist"
    write_dict_file [build_path gate $nl $corner_name $cellname.tcl] $out \
        "gate 2 direct runs of $cellname at $corner_name, $nl netlist, at the held-out slews and s2: pin -> {kind slew_s rise_F fall_F}, kind switch, hold or a disabled driver's level"
    return $out
}

# third process of a cell: gate 2 at the ring slews, gate 4's middles of the
# ring arcs' base grids and the rounds of the arcs' refinement. Write the
# three files even where no deck runs, because make expects them for every
# cell
proc cinaudit::char_ring_gate {args} {
    set cmd char_ring_gate
    lassign [cell_command_args $cmd $args] cellname corner_name
    set c [corner $corner_name]
    set nl [dict get [cell $cellname] netlist]

    set id 0
    set points {}
    foreach pin [measured_pins $cellname] {
        set rings [ring_heldout $cellname $pin $corner_name]
        if {![llength $rings]} continue
        set r [pin_results $cellname $pin $corner_name]
        set held [heldout_slews [dict get $r grid_slews] [lmap d [dict get $r probes] {dict get $d slew}] \
            [concat [dict get $c heldout] $rings]]
        set at {}
        foreach s $held {
            if {[slew_among $s $rings] ne ""} { lappend at $s }
        }
        lappend points {*}[gate_points $cellname $pin $corner_name $at 0 id]
    }
    # gate 4's middles where the arc can be written
    set parts {}
    set between [dict create]
    if {[llength [cell_arcs $cellname]]} {
        set ar [arc_base_results $cellname $corner_name]
        set g1 [lindex [gate1 $corner_name $nl] 3]
        set pending [read_pending]
        set aid 0
        foreach arc [cell_arcs $cellname] {
            set why [arc_unwritable $nl $corner_name $cellname $arc $pending $g1]
            dict set between $arc [dict create not_run $why cells {}]
            if {$why eq ""} { lappend parts [arc_between_part [dict get $ar $arc] $corner_name aid] }
        }
    }
    set arcs [join [lmap part $parts {dict get $part plan arc}] ,]
    set where "$cmd $cellname ($corner_name, $nl)"
    set out [dict create]
    if {[llength $points] || [llength $parts]} {
        set vals [run_points gate.sp $cellname $corner_name [concat $points {*}[lmap part $parts {dict get $part points}]] \
            [dict create generator char_ring_gate \
                what "gate runs at the ring slews[expr {$arcs eq "" ? "" : ", ring arcs $arcs between points"}]"]]
        set out [gate_rows_of $points $vals $corner_name $where]
        foreach part $parts {
            set arc [dict get $part plan arc]
            dict set between $arc cells [arc_between_figures $part $vals $corner_name "$where, arc $arc"]
        }
    }
    write_dict_file [build_path arcs $nl $corner_name $cellname.between.tcl] $between \
        "gate 4 runs of $cellname at $corner_name, $nl netlist, at the middle of every cell of each ring arc's base grid: PIN-OUT -> not_run (why the arc cannot be written, empty where it runs) and cells {s_lo s_hi c_lo c_hi} -> {slew load figures}, slew and load in the header's units, figures in s"
    write_dict_file [build_path gate $nl $corner_name $cellname.rings.tcl] $out \
        "gate 2 direct runs of $cellname at $corner_name, $nl netlist, at the ring slews: pin -> {kind slew_s rise_F fall_F}"

    # the arcs' rounds, after the middles
    set final [arc_refine_all $cellname $corner_name $where]
    write_dict_file [build_path arcs $nl $corner_name $cellname.final.tcl] $final \
        "ring arcs of $cellname at $corner_name, $nl netlist, on their final grids, with gate 4's points (checks: {slew load figures})"
    return $out
}

# both processes' runs
proc cinaudit::gate_results {cellname corner_name} {
    set nl [dict get [cell $cellname] netlist]
    set out [read_dict_file [build_path gate $nl $corner_name $cellname.tcl] "gate runs of $cellname"]
    set rings [read_dict_file [build_path gate $nl $corner_name $cellname.rings.tcl] "gate runs of $cellname at the ring slews"]
    dict for {pin rows} $rings {
        foreach row $rows { dict lappend out $pin $row }
    }
    return $out
}

# slew matched within 1 ppm
proc cinaudit::gate_direct {gr pin kind s} {
    if {![dict exists $gr $pin]} {
        error "gate runs: no pin $pin"
    }
    foreach row [dict get $gr $pin] {
        lassign $row k sl r f
        if {$k eq $kind && abs($sl - $s) <= 1e-6 * $s} {
            return [list $r $f]
        }
    }
    error "gate runs: pin $pin has no $kind run at [num $s] s"
}

# mean over the levels
proc cinaudit::gate_direct_levels {gr pin levels s} {
    set r 0.0
    set f 0.0
    foreach level $levels {
        lassign [gate_direct $gr $pin $level $s] a b
        set r [expr {$r + $a}]
        set f [expr {$f + $b}]
    }
    set n [llength $levels]
    return [list [expr {$r / $n}] [expr {$f / $n}]]
}

# in SI units
proc cinaudit::written_pin {pingroup header} {
    set cu [dict get $header cap_f]
    set tu [dict get $header time_s]
    set b [lindex $pingroup 3]
    set w [dict create]
    foreach a {capacitance rise_capacitance fall_capacitance miller_rise_capacitance miller_fall_capacitance} {
        set v [lib_attr $b $a ""]
        if {$v ne ""} { dict set w $a [expr {$v * $cu}] }
    }
    set rc [lindex [lib_groups $b receiver_capacitance] 0]
    if {$rc ne ""} {
        foreach k {1 2} {
            foreach e {rise fall} {
                set t [lindex [lib_groups [lindex $rc 3] receiver_capacitance${k}_$e] 0]
                if {$t eq ""} continue
                set idx [lib_numbers [lindex [lib_complexes [lindex $t 3] index_1] 0]]
                set vals [lib_numbers [lindex [lib_complexes [lindex $t 3] values] 0]]
                dict set w index_${k}_$e [lmap x $idx {expr {$x * $tu}}]
                dict set w c${k}_$e [lmap x $vals {expr {$x * $cu}}]
            }
        }
    }
    return $w
}

# a cell's gate 2 rows
proc cinaudit::gate2_rows {cellname corner_name cellgroup} {
    set c [corner $corner_name]
    set header [dict get $c header]
    set gr [gate_results $cellname $corner_name]
    set rows {}
    set pins [lib_groups [lindex $cellgroup 3] pin]
    foreach pin [measured_pins $cellname] {
        set pg ""
        foreach g $pins { if {[lindex $g 2 0] eq $pin} { set pg $g } }
        if {$pg eq ""} {
            error "gate 2: $cellname has no pin $pin in the written Liberty"
        }
        set w [written_pin $pg $header]
        set s2 [lindex [pin_slews $cellname $pin $corner_name] 1]
        set r [pin_results $cellname $pin $corner_name]
        set probes [lmap d [dict get $r probes] {dict get $d slew}]

        # disabled driver, mean of levels
        if {[dict get $r bench] eq "disabled"} {
            set levels [dict keys [dict get $r levels]]
            set direct [list gate_direct_levels $gr $pin $levels]
        } else {
            set direct [list gate_direct $gr $pin switch]
        }
        set rings [ring_heldout $cellname $pin $corner_name]
        foreach e {rise fall} ei {0 1} {
            foreach k {index_1_ index_2_ c1_ c2_} {
                if {![dict exists $w $k$e]} {
                    error "gate 2: $cellname $pin has no receiver_capacitance[string index $k end-1]_$e table"
                }
            }
            if {[dict get $w index_1_$e] ne [dict get $w index_2_$e] || [dict get $w index_1_$e] ne [dict get $w index_1_rise]} {
                error "gate 2: $cellname $pin: receiver tables have different indices"
            }

            # held-out slews
            lassign [edge_spans $header $e] w1 w2
            set held [heldout_slews [dict get $w index_1_$e] $probes [concat [dict get $c heldout] $rings]]
            foreach s $held {
                set d [lindex [{*}$direct $s] $ei]
                set m [receiver_model [dict get $w index_1_$e] [dict get $w c1_$e] [dict get $w c2_$e] $w1 $w2 $s]
                set kind [expr {[slew_among $s $rings] ne "" ? "ring" : "heldout"}]
                lappend rows [gate_row $cellname $pin $e $kind $s $m $d [heldout_ok $m $d] $header]
            }

            # check a disabled driver's edge scalar at s2 only where the shipped pin has one
            if {[dict get $r bench] eq "disabled"} {
                set has [dict exists [shipped_caps $corner_name $cellname $pin] ${e}_capacitance]
                if {$has && ![dict exists $w ${e}_capacitance]} {
                    error "gate 2: $cellname $pin has no ${e}_capacitance, which the shipped pin has"
                }
                if {!$has && [dict exists $w ${e}_capacitance]} {
                    error "gate 2: $cellname $pin has ${e}_capacitance, which the shipped pin does not have"
                }
                if {!$has} continue
            } elseif {![dict exists $w ${e}_capacitance]} {
                error "gate 2: $cellname $pin has no ${e}_capacitance"
            }
            set d [lindex [{*}$direct $s2] $ei]
            set m [dict get $w ${e}_capacitance]
            lappend rows [gate_row $cellname $pin $e scalar $s2 $m $d [scalar_ok $m $d] $header]
        }

        # disabled driver, capacitance at s2
        if {[dict get $r bench] eq "disabled"} {
            if {![dict exists $w capacitance]} {
                error "gate 2: $cellname $pin has no capacitance"
            }
            lassign [{*}$direct $s2] dr df
            set d [expr {($dr + $df) / 2.0}]
            set m [dict get $w capacitance]
            lappend rows [gate_row $cellname $pin mean scalar $s2 $m $d [scalar_ok $m $d] $header]
        }
    }
    return $rows
}

# slews in Liberty time units
proc cinaudit::written_grids {cellname corner_name cellgroup} {
    set header [dict get [corner $corner_name] header]
    set out {}
    foreach g [lib_groups [lindex $cellgroup 3] pin] {
        set pin [lindex $g 2 0]
        if {$pin ni [measured_pins $cellname]} continue
        set w [written_pin $g $header]
        if {![dict exists $w index_1_rise]} {
            error "gate 2: $cellname $pin has no receiver_capacitance1_rise table"
        }
        lappend out [list $cellname $pin [lmap s [dict get $w index_1_rise] {format %.4g [expr {$s / [dict get $header time_s]}]}]]
    }
    return $out
}

proc cinaudit::gate_row {cellname pin e kind s m d ok header} {
    return [list $cellname $pin $e $kind [format %.4g [expr {$s / [dict get $header time_s]}]] \
        [format %.4f [expr {$m * 1e15}]] [format %.4f [expr {$d * 1e15}]] \
        [expr {$ok ? "pass" : "fail"}] [format %+.2f [expr {100.0 * ($m - $d) / $d}]]]
}

# probes unmet at full grid
proc cinaudit::unmet_probes {corner_name header} {
    variable cell_order
    set out {}
    foreach cellname $cell_order {
        foreach pin [measured_pins $cellname] {
            set u [dict get [pin_results $cellname $pin $corner_name] unmet]
            if {$u eq ""} continue
            lappend out [format "%s %s %s %.4g %s" $cellname $pin [dict get $u probe] \
                [expr {[dict get $u slew] / [dict get $header time_s]}] [dict get $u why]]
        }
    }
    return $out
}

# worst row, ties to first
proc cinaudit::gate2_worst {rows} {
    set items [dict create]
    set byname [dict create]
    foreach r $rows {
        set k [join [lrange $r 0 4] " "]
        if {[dict exists $items $k]} {
            error "gate 2: two rows for $k"
        }
        dict set items $k [lindex $r 8]
        dict set byname $k $r
    }
    set r [dict get $byname [pick worst $items]]
    return [list {*}[lrange $r 0 2] {*}[lrange $r 4 6] [lindex $r 8]]
}

# kind -> farads
proc cinaudit::shipped_caps {corner_name cellname pin} {
    set c [corner $corner_name]
    set out [dict create]
    foreach sp [liberty_pins [liberty_cell [dict get $c liberty] $cellname]] {
        if {[dict get $sp name] ne $pin} continue
        foreach kind {capacitance rise_capacitance fall_capacitance} {
            if {[dict get $sp $kind] ne ""} {
                dict set out $kind [expr {[dict get $sp $kind] * [dict get $c header cap_f]}]
            }
        }
    }
    return $out
}

proc cinaudit::kit_errors {corner_name} {
    variable cell_order
    set out {}
    foreach cellname $cell_order {
        foreach pin [measured_pins $cellname] {
            set w [dict get [pin_results $cellname $pin $corner_name] written]
            dict for {kind sv} [shipped_caps $corner_name $cellname $pin] {
                set mv [dict get $w $kind]
                lappend out [list $cellname $pin $kind $sv $mv [expr {($mv - $sv) / $sv}]]
            }
        }
    }
    return $out
}

# gate 1 kit median
proc cinaudit::gate1 {corner_name netlist} {
    variable KIT_MEDIAN_BAR
    set errs [kit_errors $corner_name]
    set med [median [lmap x $errs {expr {abs([lindex $x 5])}}]]
    return [list $med [llength $errs] [dict get $KIT_MEDIAN_BAR [limit_kind $netlist]] [kit_median_ok $med $netlist]]
}

# signoff/pending rows
proc cinaudit::pending_parse {text where} {
    set rows {}
    set problems {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [regexp {^\s*#} $line]} continue
        if {[regexp {^\S+$} [string trimright $line]]} {
            lappend problems "$where:$number: row has no reason: $line"
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend problems "$where:$number: cannot read the row as KEY REASON: $line"
            continue
        }
        if {[dict exists $seen $key]} {
            lappend problems "$where:$number: key $key repeats line [dict get $seen $key]: $line"
            continue
        }
        dict set seen $key $number
        lappend rows [list $number $key [string trim $reason] $line]
    }
    return [list $rows $problems]
}

proc cinaudit::read_pending {} {
    variable root
    set file [file join $root signoff pending]
    if {![file readable $file]} {
        error "no signoff/pending"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    lassign [pending_parse $text signoff/pending] rows problems
    if {[llength $problems]} {
        error [join $problems \n]
    }
    set out [dict create]
    foreach row $rows {
        dict set out [lindex $row 1] [lindex $row 2]
    }
    return $out
}

# s2 by the rings' rule
proc cinaudit::s2_rule {corner_name} {
    variable ring_order
    set c [corner $corner_name]
    set tu [dict get $c header time_s]
    set s2 [lindex [dict get $c slews] 1]

    # no ring yet
    if {![llength $ring_order]} {
        return [list 1 [format "s2 rule: kit %s has no ring yet (rings.tcl), so s2 %g ns is the first choice of corners.tcl" \
            [dict get $c kit] [expr {$s2 / $tu}]]]
    }
    set rs [ring_s2 $corner_name]
    set ok [expr {abs($s2 - [dict get $rs s2]) <= 1e-6 * $s2}]
    set line [format "s2 rule: median input slew of the %s ring stages over the netlists %s %.2f ps (%d slews), rounded to 10 ps %.0f ps; s2 %g ns: %s" \
        $corner_name [join [dict get [kit [dict get $c kit]] netlists] " and "] [expr {[dict get $rs median] * 1e12}] [dict get $rs count] [expr {[dict get $rs s2] * 1e12}] \
        [expr {$s2 / $tu}] [expr {$ok ? "pass" : "FAIL, set s2 of corner $corner_name to the rounded median in corners.tcl"}]]
    return [list $ok $line]
}

proc cinaudit::run_gates {args} {
    variable cell_order
    variable current_netlist
    variable root
    set cmd run_gates
    parse_key_args $cmd args keys {-corner} flags {}
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    set corner_name $keys(-corner)
    set c [corner $corner_name $cmd]
    set nl $current_netlist
    set libfile [build_path lib $nl $corner_name cinaudit.lib]
    set libname [file join build lib $nl $corner_name cinaudit.lib]
    set pending [read_pending]

    set ok 1
    set R {}
    lappend R "# gates of cinaudit (make gates), corner $corner_name, $nl netlists, [ngspice_version]"

    # gate 1, written or not
    lassign [gate1 $corner_name $nl] med count bar g1
    set present [dict create]
    set rows_of [dict create]
    if {$g1} {
        if {![file readable $libfile]} {
            error "$cmd: no written library $libfile"
        }
        lappend R "# written library: $libname"
        set present [lib_cells [lib_read_library $libfile]]
    } else {
        lappend R "# no written library: gate 1 leaves the corner out; gate 2 reads each cell's fragments"
        if {[file exists $libfile]} {
            set ok 0
            lappend R "  $libname exists although gate 1 leaves the corner out: run the merge again"
        }
        foreach cellname $cell_order {
            set g [liberty_parse_cell_text [cell_text $cellname $corner_name] $cellname]
            set rows [gate2_rows $cellname $corner_name $g]
            dict set rows_of $cellname $rows
            if {![llength [lsearch -all -inline -index 7 $rows fail]]} {
                dict set present $cellname $g
            }
        }
    }
    lappend R [format "gate 1 kit median: |e| median %.2f%% over %d (pin, kind), bar %.0f%%: %s" \
        [expr {100 * $med}] $count [expr {100 * $bar}] [expr {$g1 ? "pass, corner written" : "miss, corner left out"}]]

    # corner rule
    set status [dict create $corner_name [list [expr {$g1 ? "written" : "left_out"}] $med]]
    set toml [file join $root signoff cinaudit-$nl.toml]
    set problems [corner_rule_problems $nl $status $pending [signoff_corner_libs_file $toml]]
    foreach pr $problems {
        set ok 0
        lappend R "  FAIL: $pr"
    }

    # gate 2
    set all {}
    foreach cellname $cell_order {
        set key "cinaudit-$nl:liberty:$cellname/$corner_name/present"
        if {![dict exists $rows_of $cellname]} {
            # written library, else fragments
            if {[dict exists $present $cellname]} {
                set g [dict get $present $cellname]
            } else {
                set g [liberty_parse_cell_text [cell_text $cellname $corner_name] $cellname]
            }
            dict set rows_of $cellname [gate2_rows $cellname $corner_name $g]
        }
        set rows [dict get $rows_of $cellname]
        if {[dict exists $present $cellname]} {
            lappend all {*}$rows
            set miss [lsearch -all -inline -index 7 $rows fail]
            if {[llength $miss]} {
                set ok 0
                lappend R "gate 2 $cellname: FAIL, in the library with [llength $miss] misses, worst [gate2_worst $miss]"
            } else {
                lappend R "gate 2 $cellname: pass ([llength $rows] rows, worst [gate2_worst $rows])"
            }
            if {[dict exists $pending $key]} {
                set ok 0
                lappend R "  $key stands in signoff/pending but the cell is in the library: remove the row"
            }
        } else {
            set misses [lsearch -all -inline -index 7 $rows fail]
            set miss [gate2_worst $misses]
            if {[dict exists $pending $key]} {
                lappend R "gate 2 $cellname: left out of the library (worst miss $miss), listed: [dict get $pending $key]"
            } else {
                set ok 0
                lappend R "gate 2 $cellname: FAIL, left out of the library (worst miss $miss) and not listed as $key in signoff/pending"
            }
            foreach m $misses {
                lappend R "  miss ([lindex $m 3]): [join [lreplace [lreplace $m 7 7] 3 3] { }]"
            }
        }
    }
    if {[llength $all]} {
        lappend R "worst gate 2 row (cell pin edge slew_ns model_fF direct_fF error_pct): [gate2_worst $all]"
    }

    # ring arcs against signoff/pending
    lassign [arc_rule_problems $nl $corner_name $g1 $present $pending] problems lines
    foreach l $lines { lappend R "ring arc $l" }
    foreach cellname $cell_order {
        if {![llength [cell_arcs $cellname]]} continue
        dict for {arc r} [arc_results $cellname $corner_name] {
            lappend R [arc_grid_line $r [dict get $c header]]
        }
    }
    foreach pr $problems {
        set ok 0
        lappend R "ring arc FAIL: $pr"
    }

    # gate 4 between the arcs' grid points
    set g4rows {}
    foreach cellname $cell_order {
        if {![llength [cell_arcs $cellname]]} continue
        set written [expr {[dict exists $present $cellname] ? [written_arcs [dict get $present $cellname]] : {}}]
        dict for {arc g} [arc_between_gate $cellname $corner_name] {
            set n [llength [dict get $g rows]]
            set m [llength [dict get $g misses]]
            if {![dict get $g run]} {
                if {$arc in $written} {
                    set ok 0
                    lappend R "gate 4 $cellname $arc: FAIL, in the library but not run ([dict get $g why]): run make again"
                } else {
                    lappend R "gate 4 $cellname $arc: not run, since the arc cannot be written: [dict get $g why]"
                }
                continue
            }
            if {[dict get $g ok]} {
                lappend R "gate 4 $cellname $arc: pass ($n readings, worst [dict get $g worst])"
            } elseif {$arc in $written} {
                set ok 0
                lappend R "gate 4 $cellname $arc: FAIL, in the library with $m misses of $n readings, worst [dict get $g worst]"
            } else {
                lappend R "gate 4 $cellname $arc: left out of the library, $m misses of $n readings, worst [dict get $g worst]"
            }
            foreach k $cinaudit::ARC_TABLES {
                set rows [lsearch -all -inline -index 2 [dict get $g rows] $k]
                lappend g4rows "worst [arc_between_worst $rows]"
            }
            foreach r [dict get $g misses] {
                lappend g4rows "miss [join [lrange $r 0 9] { }]"
            }
        }
    }

    # gate 3 and s2 rule
    set arcs [dict create]
    dict for {cellname g} $present { dict set arcs $cellname [written_arcs $g] }
    lassign [gate3 $nl $corner_name $pending [ring_status $nl $corner_name $g1 $med $arcs]] g3 lines
    if {!$g3} { set ok 0 }
    lappend R {*}$lines
    lassign [s2_rule $corner_name] s2ok line
    if {!$s2ok} { set ok 0 }
    lappend R $line

    set unmet [unmet_probes $corner_name [dict get $c header]]
    lappend R "refinement: [llength $unmet] pins with a probe outside [bound_words] at the full grid"
    lappend R [expr {$ok ? "GATES PASS" : "GATES FAIL"}]
    puts [join $R \n]

    # report file
    set T {}
    lappend T "# grids: cell pin slews_ns (each pin's receiver index: the base slews and the probes that joined)"
    foreach cellname $cell_order {
        if {![dict exists $present $cellname]} continue
        foreach g [written_grids $cellname $corner_name [dict get $present $cellname]] {
            lappend T "[lrange $g 0 1] [join [lindex $g 2] /]"
        }
    }
    lappend T "# probes outside [bound_words] at the full grid: cell pin probe slew_ns reason"
    if {![llength $unmet]} { lappend T "none" }
    foreach u $unmet { lappend T $u }
    lappend T "# gate 4 between the ring arcs' grid points, at the geometric middle of every interval of both indexes, bound [arc_bound_words]: the worst reading of each table, then every miss (cell arc table slew_ns load_fF table_ps direct_ps error_ps bound_ps status)"
    if {![llength $g4rows]} { lappend T "none run" }
    foreach r $g4rows { lappend T $r }
    lappend T "# rows: cell pin edge kind slew_ns model_fF direct_fF status error_pct"
    foreach cellname $cell_order {
        foreach r [dict get $rows_of $cellname] {
            lappend T [join $r " "]
        }
    }
    set rep [file join $root reports $nl $corner_name gates.txt]
    file mkdir [file dirname $rep]
    write_atomic $rep "[join [concat [lrange $R 0 end-1] $T [lrange $R end end]] \n]\n"
    return [expr {$ok ? 0 : 1}]
}
