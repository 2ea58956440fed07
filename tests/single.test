source [file join [file dirname [info script]] common.tcl]

# kit cells with one input, cut into the fixtures
define_sky130A
set cinaudit::netlist_root [file join $::root tests fixtures netlists]
define_cell sky130_fd_sc_hd__inv_1 -corner tt
define_cell sky130_fd_sc_hd__buf_2 -corner tt
set ::tmp [scratch]

proc single_pin {cell} {
    if {![info exists ::single($cell)]} {
        set ::single($cell) [char_pin_cap $cell A -corner tt]
        set cinaudit::results($cell,A,tt) $::single($cell)
    }
    return $::single($cell)
}

# switching runs at every base slew and probe, positive figures
proc switch_problems {r} {
    set bad {}
    set want [concat {s1 s2 s3} [lmap p [cinaudit::grid_probes [dict get $r slews]] {lindex $p 0}]]
    foreach label $want {
        foreach e {rise fall} {
            if {![dict exists $r runs switch $label $e c]} {
                lappend bad "no switching run $label $e"
            } elseif {[dict get $r runs switch $label $e c] <= 0} {
                lappend bad "switching run $label $e is not positive"
            }
        }
    }
    return $bad
}

test single-inv1-runs {inv_1 A: negative_unate, a switching run at every slew, no hold run, the reason kept} -body {
    set r [single_pin sky130_fd_sc_hd__inv_1]
    list [dict get $r sense] [switch_problems $r] [dict exists $r runs hold] [dict get $r held] \
        [dict get $r hold_reason] [dict get $r miller]
} -result {negative_unate {} 0 {} {A is the only input, so no side pin can hold an output} {}}

test single-buf2-runs {buf_2 A: positive_unate, a switching run at every slew, no hold run, the reason kept} -body {
    set r [single_pin sky130_fd_sc_hd__buf_2]
    list [dict get $r sense] [switch_problems $r] [dict exists $r runs hold] [dict get $r held] \
        [dict get $r hold_reason] [dict get $r miller]
} -result {positive_unate {} 0 {} {A is the only input, so no side pin can hold an output} {}}

test single-written {the written pin has rise and fall values at s2, no miller_* attribute, and n/a with the reason} -body {
    set bad {}
    set cu [dict get [cinaudit::corner tt] header cap_f]
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2} {
        set r [single_pin $cell]
        set ff [write_fragment $cell A [file join $::tmp $cell.A.lib] -corner tt]
        set text [read_text $ff]
        set lib "cell ($cell) \{\n$text\n\}"
        foreach e {rise fall} {
            set v [lib_pin_attr $lib $cell A ${e}_capacitance]
            set want [expr {[dict get $r runs switch s2 $e c] / $cu}]
            if {$v eq "" || ![within $v $want 1e-4]} {
                lappend bad "$cell ${e}_capacitance '$v', the s2 run $want"
            }
            if {[lib_pin_attr $lib $cell A miller_${e}_capacitance] ne ""} {
                lappend bad "$cell writes miller_${e}_capacitance"
            }
        }
        if {[string first "miller_rise_capacitance, miller_fall_capacitance: n/a, A is the only input" $text] < 0} {
            lappend bad "$cell: no n/a line with the reason"
        }
    }
    set bad
} -result {}

cleanupTests
