namespace eval cinaudit {
    # refinement bound and grid size
    variable REFINE_REL 0.025
    variable REFINE_ABS 0.025e-15
    variable GRID_MAX 7
    # held-out shares of each interval
    variable HELDOUT_SHARES {0.3 0.8}
}

# {label slew round} at 1/4, 1/2 and 3/4 of each interval
proc cinaudit::grid_probes {base} {
    set out {}
    set k 0
    foreach a [lrange $base 0 end-1] b [lrange $base 1 end] {
        foreach f {0.25 0.5 0.75} {
            lappend out [list p[incr k] [expr {$a + $f * ($b - $a)}] [expr {$f == 0.5 ? "middle" : "quarter"}]]
        }
    }
    return $out
}

proc cinaudit::refine_bound {direct} {
    variable REFINE_REL
    variable REFINE_ABS
    return [expr {max($REFINE_REL * abs($direct), $REFINE_ABS)}]
}

proc cinaudit::bound_words {} {
    variable REFINE_REL
    variable REFINE_ABS
    return "max([format %g [expr {100 * $REFINE_REL}]]%, [format %g [expr {$REFINE_ABS * 1e15}]] fF)"
}

proc cinaudit::refine_ok {model direct} {
    return [expr {abs($model - $direct) <= [refine_bound $direct]}]
}

# {label edges score} per probe, the score being the worst miss over the bound
proc cinaudit::probe_misses {grid slew_of figs spans probes} {
    set xs [lmap l $grid {dict get $slew_of $l}]
    set out {}
    foreach pr $probes {
        lassign $pr label s
        set ed [dict create]
        set score 0.0
        foreach e {rise fall} {
            lassign [dict get $spans $e] w1 w2
            foreach k {c1 c2} {
                set $k [lmap l $grid {dict get $figs $l $e $k}]
            }
            set m [receiver_model $xs $c1 $c2 $w1 $w2 $s]
            set d [dict get $figs $label $e c]
            set score [expr {max($score, abs($m - $d) / [refine_bound $d])}]
            dict set ed $e [dict create model $m direct $d error_pct [expr {100.0 * ($m - $d) / $d}] \
                bound [refine_bound $d] ok [refine_ok $m $d]]
        }
        lappend out [list $label $ed $score]
    }
    return $out
}

proc cinaudit::refine_grid {base figs spans} {
    variable GRID_MAX
    set slew_of [dict create]
    set grid {}
    set k 0
    foreach s $base {
        set l s[incr k]
        dict set slew_of $l $s
        lappend grid $l
    }
    set probes [grid_probes $base]
    foreach pr $probes {
        lassign $pr label s
        dict set slew_of $label $s
    }

    # every figure present
    foreach l [dict keys $slew_of] {
        foreach e {rise fall} {
            foreach c {c c1 c2} {
                if {![dict exists $figs $l $e $c]} {
                    error "refine_grid: no $c of $e at $l ([num [dict get $slew_of $l]] s)"
                }
            }
        }
    }

    # middle probes, then quarters against the new grid
    set decisions {}
    foreach round {middle quarter} {
        set these [lsearch -all -inline -index 2 $probes $round]
        set misses {}
        set read [probe_misses $grid $slew_of $figs $spans $these]
        foreach r $read {
            lassign $r label ed score
            if {$score > 1.0} {
                lappend misses [list $label [format %.6g $score] [dict get $slew_of $label]]
            }
        }

        # greatest misses join first, the lower slew on a tie
        set room [expr {$GRID_MAX - [llength $grid]}]
        set ranked [lsort -real -decreasing -index 1 [lsort -real -index 2 $misses]]
        set join [lmap m [lrange $ranked 0 [expr {$room - 1}]] {lindex $m 0}]

        # decisions
        set n [llength $grid]
        foreach r $read {
            lassign $r label ed score
            set why ""
            foreach e {rise fall} {
                if {![dict get $ed $e ok]} {
                    append why [format "%s%s reads %.4f fF against %.4f fF direct (%+.2f%%, bound %.4f fF)" \
                        [expr {$why eq "" ? "" : "; "}] $e [expr {[dict get $ed $e model] * 1e15}] \
                        [expr {[dict get $ed $e direct] * 1e15}] [dict get $ed $e error_pct] \
                        [expr {[dict get $ed $e bound] * 1e15}]]
                }
            }
            if {$label in $join} {
                set kept 1
                set why "the $n-slew grid misses it: $why"
            } elseif {$why ne ""} {
                set kept 0
                set why "the $n-slew grid misses it, but the grid is full at $GRID_MAX slews: $why"
            } else {
                set kept 0
                set why "the $n-slew grid reads both edges within [bound_words]"
            }
            lappend decisions [dict create probe $label slew [dict get $slew_of $label] round $round \
                rise [dict get $ed rise] fall [dict get $ed fall] kept $kept why $why]
        }

        set ls [lmap l [concat $grid $join] {list $l [dict get $slew_of $l]}]
        set grid [lmap p [lsort -real -index 1 $ls] {lindex $p 0}]
    }
    return [dict create grid $grid slews [lmap l $grid {dict get $slew_of $l}] probes $decisions]
}

# match within 1 ppm
proc cinaudit::slew_among {s slews} {
    foreach g $slews {
        if {abs($s - $g) <= 1e-6 * $g} { return $g }
    }
    return ""
}

# gate 2 slews inside the final grid
proc cinaudit::heldout_slews {grid probes extra} {
    variable HELDOUT_SHARES
    set out {}
    foreach a [lrange $grid 0 end-1] b [lrange $grid 1 end] {
        foreach f $HELDOUT_SHARES {
            lappend out [expr {$a + $f * ($b - $a)}]
        }
    }
    foreach s $extra {
        if {$s <= [lindex $grid 0] || $s >= [lindex $grid end]} {
            error "held-out slew [num $s] s lies outside the grid ([num [lindex $grid 0]]..[num [lindex $grid end]] s)"
        }
        lappend out $s
    }

    # reject a held-out slew that equals a grid slew or a probe, so that no
    # held-out slew has built a model value or decided a refinement
    set out [lsort -real -unique $out]
    foreach s $out {
        set g [slew_among $s [concat $grid $probes]]
        if {$g ne ""} {
            error "held-out slew [num $s] s equals a grid slew or a probe ([num $g] s)"
        }
    }
    return $out
}
