source [file join [file dirname [info script]] common.tcl]
define_sky130A

set ::tag "findings read-back (shipped_fF, measured_fF)"

# rise and fall lines of the two cells
proc edge_lines {} {
    set out {}
    foreach l [split [read_text [need_build reports/plain/tt/findings.txt]] \n] {
        if {[string index $l 0] eq "#" || [llength $l] < 6} continue
        lassign $l cell pin kind
        if {$cell in {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__nand4b_4}
            && $kind in {rise_capacitance fall_capacitance}} {
            lappend out $l
        }
    }
    if {![llength $out]} { error "reports/plain/tt/findings.txt has no rise or fall line of the two cells" }
    return $out
}

test readback-shipped {shipped_fF is the kit's Liberty value x 1000 within 0.1% (measured_fF checked next)} -body {
    tagged $::tag {
        set kit [read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
        set cu [lib_cap_unit $kit]
        set bad {}
        foreach l [edge_lines] {
            lassign $l cell pin kind shipped
            set v [lib_pin_attr $kit $cell $pin $kind]
            if {$v eq "" || ![string is double -strict $shipped] || ![within $shipped [expr {$v * $cu * 1e15}] 0.001]} {
                lappend bad "$cell $pin $kind: shipped_fF $shipped, the kit's Liberty $v x [expr {$cu * 1e15}] fF"
            }
        }
        set bad
    }
} -result {}

test readback-measured {measured_fF is the gate deck's direct run at s2 within 2%} -body {
    tagged $::tag {
        set bad {}
        set s2 [corner_s2 tt]
        foreach l [edge_lines] {
            lassign $l cell pin kind shipped measured
            set gate [read_text [need_build build/gate/plain/tt/$cell.tcl]]
            regsub {^#[^\n]*\n} $gate "" gate
            set d ""
            foreach row [dict get $gate $pin] {
                lassign $row k slew rise fall
                if {$k eq "switch" && abs($slew - $s2) <= 1e-6 * $s2} {
                    set d [expr {($kind eq "rise_capacitance" ? $rise : $fall) * 1e15}]
                }
            }
            if {$d eq ""} {
                lappend bad "$cell $pin: no direct switching run at s2 in build/gate/plain/tt/$cell.tcl"
            } elseif {![string is double -strict $measured] || ![within $measured $d 0.02]} {
                lappend bad [format "%s %s %s: measured_fF %s, direct run at s2 %.4f fF" $cell $pin $kind $measured $d]
            }
        }
        set bad
    }
} -result {}

cleanupTests
