proc cinaudit::picoseconds {x} { return [format %.1f [expr {$x * 1e12}]] }

# difference in ps and share
proc cinaudit::picoseconds_share {d t} {
    return [format "%+.1f (%+.2f%%)" [expr {$d * 1e12}] [expr {100 * $d / $t}]]
}

# start state line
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

# shipped capacitance of an edge
proc cinaudit::shipped_edge_cap {caps edge} {
    set k [edge_kind $caps $edge]
    return [expr {$k eq "" ? 0.0 : [dict get $caps $k]}]
}

# list the stages whose shipped load (the output's own capacitance and the
# next pin's) lies outside the arc's load index, because OpenSTA
# extrapolates the table there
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
