namespace eval cinaudit {
    variable results
    array set results {}
    # attributes declared with define()
    variable defined_attributes {
        {miller_rise_capacitance pin float}
        {miller_fall_capacitance pin float}
        {cinaudit_pin_cap_load pin float}
        {cinaudit_reference_slew library float}
    }
}

proc cinaudit::build_path {kind netlist corner args} {
    variable root
    return [file join $root build $kind $netlist $corner {*}$args]
}

proc cinaudit::write_dict_file {file d what} {
    file mkdir [file dirname $file]
    write_atomic $file "# $what, written by cinaudit; a Tcl dict\n$d\n"
}

proc cinaudit::read_dict_file {file what} {
    if {![file readable $file]} {
        error "$what: no file $file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    regsub {^#[^\n]*\n} $text "" text
    if {[catch {dict size $text}]} {
        error "$what: $file is not a Tcl dict"
    }
    return $text
}

proc cinaudit::char_cell {args} {
    variable results
    set cmd char_cell
    lassign [cell_command_args $cmd $args] cellname corner_name
    set nl [dict get [cell $cellname] netlist]

    # all pins, one process
    set all [char_pins $cellname [measured_pins $cellname] $corner_name $cmd]
    dict for {pin r} $all {
        set results($cellname,$pin,$corner_name) $r
        if {[dict get $r unmet] ne ""} {
            puts "note: $cellname $pin ($corner_name, $nl), probe [dict get $r unmet probe] at [num [dict get $r unmet slew]] s: [dict get $r unmet why]"
        }
    }
    foreach pin [measured_pins $cellname] {
        set ff [build_path frag $nl $corner_name $cellname $pin.lib]
        file mkdir [file dirname $ff]
        write_fragment $cellname $pin $ff -corner $corner_name
    }
    write_dict_file [build_path results $nl $corner_name $cellname.tcl] $all \
        "pin results of $cellname at $corner_name, $nl netlist"
    return $all
}

# cached, else the results file
proc cinaudit::pin_results {cellname pin corner_name} {
    variable results
    if {![info exists results($cellname,$pin,$corner_name)]} {
        set nl [dict get [cell $cellname] netlist]
        set all [read_dict_file [build_path results $nl $corner_name $cellname.tcl] "results of $cellname"]
        dict for {p r} $all { set results($cellname,$p,$corner_name) $r }
        if {![info exists results($cellname,$pin,$corner_name)]} {
            error "results of $cellname at $corner_name: no pin $pin"
        }
    }
    return $results($cellname,$pin,$corner_name)
}

proc cinaudit::lib_num {x} {
    return [format %.7g $x]
}

proc cinaudit::write_fragment {args} {
    set cmd write_fragment
    parse_key_args $cmd args keys {-corner} flags {}
    check_argc $cmd $args 3 "CELL PIN FILE"
    lassign $args cellname pin file
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    set corner_name $keys(-corner)
    set header [dict get [corner $corner_name $cmd] header]
    set r [pin_results $cellname $pin $corner_name]
    set w [dict get $r written]
    set cu [dict get $header cap_f]
    set tu [dict get $header time_s]
    set pd [cell_pin $cellname $pin $cmd]

    set L {}
    lappend L "        pin (\"$pin\") \{"
    if {[dict get $r bench] eq "disabled"} {
        # three-state output, driver disabled
        lappend L "            direction : \"[dict get $pd direction]\";"
        lappend L "            function : \"[dict get $pd function]\";"
        lappend L "            three_state : \"[dict get $pd three_state]\";"
        lappend L "            capacitance : [lib_num [expr {[dict get $w capacitance] / $cu}]];"
        set what capacitance
        foreach e {rise fall} {
            if {[dict exists $w ${e}_capacitance]} {
                lappend L "            ${e}_capacitance : [lib_num [expr {[dict get $w ${e}_capacitance] / $cu}]];"
                set what "capacitances"
            }
        }
        lappend L "            /* $what and receiver tables: the mean over [join [dict keys [dict get $r levels]] { and }], driver disabled by [dict get $pd three_state], no load on $pin */"
    } else {
        lappend L "            direction : \"input\";"
        lappend L "            capacitance : [lib_num [expr {[dict get $w capacitance] / $cu}]];"
        lappend L "            rise_capacitance : [lib_num [expr {[dict get $w rise_capacitance] / $cu}]];"
        lappend L "            fall_capacitance : [lib_num [expr {[dict get $w fall_capacitance] / $cu}]];"
        foreach e {rise fall} {
            set m [dict get $w miller_${e}_capacitance]
            if {$m ne ""} {
                lappend L "            miller_${e}_capacitance : [lib_num [expr {$m / $cu}]];"
            }
        }
        if {![has_hold $r]} {
            lappend L "            /* miller_rise_capacitance, miller_fall_capacitance: n/a, [dict get $r hold_reason] */"
        } elseif {[dict get $r output] ni [dict get $r held]} {
            lappend L "            /* miller_rise_capacitance, miller_fall_capacitance: against [join [dict get $r held] ,], because no state holds [dict get $r output] */"
        }
        lappend L "            cinaudit_pin_cap_load : [lib_num [expr {[dict get $r load] / $cu}]];"
    }
    foreach a {related_ground_pin related_power_pin} {
        if {[dict get $pd $a] ne ""} {
            lappend L "            $a : \"[dict get $pd $a]\";"
        }
    }

    # receiver tables
    set idx [join [lmap s [dict get $w receiver_index] {lib_num [expr {$s / $tu}]}] ", "]
    lappend L "            receiver_capacitance () \{"
    foreach k {1 2} {
        foreach e {rise fall} {
            set vals [join [lmap c [dict get $w receiver_c${k}_$e] {lib_num [expr {$c / $cu}]}] ", "]
            lappend L "                receiver_capacitance${k}_$e (\"cinaudit_receiver_3\") \{"
            lappend L "                    index_1 (\"$idx\");"
            lappend L "                    values (\"$vals\");"
            lappend L "                \}"
        }
    }
    lappend L "            \}"
    lappend L "        \}"

    file mkdir [file dirname $file]
    write_atomic $file "[join $L \n]\n"
    return $file
}

# library header
proc cinaudit::library_header {corner_name netlist {arc_grids {}}} {
    variable defined_attributes
    variable cell_order
    set c [corner $corner_name]
    set header [dict get $c header]
    set L {}
    lappend L "library (\"cinaudit_${netlist}_[dict get $header default_operating_conditions]\") \{"
    lappend L "    technology (\"cmos\");"
    lappend L "    delay_model : \"table_lookup\";"
    foreach a {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        if {[dict get $header $a] ne ""} {
            lappend L "    $a : \"[dict get $header $a]\";"
        }
    }
    lassign [dict get $header capacitive_load_unit] cv cu
    lappend L "    capacitive_load_unit ($cv, \"$cu\");"
    foreach a {nom_process nom_temperature nom_voltage} {
        lappend L "    $a : [dict get $header $a];"
    }
    foreach a {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall
               output_threshold_pct_rise slew_derate_from_library
               slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} {
        lappend L "    $a : [dict get $header $a];"
    }

    set oc [dict get $header default_operating_conditions]
    lappend L "    default_operating_conditions : \"$oc\";"
    lappend L "    operating_conditions (\"$oc\") \{"
    lappend L "        process : [dict get $header oc_process];"
    lappend L "        temperature : [dict get $header oc_temperature];"
    lappend L "        voltage : [dict get $header oc_voltage];"
    if {[dict get $header oc_tree_type] ne ""} {
        lappend L "        tree_type : \"[dict get $header oc_tree_type]\";"
    }
    lappend L "    \}"
    # voltage_map, else LEF supplies
    set vmap [dict get $header voltage_map]
    if {![llength $vmap]} {
        foreach cellname $cell_order {
            set volts [supply_volts $cellname $corner_name]
            foreach pg [dict get [cell $cellname] pg_pins] {
                dict set vmap [dict get $pg voltage_name] [dict get $volts [dict get $pg name]]
            }
        }
    }
    foreach {n v} $vmap {
        lappend L "    voltage_map (\"$n\", $v);"
    }

    # own attributes and template
    foreach d $defined_attributes {
        lassign $d n g t
        lappend L "    define ($n, $g, $t);"
    }
    lappend L "    cinaudit_reference_slew : [lib_num [expr {[lindex [dict get $c slews] 1] / [dict get $header time_s]}]];"
    lappend L "    lu_table_template (\"cinaudit_receiver_3\") \{"
    lappend L "        variable_1 : input_net_transition;"
    lappend L "        index_1 (\"[join [lmap s [dict get $c slews] {lib_num [expr {$s / [dict get $header time_s]}]}] ", "]\");"
    lappend L "    \}"
    foreach g [lsort -unique $arc_grids] {
        lassign $g n1 n2
        lappend L "    lu_table_template (\"[arc_template_name $n1 $n2]\") \{"
        lappend L "        variable_1 : input_net_transition;"
        lappend L "        variable_2 : total_output_net_capacitance;"
        lappend L "        index_1 (\"[template_points $n1]\");"
        lappend L "        index_2 (\"[template_points $n2]\");"
        lappend L "    \}"
    }
    return [join $L \n]
}

# 1, 2, ..., N
proc cinaudit::template_points {n} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out $i }
    return [join $out ", "]
}

