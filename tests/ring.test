source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]
source [file join $::root rings.tcl]
set ::env(CINAUDIT_CACHE) [file join $::root build tests cache]

set ::a2111 sky130_fd_sc_hd__a2111oi_1
set ::ebufn sky130_fd_sc_hd__ebufn_8

# a ring of N behavioural inverters: an ideal switch at VDD/2 into R and C,
# run for the count of periods that an estimate of scale times 2N RC ln 2 gives
proc behavioural_ring {n r c {scale 1.0}} {
    set header [dict get [cinaudit::corner tt] header]
    set vdd [dict get [cinaudit::corner tt] vdd]
    set senses [lrepeat $n negative_unate]
    set rp [cinaudit::ring_plan $senses $header $vdd [expr {$scale * 2 * $n * $r * $c * log(2)}]]
    set half [expr {$vdd / 2.0}]
    set sub [join [list ".subckt binv in out" \
        "bsw x 0 v = $half * (1 - tanh(50 * (v(in) - $half)))" \
        "r1 x out $r" "c1 out 0 $c" ".ends"] \n]
    set stages {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend stages "x$k n[expr {$k - 1}] n[expr {$k % $n}] binv"
    }
    set ctl [cinaudit::ring_control $rp]
    set src [cinaudit::ring_sources $senses $vdd]
    set deck [cinaudit::render ring.sp deck [dict create ring behavioural corner tt netlist none \
        models $sub temp 25 supplies "" levels "" stages [join $stages \n] \
        kick [dict get $src kick] drives [dict get $src drives] \
        ring_run [dict get $ctl ring_run] stage_runs [dict get $ctl stage_runs]]]
    set vals [cinaudit::ring_run $deck {} tt [dict get $ctl expect] [file join $::root build tests run_ring] $rp "behavioural ring"]
    return [cinaudit::ring_figures $rp $vals "behavioural ring"]
}

# eleven stages, because a node must settle within 0.5% of its rail before it
# switches back for RC ln 2 to hold within 1%: half a period of seven stages
# is 4.9 RC, and 0.8% is left (68.5 ps a stage where RC ln 2 is 69.3)
test ring-hand-check {eleven behavioural inverters (R = 10 kohm, C = 10 fF) oscillate with the period 2N RC ln 2 within 1%, and each stage alone adds up to the same} -body {
    set f [behavioural_ring 11 10e3 10e-15]
    set want [expr {2 * 11 * 10e3 * 10e-15 * log(2)}]
    puts [format "period %.2f ps, stages alone %.2f ps, 2N RC ln 2 %.2f ps" \
        [expr {[dict get $f period] * 1e12}] [expr {[dict get $f summed] * 1e12}] [expr {$want * 1e12}]]
    list [within [dict get $f period] $want 0.01] [within [dict get $f summed] $want 0.01]
} -result {1 1}

test ring-hand-check-stage {each behavioural stage's delay in the ring is RC ln 2 within 1% on both edges, and its input slew from 20% to 80% is RC ln 4} -body {
    set f [behavioural_ring 11 10e3 10e-15]
    set want [dict create tplh [expr {10e3 * 10e-15 * log(2)}] slew [expr {10e3 * 10e-15 * log(4)}]]
    set bad {}
    foreach st [dict get $f stages] {
        foreach k {tplh tphl alone_tplh alone_tphl op_tplh op_tphl slew_in_rise slew_in_fall} {
            set w [dict get $want [expr {[string match slew* $k] ? "slew" : "tplh"}]]
            if {![within [dict get $st $k] $w 0.01]} { lappend bad "stage [dict get $st stage] $k [dict get $st $k]" }
        }
    }
    join $bad \n
} -result {}

test ring-hand-check-factor-two {RC ln 2 a stage, not 2 RC ln 2: a ring with half the capacitance runs at half the period} -body {
    set a [dict get [behavioural_ring 11 10e3 10e-15] period]
    set b [dict get [behavioural_ring 11 10e3 5e-15] period]
    within [expr {$a / $b}] 2.0 0.01
} -result 1

