package require tcltest 2.5
namespace import ::tcltest::*
tcltest::configure -verbose {pass error}
if {[llength $::argv]} { tcltest::configure {*}$::argv }

set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::casedir [file join $::root tests cases]
lappend auto_path $::root
package require cinaudit
namespace import ::cinaudit::*

# kit and tt corner from corners.tcl
proc define_sky130A {} {
    uplevel #0 [list source [file join $::root corners.tcl]]
}

# a corner's slews in its Liberty time unit
proc corner_slews {cn} {
    set c [cinaudit::corner $cn]
    set tu [dict get $c header time_s]
    return [lmap s [dict get $c slews] {format %.12g [expr {$s / $tu}]}]
}

# s2 of a corner, in seconds
proc corner_s2 {cn} {
    return [lindex [dict get [cinaudit::corner $cn] slews] 1]
}

proc define_test_cells {args} {
    define_sky130A

    define_corner tcase -kit sky130A -liberty [file join $::casedir cinaudit_test.lib] \
        -models tt -slews [corner_slews tt]

    # test netlists and a deck cache of their own
    set cinaudit::netlist_root [file join $::casedir netlists]
    set ::env(CINAUDIT_CACHE) [file join $::root build tests cache]
    foreach cell $args {
        define_cell $cell -corner tcase -lef [file join $::casedir cinaudit_test.lef]
    }
}

# empty folder of this process under build/tests
proc scratch {} {
    set d [file join $::root build tests tmp[pid]]
    file delete -force $d
    file mkdir $d
    return $d
}

proc read_text {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

proc write_text {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

# full path of a build output, an error when it is missing
proc need_build {rel} {
    set f [file join $::root $rel]
    if {![file readable $f]} {
        error "$rel is missing: run make all first (this test reads it)"
    }
    return $f
}

# the problems that script lists, one a line after tag, its error counted as one
proc tagged {tag script} {
    if {[catch {uplevel 1 $script} res]} {
        return "$tag: $res"
    }
    return [join [lmap p $res {string cat "$tag: " $p}] \n]
}

# |got - want| <= rel * |want|
proc within {got want rel} {
    return [expr {abs($got - $want) <= $rel * abs($want)}]
}

# the tests' own Liberty reader
# "" when the pin has no such attribute
proc lib_pin_attr {text cell pin attr} {
    set q "\"?[string map {. \\.} $cell]\"?"
    if {![regexp -indices "\\mcell\\s*\\(\\s*$q\\s*\\)" $text m]} {
        error "no cell $cell"
    }
    set body [string range $text [lindex $m 1] end]
    if {[regexp -indices {\n\s*cell\s*\(} $body m]} {
        set body [string range $body 0 [lindex $m 0]]
    }
    if {![regexp -indices "\\mpin\\s*\\(\\s*\"?$pin\"?\\s*\\)" $body m]} {
        error "cell $cell has no pin $pin"
    }
    set body [string range $body [lindex $m 1] end]
    if {[regexp -indices {\n\s*pin\s*\(} $body m]} {
        set body [string range $body 0 [lindex $m 0]]
    }
    if {[regexp "\\m$attr\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $body -> v]} {
        return $v
    }
    return ""
}

# in farads
proc lib_cap_unit {text} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([a-zA-Z]+)"?\s*\)} $text -> n u]} {
        error "no capacitive_load_unit"
    }
    set scale [dict create ff 1e-15 pf 1e-12 nf 1e-9]
    return [expr {$n * [dict get $scale [string tolower $u]]}]
}
