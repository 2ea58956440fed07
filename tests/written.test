source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

# ff, the plain corner that gate 1 writes
set ::corner_name ff

proc written_library {} {
    read_text [need_build build/lib/plain/$::corner_name/cinaudit.lib]
}

proc cell_group {text cellname} {
    set cells [cinaudit::lib_cells [cinaudit::lib_parse_library $text written]]
    if {![dict exists $cells $cellname]} {
        error "no cell $cellname in the written library"
    }
    return [dict get $cells $cellname]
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

# the library reader

test written-reader-missing {a missing library fails naming the file} -body {
    set file [file join [scratch] none.lib]
    catch {cinaudit::lib_read_library $file} msg
    file delete -force [file dirname $file]
    string map [list $file FILE] $msg
} -result {liberty: cannot read 'FILE'}

test written-reader-garbled {a library cut short, one with a stray brace and one with a stray word fail naming the file} -body {
    set text [written_library]
    set file [file join [scratch] garbled.lib]
    set out {}
    foreach garbled [list [string range $text 0 [string first "\n    cell (" $text]] "$text\}\n" [string map {"cell (" "cell cell ("} $text]] {
        write_text $file $garbled
        catch {cinaudit::lib_read_library $file fresh} msg
        lappend out [string map [list $file FILE] $msg]
    }
    file delete -force [file dirname $file]
    join $out \n
} -result [join [list "liberty: FILE: group library ([lindex [cinaudit::lib_read_library [need_build build/lib/plain/$::corner_name/cinaudit.lib]] 2]) is not closed" \
    "liberty: FILE: '\}' closes no group" "liberty: FILE: unexpected 'cell' before 'cell'"] \n]

test written-reader-no-library {a file with no library group and a read neither cached nor fresh fail naming the file} -body {
    set file [file join [scratch] cell.lib]
    write_text $file "cell (a) \{\n\}\n"
    catch {cinaudit::lib_read_library $file} one
    catch {cinaudit::lib_read_library $file again} two
    file delete -force [file dirname $file]
    string map [list $file FILE] [list $one $two]
} -result {{liberty: FILE: no library group} {liberty: read FILE cached or fresh, not 'again'}}

test written-reader-fresh {a cached read keeps a file's first text and a fresh read sees it written again} -body {
    set file [file join [scratch] rewritten.lib]
    write_text $file "library (first) \{\n\}\n"
    set first [lindex [cinaudit::lib_read_library $file] 2]
    write_text $file "library (second) \{\n\}\n"
    set out [list $first [lindex [cinaudit::lib_read_library $file] 2] [lindex [cinaudit::lib_read_library $file fresh] 2]]
    file delete -force [file dirname $file]
    set out
} -result {first first second}

cleanupTests
