source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]
source [file join $::root rings.tcl]

# a three-stage ring's figures: every stage 100 ps each way, so T = 600 ps
proc ngspice_ring {} {
    set stages {}
    foreach k {1 2 3} {
        lappend stages [dict create stage $k tplh 100e-12 tphl 100e-12 edge_after_rise fall edge_after_fall rise]
    }
    return [dict create period 600e-12 stages $stages]
}

# STA of the same ring with its period scaled; stage 2 carries the whole difference
proc sta_ring {scale {edge fall}} {
    set extra [expr {600e-12 * ($scale - 1)}]
    set stages {}
    foreach k {1 2 3} {
        set d [expr {$k == 2 ? 100e-12 + $extra / 2 : 100e-12}]
        lappend stages [dict create stage $k delay_rise_in $d delay_fall_in $d \
            edge_after_rise [expr {$k == 3 ? $edge : "fall"}] edge_after_fall rise]
    }
    return [dict create period [expr {600e-12 * $scale}] stages $stages]
}

proc timed {scale {edge fall}} {
    return [dict create timed 1 why "" rows {} own [sta_ring $scale $edge] shipped [sta_ring 1.2]]
}

# gate 3's verdict and its lines for rings named A, B, ...
proc gate3_of {args} {
    set status [dict create]
    set rings [dict create]
    set sta [dict create]
    set pending [dict create]
    foreach {name st} $args {
        dict set rings $name [ngspice_ring]
        dict set status $name [dict remove $st own shipped pending]
        dict set sta $name $st
        if {[dict exists $st pending]} { set pending [dict merge $pending [dict get $st pending]] }
    }
    return [cinaudit::gate3_lines $status $rings $sta $pending]
}

test gate3-limit {|T_STA - T_ngspice| of 9.99% passes and 10.01% fails, on both sides} -body {
    lmap s {1.0999 1.1001 0.9001 0.8999} {lindex [gate3_of A [timed $s]] 0}
} -result {1 0 1 0}

test gate3-line {a timed ring's line gives both periods and the error} -body {
    lindex [gate3_of A [timed 1.05]] 1 0
} -result {gate 3 A: T_ngspice 600.0 ps, T_STA 630.0 ps, error +5.00%, edges as in the ring: pass}

test gate3-edges {an STA edge that differs from the ring's fails, with the stage named} -body {
    lassign [gate3_of A [timed 1.0 rise]] ok lines
    list $ok [lindex $lines 0]
} -result {0 {gate 3 A: T_ngspice 600.0 ps, T_STA 600.0 ps, error +0.00%, edges differ (stage 3: input rise, ngspice fall, STA rise): FAIL}}

test gate3-worst {the worst ring is the greatest |error|, with unequal values in both orders} -body {
    set a [lindex [gate3_of A [timed 1.05] B [timed 0.93]] 1 end]
    set b [lindex [gate3_of A [timed 0.93] B [timed 1.05]] 1 end]
    list $a $b
} -result {{worst gate 3 ring: B, -7.00%} {worst gate 3 ring: A, -7.00%}}

test gate3-no-period {a ring of a written corner with every arc written but no STA period fails} -body {
    lassign [gate3_of A [dict create timed 1 why "" rows {}]] ok lines
    list $ok [lindex $lines 0]
} -result {0 {gate 3 A: FAIL, every arc is written but the ring has no STA period}}

