source [file join [file dirname [info script]] common.tcl]

define_sky130A
set cinaudit::current_netlist extracted
source [file join $::root cells.tcl]
source [file join $::root rings.tcl]
set ::env(CINAUDIT_CACHE) [file join $::root build tests cache]

set ::a2111 sky130_fd_sc_hd__a2111oi_1

# nodes inside the pull-up stack: pfet terminals that are no port
proc stack_nodes {cell} {
    set nl [cinaudit::read_netlist [dict get [cinaudit::cell $cell] netlist_file] $cell]
    set out {}
    foreach d [dict get $nl devices] {
        if {![string match {[Xx]*} [dict get $d name]] || ![string match *pfet* [dict get $d model]]} continue
        foreach n [list [lindex [dict get $d nets] 0] [lindex [dict get $d nets] 2]] {
            if {$n ni [dict get $nl ports] && $n ni $out} { lappend out $n }
        }
    }
    return [lsort $out]
}

# the a2111oi_1 ring deck at extracted tt with the stack nodes of stage K read
# three times: in the whole ring where the ramp of the stage's A1 fall would
# start, in its run alone as that ramp starts, and at the operating point that
# the same run starts from (A1 high since the start)
proc history_nodes {k} {
    set d [cinaudit::ring_deck $::a2111 tt]
    set deck [dict get $d deck]
    set nodes [stack_nodes $::a2111]
    set in [expr {$k - 1}]
    set name s${k}f
    set m50 [lindex [dict get [cinaudit::edge_geometry [dict get [cinaudit::corner tt] header] fall 1.0] p] 2]

    set ring [list "let hist_t = r${in}f_mid - $m50 * ${name}_tr" {set hist_t = "$&hist_t"}]
    set alone {}
    set op {}
    set expect [dict get $d expect]
    set i 0
    foreach n $nodes {
        lappend ring "meas tran ring_node$i find v(x$k.$n) at=\$hist_t" "print ring_node$i"
        lappend alone "meas tran alone_node$i find v(x$k.$n) at=\$${name}_b0" "print alone_node$i"
        lappend op "meas tran op_node$i find v(x$k.$n) at=\$s${k}r_a0" "print op_node$i"
        lappend expect ring_node$i alone_node$i op_node$i
        incr i
    }

    # the ring run's block ends at its first destroy; each stage run ends at its delete
    set at [string first "\ndestroy all\n" $deck]
    set deck "[string range $deck 0 $at][join $ring \n][string range $deck $at end]"
    foreach run [list $name s${k}r] lines [list $alone $op] {
        set at [string first "\nmeas tran ${run}_done " $deck]
        set at [string first "\n" $deck [expr {$at + 1}]]
        set deck "[string range $deck 0 $at][join $lines \n][string range $deck $at end]"
    }
    set vals [cinaudit::ring_run $deck [dict get $d files] tt $expect \
        [file join $::root build tests run_history] [dict get $d plan] "history check"]
    set out {}
    set i 0
    foreach n $nodes {
        lappend out $n [dict get $vals ring_node$i] [dict get $vals alone_node$i] [dict get $vals op_node$i]
        incr i
    }
    return $out
}

test history-stack-nodes {a2111oi_1 (extracted, tt), stage 4: the pull-up stack's inner nodes as the stage-alone A1 fall starts equal the whole ring's within 20 mV, while the operating point with A1 high leaves them more than 0.1 V lower} -setup {
    foreach c $cinaudit::cell_order { need_build build/arcs/extracted/tt/$c.tcl }
} -body {
    set bad {}
    set lines {}
    foreach {n ring alone op} [history_nodes 4] {
        lappend lines [format "%s: ring %.4f V, alone from the ring's history %.4f V, operating point %.4f V" $n $ring $alone $op]
        if {abs($alone - $ring) > 0.020} { lappend bad "$n: alone $alone V, ring $ring V" }
        if {!($ring - $op > 0.1)} { lappend bad "$n: operating point $op V is not 0.1 V below the ring's $ring V" }
    }
    puts [join $lines \n]
    list [llength $lines] [join $bad \n]
} -result {3 {}}

cleanupTests
