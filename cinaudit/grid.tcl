namespace eval cinaudit {
    # refinement bound and grid size
    variable REFINE_REL 0.025
    variable REFINE_ABS 0.025e-15
    variable GRID_MAX 9
    # probes per base interval
    variable PROBE_PARTS 8
    # take held-out slews at 0.3 and 0.7 of each interval, because neither
    # share of one to eight eighths lands on an eighth (0.8 of five would)
    variable HELDOUT_SHARES {0.3 0.7}
}

# probe at every eighth
proc cinaudit::grid_probes {base} {
    variable PROBE_PARTS
    set out {}
    set k 0
    foreach a [lrange $base 0 end-1] b [lrange $base 1 end] {
        for {set i 1} {$i < $PROBE_PARTS} {incr i} {
            lappend out [list p[incr k] [expr {$a + $i * ($b - $a) / double($PROBE_PARTS)}] $i/$PROBE_PARTS]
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

# probe scores against bound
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

# the edges a probe misses
proc cinaudit::probe_why {ed} {
    set why ""
    foreach e {rise fall} {
        if {![dict get $ed $e ok]} {
            append why [format "%s%s reads %.4f fF against %.4f fF direct (%+.2f%%, bound %.4f fF)" \
                [expr {$why eq "" ? "" : "; "}] $e [expr {[dict get $ed $e model] * 1e15}] \
                [expr {[dict get $ed $e direct] * 1e15}] [dict get $ed $e error_pct] \
                [expr {[dict get $ed $e bound] * 1e15}]]
        }
    }
    return $why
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
    set share_of [dict create]
    foreach pr $probes {
        lassign $pr label s share
        dict set slew_of $label $s
        dict set share_of $label $share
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

    # greatest miss joins first
    set left $probes
    set decided [dict create]
    set step 0
    while {1} {
        set read [probe_misses $grid $slew_of $figs $spans $left]
        set misses {}
        foreach r $read {
            lassign $r label ed score
            if {$score > 1.0} {
                lappend misses [list $label [format %.6g $score] [dict get $slew_of $label] $ed]
            }
        }
        if {![llength $misses] || [llength $grid] >= $GRID_MAX} break

        lassign [lindex [lsort -real -decreasing -index 1 [lsort -real -index 2 $misses]] 0] label score s ed
        dict set decided $label [dict create kept 1 step [incr step] \
            rise [dict get $ed rise] fall [dict get $ed fall] \
            why "the [llength $grid]-slew grid misses it: [probe_why $ed]"]
        set ls [lmap l [concat $grid [list $label]] {list $l [dict get $slew_of $l]}]
        set grid [lmap p [lsort -real -index 1 $ls] {lindex $p 0}]
        set left [lsearch -all -inline -not -exact -index 0 $left $label]
    }

    # probes left out
    set n [llength $grid]
    set worst ""
    foreach r $read {
        lassign $r label ed score
        set why [probe_why $ed]
        if {$why eq ""} {
            set why "the $n-slew grid reads both edges within [bound_words]"
        } else {
            set why "the $n-slew grid misses it, but the grid is full at $GRID_MAX slews: $why"
            if {$worst eq "" || $score > [dict get $worst score]} {
                set worst [dict create probe $label slew [dict get $slew_of $label] score $score \
                    rise [dict get $ed rise] fall [dict get $ed fall] why $why]
            }
        }
        dict set decided $label [dict create kept 0 step 0 rise [dict get $ed rise] fall [dict get $ed fall] why $why]
    }

    # decisions in slew order
    set decisions {}
    foreach pr $probes {
        set label [lindex $pr 0]
        set d [dict get $decided $label]
        lappend decisions [dict create probe $label slew [dict get $slew_of $label] share [dict get $share_of $label] \
            rise [dict get $d rise] fall [dict get $d fall] kept [dict get $d kept] step [dict get $d step] \
            why [dict get $d why]]
    }
    return [dict create grid $grid slews [lmap l $grid {dict get $slew_of $l}] probes $decisions unmet $worst]
}

# match within 1 ppm
proc cinaudit::slew_among {s slews} {
    foreach g $slews {
        if {abs($s - $g) <= 1e-6 * $g} { return $g }
    }
    return ""
}

# held-out slews of a grid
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
