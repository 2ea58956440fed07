source [file join [file dirname [info script]] common.tcl]
define_sky130A

set ::tag "miller hand check"

# run once a cell
proc pin_a {cell} {
    if {![info exists ::defined]} {
        define_test_cells cinaudit_test__miller_inv cinaudit_test__miller_buf
        set ::defined 1
    }
    if {![info exists ::res($cell)]} {
        set ::res($cell) [char_pin_cap $cell A -corner tcase]
    }
    return $::res($cell)
}

# misses of 1% on pin A, every edge and slew
proc miller_off {cell want} {
    set r [pin_a $cell]
    set bad {}
    foreach e {rise fall} {
        foreach si {s1 s2 s3} {
            if {![dict exists $r miller $e $si]} {
                lappend bad "$cell A: no Miller part for $e at $si"
                continue
            }
            set m [dict get $r miller $e $si]
            if {![within $m $want 0.01]} {
                lappend bad [format "%s A %s %s: M = %+.4f fF, want %+.4f fF (Cc = 1 fF)" \
                    $cell $e $si [expr {$m * 1e15}] [expr {$want * 1e15}]]
            }
        }
    }
    return $bad
}

# pin A has Cg = 2 fF to VGND and Cc = 1 fF to an ideally driven Y
test miller-gain-minus1 {miller hand check: gain -1 gives M = +Cc} -body {
    tagged $::tag { miller_off cinaudit_test__miller_inv 1e-15 }
} -result {}

test miller-gain-plus1 {miller hand check: gain +1 gives M = -Cc} -body {
    tagged $::tag { miller_off cinaudit_test__miller_buf -1e-15 }
} -result {}

test miller-written-real-pin {miller hand check: written miller_* of a2111oi_1 A1 (plain ff, a written corner) is switch minus hold at s2} -body {
    tagged $::tag {
        set cell sky130_fd_sc_hd__a2111oi_1
        set lib [read_text [need_build build/lib/plain/ff/cinaudit.lib]]
        set gate [read_text [need_build build/gate/plain/ff/$cell.tcl]]
        regsub {^#[^\n]*\n} $gate "" gate
        set cu [lib_cap_unit $lib]
        set s2 [corner_s2 ff]
        foreach row [dict get $gate A1] {
            lassign $row kind slew rise fall
            if {abs($slew - $s2) <= 1e-6 * $s2} { set d($kind) [list $rise $fall] }
        }
        set bad {}
        foreach e {rise fall} i {0 1} {
            set v [lib_pin_attr $lib $cell A1 miller_${e}_capacitance]
            if {$v eq "" || ![info exists d(switch)] || ![info exists d(hold)]} {
                lappend bad "$cell A1 $e: no written value or no direct switch and hold runs at s2"
                continue
            }
            set want [expr {[lindex $d(switch) $i] - [lindex $d(hold) $i]}]
            if {![within [expr {$v * $cu}] $want 0.01]} {
                lappend bad [format "%s A1 miller_%s_capacitance %.4f fF, switch - hold at s2 %.4f fF" \
                    $cell $e [expr {$v * $cu * 1e15}] [expr {$want * 1e15}]]
            }
        }
        set bad
    }
} -result {}

cleanupTests