test gate3-sta-no-edge {a ring that OpenSTA cannot carry through a stage fails on its edges, with the stage named} -body {
    set why "sta_ring A: ring_period: no path from a rise at in to out: no edge from in reaches u2/Y (stage 2, sky130_fd_sc_hd__a2111oi_1 A1 to Y): the library has no such arc, or its timing_sense contradicts the cell's function with the side pins tied"
    lassign [gate3_of A [dict create timed 1 why "" rows {} own_error $why shipped [sta_ring 1.0]]] ok lines
    list $ok [string range [lindex $lines 0] 0 88]
} -result {0 {gate 3 A: FAIL, edges differ (stage 2: OpenSTA carries no edge through it, where the ring}}

test gate3-arc-left-out {a ring with a left-out arc passes when the arc's row names it, and fails when the row does not or is missing} -body {
    set key brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/tt/extracted
    set why "arc sky130_fd_sc_hd__mux4_2 S0-X left out"
    set out {}
    foreach reason [list "left out: median 13.91%; rings without an STA period: A, B" "left out: median 13.91%; rings without an STA period: AB"] {
        lappend out [gate3_of A [dict create timed 0 why $why rows [list $key] pending [dict create $key $reason]]]
    }
    lappend out [gate3_of A [dict create timed 0 why $why rows [list $key]]]
    join $out \n
} -result {1 {{gate 3 A: no STA period, arc sky130_fd_sc_hd__mux4_2 S0-X left out; named under brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/tt/extracted}}
0 {{gate 3 A: FAIL, no STA period (arc sky130_fd_sc_hd__mux4_2 S0-X left out) and the row brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/tt/extracted in signoff/pending does not name the ring}}
0 {{gate 3 A: FAIL, no STA period (arc sky130_fd_sc_hd__mux4_2 S0-X left out) and brief:arc:sky130_fd_sc_hd__mux4_2/S0-X/tt/extracted does not stand in signoff/pending}}}

test gate3-stage-worst {the stage that contributes most to the difference is named, with unequal values in both orders} -body {
    set r [ngspice_ring]
    set s [sta_ring 1.1]
    set a [cinaudit::ring_stage_worst $r $s]
    dict set s stages [list [lindex [dict get $s stages] 1] [lindex [dict get $s stages] 0] [lindex [dict get $s stages] 2]]
    foreach k {0 1 2} { dict set s stages [lreplace [dict get $s stages] $k $k [dict replace [lindex [dict get $s stages] $k] stage [expr {$k + 1}]]] }
    set b [cinaudit::ring_stage_worst $r $s]
    list [lindex $a 0] [format %.1f [expr {[lindex $a 1] * 1e12}]] [lindex $b 0]
} -result {2 60.0 1}

# s2 by the rings' rule

test s2-rule-rounding {the median of the ring slews rounds to 10 ps: 64.71 ps gives 60 ps and 65.01 ps gives 70 ps, whatever the order} -body {
    lmap slews {{30e-12 64.71e-12 400e-12} {400e-12 65.01e-12 30e-12 66e-12 64e-12}} {
        set r [cinaudit::s2_of_slews $slews]
        list [format %.2f [expr {[dict get $r median] * 1e12}]] [format %.0f [expr {[dict get $r s2] * 1e12}]]
    }
} -result {{64.71 60} {65.01 70}}

# the ring fault's corner

proc fault_config {body} {
    set d [scratch]
    set f [file join $d cinaudit-extracted.toml]
    write_text $f $body
    return $f
}

test ring-fault-no-unit {a ring fault whose build names no unit fails} -body {
    set f [fault_config "\[\[fault\]\]\npatch = \"tests/faults/ring_positive_unate.patch\"\nbuild = \"make gates\"\nfails = \"liberty\"\n"]
    lindex [cinaudit::ring_fault_problems [dict create extracted $f] tests/faults/ring_positive_unate.patch] 0
} -result {{cinaudit-extracted.toml tests/faults/ring_positive_unate.patch: its build names no build/lib/NETLIST/CORNER/ target} {no signoff configuration declares tests/faults/ring_positive_unate.patch at a corner whose library holds the patched arc sky130_fd_sc_hd__a2111oi_1 A1-Y}}

test ring-fault-none {no configuration that declares the ring fault fails} -body {
    set f [fault_config "\[\[fault\]\]\npatch = \"tests/faults/pf_as_ff.patch\"\ncommand = \"make test-findings\"\nsays = \"x\"\n"]
    lindex [cinaudit::ring_fault_problems [dict create extracted $f] tests/faults/ring_positive_unate.patch] 0
} -result {{no signoff configuration declares tests/faults/ring_positive_unate.patch at a corner whose library holds the patched arc sky130_fd_sc_hd__a2111oi_1 A1-Y}}

test ring-fault-wrong-netlist {a ring fault that remakes a plain unit in the extracted configuration fails} -body {
    set f [fault_config "\[\[fault\]\]\npatch = \"tests/faults/ring_positive_unate.patch\"\nbuild = \"make build/lib/plain/tt/excluded.txt\"\nfails = \"liberty\"\n"]
    lindex [cinaudit::ring_fault_problems [dict create extracted $f] tests/faults/ring_positive_unate.patch] 0 0
} -result {cinaudit-extracted.toml tests/faults/ring_positive_unate.patch: its build remakes a plain unit in the extracted configuration}

test ring-fault-patch-cells {a patch that names no defined cell fails} -body {
    set f [fault_config ""]
    cinaudit::ring_fault_problems [dict create extracted $f] tests/faults/pf_as_ff.patch
} -returnCodes error -result {ring fault: tests/faults/pf_as_ff.patch names 0 defined cells on its added lines (), not one}

test ring-fault-config-garbled {a configuration that cannot be read fails} -body {
    set f [fault_config "\[\[fault\]\npatch = 1\n"]
    cinaudit::ring_fault_problems [dict create extracted $f] tests/faults/ring_positive_unate.patch
} -returnCodes error -match glob -result {*cannot read the table header*}

cleanupTests
