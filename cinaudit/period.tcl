namespace eval cinaudit {
    # gate 3: the STA period within this share of the whole ring's
    variable TIMED_REL 0.10
}

proc cinaudit::timed_ok {sta ngspice} {
    variable TIMED_REL
    return [expr {abs($sta - $ngspice) <= $TIMED_REL * $ngspice}]
}

# each ring of the unit: timed (every arc in the written library), or why
# not and the signoff/pending rows that must name it
proc cinaudit::ring_unit_status {netlist corner_name} {
    lassign [gate1 $corner_name $netlist] med count bar g1
    set present [dict create]
    if {$g1} {
        set libfile [build_path lib $netlist $corner_name cinaudit.lib]
        if {![file readable $libfile]} {
            error "ring status: gate 1 writes $corner_name ($netlist) but there is no library $libfile"
        }
        set lib [lindex [lib_groups [lib_parse [lib_read_file $libfile] $libfile] library] 0]
        foreach g [lib_groups [lindex $lib 3] cell] { dict set present [lindex $g 2 0] [written_arcs $g] }
    }
    return [ring_status $netlist $corner_name $g1 $med $present]
}

# PRESENT maps each cell in the written library to its written arcs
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

# STA periods of the unit's timed rings, on the written library and on its
# copy with the shipped pin capacitances
proc cinaudit::sta_unit {args} {
    variable current_netlist
    set cmd sta_unit
    parse_key_args $cmd args keys {-corner} flags {}
    check_argc $cmd $args 0 "no positional argument"
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    set corner_name $keys(-corner)
    corner $corner_name $cmd
    set nl $current_netlist
    set status [ring_unit_status $nl $corner_name]
    set lib [build_path lib $nl $corner_name cinaudit.lib]
    set shipped [build_path sta $nl $corner_name shipped_caps.lib]
    set made 0
    set out [dict create]
    dict for {name st} $status {
        if {[dict get $st timed]} {
            if {!$made} {
                file mkdir [file dirname $shipped]
                shipped_caps_library $lib $shipped -corner $corner_name
                set made 1
            }
            # a ring that OpenSTA cannot time is kept with the reason, and gate 3 fails it
            foreach which {own shipped} file [list $lib $shipped] {
                if {[catch {sta_ring $name -liberty $file} r]} {
                    dict set st ${which}_error $r
                } else {
                    dict set st $which $r
                }
            }
        }
        dict set out $name $st
    }
    write_dict_file [build_path sta $nl $corner_name rings.tcl] $out "STA ring periods at $corner_name, $nl netlist"
    return $out
}

proc cinaudit::sta_results {netlist corner_name} {
    return [read_dict_file [build_path sta $netlist $corner_name rings.tcl] "STA ring periods at $corner_name ($netlist)"]
}

# the stage whose delays differ most between STA and the ring, ties to the first
proc cinaudit::ring_stage_worst {ngspice sta} {
    set items [dict create]
    foreach a [dict get $ngspice stages] b [dict get $sta stages] {
        set k [format %03d [dict get $a stage]]
        dict set items $k [expr {[dict get $b delay_rise_in] + [dict get $b delay_fall_in] - [dict get $a tplh] - [dict get $a tphl]}]
    }
    set k [pick worst $items]
    return [list [scan $k %d] [dict get $items $k]]
}

# stages whose STA edge differs from the ring's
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

# the ring's whole name in a row's reason
proc cinaudit::ring_named {name reason} {
    return [regexp "(^|\[^A-Za-z0-9_\])[string map {. \\.} $name](\$|\[^A-Za-z0-9_\])" $reason]
}

# gate 3 of one unit, and the ring rows of signoff/pending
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

# STATUS, RINGS and STA map each ring to its status, ngspice results and STA
# results; a ring with no STA period must be named by its rows in PENDING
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

