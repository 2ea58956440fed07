source [file join [file dirname [info script]] common.tcl]

set ::tag "peer hand check"

# pin A of cap2 is a linear 2 fF to VGND; cvar's A is 2 fF (1 + V / 1.8 V);
# zcap2's Z is a linear 2 fF on the bench of a disabled three-state driver
define_test_cells cinaudit_test__cap2 cinaudit_test__zcap2 cinaudit_test__cvar

proc pin_result {cell pin} {
    if {![info exists ::res($cell)]} {
        set ::res($cell) [char_pin_cap $cell $pin -corner tcase]
    }
    return $::res($cell)
}

# misses of C_peer against want, each state and edge, with ln_mid in
# t50 / (R ln_mid)
proc peer_off {cell pin want_rise want_fall rel {ln_mid ""}} {
    set r [pin_result $cell $pin]
    set header [dict get [cinaudit::corner tcase] header]
    set bad {}
    if {![dict exists $r peer] || ![dict size [dict get $r peer]]} {
        return [list "$cell $pin: no peer figures"]
    }
    dict for {state edges} [dict get $r peer] {
        foreach e {rise fall} want [list $want_rise $want_fall] {
            set p [dict get $edges $e]
            set k [expr {$ln_mid eq "" ? [dict get [cinaudit::peer_factors $header $e] ln_mid] : $ln_mid}]
            set c [cinaudit::peer_c [dict get $p t50] [dict get $p r] $k]
            if {![within $c $want $rel]} {
                lappend bad [format "%s %s %s %s: C_peer %.5f fF, want %.5f fF" $cell $pin $state $e \
                    [expr {$c * 1e15}] [expr {$want * 1e15}]]
            }
        }
    }
    return $bad
}

# the factor

test peer-ln2 {t/RC at half the swing is ln 2 and at 20%..80% ln 4; the rounded 0.7 is 0.99% off, past the 0.3% of the hand check} -body {
    set header [dict get [cinaudit::corner tcase] header]
    set bad {}
    if {abs([cinaudit::rc_time 0.5] - log(2)) > 1e-15} { lappend bad "rc_time 0.5 = [cinaudit::rc_time 0.5]" }
    foreach e {rise fall} {
        set f [cinaudit::peer_factors $header $e]
        if {abs([dict get $f ln_mid] - log(2)) > 1e-12} { lappend bad "$e ln_mid [dict get $f ln_mid]" }
        if {abs([dict get $f ln_slew] - log(4)) > 1e-12} { lappend bad "$e ln_slew [dict get $f ln_slew]" }
    }
    list [format %.6f [cinaudit::rc_time 0.5]] [format %.2f [expr {100 * (0.7 / log(2) - 1)}]] \
        [expr {abs(0.7 / log(2) - 1) > 0.003}] $bad
} -result {0.693147 0.99 1 {}}

test peer-rc-time-range {a share outside (0, 1) or not a number fails} -body {
    set out {}
    foreach v {0 1 -0.1 1.5 abc} {
        lappend out [catch {cinaudit::rc_time $v}]
    }
    set out
} -result {1 1 1 1 1}

# the deck

test peer-deck {the peer steps run last in the pin's points, through rdrv, with R from the s2 switching point, set after the bench} -body {
    set d [cinaudit::pins_deck cinaudit_test__cap2 A tcase]
    set deck [dict get $d deck]
    set part [lindex [dict get $d parts] 0]
    set trans [regexp -all -line {^tran } $deck]
    set last [lrange [regexp -all -inline -line {^\* point \d+: .*$} $deck] end-1 end]
    set peer [dict get [lindex [dict get $part peers] 0] text]
    list [regexp -all -line {^\.lib } $deck] [regexp -all -line {^\.control$} $deck] $trans \
        [llength [dict get $part points]] [llength [dict get $part peers]] \
        [lindex [regexp -inline -line {^rdrv_a .*$} $deck] 0] [lindex [regexp -inline -line {^va .*$} $deck] 0] \
        [regexp -line {^let rpeer2_r = \S+ / \(k2_r_v3 - k2_r_v1\)$} $deck] \
        [regexp -line {^let rpeer2_f = \S+ / \(k2_f_v3 - k2_f_v1\)$} $deck] \
        [regexp -all -line {^alter rdrv_a = \$rpeer2_[rf]$} $deck] \
        [regexp -all -inline -line {^alter rdrv_a = .*$} $peer] $last
} -result {1 1 22 20 2 {rdrv_a drv_a a 1e+15} {va drv_a 0 pwl(0 0 1 0)} 1 1 2 {{alter rdrv_a = 0.001} {alter rdrv_a = $rpeer2_r}} {{* point 21: peer switch rise 6e-11 s} {* point 22: peer switch fall 6e-11 s}}}