# cell group around the fragments
proc cinaudit::cell_text {cellname corner_name {arcs {}}} {
    set cl [cell $cellname]
    set nl [dict get $cl netlist]
    set L {}
    lappend L "    cell (\"$cellname\") \{"
    lappend L "        area : [lib_num [dict get $cl area]];"
    foreach pg [dict get $cl pg_pins] {
        lappend L "        pg_pin (\"[dict get $pg name]\") \{"
        lappend L "            pg_type : \"[dict get $pg pg_type]\";"
        if {[dict get $pg related_bias_pin] ne ""} {
            lappend L "            related_bias_pin : \"[dict get $pg related_bias_pin]\";"
        }
        lappend L "            voltage_name : \"[dict get $pg voltage_name]\";"
        lappend L "        \}"
    }
    foreach p [dict get $cl pins] {
        set n [dict get $p name]
        if {$n in [measured_pins $cellname]} {
            set ff [build_path frag $nl $corner_name $cellname $n.lib]
            if {![file readable $ff]} {
                error "merge_library: no fragment $ff"
            }
            set f [open $ff r]
            set text [string trimright [read $f]]
            close $f
            if {[dict exists $arcs $n]} {
                # before the pin's closing brace
                set lines [split $text \n]
                set text [join [concat [lrange $lines 0 end-1] [dict get $arcs $n] [lrange $lines end end]] \n]
            }
            lappend L $text
        } else {
            lappend L "        pin (\"$n\") \{"
            lappend L "            direction : \"[dict get $p direction]\";"
            lappend L "            function : \"[dict get $p function]\";"
            if {[dict get $p three_state] ne ""} {
                lappend L "            three_state : \"[dict get $p three_state]\";"
            }
            foreach a {related_ground_pin related_power_pin} {
                if {[dict get $p $a] ne ""} {
                    lappend L "            $a : \"[dict get $p $a]\";"
                }
            }
            if {[dict exists $arcs $n]} {
                lappend L {*}[dict get $arcs $n]
            }
            lappend L "        \}"
        }
    }
    lappend L "    \}"
    return [join $L \n]
}

