# The written library loads in OpenSTA (read_liberty) and Yosys
# (read_liberty -lib) with no line that says warning or error, and each tool
# reports both cells.

source [file join [file dirname [info script]] common.tcl]

set ::cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__nand4b_4}

# Lines of OUT with "warning" or "error", and the cells OUT does not name.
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

cleanupTests