# linear capacitor

test peer-cap2 {peer hand check: a linear 2 fF through R reads 2 fF within 0.3%, both edges} -body {
    tagged $::tag { peer_off cinaudit_test__cap2 A 2e-15 2e-15 0.003 }
} -result {}

test peer-cap2-07 {with 0.7 in place of ln 2 the same check misses on both edges} -body {
    llength [peer_off cinaudit_test__cap2 A 2e-15 2e-15 0.003 0.7]
} -result 2

test peer-cap2-r {R sets R C ln 4 = s2 with C = 2 fF, and t50 is R C ln 2, within 0.3%} -body {
    set r [pin_result cinaudit_test__cap2 A]
    set s2 [corner_s2 tcase]
    set bad {}
    foreach e {rise fall} {
        set p [dict get $r peer switch $e]
        set want [expr {$s2 / (2e-15 * log(4))}]
        if {![within [dict get $p r] $want 0.003]} { lappend bad "$e R [dict get $p r], want $want" }
        if {![within [dict get $p t50] [expr {$want * 2e-15 * log(2)}] 0.003]} { lappend bad "$e t50 [dict get $p t50]" }
    }
    set bad
} -result {}

test peer-zcap2 {peer hand check: the Z bench with a 2 fF capacitor reads 2 fF within 0.3%, both levels and edges} -body {
    tagged $::tag {
        set r [pin_result cinaudit_test__zcap2 Z]
        set bad [peer_off cinaudit_test__zcap2 Z 2e-15 2e-15 0.003]
        if {[lsort [dict keys [dict get $r peer]]] ne {A=0 A=1}} {
            lappend bad "states [dict keys [dict get $r peer]], not A=0 and A=1"
        }
        set bad
    }
} -result {}

# voltage-dependent capacitor: rise and fall differ

# C(x) = C0 (1 + x), x = V / VDD. A rise through R takes
# t50 = R C0 int_0^1/2 (1 + x) / (1 - x) dx = R C0 (2 ln 2 - 1/2), a fall
# t50 = R C0 int_1/2^1 (1 + x) / x dx = R C0 (ln 2 + 1/2); the ramp's
# charge over 0..50% gives C0 (1 + 1/4) rising and C0 (1 + 3/4) falling,
# and over 20%..80% C0 (1 + 1/2) on both edges
proc cvar_want {} {
    set c0 2e-15
    return [dict create \
        rise [dict create c_peer [expr {$c0 * (2 - 0.5 / log(2))}] c0_50 [expr {$c0 * 1.25}] c_edge [expr {$c0 * 1.5}]] \
        fall [dict create c_peer [expr {$c0 * (1 + 0.5 / log(2))}] c0_50 [expr {$c0 * 1.75}] c_edge [expr {$c0 * 1.5}]]]
}

test peer-cvar {peer hand check: C(V) = 2 fF (1 + V / VDD) reads C_peer 2.5573 fF rising and 3.4427 fF falling within 0.3%} -body {
    tagged $::tag {
        set w [cvar_want]
        peer_off cinaudit_test__cvar A [dict get $w rise c_peer] [dict get $w fall c_peer] 0.003
    }
} -result {}

