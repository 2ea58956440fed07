source [file join [file dirname [info script]] common.tcl]

set ::inv sky130_fd_sc_hd__inv_1

# a copy of the code with a cell list of inv_1 alone and its netlist
proc one_cell_copy {} {
    set dir [scratch]
    foreach f {bin cinaudit templates sta corners.tcl rings.tcl} {
        file copy [file join $::root $f] $dir
    }
    file mkdir [file join $dir netlists plain]
    file copy [file join $::root tests fixtures netlists plain $::inv.spice] [file join $dir netlists plain]
    write_text [file join $dir mine.tcl] "define_cell $::inv\n"
    return $dir
}

proc cinaudit_in {dir args} {
    set ::env(CINAUDIT_CACHE) [file join $::root build tests cache]
    return [exec [info nameofexecutable] [file join $dir bin cinaudit] {*}$args 2>@1]
}

test celllist-list-rings {list rings with a cell list of inv_1 alone names no ring and sets every ring aside with the cells that the list leaves out} -body {
    set dir [one_cell_copy]
    set lines [split [cinaudit_in $dir list rings -cells [file join $dir mine.tcl]] \n]
    list [llength $lines] [lsearch -inline -not -glob $lines "# ring * set aside: no cell list names *"] [lindex $lines 0] [lindex $lines end]
} -result {6 {} {# ring sky130_fd_sc_hd__a2111oi_1 set aside: no cell list names sky130_fd_sc_hd__a2111oi_1} {# ring sky130_fd_sc_hd__ebufn_8_mixed set aside: no cell list names sky130_fd_sc_hd__ebufn_8, sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__mux4_2, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__xor3_1, sky130_fd_sc_hd__nand4b_4}}

test celllist-default {the default cell list sets no ring aside} -body {
    set lines [split [cinaudit_in $::root list rings] \n]
    list [llength $lines] [lsearch -all -inline $lines #*]
} -result {6 {}}

test celllist-char {char of inv_1 from a cell list of inv_1 alone characterises its pin, as the command line gives it} -body {
    set dir [one_cell_copy]
    cinaudit_in $dir char -cells [file join $dir mine.tcl] -corner tt -cell $::inv
    set r [cinaudit::read_dict_file [file join $dir build results plain tt $::inv.tcl] "results of inv_1"]
    set w [dict get $r A written]
    list [dict keys $r] [expr {[dict get $w rise_capacitance] > 1e-15 && [dict get $w rise_capacitance] < 5e-15}]
} -result {A 1}

test celllist-ring-aside {a ring that was set aside is named as such when it is asked for} -body {
    set dir [one_cell_copy]
    cinaudit_in $dir ring -cells [file join $dir mine.tcl] -corner tt -ring sky130_fd_sc_hd__a2111oi_1
} -returnCodes error -result {cinaudit ring: char_ring: ring 'sky130_fd_sc_hd__a2111oi_1' is set aside: no cell list names sky130_fd_sc_hd__a2111oi_1
child process exited abnormally}

cleanupTests
