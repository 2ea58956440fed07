source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

# a cell's group in a written library
proc written_cell {nl corner_name cellname} {
    set text [read_text [need_build build/lib/$nl/$corner_name/cinaudit.lib]]
    set lib [lindex [cinaudit::lib_groups [cinaudit::lib_parse $text written] library] 0]
    foreach g [cinaudit::lib_groups [lindex $lib 3] cell] {
        if {[lindex $g 2 0] eq $cellname} { return $g }
    }
    error "no cell $cellname in build/lib/$nl/$corner_name/cinaudit.lib"
}

proc written_pin_of {nl corner_name cellname pin} {
    foreach g [cinaudit::lib_groups [lindex [written_cell $nl $corner_name $cellname] 3] pin] {
        if {[lindex $g 2 0] eq $pin} {
            return [cinaudit::written_pin $g [dict get [cinaudit::corner $corner_name] header]]
        }
    }
    error "no pin $pin of $cellname"
}

# the cell group with one attribute line of PIN taken out
proc without_attr {text pin attr} {
    set out {}
    set inside 0
    foreach l [split $text \n] {
        if {[regexp "^\\s*pin \\(\"$pin\"\\)" $l]} { set inside 1 }
        if {$inside && [regexp "^\\s*$attr :" $l]} continue
        lappend out $l
    }
    return [join $out \n]
}

test tristate-sg13g2-z-edges {SG13G2 ebufn_8 Z, whose shipped pin has rise and fall: each written edge is the mean of its A = 0 and A = 1 runs at s2, worked here from the levels} -setup {
    set cinaudit::current_netlist sg13g2-plain
    define_cell sg13g2_ebufn_8 -kit ihp-sg13g2
} -body {
    set bad {}
    foreach corner_name {typ fast slow} {
        set r [cinaudit::pin_results sg13g2_ebufn_8 Z $corner_name]
        set w [written_pin_of sg13g2-plain $corner_name sg13g2_ebufn_8 Z]
        set ship [cinaudit::shipped_caps $corner_name sg13g2_ebufn_8 Z]
        foreach e {rise fall} {
            set a [dict get $r runs levels A=0 s2 $e c]
            set b [dict get $r runs levels A=1 s2 $e c]
            set mean [expr {($a + $b) / 2.0}]
            if {abs([dict get $w ${e}_capacitance] - $mean) > 1e-4 * $mean} {
                lappend bad "$corner_name $e: written [dict get $w ${e}_capacitance], mean of A=0 $a and A=1 $b is $mean"
            }
            if {![dict exists $ship ${e}_capacitance]} { lappend bad "$corner_name: the shipped Z has no ${e}_capacitance" }
        }
    }
    join $bad \n
} -cleanup {
    set cinaudit::current_netlist plain
} -result {}

test tristate-sg13g2-z-compared {SG13G2 ebufn_8 Z's rise and fall are among the errors that gate 1 and the histograms read, and gate 2 reads them back at s2} -setup {
    set cinaudit::current_netlist sg13g2-plain
    define_cell sg13g2_ebufn_8 -kit ihp-sg13g2
} -body {
    set corner_name typ
    set order $cinaudit::cell_order
    set cinaudit::cell_order {sg13g2_ebufn_8}
    set kinds [lmap x [cinaudit::kit_errors $corner_name] {
        expr {[lrange $x 0 1] eq {sg13g2_ebufn_8 Z} ? [lindex $x 2] : [continue]}
    }]
    set rows [cinaudit::gate2_rows sg13g2_ebufn_8 $corner_name [written_cell sg13g2-plain $corner_name sg13g2_ebufn_8]]
    set scalars [lmap x $rows {
        expr {[lrange $x 0 1] eq {sg13g2_ebufn_8 Z} && [lindex $x 3] eq "scalar" ? "[lindex $x 2] [lindex $x 7]" : [continue]}
    }]
    list [lsort $kinds] [lsort $scalars]
} -cleanup {
    set cinaudit::cell_order $order
    set cinaudit::current_netlist plain
} -result {{capacitance fall_capacitance rise_capacitance} {{fall pass} {mean pass} {rise pass}}}

test tristate-sky130-z-none {sky130 ebufn_8 Z, whose shipped pin has neither rise nor fall, gets neither} -body {
    set bad {}
    foreach {nl corner_name} {plain ff extracted tt} {
        set cinaudit::current_netlist $nl
        define_cell sky130_fd_sc_hd__ebufn_8
        set w [written_pin_of $nl $corner_name sky130_fd_sc_hd__ebufn_8 Z]
        set r [dict get [cinaudit::pin_results sky130_fd_sc_hd__ebufn_8 Z $corner_name] written]
        foreach k {rise_capacitance fall_capacitance} {
            if {[dict exists $w $k] || [dict exists $r $k]} { lappend bad "$nl $corner_name: Z has $k" }
        }
    }
    join $bad \n
} -cleanup {
    set cinaudit::current_netlist plain
} -result {}

test tristate-missing-edge {gate 2 fails on a three-state pin written without an edge that its shipped pin has} -setup {
    set cinaudit::current_netlist sg13g2-plain
    define_cell sg13g2_ebufn_8 -kit ihp-sg13g2
} -body {
    set text [without_attr [cinaudit::cell_text sg13g2_ebufn_8 typ] Z fall_capacitance]
    cinaudit::gate2_rows sg13g2_ebufn_8 typ [cinaudit::liberty_parse_cell_text $text sg13g2_ebufn_8]
} -cleanup {
    set cinaudit::current_netlist plain
} -returnCodes error -result {gate 2: sg13g2_ebufn_8 Z has no fall_capacitance, which the shipped pin has}

test tristate-extra-edge {gate 2 fails on a three-state pin written with an edge that its shipped pin lacks} -body {
    set cinaudit::current_netlist plain
    define_cell sky130_fd_sc_hd__ebufn_8
    set text [cinaudit::cell_text sky130_fd_sc_hd__ebufn_8 ff]
    regsub {(pin \("Z"\) \{[^\n]*\n(?:[^\n]*\n)*?\s*capacitance : [^\n]*\n)} $text "\\1            rise_capacitance : 0.01;\n" text
    cinaudit::gate2_rows sky130_fd_sc_hd__ebufn_8 ff [cinaudit::liberty_parse_cell_text $text sky130_fd_sc_hd__ebufn_8]
} -returnCodes error -result {gate 2: sky130_fd_sc_hd__ebufn_8 Z has rise_capacitance, which the shipped pin does not have}

cleanupTests
