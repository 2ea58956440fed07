source [file join [file dirname [info script]] common.tcl]

# kit, tt corner and two cells
source [file join $::root corners.tcl]
define_cell sky130_fd_sc_hd__a2111oi_1
define_cell sky130_fd_sc_hd__nand4b_4
set ::tmp [scratch]

# arguments

test units-args-unknown-option {an undeclared option names the command and the option} -body {
    set av {CELL -zap 1}
    cinaudit::parse_key_args mycmd av keys {-corner} flags {-force}
} -returnCodes error -match glob -result {mycmd: unknown option -zap *}

test units-args-key-without-value {a key without its value names the command and the key} -body {
    set av {CELL -corner}
    cinaudit::parse_key_args mycmd av keys {-corner} flags {-force}
} -returnCodes error -result {mycmd: -corner needs a value}

test units-args-through-commands {the commands report the same} -body {
    set out {}
    catch {define_corner tt -bogus 1} m; lappend out $m
    catch {define_pin_cap sky130_fd_sc_hd__a2111oi_1 A1 -load} m; lappend out $m
    join $out \n
} -match glob -result "define_corner: unknown option -bogus *\ndefine_pin_cap: -load needs a value"

# bounds just past each limit

# the {call want} cases that disagree
proc check_cases {cases} {
    set bad {}
    foreach {call want} $cases {
        set got [uplevel 1 $call]
        if {$got != $want} { lappend bad "$call -> $got, want $want" }
    }
    return $bad
}

test units-bound-settled {a switching output is settled within SETTLE_TOL of VDD of its rail} -body {
    set tol [expr {$cinaudit::SETTLE_TOL * 1.8}]
    check_cases [list \
        [list cinaudit::settled_ok [expr {1.8 - 0.999 * $tol}] 1.8 1.8] 1 \
        [list cinaudit::settled_ok [expr {1.8 - 1.001 * $tol}] 1.8 1.8] 0 \
        [list cinaudit::settled_ok [expr {1.8 + 0.999 * $tol}] 1.8 1.8] 1 \
        [list cinaudit::settled_ok [expr {1.8 + 1.001 * $tol}] 1.8 1.8] 0 \
        [list cinaudit::settled_ok [expr {0.999 * $tol}] 0.0 1.8] 1 \
        [list cinaudit::settled_ok [expr {1.001 * $tol}] 0.0 1.8] 0 \
        [list cinaudit::settled_ok [expr {-0.999 * $tol}] 0.0 1.8] 1 \
        [list cinaudit::settled_ok [expr {-1.001 * $tol}] 0.0 1.8] 0]
} -result {}

test units-bound-heldout-relative {gate 2: within 5% of the direct run where 5% is over 0.05 fF} -body {
    check_cases {
        {cinaudit::heldout_ok [expr {2e-15 * 1.0499}] 2e-15} 1
        {cinaudit::heldout_ok [expr {2e-15 * 1.0501}] 2e-15} 0
        {cinaudit::heldout_ok [expr {2e-15 * 0.9501}] 2e-15} 1
        {cinaudit::heldout_ok [expr {2e-15 * 0.9499}] 2e-15} 0
    }
} -result {}

test units-bound-heldout-floor {gate 2: within 0.05 fF where 5% is under it} -body {
    check_cases {
        {cinaudit::heldout_ok [expr {0.5e-15 + 0.0499e-15}] 0.5e-15} 1
        {cinaudit::heldout_ok [expr {0.5e-15 + 0.0501e-15}] 0.5e-15} 0
        {cinaudit::heldout_ok [expr {0.5e-15 - 0.0499e-15}] 0.5e-15} 1
        {cinaudit::heldout_ok [expr {0.5e-15 - 0.0501e-15}] 0.5e-15} 0
    }
} -result {}

test units-bound-scalar {gate 2: the written scalar within 0.1% of the direct run at s2} -body {
    check_cases {
        {cinaudit::scalar_ok [expr {2e-15 * 1.00099}] 2e-15} 1
        {cinaudit::scalar_ok [expr {2e-15 * 1.00101}] 2e-15} 0
        {cinaudit::scalar_ok [expr {2e-15 * 0.99901}] 2e-15} 1
        {cinaudit::scalar_ok [expr {2e-15 * 0.99899}] 2e-15} 0
    }
} -result {}

test units-bound-kit-median {gate 1: |e| median at most 25% plain, 10% extracted} -body {
    check_cases {
        {cinaudit::kit_median_ok 0.2499 plain} 1
        {cinaudit::kit_median_ok 0.2501 plain} 0
        {cinaudit::kit_median_ok 0.0999 extracted} 1
        {cinaudit::kit_median_ok 0.1001 extracted} 0
    }
} -result {}

# findings rules

