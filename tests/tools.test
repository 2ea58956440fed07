source [file join [file dirname [info script]] common.tcl]

set ::tmp [scratch]
set ::pending [file join $::casedir pending]

# exit code and output (stdout and stderr) of a script in tools/
proc run_tool {script args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root tools $script] {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            error "$script did not run: $out"
        }
        set code [lindex $ec 2]
    }
    regsub {\nchild process exited abnormally$} $out "" out
    return [list $code $out]
}

# pending check

test tools-pending-gate-word-in-reason {a gate word in a reason passes, and the rows are printed} -body {
    run_tool pending_check.tcl [file join $::pending gate_word_in_reason.txt]
} -result [list 0 [join [lrange [split [read_text [file join $::pending gate_word_in_reason.txt]] \n] 2 4] \n]]

test tools-pending-gate-word-in-key {a gate word in a key fails, naming the row} -body {
    set file [file join $::pending gate_word_in_key.txt]
    lassign [run_tool pending_check.tcl $file] code out
    list $code [lindex [split $out \n] end]
} -result [list 1 "pending_check: [file join $::pending gate_word_in_key.txt]:3: key brief:median/plain names an accuracy gate (median), and a gate fails CI instead of standing here: brief:median/plain                                |e| median 28.9% against 25%"]

test tools-pending-each-gate-word {every gate word in a key fails alone, in any case} -body {
    set keys {
        cinaudit-plain:median/tt brief:held-out/slews brief:held_out/slews brief:heldout/slews
        brief:unseen/slews brief:timed/a2111oi_1 brief:ring/a2111oi_1-period brief:gate/2
        brief:MEDIAN/tt brief:Gate/2 brief:arcs/between-points
    }
    set passed {}
    foreach key $keys {
        set file [file join $::tmp gate.txt]
        write_text $file "brief:cell/sky130_fd_sc_hd__fa_1  not characterised yet\n$key  not built yet\n"
        lassign [run_tool pending_check.tcl $file] code out
        if {$code != 1 || ![string match "*:2: key $key names an accuracy gate*" $out]} {
            lappend passed $key
        }
    }
    set passed
} -result {}

test tools-pending-ring-without-period {a ring key without period in it passes} -body {
    set file [file join $::tmp ring.txt]
    write_text $file "brief:ring/sky130_fd_sc_hd__a2111oi_1  ring period not measured yet\n"
    lindex [run_tool pending_check.tcl $file] 0
} -result 0

test tools-pending-no-reason {a row with a key and no reason fails, naming its line} -body {
    lassign [run_tool pending_check.tcl [file join $::pending no_reason.txt]] code out
    list $code [lindex [split $out \n] end]
} -result [list 1 "pending_check: [file join $::pending no_reason.txt]:3: row has no reason: brief:corner/ss"]

test tools-pending-unreadable {an indented row is not read, and its line is named} -body {
    lassign [run_tool pending_check.tcl [file join $::pending indented.txt]] code out
    list $code [lindex [split $out \n] end]
} -result [list 1 "pending_check: [file join $::pending indented.txt]:2: cannot read the row as KEY REASON:   brief:corner/ss                                 ss_100C_1v60 not characterised yet"]

test tools-pending-repeated-key {a key on two rows fails, naming both lines} -body {
    lassign [run_tool pending_check.tcl [file join $::pending repeated_key.txt]] code out
    list $code [lindex [split $out \n] end]
} -match glob -result [list 1 "pending_check: *repeated_key.txt:3: key brief:corner/ss repeats line 1: *"]

test tools-pending-missing-file {a missing file fails} -body {
    run_tool pending_check.tcl [file join $::tmp nofile.txt]
} -result [list 1 "pending_check: no readable file [file join $::tmp nofile.txt]"]

test tools-pending-no-file-argument {no file argument fails with the usage} -body {
    run_tool pending_check.tcl
} -result [list 2 "pending_check: expected one file\nusage: tclsh tools/pending_check.tcl FILE"]

