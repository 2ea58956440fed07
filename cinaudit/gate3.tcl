namespace eval cinaudit {
    # gate 3 period bound
    variable TIMED_REL 0.10
}

proc cinaudit::timed_ok {sta ngspice} {
    variable TIMED_REL
    return [expr {abs($sta - $ngspice) <= $TIMED_REL * $ngspice}]
}

# each ring's status
proc cinaudit::ring_unit_status {netlist corner_name} {
    lassign [gate1 $corner_name $netlist] med count bar g1
    set present [dict create]
    if {$g1} {
        set libfile [build_path lib $netlist $corner_name cinaudit.lib]
        if {![file readable $libfile]} {
            error "ring status: gate 1 writes $corner_name ($netlist) but there is no library $libfile"
        }
        set present [dict map {cellname g} [lib_cells [lib_read_library $libfile]] {written_arcs $g}]
    }
    return [ring_status $netlist $corner_name $g1 $med $present]
}

# present: cell to written arcs
proc cinaudit::ring_status {netlist corner_name g1 med present} {
    variable ring_order
    set out [dict create]
    foreach name $ring_order {
        if {!$g1} {
            dict set out $name [dict create timed 0 why "corner left out by gate 1 (kit median [format %.2f%% [expr {100 * $med}]])" \
                rows [list cinaudit-$netlist:liberty:$corner_name/present]]
            continue
        }
        set why {}
        set rows {}
        foreach s [dict get [ring $name] stages] {
            set cellname [dict get $s cell]
            set arc [dict get $s pin]-[dict get $s out]
            if {![dict exists $present $cellname]} {
                set w "$cellname left out by gate 2"
                set k cinaudit-$netlist:liberty:$cellname/$corner_name/present
            } elseif {$arc ni [dict get $present $cellname]} {
                set w "arc $cellname $arc left out"
                set k [arc_key $netlist $corner_name $cellname $arc]
            } else {
                continue
            }
            if {$k ni $rows} {
                lappend why $w
                lappend rows $k
            }
        }
        if {[llength $rows]} {
            dict set out $name [dict create timed 0 why [join $why "; "] rows $rows]
        } else {
            dict set out $name [dict create timed 1 why "" rows {}]
        }
    }
    return $out
}

proc cinaudit::sta_results {netlist corner_name} {
    return [read_dict_file [build_path sta $netlist $corner_name rings.tcl] "STA ring periods at $corner_name ($netlist)"]
}

# worst stage, ties to first
proc cinaudit::ring_stage_worst {ngspice sta} {
    set items [dict create]
    foreach a [dict get $ngspice stages] b [dict get $sta stages] {
        set k [format %03d [dict get $a stage]]
        dict set items $k [expr {[dict get $b delay_rise_in] + [dict get $b delay_fall_in] - [dict get $a tplh] - [dict get $a tphl]}]
    }
    set k [pick worst $items]
    return [list [scan $k %d] [dict get $items $k]]
}

# stage edges that differ
proc cinaudit::ring_edge_misses {ngspice sta} {
    set out {}
    foreach a [dict get $ngspice stages] b [dict get $sta stages] {
        foreach e {rise fall} {
            if {[dict get $a edge_after_$e] ne [dict get $b edge_after_$e]} {
                lappend out "stage [dict get $a stage]: input $e, ngspice [dict get $a edge_after_$e], STA [dict get $b edge_after_$e]"
            }
        }
    }
    return $out
}

# whole ring name in reason
proc cinaudit::ring_named {name reason} {
    return [regexp "(^|\[^A-Za-z0-9_\])[string map {. \\.} $name](\$|\[^A-Za-z0-9_\])" $reason]
}

# gate 3 of a unit
proc cinaudit::gate3 {netlist corner_name pending status} {
    variable ring_order
    if {![llength $ring_order]} {
        return [list 1 [list "gate 3: kit [dict get [corner $corner_name] kit] has no ring yet (rings.tcl), so no period is timed"]]
    }
    set rings [dict create]
    foreach name $ring_order {
        dict set rings $name [ring_results $name $corner_name $netlist]
    }
    return [gate3_lines $status $rings [sta_results $netlist $corner_name] $pending]
}

# gate 3 verdict and lines
proc cinaudit::gate3_lines {status rings sta pending} {
    set ok 1
    set lines {}
    set errors [dict create]
    foreach name [dict keys $rings] {
        set r [dict get $rings $name]
        set st [dict get $status $name]
        set tn [dict get $r period]
        if {![dict get $st timed]} {
            foreach key [dict get $st rows] {
                if {![dict exists $pending $key]} {
                    set ok 0
                    lappend lines "gate 3 $name: FAIL, no STA period ([dict get $st why]) and $key does not stand in signoff/pending"
                } elseif {![ring_named $name [dict get $pending $key]]} {
                    set ok 0
                    lappend lines "gate 3 $name: FAIL, no STA period ([dict get $st why]) and the row $key in signoff/pending does not name the ring"
                } else {
                    lappend lines "gate 3 $name: no STA period, [dict get $st why]; named under $key"
                }
            }
            continue
        }
        if {![dict exists $sta $name own period] || ![dict exists $sta $name shipped period]} {
            set ok 0
            set why ""
            foreach which {own shipped} {
                if {[dict exists $sta $name ${which}_error]} { set why [dict get $sta $name ${which}_error] }
            }
            if {[regexp {no edge from in reaches \S+ \(stage ([0-9]+)} $why -> k]} {
                lappend lines "gate 3 $name: FAIL, edges differ (stage $k: OpenSTA carries no edge through it, where the ring does): $why"
            } else {
                lappend lines "gate 3 $name: FAIL, every arc is written but the ring has no STA period[expr {$why eq "" ? "" : ": $why"}]"
            }
            continue
        }
        set ts [dict get $sta $name own period]
        set e [expr {($ts - $tn) / $tn}]
        dict set errors $name $e
        set misses [ring_edge_misses $r [dict get $sta $name own]]
        set pass [expr {[timed_ok $ts $tn] && ![llength $misses]}]
        if {!$pass} { set ok 0 }
        lappend lines [format "gate 3 %s: T_ngspice %.1f ps, T_STA %.1f ps, error %+.2f%%, edges %s: %s" $name \
            [expr {$tn * 1e12}] [expr {$ts * 1e12}] [expr {100 * $e}] \
            [expr {[llength $misses] ? "differ ([join $misses {; }])" : "as in the ring"}] [expr {$pass ? "pass" : "FAIL"}]]
    }
    if {[dict size $errors]} {
        set w [pick worst $errors]
        lappend lines [format "worst gate 3 ring: %s, %+.2f%%" $w [expr {100 * [dict get $errors $w]}]]
    }
    return [list $ok $lines]
}