# {rule kind} findings of a synthetic pin that trips no rule until ship and
# written override its entries (SI units)
proc findings_of {ship written {netlist plain} {range {}}} {
    set s [dict merge {capacitance 2.0e-15 rise_capacitance 2.05e-15 fall_capacitance 1.95e-15} $ship]
    set w [dict merge {
        capacitance 2.0e-15 rise_capacitance 2.04e-15 fall_capacitance 1.96e-15
        receiver_c1_rise {2.0e-15 2.0e-15 2.0e-15} receiver_c2_rise {2.1e-15 2.1e-15 2.1e-15}
        receiver_c1_fall {1.9e-15 1.9e-15 1.9e-15} receiver_c2_fall {2.0e-15 2.0e-15 2.0e-15}
        receiver_w_rise {0.54 0.54} receiver_w_fall {0.54 0.54}
        miller_rise_capacitance 0.2e-15 miller_fall_capacitance 0.2e-15} $written]
    set r [dict create cell CELL pin P corner tt netlist $netlist output Y sense negative_unate \
        switch {} hold {} held Y hold_reason {} slews {2e-11 2.5e-10 5e-10} load 5e-15 \
        runs {switch {s2 {rise {c 2.04e-15 c0_50 2.0e-15} fall {c 1.96e-15 c0_50 1.9e-15}}}} \
        peer {switch {rise {r 1e5 t50 1e-10 c 2.0e-15} fall {r 1e5 t50 1e-10 c 1.9e-15}}} \
        written $w range [dict merge {rise {2.00e-15 2.08e-15} fall {1.92e-15 2.00e-15}} $range] miller {}]
    return [lmap l [cinaudit::pin_findings CELL P $s $r $netlist] {list [lindex $l 6] [lindex $l 2]}]
}

# cases: {ship written netlist rule kind fires}
proc check_rule {cases} {
    set bad {}
    foreach {ship written nl rule kind want} $cases {
        set got [expr {[list $rule $kind] in [findings_of $ship $written $nl]}]
        if {$got != $want} { lappend bad "ship {$ship} written {$written} $nl: $rule $kind [expr {$got ? "fires" : "silent"}]" }
    }
    return $bad
}

test units-findings-none {the synthetic pin trips no rule} -body {
    findings_of {} {}
} -result {}

test units-findings-over-bound {over_bound: |e| past 25% plain, 10% extracted, each kind, both signs} -body {
    set cases {}
    foreach {nl b} {plain 0.25 extracted 0.10} {
        foreach kind {capacitance rise_capacitance fall_capacitance} {
            set s [dict get {capacitance 2.0e-15 rise_capacitance 2.05e-15 fall_capacitance 1.95e-15} $kind]
            foreach {d want} [list [expr {$b + 0.0001}] 1 [expr {$b - 0.0001}] 0 \
                                   [expr {-$b - 0.0001}] 1 [expr {-$b + 0.0001}] 0] {
                lappend cases {} [list $kind [expr {$s * (1 + $d)}]] $nl over_bound $kind $want
            }
        }
    }
    check_rule $cases
} -result {}

test units-findings-edge-order {edge_order: the split's sign against the shipped one, past 2% of the measured capacitance} -body {
    set cases {}
    foreach {sr sf sign} {2.05e-15 1.95e-15 -1 1.95e-15 2.05e-15 1} {
        foreach {split want} {0.0201 1 0.0199 0} {
            set half [expr {$sign * $split / 2}]
            lappend cases [list rise_capacitance $sr fall_capacitance $sf] \
                [list rise_capacitance [expr {2e-15 * (1 + $half)}] fall_capacitance [expr {2e-15 * (1 - $half)}]] \
                plain edge_order rise_minus_fall $want
        }
        # shipped sign, no finding
        set half [expr {-$sign * 0.05 / 2}]
        lappend cases [list rise_capacitance $sr fall_capacitance $sf] \
            [list rise_capacitance [expr {2e-15 * (1 + $half)}] fall_capacitance [expr {2e-15 * (1 - $half)}]] \
            plain edge_order rise_minus_fall 0
    }
    check_rule $cases
} -result {}

test units-findings-mean-mismatch {mean_mismatch: shipped capacitance off the mean of its rise and fall by more than 1%} -body {
    set cases {}
    foreach {f want} {1.0101 1 1.0099 0 0.9899 1 0.9901 0} {
        lappend cases [list capacitance [expr {2.0e-15 * $f}]] {} plain mean_mismatch capacitance $want
    }
    check_rule $cases
} -result {}

test units-findings-slew-sensitive {slew_sensitive: range over s1..s3 past 10% of the value at s2, each edge} -body {
    set bad {}
    foreach e {rise fall} {
        foreach {f want} {0.1001 1 0.0999 0} {
            set range [list $e [list 1.9e-15 [expr {1.9e-15 + $f * 2e-15}]]]
            set got [expr {[list slew_sensitive ${e}_capacitance] in [findings_of {} [list ${e}_capacitance 2e-15] plain $range]}]
            if {$got != $want} { lappend bad "$e range $f of the value: [expr {$got ? "fires" : "silent"}]" }
        }
    }
    set bad
} -result {}

