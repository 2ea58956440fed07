# 0, 1 or z
proc cinaudit::output_value {cell out state} {
    set f [dict get [cell $cell] functions $out]
    if {[dict get $f compiled_ts] ne "" && [logic_eval [dict get $f compiled_ts] $state]} {
        return z
    }
    return [logic_eval [dict get $f compiled] $state]
}

# outputs that read PIN
proc cinaudit::pin_outputs {cell pin} {
    set out {}
    dict for {o f} [dict get [cell $cell] functions] {
        if {$pin in [dict get $f support] || $pin in [dict get $f support_ts]} {
            lappend out $o
        }
    }
    return $out
}

# read z as 0, because every pin run pulls a three-state output to VGND
proc cinaudit::pulled_value {cell out state} {
    set v [output_value $cell $out $state]
    return [expr {$v eq "z" ? 0 : $v}]
}

# sense of OUT, or ""
proc cinaudit::state_sense {cell pin out side} {
    set v0 [pulled_value $cell $out [dict merge $side [list $pin 0]]]
    set v1 [pulled_value $cell $out [dict merge $side [list $pin 1]]]
    if {$v0 == $v1} { return "" }
    return [expr {$v1 ? "positive_unate" : "negative_unate"}]
}

# outputs PIN does not move
proc cinaudit::state_held {cell pin outs side} {
    set held {}
    foreach o $outs {
        set v0 [pulled_value $cell $o [dict merge $side [list $pin 0]]]
        set v1 [pulled_value $cell $o [dict merge $side [list $pin 1]]]
        if {$v0 == $v1} { lappend held $o }
    }
    return $held
}

# a single-input cell has none
proc cinaudit::has_hold {p} {
    return [expr {[llength [dict get $p held]] > 0}]
}

proc cinaudit::side_pins {cell pin} {
    set s {}
    foreach i [dict get [cell $cell] inputs] {
        if {$i ne $pin} { lappend s $i }
    }
    return $s
}

proc cinaudit::full_state {cmd arg cell pin pairs} {
    set side [side_pins $cell $pin]
    check_pin_values $cmd $arg $pairs $side
    set st [dict create]
    foreach p $side {
        if {![dict exists $pairs $p]} {
            error "$cmd: $arg must give every side pin ($side); $p is missing"
        }
        dict set st $p [dict get $pairs $p]
    }
    return $st
}

# prefer an output with a negative-unate state, else the first that
# switches, because a ring stage and the written values share that state
proc cinaudit::first_output {cell pin outs states} {
    set any ""
    foreach o $outs {
        foreach st $states {
            set s [state_sense $cell $pin $o $st]
            if {$s eq "negative_unate"} { return $o }
            if {$s ne "" && $any eq ""} { set any $o }
        }
    }
    return [expr {$any eq "" ? [lindex $outs 0] : $any}]
}

proc cinaudit::sensitise {args} {
    variable cells
    set cmd sensitise
    parse_key_args $cmd args keys {-output -switch -hold} flags {}
    check_argc $cmd $args 2 "CELL PIN"
    lassign $args cellname pin
    if {[listed_elsewhere $cellname]} return
    set c [input_pin $cellname $pin $cmd]

    # output
    set outs [pin_outputs $cellname $pin]
    if {![llength $outs]} {
        error "$cmd: $cellname $pin drives no output's function"
    }
    set side [side_pins $cellname $pin]
    set states [logic_states $side]
    if {[info exists keys(-output)]} {
        set out $keys(-output)
        if {$out ni $outs} {
            error "$cmd: -output $out: $cellname has no output that $pin drives named so (outputs: $outs)"
        }
    } else {
        set out [first_output $cellname $pin $outs $states]
    }

    # switching state
    if {[info exists keys(-switch)]} {
        set sw [full_state $cmd -switch $cellname $pin $keys(-switch)]
        set sense [state_sense $cellname $pin $out $sw]
        if {$sense eq ""} {
            error "$cmd: -switch {$keys(-switch)}: $out does not follow $pin in that state"
        }
    } else {
        # negative-unate state first
        set sw ""
        set first ""
        foreach st $states {
            set s [state_sense $cellname $pin $out $st]
            if {$s eq ""} continue
            if {$first eq ""} { set first [list $st $s] }
            if {$s eq "negative_unate"} { set sw $st; set sense $s; break }
        }
        if {$sw eq ""} {
            if {$first eq ""} {
                error "$cmd: $cellname $pin: no state makes $out follow $pin"
            }
            lassign $first sw sense
        }
    }

    # hold state
    set reason ""
    if {[info exists keys(-hold)]} {
        set hold [full_state $cmd -hold $cellname $pin $keys(-hold)]
        set held [state_held $cellname $pin $outs $hold]
        if {![llength $held]} {
            error "$cmd: -hold {$keys(-hold)}: no output is held in that state"
        }
    } else {
        # state holding the output first
        set hold ""
        set held {}
        foreach st $states {
            set this_held [state_held $cellname $pin $outs $st]
            if {$out in $this_held} { set hold $st; set held $this_held; break }
        }
        if {![llength $held]} {
            foreach st $states {
                if {$st eq $sw} continue
                set this_held [state_held $cellname $pin $outs $st]
                if {[llength $this_held]} { set hold $st; set held $this_held; break }
            }
        }
        if {![llength $held]} {
            if {![llength $side]} {
                set reason "$pin is the only input, so no side pin can hold an output"
            } else {
                set reason "no state of the side pins holds any output that $pin drives"
            }
        }
    }
    if {[llength $held] && $hold eq $sw} {
        error "$cmd: $cellname $pin: the switching state equals the hold state ($sw)"
    }

    set s [dict create output $out sense $sense switch $sw hold $hold held $held hold_reason $reason]
    set p [dict get $c plans]
    if {[dict exists $p $pin]} {
        set s [dict merge [dict get $p $pin] $s]
    }
    dict set cells($cellname) plans $pin $s
    return $s
}
