namespace eval cinaudit {
    # methods_disagree bound
    variable METHODS_DISAGREE 0.05
}

# peer step against s2 ramp
proc cinaudit::methods_rows {cellname pin r} {
    set where "results of $cellname $pin"
    if {![dict exists $r peer] || ![dict size [dict get $r peer]]} {
        error "$where: no peer figures (characterise the cell again)"
    }
    set rows {}
    dict for {state edges} [dict get $r peer] {
        foreach e {rise fall} {
            foreach k {r t50 c} {
                if {![dict exists $edges $e $k]} {
                    error "$where: the peer $e step of $state has no $k"
                }
                check_real $where "peer $state $e $k" [dict get $edges $e $k]
            }
            if {$state eq "switch"} {
                set path [list runs switch s2 $e]
            } else {
                set path [list runs levels $state s2 $e]
            }
            if {![dict exists $r {*}$path c0_50] || ![dict exists $r {*}$path c]} {
                error "$where: no ramp run at s2 for the $e edge of $state"
            }
            set c0 [dict get $r {*}$path c0_50]
            set cp [dict get $edges $e c]
            foreach {n v} [list C0_50 $c0 C_peer $cp] {
                if {![string is double -strict $v] || $v <= 0} {
                    error "$where: $n of $state $e is '$v', not a positive capacitance"
                }
            }
            set m [expr {[dict exists $r miller $e s2] ? [dict get $r miller $e s2] : ""}]
            lappend rows [dict create cell $cellname pin $pin state $state edge $e \
                r [dict get $edges $e r] t50 [dict get $edges $e t50] c_peer $cp c0_50 $c0 \
                c_edge [dict get $r {*}$path c] d [expr {($cp - $c0) / $c0}] miller $m \
                why [expr {[dict exists $r hold_reason] ? [dict get $r hold_reason] : ""}]]
        }
    }
    return $rows
}

proc cinaudit::methods_disagree {d} {
    variable METHODS_DISAGREE
    check_real methods_disagree d $d
    return [expr {abs($d) > $METHODS_DISAGREE}]
}

# rows past bound, largest first
proc cinaudit::methods_listed {rows} {
    set out {}
    foreach row $rows {
        if {[methods_disagree [dict get $row d]]} {
            lappend out [list [expr {abs([dict get $row d])}] $row]
        }
    }
    return [lmap x [lsort -real -decreasing -index 0 $out] {lindex $x 1}]
}

proc cinaudit::methods_line {row} {
    set m [dict get $row miller]
    set m [expr {$m eq "" ? "n/a" : [list [ff $m]]}]
    return [join [list [dict get $row cell] [dict get $row pin] [dict get $row state] [dict get $row edge] \
        [format %.3f [expr {[dict get $row r] / 1e3}]] [format %.2f [expr {[dict get $row t50] * 1e12}]] \
        [ff [dict get $row c_peer]] [ff [dict get $row c0_50]] [pct [dict get $row d]] \
        [ff [dict get $row c_edge]] $m] " "]
}

# windows from the thresholds
proc cinaudit::methods_windows {header} {
    set out {}
    foreach e {rise fall} {
        set f [peer_factors $header $e]
        lappend out [format "%s: C_peer and C0_50 over 0..%g%% of the swing, C_edge over %g..%g%%; ln_slew %.6f, ln_mid %.6f" \
            $e [dict get $header input_threshold_pct_$e] [dict get $header slew_lower_threshold_pct_$e] \
            [dict get $header slew_upper_threshold_pct_$e] [dict get $f ln_slew] [dict get $f ln_mid]]
    }
    return $out
}

proc cinaudit::write_methods {args} {
    variable cell_order
    variable current_netlist
    variable METHODS_DISAGREE
    variable PEER_STEP
    set cmd write_methods
    lassign [report_args $cmd $args] file corner_name
    set c [corner $corner_name]
    set header [dict get $c header]
    set tu [dict get $header time_s]
    set nl $current_netlist

    set rows {}
    foreach cellname $cell_order {
        foreach pin [measured_pins $cellname] {
            lappend rows {*}[methods_rows $cellname $pin [pin_results $cellname $pin $corner_name]]
        }
    }
    if {![llength $rows]} {
        error "$cmd: no pins at $corner_name"
    }
    set listed [methods_listed $rows]
    set worst [lindex [lsort -real -decreasing -index 0 [lmap row $rows {list [expr {abs([dict get $row d])}] $row}]] 0 1]
    set pins [llength [lsort -unique [lmap row $listed {string cat [dict get $row cell] " " [dict get $row pin]}]]]

    set H {}
    lappend H "# methods of cinaudit (make [file join reports $nl $corner_name methods.txt]): corner $corner_name, $nl netlists, [ngspice_version]"
    lappend H "# [base_grid_words $corner_name]; inputs [inputs_hash $corner_name]"
    lappend H "# charge: the ramp at s2 = [format %g [expr {[lindex [dict get $c slews] 1] / $tu}]] ns; C0_50 and C_edge from the charge the source delivers (C_edge is the written value)"
    lappend H "# peer: a [format %g [expr {$PEER_STEP * 1e12}]] ps step through R, with R C_edge ln_slew = s2; t50 from the step's crossing of the input threshold to the pin's; C_peer = t50 / (R ln_mid)"
    foreach w [methods_windows $header] { lappend H "# $w" }
    lappend H "# d = (C_peer - C0_50) / C0_50 over the same window; M the Miller part, switching minus hold C_edge at s2"
    lappend H "# methods_disagree |d| > [share $METHODS_DISAGREE]: [llength $listed] of [llength $rows] rows, [expr {$pins == 1 ? "1 pin" : "$pins pins"}]; largest |d|: [dict get $worst cell] [dict get $worst pin] [dict get $worst state] [dict get $worst edge] [pct [dict get $worst d]]%"
    set cols "# cell pin state edge R_kohm t50_ps C_peer_fF C0_50_fF d_pct C_edge_fF M_fF"

    set L [list "" "## |d| over [share $METHODS_DISAGREE], largest first" $cols]
    if {[llength $listed]} {
        foreach row $listed {
            lappend L [methods_line $row]
            if {[dict get $row miller] eq ""} {
                lappend L "#   no Miller part: [dict get $row why]"
            }
        }
    } else {
        lappend L "(none)"
    }
    lappend L "" "## every pin" $cols
    foreach row $rows { lappend L [methods_line $row] }

    file mkdir [file dirname $file]
    write_atomic $file "[join [concat $H $L] \n]\n"
    return [llength $rows]
}
