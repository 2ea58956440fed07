package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require cinaudit
namespace eval :: { namespace import cinaudit::* }
source [file join $root corners.tcl]
source [file join $root cells.tcl]

test deck-closure-1 {the tt section's include closure holds the files that .lib tt pulls in} -body {
    set cl [dict get [cinaudit::corner tt] closure]
    set names [lmap f $cl {file tail $f}]
    list [expr {[llength $cl] >= 14}] [expr {"models_fet.spice" in $names}] \
        [expr {"parameters_fet_tt.spice" in $names}] [expr {"parameters_fet_ss.spice" in $names}]
} -result {1 1 1 0}

test deck-closure-2 {a section that the model library lacks is an error naming it} -body {
    set k [cinaudit::kit sky130A]
    cinaudit::model_closure [dict get $k models] nosuchsection
} -returnCodes error -match glob -result {*no section 'nosuchsection'*}

set ::models [file join $root tests cases models]

test deck-closure-lib-cycle {a .lib cycle is an error that names the cycle} -body {
    cinaudit::model_closure [file join $::models lib_a.spice] tt
} -returnCodes error -result "model library: include cycle: $::models/lib_a.spice tt -> $::models/lib_b.spice x -> $::models/lib_a.spice tt"

test deck-closure-include-cycle {an .include cycle is an error that names the cycle} -body {
    cinaudit::model_closure [file join $::models inc_a.spice] ""
} -returnCodes error -result "model library: include cycle: $::models/inc_a.spice -> $::models/inc_b.spice -> $::models/inc_a.spice"

test deck-closure-diamond {a file that two sections include is read once and is no cycle} -body {
    lmap f [cinaudit::model_closure [file join $::models diamond.spice] tt] {file tail $f}
} -result {diamond.spice common.spice}

test deck-path-lexical {. and .. are taken out of a path by its text, never past the root} -body {
    lmap p {/a/b/../c /../a a/../../b ./a/./b a/.. ../../x} {cinaudit::path_lexical $p}
} -result {/a/c /a ../b a/b . ../../x}

test deck-key-path {a model file is keyed by its path below the kit root, a file elsewhere by its whole path} -body {
    list [cinaudit::model_key_path /kits /kits/sky130A/models/a.spice] \
        [cinaudit::model_key_path /kits /kits/sky130A/x/../models/a.spice] \
        [cinaudit::model_key_path /kits /elsewhere/m.spice] \
        [cinaudit::model_key_path /kits /kitsextra/m.spice] \
        [cinaudit::model_key_path /kits/ /kits/sky130A/a.spice]
} -result {/sky130A/models/a.spice /sky130A/models/a.spice /elsewhere/m.spice /kitsextra/m.spice /sky130A/a.spice}

# rendered only, with the netlist included by its bare name
test deck-paths-1 {a rendered pin deck names no project path} -body {
    set cell sky130_fd_sc_hd__a2111oi_1
    set p [cinaudit::plan $cell A1]
    set pt [cinaudit::charge_point charge.sp 1 $cell A1 switch [dict get $p switch] Y \
        [dict get $p sense] 2.5e-10 5e-15 0 tt x]
    set deck [cinaudit::charge_deck pincap.sp $cell tt [cinaudit::deck_bench $cell A1 5e-15 0] [list $pt] [dict create pin A1]]
    list [expr {[string first $root $deck] < 0}] \
        [regexp {\n\.include sky130_fd_sc_hd__a2111oi_1\.spice\n} $deck] \
        [regexp {\n\.lib "\$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice" tt\n} $deck]
} -result {1 1 1}

test deck-spiceinit-1 {the run folder's .spiceinit has the kit's settings and one thread} -body {
    set t [cinaudit::spiceinit_text [cinaudit::kit sky130A]]
    list [regexp {set ngbehavior=hsa} $t] [regexp {set ng_nomodcheck} $t] [regexp {set num_threads=1} $t]
} -result {1 1 1}

test deck-render-1 {a placeholder without a value is an error} -body {
    cinaudit::render charge.sp load {out y node y}
} -returnCodes error -match glob -result {*no value for {farads}*}

cleanupTests