proc cinaudit::merge_library {args} {
    variable cell_order
    variable current_netlist
    set cmd merge_library
    parse_key_args $cmd args keys {-corner -o} flags {}
    check_argc $cmd $args 0 "no positional argument"
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    set corner_name $keys(-corner)
    corner $corner_name $cmd
    set nl $current_netlist
    set out [expr {[info exists keys(-o)] ? $keys(-o) : [build_path lib $nl $corner_name cinaudit.lib]}]
    set ex [file join [file dirname $out] excluded.txt]

    # cells that pass gate 2
    set pending [read_pending]
    set keep {}
    set left {}
    set arcs_out {}
    set grids {}
    foreach cellname $cell_order {
        set groups [dict create]
        set out_here {}
        set grids_here {}
        if {[llength [cell_arcs $cellname]]} {
            set ar [arc_results $cellname $corner_name]
            set g4 [arc_between_gate $cellname $corner_name]
            foreach arc [cell_arcs $cellname] {
                set key [arc_key $nl $corner_name $cellname $arc]
                if {[dict exists $pending $key]} {
                    lappend out_here "$cellname $arc: listed: [dict get $pending $key]"
                    continue
                }
                if {[dict get $g4 $arc run] && ![dict get $g4 $arc ok]} {
                    lappend out_here "$cellname $arc: gate 4 misses [llength [dict get $g4 $arc misses]] of [llength [dict get $g4 $arc rows]] readings, worst [dict get $g4 $arc worst]"
                    continue
                }
                set r [dict get $ar $arc]
                dict lappend groups [dict get $r out] [arc_timing_text $r [dict get [corner $corner_name] header]]
                lappend grids_here [list [llength [dict get $r index_1]] [llength [dict get $r index_2]]]
            }
        }

        # gate 2 reads the pins, so the arcs ride along in the same text
        set text [cell_text $cellname $corner_name $groups]
        set rows [gate2_rows $cellname $corner_name [liberty_parse_cell_text $text $cellname]]
        set miss [lsearch -all -inline -index 7 $rows fail]
        if {[llength $miss]} {
            lappend left [gate2_worst $miss]
            continue
        }
        lappend keep $text
        lappend arcs_out {*}$out_here
        lappend grids {*}$grids_here
    }

    # gate 1 and excluded.txt
    lassign [gate1 $corner_name $nl] med count bar g1
    set E {}
    lappend E "# corner $corner_name, $nl netlists: [expr {$g1 ? "written" : "left out"}] by gate 1, kit median [format %.2f%% [expr {100 * $med}]] over $count (pin, kind), bar [format %.0f%% [expr {100 * $bar}]]"
    lappend E "# cells left out of [file tail $out] ($corner_name, $nl), each with its worst gate 2 row: cell pin edge slew_ns model_fF direct_fF error_pct"
    foreach x $left { lappend E [join $x " "] }
    lappend E "# ring arcs left out of [file tail $out] ($corner_name, $nl), each with its row in signoff/pending or its gate 4 miss (cell arc table slew_ns load_fF table_ps direct_ps error_ps bound_ps)"
    foreach x $arcs_out { lappend E $x }
    file mkdir [file dirname $out]
    write_atomic $ex "[join $E \n]\n"
    if {!$g1} {
        file delete $out
        return [list "" $left]
    }

    set L {}
    lappend L "/* generated by cinaudit merge_library (make [file join build lib $nl $corner_name cinaudit.lib]): do not edit."
    lappend L "   corner $corner_name, $nl netlists, [ngspice_version]; every figure from cinaudit's own ngspice runs;"
    lappend L "   units, thresholds and conditions from the shipped header of [file tail [dict get [corner $corner_name] liberty]]. */"
    lappend L [library_header $corner_name $nl $grids]
    foreach t $keep { lappend L $t }
    lappend L "\}"
    write_atomic $out "[join $L \n]\n"
    return [list $out $left]
}

proc cinaudit::liberty_parse_cell_text {text cellname} {
    set g [lindex [lib_groups [lib_parse $text "cell $cellname"] cell] 0]
    if {$g eq ""} {
        error "no cell group for $cellname"
    }
    return $g
}
