source [file join [file dirname [info script]] common.tcl]

set ::cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__nand4b_4}

# warning and error lines, and cells missing from the output
proc load_problems {tool out} {
    set bad {}
    foreach l [split $out \n] {
        if {[regexp -nocase {warning|error} $l]} { lappend bad "$tool: $l" }
    }
    foreach c $::cells {
        if {![regexp "(^|\[\\s/\])[string map {. \\.} $c](\\s|$)" $out]} { lappend bad "$tool does not report $c" }
    }
    return [join $bad \n]
}

test load-opensta {OpenSTA reads the written library and lists both cells} -body {
    set lib [need_build build/lib/plain/tt/cinaudit.lib]
    set dir [scratch]
    write_text [file join $dir load.tcl] "read_liberty {$lib}\nforeach c \[get_lib_cells */*\] { puts \"cell \[get_full_name \$c\]\" }\n"
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir load.tcl] 2>@1} out]
    file delete -force $dir
    string trim "[expr {$rc ? "sta exited non-zero\n" : ""}][load_problems sta $out]"
} -result {}

test load-yosys {Yosys reads the written library with -lib and lists both cells} -body {
    set lib [need_build build/lib/plain/tt/cinaudit.lib]
    set rc [catch {exec yosys -p "read_liberty -lib $lib; ls =*" 2>@1} out]
    string trim "[expr {$rc ? "yosys exited non-zero\n" : ""}][load_problems yosys $out]"
} -result {}

# {cell pin min max} of every input pin as OpenSTA reads it, in farads
proc sta_pin_caps {lib} {
    set dir [scratch]
    write_text [file join $dir caps.tcl] [string map [list @LIB@ $lib] {
read_liberty {@LIB@}
set scene [sta::cmd_scene]
foreach c [get_lib_cells */*] {
    foreach p [get_lib_pins -of_objects $c] {
        if {[get_property $p direction] ne "input"} continue
        puts "pincap [get_name $c] [get_name $p] [$p capacitance $scene min] [$p capacitance $scene max]"
    }
}
}]
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir caps.tcl] 2>@1} out]
    file delete -force $dir
    if {$rc} { error "sta failed: $out" }
    return [lmap l [split $out \n] {expr {[string match "pincap *" $l] ? [lrange $l 1 end] : [continue]}}]
}

test load-opensta-pin-capacitance {OpenSTA's min and max capacitance of every input pin are the written rise and fall scalars} -body {
    set lib [need_build build/lib/plain/tt/cinaudit.lib]
    set text [read_text $lib]
    set cu [lib_cap_unit $text]
    set rows [sta_pin_caps $lib]
    set bad {}
    if {[llength $rows] < 9} { lappend bad "sta listed [llength $rows] input pins" }
    foreach row $rows {
        lassign $row cell pin lo hi
        set r [lib_pin_attr $text $cell $pin rise_capacitance]
        set f [lib_pin_attr $text $cell $pin fall_capacitance]
        if {$r eq "" || $f eq ""} { lappend bad "$cell $pin: no written rise or fall scalar"; continue }
        set wlo [expr {min($r, $f) * $cu}]
        set whi [expr {max($r, $f) * $cu}]
        if {![within $lo $wlo 1e-6] || ![within $hi $whi 1e-6]} {
            lappend bad [format "%s %s: OpenSTA %.6g..%.6g fF, written rise %.6g fall %.6g fF" \
                $cell $pin [expr {$lo * 1e15}] [expr {$hi * 1e15}] [expr {$r * $cu * 1e15}] [expr {$f * $cu * 1e15}]]
        }
    }
    join $bad \n
} -result {}

cleanupTests