test peer-cvar-rows {the methods rows of cvar A: C0_50 and C_edge within 0.1%, d within 0.1 point of the hand values (+2.29% rising, -1.64% falling)} -body {
    set w [cvar_want]
    set r [pin_result cinaudit_test__cvar A]
    set bad {}
    set ds {}
    foreach row [cinaudit::methods_rows cinaudit_test__cvar A $r] {
        set e [dict get $row edge]
        foreach k {c0_50 c_edge} {
            if {![within [dict get $row $k] [dict get $w $e $k] 0.001]} { lappend bad "$e $k [dict get $row $k]" }
        }
        set d [expr {[dict get $w $e c_peer] / [dict get $w $e c0_50] - 1}]
        if {abs([dict get $row d] - $d) > 0.001} { lappend bad "$e d [dict get $row d], want $d" }
        lappend ds $e [format %+.2f [expr {100 * $d}]]
    }
    list $ds $bad
} -result {{rise +2.29 fall -1.64} {}}

# figures of a peer point

# a rising step on a negative-unate pin, at s2 of tcase, C = 2 fF
proc fake_peer {args} {
    set header [dict get [cinaudit::corner tcase] header]
    set s2 [corner_s2 tcase]
    set t [cinaudit::peer_timing $header rise $s2 5e-15 0]
    set pt [dict create id 9 timing $t edge rise kind switch sense negative_unate outs Y slew $s2 what "peer switch rise"]
    set r [expr {$s2 / (2e-15 * [dict get $t ln_slew])}]
    set vals [dict create k9_r $r k9_x [expr {[dict get $t t0] + 0.5e-12 + $r * 2e-15 * log(2)}] \
        k9_pin 1.8 k9_y_a 1.8 k9_y_b 0.0]
    foreach {k v} $args {
        if {[string match {\*r} $k]} {
            dict set vals k9_r [expr {$r * $v}]
        } else {
            dict set vals $k $v
        }
    }
    return [cinaudit::peer_figures $pt $vals 2e-15 tcase test]
}

test peer-figures {a step as the hand calculation gives it reads 2 fF} -body {
    format %.6f [expr {[dict get [fake_peer] c] * 1e15}]
} -result 2.000000

test peer-figures-r-limit {R within 1e-4 of the one C gives passes; just past it fails, on both sides} -body {
    list [catch {fake_peer *r 1.000099}] [catch {fake_peer *r 0.999901}] \
        [catch {fake_peer *r 1.000101}] [catch {fake_peer *r 0.999899}]
} -result {0 0 1 1}

