source [file join [file dirname [info script]] common.tcl]

set ::cases [file join $::casedir messages]

# code copy without build
proc code_copy {} {
    set dir [scratch]
    foreach f {Makefile bin cinaudit templates sta netlists corners.tcl cells.tcl rings.tcl} {
        file copy [file join $::root $f] $dir
    }
    return $dir
}

# command line in a copy
proc run_cli {dir args} {
    set ::env(CINAUDIT_CACHE) [file join $dir build cache]
    set rc [catch {exec [info nameofexecutable] [file join $dir bin cinaudit] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "cinaudit did not run: $out" }
        regsub {\nchild process exited abnormally$} $out "" out
        set rc [lindex $code 2]
    }
    return [list $rc $out]
}

# Run make on a copy whose units.mk comes from the default inputs, with INPUT
# then replaced by BAD. The result is make's exit code, whether its output
# holds MESSAGE (DIR for the copy), whether units.mk is unchanged, whether
# units.mk.tmp is left, and the files in build.
proc make_units_with {input bad message} {
    set dir [code_copy]
    file mkdir [file join $dir build]
    lassign [run_cli $dir list make] rc good
    if {$rc} { error "list make on the default inputs failed: $good" }
    set units [file join $dir build units.mk]
    write_text $units "$good\n"
    file copy -force $bad [file join $dir $input]

    # file times for make
    set now [clock seconds]
    foreach f [concat [glob -directory [file join $dir cinaudit] *.tcl] \
                   [lmap f {bin/cinaudit corners.tcl cells.tcl rings.tcl} {file join $dir $f}]] {
        file mtime $f [expr {$now - 100}]
    }
    file mtime $units [expr {$now - 50}]
    file mtime [file join $dir $input] [expr {$now - 10}]

    set rc [catch {exec make -C $dir --no-print-directory build/units.mk 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    list $code [expr {[string first [string map [list DIR $dir] $message] $out] >= 0}] \
        [expr {[read_text $units] eq "$good\n"}] \
        [file exists [file join $dir build units.mk.tmp]] [lsort [glob -directory [file join $dir build] -tails *]]
}

# unknown cell

test messages-unknown-cell-list {every form of cinaudit list fails on an unknown cell, naming the file and line} -body {
    set dir [code_copy]
    set file [file join $::cases unknown_cell.tcl]
    set out {}
    foreach what {make cells rings corners netlists} {
        lappend out [run_cli $dir list $what -cells $file]
    }
    lappend out [file exists [file join $dir build]]
    join $out \n
} -result [join [concat [lrepeat 5 [list 1 "cinaudit list: [file join $::cases unknown_cell.tcl]:2: define_cell: unknown cell 'sky130_fd_sc_hd__a2111oi_9': not in $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]] 0] \n]

test messages-unknown-cell-make {make stops at build/units.mk on an unknown cell in cells.tcl, naming the file and line, and keeps the units.mk it had} -body {
    make_units_with cells.tcl [file join $::cases unknown_cell.tcl] \
        "cinaudit list: DIR/cells.tcl:2: define_cell: unknown cell 'sky130_fd_sc_hd__a2111oi_9': not in"
} -result {2 1 1 0 units.mk}

# other kits' cells and corners

test messages-corner-of-other-kit {a sky130 cell at an SG13G2 corner names both kits, and nothing is built} -body {
    set dir [code_copy]
    list {*}[run_cli $dir char -cell sky130_fd_sc_hd__a2111oi_1 -corner typ] [file exists [file join $dir build]]
} -result {1 {cinaudit char: char_cell: sky130_fd_sc_hd__a2111oi_1 is a cell of kit sky130A, and corner typ is a corner of kit ihp-sg13g2} 0}

test messages-corner-of-other-kit-netlist {an SG13G2 cell on its own netlist at a sky130 corner names both kits} -body {
    set dir [code_copy]
    list {*}[run_cli $dir gate-run -netlist sg13g2-plain -cell sg13g2_a221oi_1 -corner tt] [file exists [file join $dir build]]
} -result {1 {cinaudit gate-run: char_gate: sg13g2_a221oi_1 is a cell of kit ihp-sg13g2, and corner tt is a corner of kit sky130A} 0}

test messages-define-cell-corner-of-other-kit {define_cell at another kit's corner names both kits} -setup {
    define_sky130A
} -body {
    define_cell sky130_fd_sc_hd__a2111oi_1 -corner typ
} -returnCodes error -result {define_cell: sky130_fd_sc_hd__a2111oi_1 is a cell of kit sky130A, and corner typ is a corner of kit ihp-sg13g2}

test messages-cell-without-netlist {an SG13G2 cell without -netlist names its kit's netlists, in char and in netlist, and nothing is written} -body {
    set dir [code_copy]
    set out [file join $dir out]
    list [run_cli $dir char -cell sg13g2_a221oi_1 -corner typ] \
        [run_cli $dir netlist -dir $out sg13g2_a221oi_1] \
        [file exists [file join $dir build]] [file exists $out]
} -result {{1 {cinaudit char: char_cell: sg13g2_a221oi_1 is a cell of kit ihp-sg13g2, whose netlists are sg13g2-plain; netlist plain is one of kit sky130A}} {1 {cinaudit netlist: netlist: sg13g2_a221oi_1 is a cell of kit ihp-sg13g2, whose netlists are sg13g2-plain; netlist plain is one of kit sky130A}} 0 0}

test messages-cell-of-no-kit {a cell that no kit's SPICE holds keeps the SPICE's own message} -body {
    set dir [code_copy]
    run_cli $dir netlist -dir [file join $dir out] sky130_fd_sc_hd__a2111oi_9
} -result [list 1 "cinaudit netlist: netlist: no .subckt sky130_fd_sc_hd__a2111oi_9 in $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

# rings file

test messages-rings-tcl-error {a Tcl error in the rings file names the file and line} -body {
    set dir [code_copy]
    set out [run_cli $dir list make -rings [file join $::cases tcl_error_rings.tcl]]
    list {*}$out [file exists [file join $dir build]]
} -result [list 1 "cinaudit list: [file join $::cases tcl_error_rings.tcl]:2: missing operand at _@_\nin expression \"7 +_@_\"" 0]

test messages-rings-tcl-error-make {make stops at build/units.mk on a Tcl error in rings.tcl, naming the file and line, keeps the units.mk it had and leaves no units.mk.tmp} -body {
    make_units_with rings.tcl [file join $::cases tcl_error_rings.tcl] \
        "cinaudit list: DIR/rings.tcl:2: missing operand at _@_"
} -result {2 1 1 0 units.mk}

test messages-ring-pin {a ring pin that the cell lacks fails at cinaudit list, naming the ring, the stage and the pin} -body {
    set dir [code_copy]
    list {*}[run_cli $dir list make -rings [file join $::cases missing_pin_rings.tcl]] [file exists [file join $dir build]]
} -result [list 1 "cinaudit list: [file join $::cases missing_pin_rings.tcl]:2: define_ring: sky130_fd_sc_hd__fa_1_mixed: stage 2 (sky130_fd_sc_hd__fa_1 CI): sky130_fd_sc_hd__fa_1 has no input CI (inputs: A B CIN)" 0]

test messages-ring-pin-read {a ring pin that a read cell lacks fails as the inputs are read, with the same message, before any run} -body {
    set dir [code_copy]
    list {*}[run_cli $dir ring -rings [file join $::cases missing_pin_rings.tcl] -corner tt -ring sky130_fd_sc_hd__fa_1_mixed] [file exists [file join $dir build]]
} -result [list 1 "cinaudit ring: [file join $::cases missing_pin_rings.tcl]:2: define_ring: sky130_fd_sc_hd__fa_1_mixed: stage 2 (sky130_fd_sc_hd__fa_1 CI): sky130_fd_sc_hd__fa_1 has no input CI (inputs: A B CIN)" 0]

cleanupTests