# an inverter that pulls up through rup and down through rdn, so that each
# stage's tpLH and tpHL differ
proc asymmetric_ring {n rup rdn c} {
    set header [dict get [cinaudit::corner tt] header]
    set vdd [dict get [cinaudit::corner tt] vdd]
    set senses [lrepeat $n negative_unate]
    set rp [cinaudit::ring_plan $senses $header $vdd [expr {$n * ($rup + $rdn) * $c * log(2)}]]
    set half [expr {$vdd / 2.0}]
    set up "0.5 * (1 - tanh(50 * (v(in) - $half)))"
    set sub [join [list ".subckt binv in out" \
        "bsw out 0 i = -($up) * ($vdd - v(out)) / $rup + (1 - ($up)) * v(out) / $rdn" \
        "c1 out 0 $c" ".ends"] \n]
    set stages {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend stages "x$k n[expr {$k - 1}] n[expr {$k % $n}] binv"
    }
    set ctl [cinaudit::ring_control $rp]
    set src [cinaudit::ring_sources $senses $vdd]
    set deck [cinaudit::render ring.sp deck [dict create ring asymmetric corner tt netlist none \
        models $sub temp 25 supplies "" levels "" stages [join $stages \n] \
        kick [dict get $src kick] drives [dict get $src drives] \
        ring_run [dict get $ctl ring_run] stage_runs [dict get $ctl stage_runs]]]
    set vals [cinaudit::ring_run $deck {} tt [dict get $ctl expect] [file join $::root build tests run_ring] $rp "asymmetric ring"]
    return [cinaudit::ring_figures $rp $vals "asymmetric ring"]
}

test ring-hand-check-edges {eleven inverters pulling up through 10 kohm and down through 5 kohm into 10 fF: every tpLH is 10 kohm C ln 2 and every tpHL 5 kohm C ln 2 within 1%, in the ring, alone from the ring's history and alone from the operating point} -body {
    set f [asymmetric_ring 11 10e3 5e3 10e-15]
    set bad {}
    foreach st [dict get $f stages] {
        foreach k {tplh alone_tplh op_tplh} { if {![within [dict get $st $k] [expr {10e3 * 10e-15 * log(2)}] 0.01]} { lappend bad "stage [dict get $st stage] $k [dict get $st $k]" } }
        foreach k {tphl alone_tphl op_tphl} { if {![within [dict get $st $k] [expr {5e3 * 10e-15 * log(2)}] 0.01]} { lappend bad "stage [dict get $st stage] $k [dict get $st $k]" } }
    }
    foreach k {period summed summed_op} {
        if {![within [dict get $f $k] [expr {11 * 15e3 * 10e-15 * log(2)}] 0.01]} { lappend bad "$k [dict get $f $k]" }
    }
    join $bad \n
} -result {}

test ring-not-oscillating {a ring run too short for its count of periods (an estimate of half the true period) has not oscillated, which is an error} -body {
    behavioural_ring 11 10e3 10e-15 0.5
} -returnCodes error -match glob -result {behavioural ring: the ring has not oscillated: n0 has not made 6 rising edges in * s, 1.5 times the time an estimated period of 7.624618986e-10 s gives them: *}

# the figures from measures

# measures of a ring of N equal inverters with delay d and slew s, timed
# over a period T: node j rises j delays after n0 does (half a period later
# where j is odd) and falls half a period after it rises. Each stage alone
# takes 1.2 d from the operating point and 1.1 d from the ring's history.
proc synthetic_vals {n d period s} {
    set t0 10e-9
    set v [dict create ring_first $t0 ring_last [expr {$t0 + 3 * $period}]]
    set dt [expr {$s / 0.6 * 0.3}]
    for {set j 0} {$j < $n} {incr j} {
        set tr [expr {$t0 + $j * $d + ($j % 2 ? $period / 2.0 : 0)}]
        foreach e {rise fall} x {r f} t [list $tr [expr {$tr + $period / 2.0}]] {
            dict set v r$j${x}_mid $t
            dict set v r$j${x}_lo [expr {$e eq "rise" ? $t - $dt : $t + $dt}]
            dict set v r$j${x}_hi [expr {$e eq "rise" ? $t + $dt : $t - $dt}]
        }
    }
    for {set k 1} {$k <= $n} {incr k} {
        foreach x {r f} {
            set n1 s$k$x
            dict set v ${n1}_tr0 [expr {$s / 0.6}]
            dict set v ${n1}_tr [expr {$s / 0.6}]
            dict set v ${n1}_gap [expr {$period / 2.0}]
            dict set v ${n1}_a4 100e-12
            dict set v ${n1}_b0 500e-12
            dict set v ${n1}_start0 [expr {$x eq "r" ? 0.0 : 1.8}]
            dict set v ${n1}_in0 50e-12
            dict set v ${n1}_out0 [expr {50e-12 + 1.2 * $d}]
            dict set v ${n1}_start [expr {$x eq "r" ? 1.8 : 0.0}]
            dict set v ${n1}_in 550e-12
            dict set v ${n1}_out [expr {550e-12 + 1.1 * $d}]
            dict set v ${n1}_done [expr {550e-12 + 3 * $d}]
        }
    }
    return $v
}