test units-findings-miller-dominated {miller_dominated: |M| past 20% of the switching value, each edge, both signs} -body {
    set cases {}
    foreach e {rise fall} {
        foreach {f want} {0.2001 1 0.1999 0 -0.2001 1 -0.1999 0} {
            lappend cases {} [list ${e}_capacitance 2e-15 miller_${e}_capacitance [expr {$f * 2e-15}]] \
                plain miller_dominated ${e}_capacitance $want
        }
        lappend cases {} [list miller_${e}_capacitance ""] plain miller_dominated ${e}_capacitance 0
    }
    check_rule $cases
} -result {}

test units-findings-rules-header {the findings header gives the bounds that the rules use} -setup {
    set saved [lmap v {OVER_BOUND EDGE_ORDER_MIN MEAN_MISMATCH SLEW_SENSITIVE MILLER_DOMINATED METHODS_DISAGREE} {set cinaudit::$v}]
} -body {
    set cinaudit::OVER_BOUND {plain 0.3 extracted 0.12}
    set cinaudit::EDGE_ORDER_MIN 0.03
    set cinaudit::MEAN_MISMATCH 0.015
    set cinaudit::SLEW_SENSITIVE 0.11
    set cinaudit::MILLER_DOMINATED 0.25
    set cinaudit::METHODS_DISAGREE 0.06
    cinaudit::findings_rules extracted
} -cleanup {
    foreach v {OVER_BOUND EDGE_ORDER_MIN MEAN_MISMATCH SLEW_SENSITIVE MILLER_DOMINATED METHODS_DISAGREE} x $saved {
        set cinaudit::$v $x
    }
} -result {over_bound |e| > 12%; edge_order sign differs and |measured split| > 3%; mean_mismatch > 1.5%; slew_sensitive > 11%; miller_dominated > 25%; methods_disagree |C_peer - C0_50| > 6% of C0_50}

test units-findings-rules-written {the committed findings carry the rules line of the current bounds} -body {
    set text [read_text [need_build reports/plain/tt/findings.txt]]
    expr {[string first "\n# rules: [cinaudit::findings_rules plain]\n" $text] >= 0}
} -result 1

# picks