# s2 by the rings' rule
proc cinaudit::s2_rule {corner_name} {
    variable ring_order
    set c [corner $corner_name]
    set tu [dict get $c header time_s]
    set s2 [lindex [dict get $c slews] 1]

    # the rule holds once the kit has rings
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

proc cinaudit::picoseconds {x} { return [format %.1f [expr {$x * 1e12}]] }

# a difference in ps with its share of T
proc cinaudit::picoseconds_share {d t} {
    return [format "%+.1f (%+.2f%%)" [expr {$d * 1e12}] [expr {100 * $d / $t}]]
}

# the start state's part of a ring's period, by output edge a stage, beside
# the STA error (empty where the ring has no STA period)
proc cinaudit::ring_start_line {name r sta_error} {
    set n [llength [dict get $r stages]]
    set by [dict create tplh 0.0 tphl 0.0]
    foreach s [dict get $r stages] {
        foreach tp {tplh tphl} {
            dict set by $tp [expr {[dict get $by $tp] + [dict get $s op_$tp] - [dict get $s alone_$tp]}]
        }
    }
    set line [format "%s: %+.1f ps (%+.2f%% of T_ngspice), tpLH %+.1f ps and tpHL %+.1f ps a stage" $name \
        [expr {[dict get $r start_state] * 1e12}] [expr {100 * [dict get $r start_state] / [dict get $r period]}] \
        [expr {[dict get $by tplh] / $n * 1e12}] [expr {[dict get $by tphl] / $n * 1e12}]]
    if {$sta_error eq ""} {
        append line "; no STA period"
    } else {
        append line [format "; STA - ngspice %+.1f ps" [expr {$sta_error * 1e12}]]
    }
    return $line
}

# a pin's shipped capacitance on one edge, none where it ships none
proc cinaudit::shipped_edge_cap {caps edge} {
    set k [edge_kind $caps $edge]
    return [expr {$k eq "" ? 0.0 : [dict get $caps $k]}]
}

# stages whose load with the shipped capacitances (the output's own and the
# next stage's pin) lies outside their arc's load index, where OpenSTA
# extrapolates the table
proc cinaudit::ring_shipped_outside {name corner_name} {
    set out {}
    set k 0
    foreach st [ring_stage_arcs $name $corner_name] {
        incr k
        set s [dict get $st stage]
        set next [dict get $st next]
        set i2 [dict get $st index_2]
        set own [shipped_caps $corner_name [dict get $s cell] [dict get $s out]]
        set pin [shipped_caps $corner_name [dict get $next cell] [dict get $next pin]]
        foreach e {rise fall} {
            set c [expr {[shipped_edge_cap $own $e] + [shipped_edge_cap $pin $e]}]
            if {$c < [lindex $i2 0] || $c > [lindex $i2 end]} {
                regsub {^.*__} [dict get $s cell] "" short
                lappend out [format "%s: T_STA,shipped: stage %d (%s %s), output %s, load %.2f fF outside the arc's index %.2f to %.2f fF; OpenSTA extrapolates the table" \
                    $name $k $short [dict get $s pin] $e [expr {$c * 1e15}] [expr {[lindex $i2 0] * 1e15}] [expr {[lindex $i2 end] * 1e15}]]
            }
        }
    }
    return $out
}

proc cinaudit::write_ring_report {args} {
    variable ring_order
    variable current_netlist
    set cmd write_ring_report
    lassign [report_args $cmd $args] file corner_name
    set nl $current_netlist
    set c [corner $corner_name]
    set sta [sta_results $nl $corner_name]
    lassign [gate1 $corner_name $nl] med count bar g1

    set L {}
    lappend L "# ring report of cinaudit (make reports/$nl/$corner_name/ring.txt): corner $corner_name, $nl netlists, [ngspice_version]"
    lappend L "# shipped: [file tail [dict get $c liberty]]; [base_grid_words $corner_name]; inputs [inputs_hash $corner_name]"
    lappend L [expr {$g1 ? "# written library: build/lib/$nl/$corner_name/cinaudit.lib" : [format "# no written library: corner left out by gate 1, kit median %.2f%%" [expr {100 * $med}]]}]
    lappend L "# periods in ps. T_ngspice: the whole ring, the mean of [dict get [ring_results [lindex $ring_order 0] $corner_name] count] periods after [dict get [ring_results [lindex $ring_order 0] $corner_name] skip] discarded."
    lappend L "# T_summed: each stage alone, the rest of the ring its load, each input edge a ramp of the slew it had in the ring"
    lappend L "# and preceded by the other edge at the ring's own interval, so that it starts from the state the ring leaves;"
    lappend L "# summed - ngspice is the additivity error of 50% delays. T_summed,op: the same edges, each from the operating"
    lappend L "# point, as the arc tables start; op - summed is the start state's part. T_STA: OpenSTA on the written library,"
    lappend L "# the ring opened at stage 1 and its input slew followed round; T_STA,shipped: the same with the shipped pin"
    lappend L "# capacitances."
    lappend L [format "%-32s %2s %10s %10s %16s %11s %16s %10s %9s %14s %9s" ring N T_ngspice T_summed summed-ngspice \
        T_summed,op op-ngspice T_STA "STA err" T_STA,shipped "ship err"]
    set notes {}
    set worst {}
    set outside {}
    set starts {}
    foreach name $ring_order {
        set r [ring_results $name $corner_name]
        set tn [dict get $r period]
        set row [format "%-32s %2d %10s %10s %16s %11s %16s" $name [dict get $r n] [picoseconds $tn] [picoseconds [dict get $r summed]] \
            [picoseconds_share [dict get $r additivity] $tn] [picoseconds [dict get $r summed_op]] [picoseconds_share [expr {[dict get $r summed_op] - $tn}] $tn]]
        set st [dict get $sta $name]
        set sta_error ""
        if {[dict get $st timed] && (![dict exists $st own] || ![dict exists $st shipped])} {
            append row [format " %10s %9s %14s %9s" - - - -]
            foreach which {own shipped} {
                if {[dict exists $st ${which}_error]} { lappend notes "$name: OpenSTA failed: [dict get $st ${which}_error]" }
            }
        } elseif {[dict get $st timed]} {
            set own [dict get $st own]
            set ship [dict get $st shipped]
            set sta_error [expr {[dict get $own period] - $tn}]
            append row [format " %10s %+8.2f%% %14s %+8.2f%%" [picoseconds [dict get $own period]] \
                [expr {100 * $sta_error / $tn}] [picoseconds [dict get $ship period]] \
                [expr {100 * ([dict get $ship period] - $tn) / $tn}]]
            lappend outside {*}[ring_shipped_outside $name $corner_name]
            foreach which {own shipped} label {STA STA,shipped} {
                lassign [ring_stage_worst $r [dict get $st $which]] k d
                set s [lindex [dict get [ring $name] stages] [expr {$k - 1}]]
                regsub {^.*__} [dict get $s cell] "" short
                lappend worst "$name: $label - ngspice largest at stage $k ($short [dict get $s pin]), [format %+.1f [expr {$d * 1e12}]] ps of tpLH + tpHL"
            }
        } else {
            append row [format " %10s %9s %14s %9s" - - - -]
            lappend notes "$name: [dict get $st why]"
        }
        lappend L $row
        lappend starts [ring_start_line $name $r $sta_error]
    }
    lappend L "# STA columns empty, and why"
    if {![llength $notes]} { lappend L "none" }
    lappend L {*}$notes
    lappend L "# start state: T_summed,op - T_summed, and its mean a stage by output edge, beside STA - ngspice"
    lappend L {*}$starts
    lappend L "# loads outside an arc's index with the shipped capacitances"
    if {![llength $outside]} { lappend L "none" }
    lappend L {*}$outside
    lappend L "# stage contributing most to each difference"
    if {![llength $worst]} { lappend L "none" }
    lappend L {*}$worst

    # stages
    lappend L "# stages in ps: ring stage cell pin, in the ring tpLH tpHL and input slews rise fall, alone from the ring's history tpLH tpHL, alone from the operating point tpLH tpHL, STA delay after input rise and fall, output edges after input rise/fall"
    foreach name $ring_order {
        set r [ring_results $name $corner_name]
        set st [dict get $sta $name]
        foreach s [dict get $r stages] cellname [dict get $r cells] pin [dict get $r pins] {
            set k [dict get $s stage]
            set line [join [list $name $k $cellname $pin {*}[lmap f {tplh tphl slew_in_rise slew_in_fall alone_tplh alone_tphl op_tplh op_tphl} {picoseconds [dict get $s $f]}]] " "]
            if {[dict exists $st own stages]} {
                set b [lindex [dict get $st own stages] [expr {$k - 1}]]
                append line " [picoseconds [dict get $b delay_rise_in]] [picoseconds [dict get $b delay_fall_in]]"
            } else {
                append line " - -"
            }
            append line " [dict get $s edge_after_rise]/[dict get $s edge_after_fall]"
            lappend L $line
        }
    }
    file mkdir [file dirname $file]
    write_atomic $file "[join $L \n]\n"
    return $file
}

# the ring fault must be declared at a unit whose library holds the patched
# stage's arc: CONFIGS maps a netlist to its configuration file
proc cinaudit::ring_fault_problems {configs patch} {
    variable root
    variable cell_order
    set pf [file join $root $patch]
    if {![file readable $pf]} {
        error "ring fault: no patch $patch"
    }
    set f [open $pf r]
    set added [lsearch -all -inline [split [read $f] \n] {+*}]
    close $f
    set named {}
    foreach cellname $cell_order {
        if {[string first "\"$cellname\"" [join $added \n]] >= 0} { lappend named $cellname }
    }
    if {[llength $named] != 1} {
        error "ring fault: $patch names [llength $named] defined cells on its added lines ([join $named {, }]), not one"
    }
    set cellname [lindex $named 0]
    set arcs [cell_arcs $cellname]
    if {[llength $arcs] != 1} {
        error "ring fault: $cellname has [llength $arcs] ring arcs, not one"
    }
    set arc [lindex $arcs 0]

    set problems {}
    set lines {}
    dict for {netlist file} $configs {
        if {![file readable $file]} {
            error "ring fault: no signoff configuration $file"
        }
        set fh [open $file r]
        set text [read $fh]
        close $fh
        foreach t [signoff_tables $text $file fault] {
            if {![dict exists $t patch] || [dict get $t patch] ne $patch} continue
            set what "[file tail $file] [expr {[dict exists $t name] ? [dict get $t name] : $patch}]"
            if {![dict exists $t build] || ![regexp {build/lib/([a-z]+)/([A-Za-z0-9_]+)/} [dict get $t build] -> nl corner_name]} {
                lappend problems "$what: its build names no build/lib/NETLIST/CORNER/ target"
                continue
            }
            if {$nl ne $netlist} {
                lappend problems "$what: its build remakes a $nl unit in the $netlist configuration"
                continue
            }
            set libfile [build_path lib $nl $corner_name cinaudit.lib]
            if {![file readable $libfile]} {
                lappend problems "$what: $corner_name ($nl) has no written library, so the patched arc $cellname $arc is not written there"
                continue
            }
            set lib [lindex [lib_groups [lib_parse [lib_read_file $libfile] $libfile] library] 0]
            set here 0
            foreach g [lib_groups [lindex $lib 3] cell] {
                if {[lindex $g 2 0] eq $cellname && $arc in [written_arcs $g]} { set here 1 }
            }
            if {!$here} {
                lappend problems "$what: the patched arc $cellname $arc is not in the library of $corner_name ($nl)"
                continue
            }
            lappend lines "$what: patched arc $cellname $arc written at $corner_name ($nl)"
        }
    }
    if {![llength $lines]} {
        lappend problems "no signoff configuration declares $patch at a corner whose library holds the patched arc $cellname $arc"
    }
    return [list $problems $lines]
}