proc synthetic_plan {n} {
    set header [dict get [cinaudit::corner tt] header]
    return [cinaudit::ring_plan [lrepeat $n negative_unate] $header 1.8 [expr {2 * $n * 100e-12}]]
}

test ring-figures-synthetic {a three-stage ring with every delay 100 ps: period 600 ps, each tpLH and tpHL 100 ps, slews 40 ps, stages alone 110 ps each from the ring's history and 120 ps from the operating point, additivity +60 ps, start state +60 ps} -body {
    set f [cinaudit::ring_figures [synthetic_plan 3] [synthetic_vals 3 100e-12 600e-12 40e-12] synthetic]
    set st [lindex [dict get $f stages] 1]
    lmap x [list [dict get $f period] [dict get $st tplh] [dict get $st tphl] [dict get $st slew_in_rise] \
        [dict get $st slew_in_fall] [dict get $f summed] [dict get $f additivity] [dict get $f summed_op] \
        [dict get $f start_state] [dict get $st interval_rise]] {format %.1f [expr {$x * 1e12}]}
} -result {600.0 100.0 100.0 40.0 40.0 660.0 60.0 720.0 60.0 300.0}

test ring-figures-edges {a stage alone: the rise run's first edge (a fall) gives tpLH from the operating point and its second tpHL from the ring's history, and the fall run the other two} -body {
    set v [synthetic_vals 3 100e-12 600e-12 40e-12]
    dict set v s2r_out0 [expr {50e-12 + 130e-12}]
    dict set v s2r_out [expr {550e-12 + 105e-12}]
    dict set v s2f_out0 [expr {50e-12 + 125e-12}]
    dict set v s2f_out [expr {550e-12 + 115e-12}]
    set st [lindex [dict get [cinaudit::ring_figures [synthetic_plan 3] $v synthetic] stages] 1]
    lmap k {op_tplh alone_tphl op_tphl alone_tplh} {format %.1f [expr {[dict get $st $k] * 1e12}]}
} -result {130.0 105.0 125.0 115.0}

test ring-figures-three-waves {seven stages with three edges in flight (each delay 3/14 of the period) add up to three periods and fail} -body {
    cinaudit::ring_figures [synthetic_plan 7] [synthetic_vals 7 100e-12 [expr {1400e-12 / 3}] 40e-12] synthetic
} -returnCodes error -result {synthetic: the stage delays in the ring add up to 1.4e-09 s, 3 periods of 4.666666667e-10 s: more than one edge runs round the ring}