test units-median {median of odd and even counts, in any order} -body {
    list [cinaudit::median {3 1 2}] [cinaudit::median {2 3 1}] [cinaudit::median {4 1 3 2}] [cinaudit::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

test units-quantile {quartiles by linear interpolation at q*(n-1)} -body {
    # hand values, q 0.25 at position 0.75 gives 17.5 and q 0.75 at 2.25 gives 32.5
    list [cinaudit::quantile {40 10 30 20} 0.25] [cinaudit::quantile {10 20 30 40} 0.5] \
        [cinaudit::quantile {10 20 30 40} 0.75] [cinaudit::quantile {5 1 3} 0] [cinaudit::quantile {5 1 3} 1]
} -result {17.5 25.0 32.5 1 5}

test units-pick-unequal {worst and best by |value|, the same pick in both orders} -body {
    list [cinaudit::pick worst {a 1.0 b -3.0 c 2.0}] [cinaudit::pick worst {c 2.0 b -3.0 a 1.0}] \
        [cinaudit::pick best {a 1.0 b -3.0 c -0.5}] [cinaudit::pick best {c -0.5 b -3.0 a 1.0}]
} -result {b b c c}

test units-pick-ties {a tie's pick does not depend on the order} -body {
    set w1 [cinaudit::pick worst {y -2.0 x 2.0 z 1.0}]
    set w2 [cinaudit::pick worst {z 1.0 x 2.0 y -2.0}]
    set b1 [cinaudit::pick best {y -0.5 x 0.5 z 1.0}]
    set b2 [cinaudit::pick best {x 0.5 z 1.0 y -0.5}]
    list [expr {$w1 eq $w2}] [expr {$b1 eq $b2}]
} -result {1 1}

# gate 2 rows: {cell pin edge kind slew_ns model_fF direct_fF status error_pct}
test units-gate2-worst-unequal {the row of greatest |error|, the same in both orders} -body {
    set rows {{c1 A1 rise heldout 0.135 1.9000 2.0000 fail -5.00} {c1 B1 fall scalar 0.25 2.0500 2.0000 fail +2.50}}
    list [cinaudit::gate2_worst $rows] [cinaudit::gate2_worst [lreverse $rows]]
} -result {{c1 A1 rise 0.135 1.9000 2.0000 -5.00} {c1 A1 rise 0.135 1.9000 2.0000 -5.00}}

test units-gate2-worst-ties {a tie's pick does not depend on the order of the rows} -body {
    set rows {{c1 A1 rise heldout 0.135 2.0600 2.0000 fail +3.00} {c1 B1 fall heldout 0.375 1.9400 2.0000 fail -3.00}}
    set a [cinaudit::gate2_worst $rows]
    set b [cinaudit::gate2_worst [lreverse $rows]]
    expr {$a eq $b ? "same" : "differs: $a / $b"}
} -result same

# nand4b_4 B and xnor2_1 B at the same edge, kind and slew
test units-gate2-worst-shared-pin {two cells that share a pin name keep their own rows; the worst names its cell, in both orders} -body {
    set rows {
        {sky130_fd_sc_hd__nand4b_4 B rise heldout 0.375 8.5042 8.7206 pass -2.48}
        {sky130_fd_sc_hd__xnor2_1 B rise heldout 0.375 2.1365 2.1871 pass -2.31}
    }
    list [cinaudit::gate2_worst $rows] [cinaudit::gate2_worst [lreverse $rows]]
} -result {{sky130_fd_sc_hd__nand4b_4 B rise 0.375 8.5042 8.7206 -2.48} {sky130_fd_sc_hd__nand4b_4 B rise 0.375 8.5042 8.7206 -2.48}}

test units-gate2-worst-shared-pin-reversed {the same rows with the errors exchanged pick the other cell, in both orders} -body {
    set rows {
        {sky130_fd_sc_hd__nand4b_4 B rise heldout 0.375 8.5042 8.7206 pass -2.31}
        {sky130_fd_sc_hd__xnor2_1 B rise heldout 0.375 2.1365 2.1871 pass -2.48}
    }
    list [lindex [cinaudit::gate2_worst $rows] 0] [lindex [cinaudit::gate2_worst [lreverse $rows]] 0]
} -result {sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xnor2_1}

test units-gate2-worst-shared-pin-tie {a tie between two cells on the same pin goes to the cell that sorts first, in both orders} -body {
    set rows {
        {sky130_fd_sc_hd__xnor2_1 B rise heldout 0.375 2.1365 2.1871 pass -2.48}
        {sky130_fd_sc_hd__nand4b_4 B rise heldout 0.375 8.5042 8.7206 pass +2.48}
    }
    list [lindex [cinaudit::gate2_worst $rows] 0] [lindex [cinaudit::gate2_worst [lreverse $rows]] 0]
} -result {sky130_fd_sc_hd__nand4b_4 sky130_fd_sc_hd__nand4b_4}

test units-gate2-worst-duplicate {two rows with the same key are an error, not one row overwriting the other} -body {
    cinaudit::gate2_worst {{c1 B rise heldout 0.375 1 1 pass -1.00} {c1 B rise heldout 0.375 1 1 pass -2.00}}
} -returnCodes error -result {gate 2: two rows for c1 B rise heldout 0.375}

# driver ramp

# slew 300 ps between 20% and 80%: the thresholds are 0.3 ns x derate apart
test units-ramp-derate {the time between the slew thresholds is the Liberty slew times slew_derate_from_library} -body {
    lmap der {1.0 0.5} {
        set header [dict create lo_rise 0.2 hi_rise 0.8 mid_rise 0.5 slew_derate_from_library $der]
        format %.4g [expr {[dict get [cinaudit::edge_geometry $header rise 0.3e-9] tr] * 0.6}]
    }
} -result {3e-10 1.5e-10}

# interpolation

# index 20, 250 and 500 ps, C1 and C2 unequal at every point
set ::idx {2e-11 2.5e-10 5e-10}
set ::c1 {1.10e-15 1.40e-15 2.00e-15}
set ::c2 {0.90e-15 1.70e-15 2.60e-15}

test units-interp1 {linear in the first and the last interval} -body {
    # hand values
    # at 100 ps 1.10 + 0.30 * 80/230 = 1.2043478261
    # at 450 ps 1.40 + 0.60 * 200/250 = 1.88
    list [within [cinaudit::interp1 $::idx $::c1 1e-10] 1.2043478261e-15 1e-9] \
         [within [cinaudit::interp1 $::idx $::c1 4.5e-10] 1.88e-15 1e-9]
} -result {1 1}

test units-receiver-model {C(s) = (C1*w1 + C2*w2)/(w1+w2), spans 0.3 and 0.5, first and last interval} -body {
    # hand values
    # at 100 ps C1 = 1.2043478261, C2 = 0.90 + 0.80 * 80/230 = 1.1782608696,
    #   C = (1.2043478261*0.3 + 1.1782608696*0.5)/0.8 = 1.1880434783
    # at 450 ps C1 = 1.88, C2 = 1.70 + 0.90 * 0.8 = 2.42, C = (0.564 + 1.21)/0.8 = 2.2175
    list [within [cinaudit::receiver_model $::idx $::c1 $::c2 0.3 0.5 1e-10] 1.1880434783e-15 1e-9] \
         [within [cinaudit::receiver_model $::idx $::c1 $::c2 0.3 0.5 4.5e-10] 2.2175e-15 1e-9]
} -result {1 1}

test units-interp-outside {outside the index the model is not defined} -body {
    set out {}
    foreach s {1.9e-11 5.1e-10} {
        lappend out [catch {cinaudit::interp1 $::idx $::c1 $s} m] [string match "*outside the index*" $m]
        lappend out [catch {cinaudit::receiver_model $::idx $::c1 $::c2 0.3 0.5 $s} m] [string match "*outside the index*" $m]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# Liberty functions and sensitise

# expected functions of the six cells
set ::want_fn {
    a2111oi_1 Y   {!(($A1 && $A2) || $B1 || $C1 || $D1)}
    mux4_2    X   {$S1 ? ($S0 ? $A3 : $A2) : ($S0 ? $A1 : $A0)}
    fa_1      COUT {$A + $B + $CIN >= 2}
    fa_1      SUM {$A ^ $B ^ $CIN}
    xor3_1    X   {$A ^ $B ^ $C}
    nand4b_4  Y   {!(!$A_N && $B && $C && $D)}
    ebufn_8   Z   {$A}
}

test units-logic-six-cells {logic_compile and logic_eval on every input state of the six cells} -body {
    set lib [dict get [cinaudit::corner tt] liberty]
    set bad {}
    foreach {c out want} $::want_fn {
        set pins [cinaudit::liberty_pins [cinaudit::liberty_cell $lib sky130_fd_sc_hd__$c]]
        set ins [lmap p $pins {expr {[dict get $p direction] eq "input" ? [dict get $p name] : [continue]}}]
        foreach p $pins { if {[dict get $p name] eq $out} { set fn [dict get $p function] } }
        set comp [cinaudit::logic_compile $fn "$c $out"]
        foreach st [cinaudit::logic_states $ins] {
            dict with st {}
            set w [expr "($want) ? 1 : 0"]
            if {[cinaudit::logic_eval $comp $st] != $w} { lappend bad "$c $out '$fn' at {$st}: want $w" }
        }
    }
    set bad
} -result {}

test units-logic-three-state {ebufn_8 Z: three_state TE_B} -body {
    set lib [dict get [cinaudit::corner tt] liberty]
    set pins [cinaudit::liberty_pins [cinaudit::liberty_cell $lib sky130_fd_sc_hd__ebufn_8]]
    foreach p $pins { if {[dict get $p name] eq "Z"} { set ts [dict get $p three_state] } }
    set comp [cinaudit::logic_compile $ts "ebufn_8 Z three_state"]
    list [cinaudit::logic_eval $comp {A 1 TE_B 0}] [cinaudit::logic_eval $comp {A 1 TE_B 1}]
} -result {0 1}

test units-logic-syntax {space as AND, postfix ', + and *} -body {
    set out {}
    foreach {e st} {{A B} {A 1 B 1} {A B} {A 1 B 0} {A'} {A 0} {A+B*C} {A 0 B 1 C 0} {!(A^B)} {A 1 B 1}} {
        lappend out [cinaudit::logic_eval [cinaudit::logic_compile $e t] $st]
    }
    set out
} -result {1 0 1 0 1}

test units-logic-xor-before-and {^ binds tighter than &, the Liberty reference manual's order} -body {
    set comp [cinaudit::logic_compile "A^B&C" t]
    lmap st {{A 1 B 1 C 0} {A 1 B 0 C 0} {A 0 B 1 C 1}} {cinaudit::logic_eval $comp $st}
} -result {0 0 1}

# a pin named as a bus bit, and one whose brackets would run a command
proc ::logic_probe {} { set ::logic_probe_ran 1; return 0 }
test units-logic-bus-bit {a pin with brackets evaluates as that pin, never as a Tcl command} -body {
    set comp [cinaudit::logic_compile "A\[0\] & B" t]
    set probe [cinaudit::logic_compile "A\[logic_probe\]" t]
    list [lmap st {{A[0] 1 B 1} {A[0] 0 B 1} {A[0] 1 B 0}} {cinaudit::logic_eval $comp $st}] \
        [cinaudit::logic_eval $probe {A[logic_probe] 1}] [info exists ::logic_probe_ran] \
        [cinaudit::logic_support "A\[0\] & B" t]
} -result {{1 0 0} 1 0 {{A[0]} B}}

test units-logic-bad {an unreadable function fails naming it} -body {
    list [catch {cinaudit::logic_compile "A &" here} m1] $m1 [catch {cinaudit::logic_compile "(A|B" here} m2] $m2
} -result {1 {logic: unexpected '' in here 'A &'} 1 {logic: missing ')' in here '(A|B'}}

test units-sensitise-a2111oi {a2111oi_1 A1: negative_unate, first switching and hold states} -body {
    set s [sensitise sky130_fd_sc_hd__a2111oi_1 A1]
    list [dict get $s output] [dict get $s sense] [dict get $s switch] [dict get $s hold] [dict get $s held]
} -result {Y negative_unate {A2 1 B1 0 C1 0 D1 0} {A2 0 B1 0 C1 0 D1 0} Y}

test units-sensitise-nand4b {nand4b_4 A_N: no negative-unate state, the first switching state} -body {
    set s [sensitise sky130_fd_sc_hd__nand4b_4 A_N]
    list [dict get $s sense] [dict get $s switch]
} -result {positive_unate {B 1 C 1 D 1}}

test units-sensitise-mux4-s0 {mux4_2 S0: the first negative-unate state, the Liberty's pin order with the first side pin most significant} -setup {
    define_cell sky130_fd_sc_hd__mux4_2
} -body {
    set s [sensitise sky130_fd_sc_hd__mux4_2 S0]
    list [dict get $s sense] [dict get $s switch]
} -result {negative_unate {A0 0 A1 0 A2 1 A3 0 S1 1}}

test units-sensitise-switch-is-hold {an override -switch equal to the hold state fails} -body {
    set hold [dict get [sensitise sky130_fd_sc_hd__a2111oi_1 A1] hold]
    sensitise sky130_fd_sc_hd__a2111oi_1 A1 -switch $hold
} -returnCodes error -result {sensitise: -switch {A2 0 B1 0 C1 0 D1 0}: Y does not follow A1 in that state}

test units-sensitise-not-following {an override in which the output does not follow the pin fails} -body {
    sensitise sky130_fd_sc_hd__nand4b_4 A_N -switch {B 0 C 1 D 1}
} -returnCodes error -result {sensitise: -switch {B 0 C 1 D 1}: Y does not follow A_N in that state}

test units-sensitise-fa-equal-states {fa_1 A to SUM switched at B=CIN=0, which holds COUT: the hold search skips it and takes B=CIN=1 (L9); the same state given as -hold fails} -setup {
    define_cell sky130_fd_sc_hd__fa_1
} -body {
    set s [sensitise sky130_fd_sc_hd__fa_1 A -output SUM -switch {B 0 CIN 0}]
    list [dict get [sensitise sky130_fd_sc_hd__fa_1 A -output SUM] switch] \
        [dict get $s switch] [dict get $s hold] [dict get $s held] \
        [catch {sensitise sky130_fd_sc_hd__fa_1 A -output SUM -switch {B 0 CIN 0} -hold {B 0 CIN 0}} m] $m
} -result {{B 0 CIN 1} {B 0 CIN 0} {B 1 CIN 1} COUT 1 {sensitise: sky130_fd_sc_hd__fa_1 A: the switching state equals the hold state (B 0 CIN 0)}}

test units-sensitise-fa-sum {fa_1: every pin switches SUM (negative_unate, the first state that inverts), and the hold state names COUT only, SUM having none} -setup {
    define_cell sky130_fd_sc_hd__fa_1
} -body {
    lmap pin {A B CIN} {
        set s [sensitise sky130_fd_sc_hd__fa_1 $pin]
        list $pin [dict get $s output] [dict get $s sense] [dict get $s switch] [dict get $s hold] [dict get $s held]
    }
} -result {{A SUM negative_unate {B 0 CIN 1} {B 0 CIN 0} COUT} {B SUM negative_unate {A 0 CIN 1} {A 0 CIN 0} COUT} {CIN SUM negative_unate {A 0 B 1} {A 0 B 0} COUT}}

test units-sensitise-xor3-no-hold {xor3_1: no state holds X, so no pin has a hold state and the reason says so} -setup {
    define_cell sky130_fd_sc_hd__xor3_1
} -body {
    lmap pin {A B C} {
        set s [sensitise sky130_fd_sc_hd__xor3_1 $pin]
        list $pin [dict get $s switch] [dict get $s held] [dict get $s hold_reason]
    }
} -result {{A {B 0 C 1} {} {no state of the side pins holds any output that A drives}} {B {A 0 C 1} {} {no state of the side pins holds any output that B drives}} {C {A 0 B 1} {} {no state of the side pins holds any output that C drives}}}

test units-sensitise-ebufn {ebufn_8 with Z pulled to VGND: TE_B switches Z at A=1 (negative_unate) and A=0 holds it; A switches Z at TE_B=0 and TE_B=1 holds it; Z is measured at A=0 and A=1 with TE_B=1} -setup {
    define_cell sky130_fd_sc_hd__ebufn_8
} -body {
    set out {}
    foreach pin {A TE_B} {
        set p [cinaudit::plan sky130_fd_sc_hd__ebufn_8 $pin]
        lappend out [list $pin [dict get $p sense] [dict get $p switch] [dict get $p hold] [dict get $p held] [dict get $p pull]]
    }
    set z [cinaudit::plan sky130_fd_sc_hd__ebufn_8 Z]
    lappend out [list Z [dict get $z bench] [dict get $z levels] [dict get $z pull]]
} -result {{A positive_unate {TE_B 0} {TE_B 1} Z 100000.0} {TE_B negative_unate {A 1} {A 0} Z 100000.0} {Z disabled {A=0 {A 0 TE_B 1} A=1 {A 1 TE_B 1}} 0}}

test units-pull-option {-pull is read in the Liberty pulling_resistance_unit (1kohm), refused on a pin that drives no three-state output and at 0} -setup {
    define_cell sky130_fd_sc_hd__ebufn_8
    define_cell sky130_fd_sc_hd__a2111oi_1
} -body {
    set p [define_pin_cap sky130_fd_sc_hd__ebufn_8 TE_B -pull 20]
    list [dict get $p pull] \
        [catch {define_pin_cap sky130_fd_sc_hd__a2111oi_1 A1 -pull 100} m] $m \
        [catch {define_pin_cap sky130_fd_sc_hd__ebufn_8 A -pull 0} m] $m \
        [catch {define_pin_cap sky130_fd_sc_hd__ebufn_8 A -pull x} m] $m
} -result {20000.0 1 {define_pin_cap: -pull: sky130_fd_sc_hd__a2111oi_1 A1 drives no three-state output} 1 {define_pin_cap: -pull must be above 0, got 0} 1 {define_pin_cap: -pull must be a number, got 'x'}}

# bad inputs

test units-bad-kit {the kit nokit fails naming it} -body {
    define_kit nokit -library sky130_fd_sc_hd -models libs.tech/combined/sky130.lib.spice \
        -spiceinit libs.tech/combined/spinit -spice libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
        -lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef -liberty_dir libs.ref/sky130_fd_sc_hd/lib
} -returnCodes error -match glob -result {define_kit: no kit 'nokit': *}

test units-bad-cell {an unknown cell fails naming it and where it looked} -body {
    define_cell sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {define_cell: unknown cell 'sky130_fd_sc_hd__nosuch_1': not in */sky130_fd_sc_hd__tt_025C_1v80.lib, and no netlist */sky130_fd_sc_hd__nosuch_1.spice}

test units-bad-pin {sensitise, define_pin_cap and char_pin_cap refuse an output and an unknown pin, naming them} -body {
    set out {}
    foreach call {{sensitise sky130_fd_sc_hd__a2111oi_1 Y} {define_pin_cap sky130_fd_sc_hd__a2111oi_1 Y}
                  {char_pin_cap sky130_fd_sc_hd__a2111oi_1 Y -corner tt} {sensitise sky130_fd_sc_hd__a2111oi_1 Q}} {
        catch $call m
        lappend out $m
    }
    join $out \n
} -result {sensitise: sky130_fd_sc_hd__a2111oi_1 Y is not an input
define_pin_cap: sky130_fd_sc_hd__a2111oi_1 Y is neither an input nor a three-state output
char_pin_cap: sky130_fd_sc_hd__a2111oi_1 Y is neither an input nor a three-state output
sensitise: sky130_fd_sc_hd__a2111oi_1 has no pin 'Q' (pins: A1 A2 B1 C1 D1 Y)}

test units-bad-port {a pin that is not a port of the netlist fails naming the pin} -setup {
    set cinaudit::netlist_root [file join $::casedir badport]
} -body {
    define_cell sky130_fd_sc_hd__a2111oi_1
} -cleanup {
    set cinaudit::netlist_root ""
} -returnCodes error -match glob -result {define_cell: sky130_fd_sc_hd__a2111oi_1: pin A1 is not a port of */badport/plain/sky130_fd_sc_hd__a2111oi_1.spice *}

test units-bad-header {a Liberty header without slew_lower_threshold_pct_rise fails naming it} -body {
    define_corner nothr -kit sky130A -liberty [file join $::casedir no_slew_lower.lib] -models tt -slews {0.02 0.25 0.5}
} -returnCodes error -match glob -result {define_corner: nothr: -liberty: liberty: */no_slew_lower.lib: the header has no slew_lower_threshold_pct_rise}

test units-liberty-brace-in-string {braces in a quoted string or a comment do not close the cell} -body {
    set lib [file join $::casedir braces.lib]
    list [lmap p [cinaudit::liberty_pins [cinaudit::liberty_cell $lib c1]] {dict get $p name}] \
        [lmap p [cinaudit::liberty_pins [cinaudit::liberty_cell $lib c2]] {dict get $p name}]
} -result {{A Y} B}

test units-liberty-unclosed {a cell whose group is not closed fails naming it} -setup {
    set f [file join $::tmp unclosed.lib]
    write_text $f "library (u) \{\n  cell (c1) \{\n    area : 1.0;\n    comment : \"\}\";\n"
} -body {
    cinaudit::liberty_cell $f c1
} -returnCodes error -match glob -result {liberty: */unclosed.lib cell c1: group is not closed}

# tiny decks, a cache per test
set ::tiny_nl [file join $::casedir netlists plain cinaudit_test__cap2.spice]
set ::deck_ok {* tiny deck: two measures
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
tran 10p 2n
meas tran m_a find v(a) at=0.25n
print m_a
meas tran m_b find i(v1) at=0.5n
print m_b
.endc
.end
}
proc fresh_cache {name} {
    set ::env(CINAUDIT_CACHE) [file join $::tmp $name]
    file mkdir $::env(CINAUDIT_CACHE)
}
proc run_ok {} {
    cinaudit::run_deck $::deck_ok $::tiny_nl tt {m_a m_b} [file join $::tmp run]
}
proc the_meas {} {
    return [lindex [glob -directory $::env(CINAUDIT_CACHE) *.meas] 0]
}

test units-run-deck {a tiny deck runs and its measures are read} -setup {fresh_cache c0} -body {
    set v [run_ok]
    # hand values v(a) = 0.25 V at 0.25 ns and i(v1) = -0.5 mA at 0.5 ns (0.5 V on 1 kohm)
    list [within [dict get $v m_a] 0.25 1e-6] [within [dict get $v m_b] -5e-4 1e-6]
} -result {1 1}

test units-failed-meas {a measure that ngspice cannot take fails naming it} -setup {fresh_cache c1} -body {
    set deck [string map {"at=0.25n" "when v(a)=5" "m_a" "m_never"} $::deck_ok]
    cinaudit::run_deck $deck $::tiny_nl tt {m_never m_b} [file join $::tmp run]
} -returnCodes error -match glob -result {deck *.sp (tiny deck: two measures): ngspice reported: *m_never* (log *.log)}

test units-cache-truncated {a cache file cut in half fails naming the file} -setup {fresh_cache c2} -body {
    run_ok
    set m [the_meas]
    set t [read_text $m]
    write_text $m [string range $t 0 [expr {[string length $t] / 2}]]
    list [catch run_ok msg] [string match "*$m*" $msg]
} -result {1 1}

test units-cache-truncated-anywhere {a cache file cut at any byte inside its text fails naming the file} -setup {fresh_cache c3} -body {
    run_ok
    set m [the_meas]
    set t [read_text $m]
    set bad {}
    for {set k 1} {$k < [string length $t] - 1} {incr k} {
        write_text $m [string range $t 0 $k-1]
        if {![catch run_ok msg]} {
            lappend bad "cut to $k bytes, read as {$msg}"
        } elseif {[string first $m $msg] < 0} {
            lappend bad "cut to $k bytes: the message does not name the file: $msg"
        }
    }
    write_text $m $t
    join $bad \n
} -result {}

test units-cache-garbled {a garbled .meas value or line fails naming the file} -setup {fresh_cache c4} -body {
    run_ok
    set m [the_meas]
    set out {}
    foreach g [list "m_a = 2.5e-01\nm_b = -5.0e-04x\n" "m_a = 2.5e-01\nm_b -5.0e-04\n" "m_a = nan\nm_b = -5.0e-04\n"] {
        write_text $m $g
        lappend out [catch run_ok msg] [string match "cache $m:*" $msg]
    }
    set out
} -result {1 1 1 1 1 1}

test units-meas-nan {a nan in ngspice's output is no value} -body {
    cinaudit::parse_meas_text "k1_r_v0 = nan" "deck d.sp" 0
} -returnCodes error -result {deck d.sp: measure k1_r_v0 has no finite value: 'nan'}

file delete -force $::tmp
test units-edge-kind {the capacitance kind of an edge: its own where the pin has it, else capacitance, else none, for either edge} -body {
    set both [dict create capacitance 2e-15 rise_capacitance 3e-15 fall_capacitance 1e-15]
    set rise [dict create capacitance 2e-15 rise_capacitance 3e-15]
    list [cinaudit::edge_kind $both rise] [cinaudit::edge_kind $both fall] \
        [cinaudit::edge_kind $rise rise] [cinaudit::edge_kind $rise fall] \
        [cinaudit::edge_kind {capacitance 2e-15} fall] [cinaudit::edge_kind {} rise] \
        [cinaudit::shipped_edge_cap {} rise] [cinaudit::shipped_edge_cap $both fall]
} -result {rise_capacitance fall_capacitance rise_capacitance capacitance capacitance {} 0.0 1e-15}

cleanupTests
