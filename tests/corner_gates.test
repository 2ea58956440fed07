source [file join [file dirname [info script]] common.tcl]

# make gates on a copy of the project and its build, with the pending list or
# the signoff configuration changed
proc gates_copy {} {
    set dir [file join [scratch] project]
    file mkdir $dir
    foreach f {bin cinaudit templates sta netlists signoff corners.tcl cells.tcl rings.tcl} {
        file copy [file join $::root $f] $dir
    }
    foreach kind {results gate frag lib arcs sta} {
        need_build build/$kind/plain
        file mkdir [file join $dir build $kind]
        file copy [file join $::root build $kind plain] [file join $dir build $kind]
    }
    # s2 follows the rings of both netlists
    need_build build/rings/extracted
    file copy [file join $::root build rings] [file join $dir build]
    return $dir
}

# exit code and the lines that FAIL names
proc run_gates_in {dir corner_name} {
    set rc [catch {exec tclsh [file join $dir bin cinaudit] gates -corner $corner_name 2>@1} out]
    list $rc [lmap l [split $out \n] {expr {[string match "*FAIL*" $l] ? [string trim $l] : [continue]}}]
}

proc edit_file {file from to} {
    set text [read_text $file]
    if {[string first $from $text] < 0} { error "no '$from' in $file" }
    write_text $file [string map [list $from $to] $text]
}

test corner-gates-as-built {the copy as built: ff written, tt and ss left out and listed, every corner passes} -body {
    set dir [gates_copy]
    lmap corner_name {tt ss ff} {run_gates_in $dir $corner_name}
} -result {{0 {}} {0 {}} {0 {}}}

test corner-gates-written-pending {a written corner (ff) that still stands in signoff/pending fails make gates} -body {
    set dir [gates_copy]
    set f [open [file join $dir signoff pending] a]
    puts $f "cinaudit-plain:liberty:ff/present                 a stale row"
    close $f
    run_gates_in $dir ff
} -result {1 {{FAIL: ff (plain netlist) is written but cinaudit-plain:liberty:ff/present stands in signoff/pending: remove the row} {GATES FAIL}}}

test corner-gates-written-no-lib {a written corner (ff) with no lib in the signoff configuration fails make gates} -body {
    set dir [gates_copy]
    edit_file [file join $dir signoff cinaudit-plain.toml] {lib = ["build/lib/plain/ff/cinaudit.lib"]} ""
    run_gates_in $dir ff
} -result {1 {{FAIL: ff (plain netlist) is written but its [[corner]] in signoff/cinaudit-plain.toml has no lib: give it lib = ["build/lib/plain/ff/cinaudit.lib"]} {GATES FAIL}}}

test corner-gates-left-out-not-pending {a corner left out by gate 1 (ss) that does not stand in signoff/pending fails make gates, and so does each of its rings} -body {
    set dir [gates_copy]
    set f [file join $dir signoff pending]
    write_text $f [join [lmap l [split [read_text $f] \n] {expr {[string match "cinaudit-plain:liberty:ss/present*" $l] ? [continue] : $l}}] \n]
    lassign [run_gates_in $dir ss] rc lines
    list $rc [llength $lines] [string match "FAIL: ss (plain netlist) is left out by gate 1 but cinaudit-plain:liberty:ss/present does not stand in signoff/pending: list it with the median *%" [lindex $lines 0]] \
        [llength [lsearch -all $lines "gate 3 *: FAIL, no STA period (corner left out by gate 1 (kit median *%)) and cinaudit-plain:liberty:ss/present does not stand in signoff/pending"]]
} -result {1 8 1 6}

test corner-gates-left-out-ring-not-named {a corner left out by gate 1 (tt) whose row does not name one of its rings fails gate 3 for that ring} -body {
    set dir [gates_copy]
    edit_file [file join $dir signoff pending] {sky130_fd_sc_hd__xor3_1, } ""
    run_gates_in $dir tt
} -result {1 {{gate 3 sky130_fd_sc_hd__xor3_1: FAIL, no STA period (corner left out by gate 1 (kit median 26.49%)) and the row cinaudit-plain:liberty:tt/present in signoff/pending does not name the ring} {GATES FAIL}}}

test corner-gates-arc-written-pending {a written ring arc (mux4_2 S0 to X, ff) that stands in signoff/pending fails make gates} -body {
    set dir [gates_copy]
    set f [open [file join $dir signoff pending] a]
    puts $f "brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain    a stale row"
    close $f
    run_gates_in $dir ff
} -result {1 {{ring arc FAIL: brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain stands in signoff/pending but the arc is in the library: remove the row or leave the arc out} {GATES FAIL}}}

test corner-gates-arc-left-out-not-listed {a ring arc missing from the written library (its timing group cut from a copy) and not listed fails make gates, and so do the rings that use it} -body {
    set dir [gates_copy]
    set lib [file join $dir build lib plain ff cinaudit.lib]
    set text [read_text $lib]
    set at [string first {related_pin : "S0";} $text]
    set open [string last "timing ()" $text $at]
    set depth 0
    for {set i [string first "\{" $text $open]} {$i < [string length $text]} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    write_text $lib "[string range $text 0 [expr {$open - 1}]][string range $text [expr {$i + 1}] end]"
    run_gates_in $dir ff
} -result {1 {{ring arc FAIL: sky130_fd_sc_hd__mux4_2 S0-X is left out of the library and not listed as brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain in signoff/pending} {gate 3 sky130_fd_sc_hd__mux4_2: FAIL, no STA period (arc sky130_fd_sc_hd__mux4_2 S0-X left out) and brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain does not stand in signoff/pending} {gate 3 sky130_fd_sc_hd__ebufn_8_mixed: FAIL, no STA period (arc sky130_fd_sc_hd__mux4_2 S0-X left out) and brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain does not stand in signoff/pending} {GATES FAIL}}}

test corner-gates-arc-left-out-listed {the same arc listed under its row, which names its rings: make gates passes, and gate 3 names both rings under it} -body {
    set dir [gates_copy]
    set lib [file join $dir build lib plain ff cinaudit.lib]
    set text [read_text $lib]
    set at [string first {related_pin : "S0";} $text]
    set open [string last "timing ()" $text $at]
    set depth 0
    for {set i [string first "\{" $text $open]} {$i < [string length $text]} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    write_text $lib "[string range $text 0 [expr {$open - 1}]][string range $text [expr {$i + 1}] end]"
    set f [open [file join $dir signoff pending] a]
    puts $f "brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain    left out in this test; rings without an STA period: sky130_fd_sc_hd__mux4_2 and sky130_fd_sc_hd__ebufn_8_mixed"
    close $f
    set rc [catch {exec tclsh [file join $dir bin cinaudit] gates -corner ff 2>@1} out]
    list $rc [lsearch -all -inline [split $out \n] {gate 3 *named under*}]
} -result {0 {{gate 3 sky130_fd_sc_hd__mux4_2: no STA period, arc sky130_fd_sc_hd__mux4_2 S0-X left out; named under brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain} {gate 3 sky130_fd_sc_hd__ebufn_8_mixed: no STA period, arc sky130_fd_sc_hd__mux4_2 S0-X left out; named under brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/ff/plain}}}

cleanupTests
