source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

# every written library of every kit's netlists; a corner left out by gate 1
# has none, and each netlist has at least one
proc written_libs {} {
    set libs {}
    foreach nl [lsort [array names cinaudit::netlists]] {
        set n 0
        foreach corner_name [cinaudit::kit_corners [cinaudit::netlist_kit $nl]] {
            set f [file join $::root build lib $nl $corner_name cinaudit.lib]
            if {[file exists $f]} { lappend libs $f; incr n }
        }
        if {!$n} { error "no written library under build/lib/$nl: run make all first" }
    }
    return $libs
}

# the cells of the kit of build/lib/NETLIST/CORNER/cinaudit.lib
proc lib_cells {lib} {
    set nl [lindex [file split $lib] end-2]
    return [dict get $cinaudit::kit_cells [cinaudit::netlist_kit $nl]]
}

# warning and error lines, and cells missing from the output
proc load_problems {tool out cells} {
    set bad {}
    foreach l [split $out \n] {
        if {[regexp -nocase {warning|error} $l]} { lappend bad "$tool: $l" }
    }
    foreach c $cells {
        if {![regexp "(^|\[\\s/\])[string map {. \\.} $c](\\s|$)" $out]} { lappend bad "$tool does not report $c" }
    }
    return [join $bad \n]
}

proc sta_load {lib {cells ""}} {
    if {$cells eq ""} { set cells [lib_cells $lib] }
    set dir [scratch]
    write_text [file join $dir load.tcl] "read_liberty {$lib}\nforeach c \[get_lib_cells */*\] { puts \"cell \[get_full_name \$c\]\" }\n"
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir load.tcl] 2>@1} out]
    file delete -force $dir
    string trim "[expr {$rc ? "sta exited non-zero\n" : ""}][load_problems sta $out $cells]"
}

proc yosys_load {lib {cells ""}} {
    if {$cells eq ""} { set cells [lib_cells $lib] }
    set rc [catch {exec yosys -p "read_liberty -lib $lib; ls =*" 2>@1} out]
    string trim "[expr {$rc ? "yosys exited non-zero\n" : ""}][load_problems yosys $out $cells]"
}

test load-opensta {OpenSTA reads every written library of both kits and lists its kit's six cells} -body {
    join [lmap lib [written_libs] {expr {[set p [sta_load $lib]] eq "" ? [continue] : $p}}] \n
} -result {}

test load-yosys {Yosys reads every written library of both kits with -lib and lists its kit's six cells} -body {
    join [lmap lib [written_libs] {expr {[set p [yosys_load $lib]] eq "" ? [continue] : $p}}] \n
} -result {}

test load-z-group {ebufn_8 from its fragments at every corner, left out or not (Z a three-state output with capacitance and receiver tables): OpenSTA and Yosys read it with no warning} -body {
    set bad {}
    foreach corner_name [cinaudit::kit_corners sky130A] {
        need_build build/frag/plain/$corner_name/sky130_fd_sc_hd__ebufn_8/Z.lib
        # not scratch, which sta_load empties
        set dir [file join $::root build tests zgroup[pid]]
        file mkdir $dir
        set lib [file join $dir ebufn_8_$corner_name.lib]
        set text "[cinaudit::library_header $corner_name plain]\n[cinaudit::cell_text sky130_fd_sc_hd__ebufn_8 $corner_name]\n\}\n"
        if {![regexp {pin \("Z"\) \{[^\}]*receiver_capacitance \(\)} $text]} { lappend bad "$corner_name: Z has no receiver_capacitance group" }
        write_text $lib $text
        foreach tool {sta_load yosys_load} {
            set p [$tool $lib sky130_fd_sc_hd__ebufn_8]
            if {$p ne ""} { lappend bad "$corner_name: $p" }
        }
        file delete -force $dir
    }
    join $bad \n
} -result {}

# {cell pin min max} of every input pin as OpenSTA reads it, in farads
proc sta_pin_caps {lib} {
    set dir [scratch]
    write_text [file join $dir caps.tcl] [string map [list @LIB@ $lib] {
read_liberty {@LIB@}
set scene [sta::cmd_scene]
foreach c [get_lib_cells */*] {
    foreach p [get_lib_pins -of_objects $c] {
        if {[get_property $p direction] ni {input tristate}} continue
        puts "pincap [get_name $c] [get_name $p] [$p capacitance $scene min] [$p capacitance $scene max]"
    }
}
}]
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir caps.tcl] 2>@1} out]
    file delete -force $dir
    if {$rc} { error "sta failed: $out" }
    return [lmap l [split $out \n] {expr {[string match "pincap *" $l] ? [lrange $l 1 end] : [continue]}}]
}

test load-opensta-pin-capacitance {OpenSTA's min and max capacitance of every input pin are the written rise and fall scalars, and of a Z written without them its capacitance, in every written library} -body {
    set bad {}
    foreach lib [written_libs] {
    set text [read_text $lib]
    set cu [lib_cap_unit $text]
    set rows [sta_pin_caps $lib]
    set nl [lindex [file split $lib] end-2]
    set want [dict get {plain 24 extracted 24 sg13g2-plain 23} $nl]
    if {[llength $rows] != $want} { lappend bad "$lib: sta listed [llength $rows] input and three-state pins, not $want" }
    foreach row $rows {
        lassign $row cell pin lo hi
        if {$pin eq "Z" && [lib_pin_attr $text $cell $pin rise_capacitance] eq ""} {
            set c [expr {[lib_pin_attr $text $cell $pin capacitance] * $cu}]
            if {![within $lo $c 1e-6] || ![within $hi $c 1e-6]} {
                lappend bad [format "%s %s: OpenSTA %.6g..%.6g fF, written %.6g fF" $cell $pin \
                    [expr {$lo * 1e15}] [expr {$hi * 1e15}] [expr {$c * 1e15}]]
            }
            continue
        }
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
    }
    join $bad \n
} -result {}

cleanupTests