test ring-figures-wrong-sense {a stage whose output follows its input with the other edge than its arc's sense fails} -body {
    set header [dict get [cinaudit::corner tt] header]
    set rp [cinaudit::ring_plan {negative_unate positive_unate negative_unate} $header 1.8 600e-12]
    cinaudit::ring_figures $rp [synthetic_vals 3 100e-12 600e-12 40e-12] synthetic
} -returnCodes error -result {synthetic: stage 2: its output falls after its input's rise in the ring, where its arc (positive_unate) says it rises}

test ring-figures-order {a node whose crossings come out of order fails} -body {
    set v [synthetic_vals 3 100e-12 600e-12 40e-12]
    dict set v r1r_lo [expr {[dict get $v r1r_hi] + 1e-12}]
    cinaudit::ring_figures [synthetic_plan 3] $v synthetic
} -returnCodes error -match glob -result {synthetic: n1 rise crosses its thresholds out of order in the ring*}

test ring-figures-alone-start {a stage alone whose output is off its rail as either ramp starts fails} -body {
    set out {}
    foreach m {s2r_start s2f_start0} bad {1.70 0.10} {
        set v [synthetic_vals 3 100e-12 600e-12 40e-12]
        dict set v $m $bad
        catch {cinaudit::ring_figures [synthetic_plan 3] $v synthetic} msg
        lappend out $msg
    }
    join $out \n
} -match glob -result {synthetic: stage 2 alone, input fall then rise: n2 is at 1.70 V as the rise ramp starts, not within 2% of VDD of 1.8 V
synthetic: stage 2 alone, input rise then fall: n2 is at 0.10 V as the rise ramp starts, not within 2% of VDD of 1.8 V}

test ring-figures-alone-overlap {a ring interval that starts the second ramp before the first ends fails} -body {
    set v [synthetic_vals 3 100e-12 600e-12 40e-12]
    dict set v s3f_b0 90e-12
    cinaudit::ring_figures [synthetic_plan 3] $v synthetic
} -returnCodes error -match glob -result {synthetic: stage 3 alone, input rise then fall: the ring's interval of 3e-10 s starts the fall ramp at 9e-11 s, before the rise ramp ends at 1e-10 s}

test ring-figures-alone-late {a first edge whose output crosses 50% after the second ramp starts fails} -body {
    set v [synthetic_vals 3 100e-12 600e-12 40e-12]
    dict set v s1r_out0 510e-12
    cinaudit::ring_figures [synthetic_plan 3] $v synthetic
} -returnCodes error -match glob -result {synthetic: stage 1 alone, input fall then rise: n1 crosses 50% after the fall at 5.1e-10 s, once the rise ramp has started at 5e-10 s}

test ring-figures-missing {a missing measure fails with a message naming the ring, the stage and the measure} -body {
    set out {}
    foreach m {r2f_hi r0r_mid s3f_in0 ring_last} {
        set v [synthetic_vals 3 100e-12 600e-12 40e-12]
        dict unset v $m
        catch {cinaudit::ring_figures [synthetic_plan 3] $v "char_ring ring3 (tt, plain)"} msg
        lappend out $msg
    }
    join $out \n
} -result {char_ring ring3 (tt, plain): stage 2 in the ring, its output n2 fall: no measure r2f_hi in the deck's results
char_ring ring3 (tt, plain): stage 3 in the ring, its output n0 rise: no measure r0r_mid in the deck's results
char_ring ring3 (tt, plain): stage 3 alone, input rise then fall: no measure s3f_in0 in the deck's results
char_ring ring3 (tt, plain): the whole ring: no measure ring_last in the deck's results}

test ring-figures-garbled {a measure that is not a number fails with its name} -body {
    set v [synthetic_vals 3 100e-12 600e-12 40e-12]
    dict set v s1r_gap 3.0e-1O
    cinaudit::ring_figures [synthetic_plan 3] $v synthetic
} -returnCodes error -result {synthetic: stage 1 alone, input fall then rise: measure s1r_gap is '3.0e-1O', not a number}

test ring-results-incomplete {a ring's results file without the operating-point sum (written before it existed) fails and names it} -body {
    set f [cinaudit::build_path rings tests_incomplete tt ring3.tcl]
    set r [cinaudit::ring_figures [synthetic_plan 3] [synthetic_vals 3 100e-12 600e-12 40e-12] synthetic]
    cinaudit::write_dict_file $f [dict merge [dict remove $r summed_op] {cells {a b c} pins {A A A}}] "ring3"
    list [catch {cinaudit::ring_results ring3 tt tests_incomplete} m] $m
} -match glob -result {1 {ring ring3 at tt (tests_incomplete): no summed_op in */build/rings/tests_incomplete/tt/ring3.tcl}}

test ring-wrap {a delay is taken into (-T/2, T/2]} -body {
    lmap d {90e-12 690e-12 -510e-12 300e-12 -300e-12} {format %.0f [expr {[cinaudit::ring_wrap $d 600e-12] * 1e12}]}
} -result {90 90 90 300 300}

# the table walk

# a stage whose delay is 10 ps per ns of input slew plus 1 ps per fF of load
# (its fall twice that), and whose output slew is twice its input slew plus
# 2 ps per fF; OWN is its output's own capacitance of each edge
proc linear_stage {sense own rise fall} {
    set i1 {10e-12 100e-12 1000e-12}
    set i2 {1e-15 10e-15 100e-15}
    set delay {}
    set slew {}
    foreach s $i1 {
        lappend delay [lmap c $i2 {expr {10.0 * $s * 1e-3 / 1e-12 * 1e-12 + $c * 1e3}}]
        lappend slew [lmap c $i2 {expr {0.5 * $s + $c * 2e3}}]
    }
    set slow [lmap row $delay {lmap v $row {expr {2 * $v}}}]
    return [dict create sense $sense index_1 $i1 index_2 $i2 own $own load_rise $rise load_fall $fall \
        tables [dict create cell_rise $delay cell_fall $slow rise_transition $slew fall_transition $slew]]
}

test ring-chain-linear {three linear stages: the slew settles where s = s / 2 + 2 ps per fF and the period is six stage delays} -body {
    set st [linear_stage negative_unate {rise 0 fall 0} 20e-15 20e-15]
    set r [cinaudit::ring_chain [list $st $st $st] 50e-12]
    # s = 80 ps; rise 10 x 0.08 ps + 20 ps = 20.8 ps, fall 41.6 ps
    list [format %.3f [expr {[dict get $r period] * 1e12}]] \
        [format %.3f [expr {[dict get [lindex [dict get $r stages] 0] slew_in_rise] * 1e12}]]
} -result {187.200 80.000}

test ring-chain-own-cap {the output's own capacitance of each edge is added to the next pin's of the same edge, in either order} -body {
    set out {}
    foreach own {{rise 5e-15 fall 0} {rise 0 fall 5e-15}} rise {25e-15 20e-15} fall {20e-15 25e-15} {
        set a [linear_stage negative_unate $own 20e-15 20e-15]
        set b [linear_stage negative_unate {rise 0 fall 0} $rise $fall]
        set ta [dict get [cinaudit::ring_chain [list $a $a $a] 50e-12] period]
        lappend out [expr {abs($ta - [dict get [cinaudit::ring_chain [list $b $b $b] 50e-12] period]) < 1e-18}] \
            [format %.1f [expr {$ta * 1e12}]]
    }
    # rise 25 fF: slews settle at 93.33 ps rising and 86.67 falling, tpLH
    # 0.87 + 25 ps and tpHL 2 x (0.93 + 20) ps, 3 x 67.73 ps; fall 25 fF:
    # 3 x (20.93 + 51.73) ps
    set out
} -result {1 203.2 1 218.0}

test ring-chain-outside {a load outside the table's index fails} -body {
    set st [linear_stage negative_unate {rise 0 fall 0} 200e-15 200e-15]
    cinaudit::ring_chain [list $st $st $st] 50e-12
} -returnCodes error -match glob -result {ring_chain: stage 1, input rise at 5e-11 s into 2e-13 F: *}

# definitions

test ring-define-even {a ring with an even count of inverting stages fails} -body {
    define_ring even -stages [list $::a2111 A1] -n 6
} -returnCodes error -result {define_ring: even: 6 inverting stages of 6; a ring needs an odd count, else it latches}

test ring-define-no-arc {a stage pin without a ring arc fails} -body {
    define_ring noarc -stages [list $::a2111 B1] -n 7
} -returnCodes error -result "define_ring: noarc: $::a2111 B1 has no ring arc (define_arc $::a2111 B1 OUT comes first)"

test ring-define-count {-n that disagrees with the stages given fails, and so do two stages} -body {
    set out {}
    lappend out [catch {define_ring bad -stages [list $::a2111 A1 $::a2111 A1 $::a2111 A1] -n 5} m] $m
    lappend out [catch {define_ring bad -stages [list $::a2111 A1 $::a2111 A1]} m] $m
    join $out \n
} -result {1
define_ring: bad: -n 5 but -stages gives 3 stages
1
define_ring: bad: a ring needs 3 or more stages, got 2}

test ring-define-mixed {the mixed ring: ebufn_8 A to Z and five inverting stages} -body {
    set r [cinaudit::ring sky130_fd_sc_hd__ebufn_8_mixed]
    lmap s [dict get $r stages] {string cat [string range [dict get $s cell] 17 end] " " [dict get $s pin] "-" [dict get $s out] " " [dict get $s sense]}
} -result {{ebufn_8 A-Z positive_unate} {a2111oi_1 A1-Y negative_unate} {mux4_2 S0-X negative_unate} {fa_1 A-SUM negative_unate} {xor3_1 A-X negative_unate} {nand4b_4 B-Y negative_unate}}

test ring-deck-levels {the ring deck holds each stage's side pins at its switching levels and starts from n0 at 0 V} -body {
    set d [cinaudit::ring_deck sky130_fd_sc_hd__ebufn_8_mixed tt]
    set lines [split [dict get $d deck] \n]
    list [lsearch -inline $lines {x1 *}] [lsearch -inline $lines {x3 *}] [lsearch -inline $lines {.nodeset *}]
} -result {{x1 n0 low vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__ebufn_8} {x3 low low high low n2 high vgnd vnb vpb vpwr n3 sky130_fd_sc_hd__mux4_2} {.nodeset v(n0)=0 v(n1)=0 v(n2)=1.8 v(n3)=0 v(n4)=1.8 v(n5)=0}}

# the report

test ring-shipped-outside {with the shipped capacitances the mixed ring's ebufn_8 stage (extracted tt) loads its Z below the arc's index, which starts at the written Z capacitance, on both edges; the nand4b_4 ring stays inside} -body {
    set cinaudit::current_netlist extracted
    define_cell $::ebufn
    foreach c {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__nand4b_4} { define_cell $c }
    set m [cinaudit::ring_shipped_outside sky130_fd_sc_hd__ebufn_8_mixed tt]
    set n [cinaudit::ring_shipped_outside sky130_fd_sc_hd__nand4b_4 tt]
    set cinaudit::current_netlist plain
    foreach c $cinaudit::cell_order { define_cell $c }
    list [llength $m] [lsearch -all -inline -glob $m "*stage 1 (ebufn_8 A), output *, load * fF outside the arc's index *"] $n
} -match glob -result {2 {{*stage 1 (ebufn_8 A), output rise*} {*stage 1 (ebufn_8 A), output fall*}} {}}

test ring-start-line {the start state's line by hand: stage 2's tpLH from the operating point 40 ps above the others' 10 ps, so +100 ps in all, tpLH +23.3 ps a stage, tpHL +10 ps} -body {
    set v [synthetic_vals 3 100e-12 600e-12 40e-12]
    dict set v s2r_out0 [expr {50e-12 + 160e-12}]
    set r [cinaudit::ring_figures [synthetic_plan 3] $v synthetic]
    list [cinaudit::ring_start_line ring3 $r 30e-12] [cinaudit::ring_start_line ring3 $r ""]
} -result {{ring3: +100.0 ps (+16.67% of T_ngspice), tpLH +23.3 ps and tpHL +10.0 ps a stage; STA - ngspice +30.0 ps} {ring3: +100.0 ps (+16.67% of T_ngspice), tpLH +23.3 ps and tpHL +10.0 ps a stage; no STA period}}

test ring-report-readback {one ring's row of reports/extracted/tt/ring.txt: T_ngspice, T_summed, T_summed,op and T_STA equal the ring's and OpenSTA's results, in ps} -body {
    set name sky130_fd_sc_hd__nand4b_4
    set row [lsearch -inline [split [read_text [need_build reports/extracted/tt/ring.txt]] \n] "$name *"]
    set r [cinaudit::read_dict_file [need_build build/rings/extracted/tt/$name.tcl] ring]
    set s [cinaudit::read_dict_file [need_build build/sta/extracted/tt/rings.tcl] sta]
    set bad {}
    foreach i {2 3 6 9 11} want [list [dict get $r period] [dict get $r summed] [dict get $r summed_op] [dict get $s $name own period] [dict get $s $name shipped period]] {
        if {abs([lindex $row $i] - $want * 1e12) > 0.05} { lappend bad "column $i: [lindex $row $i] ps, results [expr {$want * 1e12}] ps" }
    }
    join $bad \n
} -result {}

cleanupTests