test peer-figures-early {a pin that crosses before the step does fails} -body {
    fake_peer k9_x 1e-12
} -returnCodes error -match glob -result {*before the step's own crossing}

test peer-figures-pin-end {the pin 2% of VDD short of its rail at the end passes; just past fails} -body {
    list [catch {fake_peer k9_pin [expr {1.8 - 0.0359}]}] [catch {fake_peer k9_pin [expr {1.8 - 0.0361}]} m] $m
} -match glob -result {0 1 {*the pin is at 1.7639 V at the end, not within 2% of VDD of 1.8 V}}

test peer-figures-output {a switching output that does not follow fails, before and after} -body {
    list [catch {fake_peer k9_y_a 0.9}] [catch {fake_peer k9_y_b 0.9} m] $m
} -match glob -result {1 1 {*switching output Y is at 0.9 V at the end*}}

# the rule and the listing

test methods-disagree-limit {|d| just past 5% disagrees on both sides; just within does not; a garbled d fails} -body {
    list [cinaudit::methods_disagree 0.0501] [cinaudit::methods_disagree -0.0501] \
        [cinaudit::methods_disagree 0.0499] [cinaudit::methods_disagree -0.0499] \
        [catch {cinaudit::methods_disagree 5%}]
} -result {1 1 0 0 1}

proc mrow {cell pin d} {
    return [dict create cell $cell pin $pin state switch edge rise r 1e5 t50 1e-10 c_peer 1e-15 c0_50 1e-15 c_edge 1e-15 d $d miller "" why ""]
}

test methods-listed-order {the larger |d| is listed first in both input orders; within 5% is not listed; equal |d| keep their order} -body {
    set a [mrow c1 A 0.06]
    set b [mrow c2 B -0.09]
    set c [mrow c3 C 0.04]
    set x [mrow c4 D 0.07]
    set y [mrow c5 E -0.07]
    set names {}
    foreach rows [list [list $a $b $c] [list $c $b $a] [list $x $y] [list $y $x]] {
        lappend names [lmap r [cinaudit::methods_listed $rows] {dict get $r cell}]
    }
    set names
} -result {{c2 c1} {c2 c1} {c4 c5} {c5 c4}}

# garbled results

proc peer_result {} {
    set e [dict create c 2e-15 c0_50 2e-15 c1 2e-15 c2 2e-15 w1 0.54 w2 0.54]
    return [dict create runs [dict create switch [dict create s2 [dict create rise $e fall $e]]] \
        peer [dict create switch [dict create rise {r 9e4 t50 1.25e-10 c 2.0e-15} fall {r 9e4 t50 1.25e-10 c 2.1e-15}]]]
}

test methods-rows {d of each edge from C_peer and C0_50 of the same state} -body {
    lmap row [cinaudit::methods_rows c A [peer_result]] {format "%s %+.2f" [dict get $row edge] [expr {100 * [dict get $row d]}]}
} -result {{rise +0.00} {fall +5.00}}

test methods-rows-no-peer {results with no peer figures fail} -body {
    cinaudit::methods_rows c A [dict remove [peer_result] peer]
} -returnCodes error -result {results of c A: no peer figures (characterise the cell again)}

test methods-rows-no-t50 {a peer step with no t50 fails} -body {
    set r [peer_result]
    dict unset r peer switch fall t50
    cinaudit::methods_rows c A $r
} -returnCodes error -result {results of c A: the peer fall step of switch has no t50}

test methods-rows-garbled {a peer figure that is not a number fails, as does a C_peer at or below 0} -body {
    set r [peer_result]
    dict set r peer switch rise r 9e4ohm
    set s [peer_result]
    dict set s peer switch rise c 0
    list [catch {cinaudit::methods_rows c A $r}] [catch {cinaudit::methods_rows c A $s} m] $m
} -result {1 1 {results of c A: C_peer of switch rise is '0', not a positive capacitance}}

test methods-rows-no-ramp {a peer state with no ramp run at s2 fails} -body {
    set r [peer_result]
    dict set r peer A=0 [dict get $r peer switch]
    cinaudit::methods_rows c Z $r
} -returnCodes error -result {results of c Z: no ramp run at s2 for the rise edge of A=0}

# the findings line

test methods-finding {methods_disagree is found on the edge past 5% only, with both figures in the action} -body {
    set r [peer_result]
    dict set r peer switch fall c 2.1002e-15
    dict set r written [dict create capacitance 2e-15 rise_capacitance 2e-15 fall_capacitance 2e-15]
    dict set r range [dict create rise {2e-15 2e-15} fall {2e-15 2e-15}]
    set lines [cinaudit::pin_findings c A {} $r plain]
    lmap l [lsearch -all -inline -index 6 $lines methods_disagree] {lrange $l 2 end}
} -result {{fall_capacitance n/a 2.0000 n/a methods_disagree {C_peer 2.1002 fF is +5.01% off C0_50 2.0000 fF over the same window: the load depends on the edge's shape, use the receiver tables}}}

# a three-state pin's level runs: A = 0 falls to 13.6486 fF at s2 where the
# written fall (the mean of both levels) is 16.4840 fF, and its peer step
# reads 7% below C0_50
proc level_result {written} {
    set e [dict create c 16e-15 c0_50 8e-15 c1 16e-15 c2 16e-15 w1 0.54 w2 0.54]
    set f [dict create c 13.6486e-15 c0_50 8.1517e-15 c1 13e-15 c2 14e-15 w1 0.54 w2 0.54]
    set r [dict create runs [dict create switch [dict create s2 [dict create rise $e fall $e]] \
        levels [dict create A=0 [dict create s2 [dict create rise $e fall $f]]]] \
        peer [dict create A=0 [dict create rise {r 9e4 t50 1.25e-10 c 8e-15} fall {r 9e4 t50 1.25e-10 c 7.5838e-15}]] \
        written $written range [dict create rise {16e-15 16e-15} fall {16e-15 16e-15}]]
    return $r
}

test methods-finding-level {a level run's methods_disagree line gives the written value of its edge's kind against the shipped one, and names the run with its own C_edge} -body {
    set ship [dict create capacitance 23.05e-15 rise_capacitance 17.55e-15 fall_capacitance 28.55e-15]
    set both [level_result [dict create capacitance 16.242e-15 rise_capacitance 16e-15 fall_capacitance 16.484e-15]]
    set one [level_result [dict create capacitance 16.242e-15]]
    set out {}
    foreach r [list $both $one] s [list $ship [dict remove $ship rise_capacitance fall_capacitance]] {
        foreach l [lsearch -all -inline -index 6 [cinaudit::pin_findings c Z $s $r plain] methods_disagree] {
            lappend out [lrange $l 2 end]
        }
    }
    join $out \n
} -result {fall_capacitance 28.5500 16.4840 -42.26 methods_disagree {fall edge at A=0, C_edge 13.6486 fF: C_peer 7.5838 fF is -6.97% off C0_50 8.1517 fF over the same window: the load depends on the edge's shape, use the receiver tables}
capacitance 23.0500 16.2420 -29.54 methods_disagree {fall edge at A=0, C_edge 13.6486 fF: C_peer 7.5838 fF is -6.97% off C0_50 8.1517 fF over the same window: the load depends on the edge's shape, use the receiver tables}}

# the report

test methods-report {methods.txt of plain ff: a2111oi_1 A1's rows equal its results, C_peer equals t50 / (R ln 2) of its own columns within 0.1%, and the header counts the listed rows, each of them also among every pin's} -body {
    set text [read_text [need_build reports/plain/ff/methods.txt]]
    set results [read_text [need_build build/results/plain/ff/sky130_fd_sc_hd__a2111oi_1.tcl]]
    regsub {^#[^\n]*\n} $results "" results
    set bad {}
    set section ""
    set listed {}
    set every {}
    set seen 0
    foreach l [split $text \n] {
        if {[string match "## *" $l]} { set section $l; continue }
        if {$l eq "" || [string index $l 0] eq "#" || $l eq "(none)"} continue
        if {[llength $l] != 11} { lappend bad "cannot read '$l'"; continue }
        if {[string match "*largest first" $section]} { lappend listed $l; continue }
        lappend every $l
        lassign $l cell pin state edge rk t50 cp c0 d ce m
        if {abs($cp - $t50 * 1e-12 / ($rk * 1e3 * log(2)) * 1e15) > 0.001 * $cp} {
            lappend bad "$cell $pin $edge: C_peer $cp fF, t50 / (R ln 2) from R $rk kohm and t50 $t50 ps"
        }
        if {$cell ne "sky130_fd_sc_hd__a2111oi_1" || $pin ne "A1"} continue
        incr seen
        set p [dict get $results A1 peer switch $edge]
        foreach {col want} [list $rk [expr {[dict get $p r] / 1e3}] $t50 [expr {[dict get $p t50] * 1e12}] \
                                $cp [expr {[dict get $p c] * 1e15}] \
                                $c0 [expr {[dict get $results A1 runs switch s2 $edge c0_50] * 1e15}] \
                                $ce [expr {[dict get $results A1 runs switch s2 $edge c] * 1e15}]] {
            if {![within $col $want 0.001]} { lappend bad "A1 $edge: column $col, results $want" }
        }
    }
    if {![regexp {methods_disagree \|d\| > 5%: (\d+) of (\d+) rows} $text -> n total]} {
        lappend bad "no count line"
    } elseif {$n != [llength $listed] || $total != [llength $every]} {
        lappend bad "header counts $n of $total rows, [llength $listed] listed of [llength $every]"
    }
    foreach l $listed {
        if {$l ni $every} { lappend bad "listed row not among every pin's: $l" }
    }
    list $seen $bad
} -result {2 {}}

cleanupTests
