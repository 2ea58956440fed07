source [file join [file dirname [info script]] common.tcl]

# make gates on a copy of the project and its build, with the pending list or
# the signoff configuration changed
proc gates_copy {} {
    set dir [file join [scratch] project]
    file mkdir $dir
    foreach f {bin cinaudit templates netlists signoff corners.tcl cells.tcl} {
        file copy [file join $::root $f] $dir
    }
    foreach kind {results gate frag lib arcs} {
        need_build build/$kind/plain
        file mkdir [file join $dir build $kind]
        file copy [file join $::root build $kind plain] [file join $dir build $kind]
    }
    return $dir
}

# exit code and the lines that FAIL names
proc run_gates_in {dir cn} {
    set rc [catch {exec tclsh [file join $dir bin cinaudit] gates -corner $cn 2>@1} out]
    list $rc [lmap l [split $out \n] {expr {[string match "*FAIL*" $l] ? [string trim $l] : [continue]}}]
}

proc edit_file {file from to} {
    set text [read_text $file]
    if {[string first $from $text] < 0} { error "no '$from' in $file" }
    write_text $file [string map [list $from $to] $text]
}

test corner-gates-as-built {the copy as built: tt and ff written, ss left out and listed, every corner passes} -body {
    set dir [gates_copy]
    lmap cn {tt ss ff} {run_gates_in $dir $cn}
} -result {{0 {}} {0 {}} {0 {}}}

test corner-gates-written-pending {a written corner (tt) that still stands in signoff/pending fails make gates} -body {
    set dir [gates_copy]
    set f [open [file join $dir signoff pending] a]
    puts $f "cinaudit-plain:liberty:tt/present                 a stale row"
    close $f
    run_gates_in $dir tt
} -result {1 {{FAIL: tt (plain netlist) is written but cinaudit-plain:liberty:tt/present stands in signoff/pending: remove the row} {GATES FAIL}}}

test corner-gates-written-no-lib {a written corner (ff) with no lib in the signoff configuration fails make gates} -body {
    set dir [gates_copy]
    edit_file [file join $dir signoff cinaudit-plain.toml] {lib = ["build/lib/plain/ff/cinaudit.lib"]} ""
    run_gates_in $dir ff
} -result {1 {{FAIL: ff (plain netlist) is written but its [[corner]] in signoff/cinaudit-plain.toml has no lib: give it lib = ["build/lib/plain/ff/cinaudit.lib"]} {GATES FAIL}}}

test corner-gates-left-out-not-pending {a corner left out by gate 1 (ss) that does not stand in signoff/pending fails make gates} -body {
    set dir [gates_copy]
    set f [file join $dir signoff pending]
    write_text $f [join [lmap l [split [read_text $f] \n] {expr {[string match "cinaudit-plain:liberty:ss/present*" $l] ? [continue] : $l}}] \n]
    lassign [run_gates_in $dir ss] rc lines
    list $rc [llength $lines] [string match "FAIL: ss (plain netlist) is left out by gate 1 but cinaudit-plain:liberty:ss/present does not stand in signoff/pending: list it with the median *%" [lindex $lines 0]]
} -result {1 2 1}

test corner-gates-arc-written-pending {a written ring arc (mux4_2 S0 to X, tt) that stands in signoff/pending fails make gates} -body {
    set dir [gates_copy]
    set f [open [file join $dir signoff pending] a]
    puts $f "brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/tt/plain    a stale row"
    close $f
    run_gates_in $dir tt
} -result {1 {{ring arc FAIL: brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/tt/plain stands in signoff/pending but the arc is in the library: remove the row or leave the arc out} {GATES FAIL}}}

test corner-gates-arc-left-out-not-listed {a ring arc missing from the written library (its timing group cut from a copy) and not listed fails make gates} -body {
    set dir [gates_copy]
    set lib [file join $dir build lib plain tt cinaudit.lib]
    set text [read_text $lib]
    set at [string first {related_pin : "S0";} $text]
    set open [string last "timing ()" $text $at]
    set depth 0
    for {set i [string first "\{" $text $open]} {$i < [string length $text]} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    write_text $lib "[string range $text 0 [expr {$open - 1}]][string range $text [expr {$i + 1}] end]"
    run_gates_in $dir tt
} -result {1 {{ring arc FAIL: sky130_fd_sc_hd__mux4_2 S0-X is left out of the library and not listed as brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/tt/plain in signoff/pending} {GATES FAIL}}}

cleanupTests
