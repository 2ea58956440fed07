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
    set deck [cinaudit::charge_deck pincap.sp $cell tt [list [dict get $pt text]] [dict create pins A1]]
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

# the retry of a deck that ngspice stops with 'Timestep too small'

test deck-retry-text {the retried deck scales every step and maximum step and says why on its third line} -body {
    set d "* cinaudit deck: x\n* generated\n.control\ntran 2.5e-12 3.5e-09 0 2.5e-12\ntran 1e-11 2e-09 0 1e-11\n.endc"
    split [cinaudit::retry_deck $d "Timestep too small"] \n
} -result {{* cinaudit deck: x} {* generated} {* run again with every step and maximum step x 0.8: ngspice stopped the deck as first rendered with 'Timestep too small'} .control {tran 2e-12 3.5e-09 0 2e-12} {tran 8e-12 2e-09 0 8e-12} .endc}

test deck-retry-no-tran {a deck with no tran line cannot be retried} -body {
    cinaudit::retry_deck "* cinaudit deck: x\n.control\n.endc" "Timestep too small"
} -returnCodes error -result {retry_deck: the deck has no 'tran TSTEP TSTOP 0 TMAX' line}

test deck-retry-real {a real stop (ebufn_8 Z, ss, extracted) runs again once, is kept as KEY.stop, and later runs go to the second deck} -setup {
    set ::env(CINAUDIT_CACHE) [file join $root build tests cache_retry]
    file delete -force $::env(CINAUDIT_CACHE)
} -body {
    set f [open [file join $root tests cases retry ebufn_8_z_ss.sp]]
    set deck [read $f]
    close $f
    set nl [file join $root tests cases retry sky130_fd_sc_hd__ebufn_8.spice]
    set expect {}
    foreach e {r f} { foreach i {0 1 2 3} { lappend expect k12_${e}_v$i } }
    set rundir [file join $root build tests run_retry]
    set first [catch {cinaudit::run_deck_once $deck $nl ss $expect $rundir} msg]
    set vals [cinaudit::run_deck $deck $nl ss $expect $rundir]
    set stop [file exists [file join $::env(CINAUDIT_CACHE) [cinaudit::deck_key $deck $nl ss].stop]]
    set again [cinaudit::run_deck $deck $nl ss $expect $rundir]
    list $first [string match {*ngspice reported: *Timestep too small*} $msg] $stop [dict size $vals] [expr {$vals eq $again}]
} -cleanup {
    unset ::env(CINAUDIT_CACHE)
} -result {1 1 1 8 1}

test deck-retry-other-failure {a failure other than 'Timestep too small' is not retried} -setup {
    set ::env(CINAUDIT_CACHE) [file join $root build tests cache_retry2]
    file delete -force $::env(CINAUDIT_CACHE)
} -body {
    set f [open [file join $root tests cases retry ebufn_8_z_ss.sp]]
    set deck [string map {{find v(chg_z) at=4.958333333e-11} {find v(nosuchnode) at=4.958333333e-11}} [read $f]]
    close $f
    set nl [file join $root tests cases retry sky130_fd_sc_hd__ebufn_8.spice]
    list [catch {cinaudit::run_deck [string map {{ 0 2.5e-12} { 0 2.4e-12}} $deck] $nl ss {k12_r_v0} [file join $root build tests run_retry2]} msg] \
        [string match {*Timestep too small*} $msg] [string match {*ngspice reported:*} $msg]
} -cleanup {
    unset ::env(CINAUDIT_CACHE)
} -result {1 0 1}

cleanupTests