# the pending step of .ci/run on a copy, with make left out
proc ci_pending_step {pending_text} {
    set text [read_text [file join $::root .ci run]]
    set at [string first "echo \"== signoff/pending\"" $text]
    if {$at < 0} { error ".ci/run has no signoff/pending step" }
    set dir [file join $::tmp ci]
    file delete -force $dir
    file mkdir [file join $dir tools] [file join $dir signoff]
    file copy [file join $::root tools pending_check.tcl] [file join $dir tools]
    file copy [file join $::root cinaudit] $dir
    write_text [file join $dir signoff pending] $pending_text
    write_text [file join $dir step] "set -euo pipefail\nrc=0\n[string range $text $at end]"
    set rc [catch {exec bash -c "cd [list $dir] && bash step" 2>@1} out opts]
    return [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
}

test tools-pending-ci-run {the .ci/run step fails on a gate key and passes on a gate word in a reason} -body {
    list [ci_pending_step "brief:median/plain  |e| 28.9%\n"] \
        [ci_pending_step "brief:corner/ss  plain |e| median 28.9% against 25%\n"]
} -result {1 0}

# bench

# build/bench as it stands, to see that a refused run leaves it alone
proc bench_folder_state {} {
    set d [file join $::root build bench]
    if {![file exists $d]} { return none }
    return [file mtime $d]
}

test tools-bench-no-unit {bench with no unit fails with its usage before it clears anything} -body {
    set before [bench_folder_state]
    set r [run_tool bench.tcl]
    list {*}$r [expr {[bench_folder_state] eq $before}]
} -result [list 2 "bench: no unit given\nusage: tclsh tools/bench.tcl NETLIST/CORNER ..." 1]

test tools-bench-bad-unit {a unit that is not NETLIST/CORNER fails with the usage} -body {
    set out {}
    foreach unit {plain plain/tt/extra /tt plain/} {
        lappend out [run_tool bench.tcl plain/tt $unit]
    }
    join $out \n
} -result [join [lmap unit {plain plain/tt/extra /tt plain/} {
    list 2 "bench: unit '$unit' is not NETLIST/CORNER\nusage: tclsh tools/bench.tcl NETLIST/CORNER ..."
}] \n]

test tools-bench-repeated-unit {a unit given twice fails before the run} -body {
    run_tool bench.tcl plain/tt plain/tt
} -result {2 {bench: a unit is given twice: plain/tt plain/tt}}

test tools-bench-unit-of-no-kit {a unit whose netlist no kit defines, or whose corner is another kit's, fails before the run} -body {
    set before [bench_folder_state]
    set r [list [run_tool bench.tcl plain/tt nosuch/tt] [run_tool bench.tcl sg13g2-plain/typ plain/typ]]
    list {*}$r [expr {[bench_folder_state] eq $before}]
} -match glob -result [list \
    [list 2 "bench: unit nosuch/tt: netlist: no netlist 'nosuch' defined (defined: *)\nusage: tclsh tools/bench.tcl NETLIST/CORNER ..."] \
    [list 2 "bench: unit plain/typ: typ is not a corner of kit sky130A (corners: tt ss ff)\nusage: tclsh tools/bench.tcl NETLIST/CORNER ..."] 1]

# ngspice log cost

set ::two_loads [read_text [file join $::casedir ngspice_two_loads.txt]]

test tools-cost-two-loads {two netlist loads: loads 2, their load and tran times summed, the last elapsed time} -body {
    set c [cinaudit::log_cost $::two_loads case]
    list [dict get $c loads] [dict get $c elapsed] \
        [within [dict get $c load] [expr {9.13775 + 32.1122}] 1e-12] \
        [within [dict get $c tran] [expr {2.97514 + 0.740311}] 1e-12]
} -result {2 45.281 1 1}

test tools-cost-no-load {a log with no netlist load fails, naming where} -body {
    cinaudit::log_cost [read_text [file join $::casedir ngspice_no_load.txt]] "deck K (log L)"
} -returnCodes error -result {deck K (log L): no netlist load reported (no 'Netlist loading time' line)}

test tools-cost-load-without-figures {a second circuit whose load time is missing fails} -body {
    set at [string last "Netlist loading time =" $::two_loads]
    set end [string first \n $::two_loads $at]
    cinaudit::log_cost [string replace $::two_loads $at $end] case
} -returnCodes error -result {case: 2 circuit(s) loaded but 1 netlist loading time(s) reported}

test tools-cost-no-tran {a load without its transient analysis time fails} -body {
    regsub {\nTransient analysis time = [^\n]*} $::two_loads "" text
    cinaudit::log_cost $text case
} -returnCodes error -result {case: 2 netlist load(s) but 1 transient analysis time(s)}

test tools-cost-no-elapsed {a log without a total elapsed time fails} -body {
    regsub -all {\nTotal elapsed time \(seconds\) = [^\n]*} $::two_loads "" text
    cinaudit::log_cost $text case
} -returnCodes error -result {case: no total elapsed time}

test tools-cost-garbled-figure {a figure that is not a number fails} -body {
    cinaudit::log_cost [string map {"Netlist loading time = 32.1122" "Netlist loading time = nan"} $::two_loads] case
} -returnCodes error -result {case: netlist loading time 'nan' is not a time in seconds}

# transient rate

# two circuits of 40 and 20 equations: 1.2 s over 3000 accepted timepoints is
# 0.4 ms a timepoint, and over 2000 * 40 + 1000 * 20 equation-timepoints 12 us
set ::rate_log {Circuit: * cinaudit deck: cell c pins A corner tt netlist plain template pincap.sp
Total elapsed time (seconds) = 3.5 
Netlist loading time = 0.5
Circuit Equations = 40
Transient timepoints = 2003
Accepted timepoints = 2000
Rejected timepoints = 3
Transient analysis time = 0.9
Circuit: * cinaudit deck: cell c pins A corner tt netlist plain template pincap.sp
Total elapsed time (seconds) = 5.0 
Netlist loading time = 0.25
Circuit Equations = 20
Transient timepoints = 1000
Accepted timepoints = 1000
Rejected timepoints = 0
Transient analysis time = 0.3
}

test tools-rate-hand {the rate of a written log: its accepted timepoints summed, the largest equations, 0.4 ms a timepoint and 12 us an equation-timepoint} -body {
    set c [cinaudit::log_cost $::rate_log case 1]
    list [dict get $c timepoints] [dict get $c equations] [dict get $c loads] \
        [within [dict get $c tran] 1.2 1e-12] \
        [within [dict get $c ms_per_timepoint] 0.4 1e-9] \
        [within [dict get $c us_per_equation_timepoint] 12.0 1e-9]
} -result {3000 40 2 1 1 1}

test tools-rate-not-asked {without the rate the cost holds its own figures only} -body {
    lsort [dict keys [cinaudit::log_cost $::rate_log case]]
} -result {elapsed load loads tran}

test tools-rate-two-loads {the rate of the two-load log by hand: 3.715451 s over 7971 + 2041 timepoints of 196 equations} -body {
    set c [cinaudit::log_cost $::two_loads case 1]
    list [dict get $c timepoints] [dict get $c equations] \
        [within [dict get $c ms_per_timepoint] [expr {3715.451 / 10012}] 1e-9] \
        [within [dict get $c us_per_equation_timepoint] [expr {3715451.0 / (10012 * 196)}] 1e-9]
} -result {10012 196 1 1}

test tools-rate-no-timepoints {a log with no accepted timepoints line fails where the rate is asked, and its cost is still read} -body {
    regsub -all {\nAccepted timepoints = [^\n]*} $::rate_log "" text
    list [dict get [cinaudit::log_cost $text case] loads] [catch {cinaudit::log_cost $text case 1} m] $m
} -result {2 1 {case: 2 netlist load(s) but 0 accepted timepoints line(s), so no transient rate}}

test tools-rate-block-without-timepoints {a second circuit without its accepted timepoints line fails} -body {
    cinaudit::log_cost [string map {"Accepted timepoints = 1000\n" ""} $::rate_log] case 1
} -returnCodes error -result {case: 2 netlist load(s) but 1 accepted timepoints line(s), so no transient rate}

test tools-rate-no-equations {a log with no circuit equations line fails where the rate is asked} -body {
    regsub -all {\nCircuit Equations = [^\n]*} $::rate_log "" text
    cinaudit::log_cost $text case 1
} -returnCodes error -result {case: 2 netlist load(s) but 0 circuit equations line(s), so no transient rate}

test tools-rate-zero {no accepted timepoint, or no transient time, gives no rate} -body {
    set none [string map {"Accepted timepoints = 2000" "Accepted timepoints = 0" "Accepted timepoints = 1000" "Accepted timepoints = 0"} $::rate_log]
    set still [string map {"Transient analysis time = 0.9" "Transient analysis time = 0" "Transient analysis time = 0.3" "Transient analysis time = 0"} $::rate_log]
    list [catch {cinaudit::log_cost $none case 1} m] $m [catch {cinaudit::log_cost $still case 1} m] $m
} -result {1 {case: 0 accepted timepoints in 1.2 s of transient analysis, so no transient rate} 1 {case: 3000 accepted timepoints in 0.0 s of transient analysis, so no transient rate}}

test tools-rate-garbled-count {a timepoint count or equation count that is not a whole number fails} -body {
    list [catch {cinaudit::log_cost [string map {"Accepted timepoints = 1000" "Accepted timepoints = 1e3"} $::rate_log] case 1} m] $m \
        [catch {cinaudit::log_cost [string map {"Circuit Equations = 20" "Circuit Equations = 0"} $::rate_log] case 1} m] $m
} -result {1 {case: accepted timepoints '1e3' is not a count of 0 or more, so no transient rate} 1 {case: circuit equations '0' is not a count of 1 or more, so no transient rate}}

# slew sweep

set ::sweep_usage "usage: tclsh tools/slew_sweep.tcl -corner CORNER -candidates {{s1 s2 s3} ...} CELL ..."

test tools-sweep-no-corner {slew_sweep without -corner names it and gives its usage} -body {
    run_tool slew_sweep.tcl -candidates {{0.02 0.25 0.5}} sky130_fd_sc_hd__nand4b_4
} -result [list 2 "slew_sweep: -corner is required\n$::sweep_usage"]

test tools-sweep-no-candidates {slew_sweep without -candidates names it and gives its usage} -body {
    run_tool slew_sweep.tcl -corner tt sky130_fd_sc_hd__nand4b_4
} -result [list 2 "slew_sweep: -candidates is required\n$::sweep_usage"]

test tools-sweep-no-cell {slew_sweep without a cell fails with its usage} -body {
    run_tool slew_sweep.tcl -corner tt -candidates {{0.02 0.25 0.5}}
} -result [list 2 "slew_sweep: no cell given\n$::sweep_usage"]

test tools-sweep-bad-candidate {a candidate that is not three rising numbers above 0 fails} -body {
    set out {}
    foreach cand {{0.02 0.25} {0.02 0.5 0.25} {0.02 0.25 0.25} {0 0.25 0.5} {0.02 x 0.5} {0.02 0.25 0.5 1}} {
        lappend out [run_tool slew_sweep.tcl -corner tt -candidates [list {0.02 0.25 0.5} $cand] \
            sky130_fd_sc_hd__nand4b_4]
    }
    join $out \n
} -result [join [lmap cand {{0.02 0.25} {0.02 0.5 0.25} {0.02 0.25 0.25} {0 0.25 0.5} {0.02 x 0.5} {0.02 0.25 0.5 1}} {
    list 2 "slew_sweep: candidate '$cand' is not three rising slews above 0\n$::sweep_usage"
}] \n]

# ring step

set ::step_usage "usage: tclsh tools/ring_step.tcl -netlist NETLIST -corner CORNER -tmax SECONDS RING"

test tools-step-usage {ring_step without -tmax, with a -tmax that is no time above 0, or with no ring or two fails with its usage} -body {
    set out {}
    lappend out [run_tool ring_step.tcl -netlist plain -corner tt sky130_fd_sc_hd__a2111oi_1]
    foreach t {0 -1e-12 1ps} {
        lappend out [run_tool ring_step.tcl -netlist plain -corner tt -tmax $t sky130_fd_sc_hd__a2111oi_1]
    }
    lappend out [run_tool ring_step.tcl -netlist plain -corner tt -tmax 1e-12]
    lappend out [run_tool ring_step.tcl -netlist plain -corner tt -tmax 1e-12 sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__fa_1]
    join $out \n
} -result [join [list [list 2 "ring_step: -tmax is required\n$::step_usage"] \
    [list 2 "ring_step: -tmax '0' is not a time above 0\n$::step_usage"] \
    [list 2 "ring_step: -tmax '-1e-12' is not a time above 0\n$::step_usage"] \
    [list 2 "ring_step: -tmax '1ps' is not a time above 0\n$::step_usage"] \
    [list 2 "ring_step: one ring is needed, got 0\n$::step_usage"] \
    [list 2 "ring_step: one ring is needed, got 2\n$::step_usage"]] \n]

test tools-step-unknown-ring {ring_step on a ring that rings.tcl does not define fails} -body {
    run_tool ring_step.tcl -netlist plain -corner tt -tmax 1e-12 no_such_ring
} -match glob -result {1 {ring_step: ring_step: no ring 'no_such_ring' defined (defined: *)}}

test tools-step-own-step {ring_step at the ring run's own maximum step reads every slew and the period of the ring's results again (a2111oi_1, plain, tt)} -body {
    set r [cinaudit::read_dict_file [need_build build/rings/plain/tt/sky130_fd_sc_hd__a2111oi_1.tcl] ring]
    lassign [run_tool ring_step.tcl -netlist plain -corner tt -tmax [dict get $r tmax] sky130_fd_sc_hd__a2111oi_1] code out
    set lines [split $out \n]
    list $code [llength [lsearch -all -regexp $lines {^n[0-6] (rise|fall) }]] \
        [lsort -unique [lmap l [lsearch -all -regexp -inline $lines {^n[0-6] }] {lrange $l 4 5}]] \
        [regexp {^largest slew difference [+-]0\.00 ps .*, [+-]0\.0000%$} [lindex $lines end]]
} -result {0 14 {{+0.00 +0.00}} 1}

test tools-times-cpu {the CPU time of a run is read from bash's times: the children's user plus system time} -body {
    list [cinaudit::times_cpu "0m0.010s 0m0.002s\n12m3.500s 1m0.250s\n"] \
        [catch {cinaudit::times_cpu "0m0.010s 0m0.002s"} m] $m \
        [catch {cinaudit::times_cpu "0m0.010s 0m0.002s\n12m3.500s"} m] $m \
        [catch {cinaudit::times_cpu "0m0.010s 0m0.002s\n12m3,5s 1m0s"} m] $m
} -result {783.75 1 {cannot read times output: '0m0.010s 0m0.002s'} 1 {cannot read times line: '12m3.500s'} 1 {cannot read time '12m3,5s' in '12m3,5s 1m0s'}}

test tools-times-cpu-real {a child that counts to 200000 in bash shows its CPU time through times, and a child that sleeps shows almost none} -body {
    set busy [cinaudit::times_cpu [exec bash -c {bash -c 'i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done'; times}]]
    set idle [cinaudit::times_cpu [exec bash -c {sleep 0.2; times}]]
    list [expr {$busy > 0.05}] [expr {$idle < 0.05}]
} -result {1 1}

cleanupTests
