source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

# ff, the plain corner that gate 1 writes
set ::corner_name ff

proc written_library {} {
    read_text [need_build build/lib/plain/$::corner_name/cinaudit.lib]
}

proc cell_group {text cellname} {
    set lib [lindex [cinaudit::lib_groups [cinaudit::lib_parse $text written] library] 0]
    foreach g [cinaudit::lib_groups [lindex $lib 3] cell] {
        if {[lindex $g 2 0] eq $cellname} { return $g }
    }
    error "no cell $cellname in the written library"
}

# {cell pin grid_ns} of every pin on more than three slews
proc refined_pins {} {
    set out {}
    foreach cellname $cinaudit::cell_order {
        foreach g [cinaudit::written_grids $cellname $::corner_name [cell_group [written_library] $cellname]] {
            if {[llength [lindex $g 2]] > 3} { lappend out $g }
        }
    }
    return $out
}

test written-index-is-grid {every written pin's index is the grid of its results, to the written digits} -body {
    set bad {}
    set header [dict get [cinaudit::corner $::corner_name] header]
    foreach cellname $cinaudit::cell_order {
        foreach g [cinaudit::lib_groups [lindex [cell_group [written_library] $cellname] 3] pin] {
            set pin [lindex $g 2 0]
            if {$pin ni [cinaudit::measured_pins $cellname]} continue
            set idx [dict get [cinaudit::written_pin $g $header] index_1_rise]
            set want [dict get [cinaudit::pin_results $cellname $pin $::corner_name] grid_slews]
            if {[llength $idx] != [llength $want]} {
                lappend bad "$cellname $pin: index $idx, grid $want"
                continue
            }
            foreach a $idx b $want {
                if {![within $a $b 1e-6]} { lappend bad "$cellname $pin: index $idx, grid $want" ; break }
            }
        }
    }
    join $bad \n
} -result {}

test written-refined-cut-back {a refined pin's tables cut back to the base slews fail gate 2 naming the pin} -body {
    set p [lindex [refined_pins] 0]
    if {$p eq ""} { error "the build has no refined pin" }
    lassign $p cellname pin grid
    # drop the first probe and its value
    set text [written_library]
    set base [lmap s [dict get [cinaudit::corner $::corner_name] slews] {format %.4g [expr {$s * 1e9}]}]
    set drop [lsearch -exact $grid [lindex [lmap s $grid {expr {$s in $base ? [continue] : $s}}] 0]]
    set new ""
    set incell 0
    set inpin 0
    foreach l [split $text \n] {
        if {[regexp {^\s*cell \("([^"]+)"\)} $l -> c]} { set incell [expr {$c eq $cellname}] }
        if {[regexp {^\s*pin \("([^"]+)"\)} $l -> pn]} { set inpin [expr {$incell && $pn eq $pin}] }
        if {$inpin && [regexp {^(\s*(index_1|values) \(")([^"]*)("\);)$} $l -> head kind list tail]} {
            set xs [split $list ,]
            set l "$head[string trim [join [lreplace $xs $drop $drop] ,]]$tail"
        }
        append new $l \n
    }
    catch {cinaudit::gate2_rows $cellname $::corner_name [cell_group $new $cellname]} msg
    string match "gate runs: pin $pin has no switch run at * s" $msg
} -result 1

test written-z-at-s1 {Z's capacitance written at s1 (the mean of its four runs there) fails gate 2's read-back at s2 as a mean scalar row; as written it passes} -body {
    set cellname sky130_fd_sc_hd__ebufn_8
    set text [written_library]
    set r [cinaudit::pin_results $cellname Z $::corner_name]
    set sum 0.0
    foreach level [dict keys [dict get $r levels]] {
        foreach e {rise fall} { set sum [expr {$sum + [dict get $r runs levels $level s1 $e c]}] }
    }
    set at_s1 [format %.7g [expr {$sum / 4 / 1e-12}]]
    set new ""
    set incell 0
    set inpin 0
    foreach l [split $text \n] {
        if {[regexp {^\s*cell \("([^"]+)"\)} $l -> c]} { set incell [expr {$c eq $cellname}] }
        if {[regexp {^\s*pin \("([^"]+)"\)} $l -> pn]} { set inpin [expr {$incell && $pn eq "Z"}] }
        if {$inpin} { regsub {^(\s*capacitance : )[^;]+;$} $l "\\1$at_s1;" l }
        append new $l \n
    }
    set status {}
    foreach t [list $text $new] {
        set rows [cinaudit::gate2_rows $cellname $::corner_name [cell_group $t $cellname]]
        lappend status [lmap row $rows {expr {[lindex $row 1] eq "Z" && [lindex $row 3] eq "scalar" ? [lindex $row 7] : [continue]}}]
    }
    list [expr {$at_s1 < 1e-2}] $status
} -result {1 {pass fail}}

cleanupTests
