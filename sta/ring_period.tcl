namespace eval ring_period {
    # slew settling limits
    variable ROUNDS 30
    variable SETTLE 0.1e-12
}

proc ring_period::edge {mark} {
    switch -- $mark {
        ^ { return rise }
        v { return fall }
    }
    error "ring_period: unknown edge '$mark' on a path point"
}

proc ring_period::slew {pin edge} {
    return [[lindex [$pin vertices] 0] slew $edge max]
}

proc ring_period::figure {x} {
    return [format %.9g $x]
}

# name the first stage whose output no edge from in reaches, because OpenSTA
# evaluates the cell's function under the tied pins and drops an arc whose
# timing_sense it contradicts; an output left with no arc into it starts
# paths of its own, so the path must also start at in
proc ring_period::break_point {} {
    set k 0
    foreach s $::ring_stages {
        incr k
        lassign $s inst pin output
        set v [lindex [[sta::find_pin $inst/$output] vertices] 0]
        set path [sta::vertex_worst_arrival_path $v max]
        if {$path eq "NULL" || [get_full_name [lindex [$path pins] end]] ne "in"} {
            set cell [get_property [get_cells $inst] ref_name]
            return "no edge from in reaches $inst/$output (stage $k, $cell $pin to $output): the library has no such arc, or its timing_sense contradicts the cell's function with the side pins tied"
        }
    }
    return "every stage's output has an arrival from in, but no path runs along the ring"
}

# figures as name = value
proc ring_period::run {} {
    variable ROUNDS
    variable SETTLE
    foreach v {ring_liberty ring_netlist ring_top ring_stages} {
        if {![info exists ::$v]} {
            error "ring_period: $v is not set; the driver sets it before it sources this script"
        }
    }
    read_liberty $::ring_liberty
    read_verilog $::ring_netlist
    link_design $::ring_top
    set n [llength $::ring_stages]
    set in [get_ports in]
    set out [get_ports out]
    if {$in eq "" || $out eq ""} {
        error "ring_period: $::ring_top has no port in or out"
    }

    # stage 1's pin loads out
    lassign [lindex $::ring_stages 0] inst pin
    set first [sta::find_pin $inst/$pin]
    if {$first eq "NULL" || [$first liberty_port] eq "NULL"} {
        error "ring_period: $inst/$pin is not a pin of a Liberty cell"
    }
    set port [$first liberty_port]
    # OpenSTA's Tcl gives a pin's capacitance as the min and max over both
    # edges, and its capacitance property as the rise value to six decimals
    # of the command unit: the rise value is whichever lies nearer that
    set scene [sta::cmd_scene]
    set low [$port capacitance $scene min]
    set high [$port capacitance $scene max]
    set rise [sta::capacitance_ui_sta [get_property $port capacitance]]
    if {!($low > 0)} {
        error "ring_period: $inst/$pin has no capacitance in $::ring_liberty"
    }
    if {abs($high - $rise) <= abs($low - $rise)} {
        set load [dict create rise $high fall $low]
    } else {
        set load [dict create rise $low fall $high]
    }
    foreach e {rise fall} {
        set_load -$e [sta::capacitance_sta_ui [dict get $load $e]] $out
    }

    # input slew from the output's
    set end [sta::get_port_pin $out]
    set slews [dict create rise 0.0 fall 0.0]
    set rounds 0
    while 1 {
        incr rounds
        foreach e {rise fall} {
            set_input_transition -$e [sta::time_sta_ui [dict get $slews $e]] $in
        }
        set change 0.0
        set next [dict create]
        foreach e {rise fall} {
            set s [slew $end $e]
            set change [expr {max($change, abs($s - [dict get $slews $e]))}]
            dict set next $e $s
        }
        if {$change < $SETTLE} break
        if {$rounds == $ROUNDS} {
            error "ring_period: the slew at in has not settled in $ROUNDS rounds (still moves [figure $change] s)"
        }
        set slews $next
    }

    set lines [list "stages = $n" "iterations = $rounds"]
    foreach e {rise fall} {
        lappend lines "load_$e = [figure [dict get $load $e]]" "slew_in_$e = [figure [dict get $slews $e]]"
    }

    # one path per edge
    set want [list in]
    foreach s $::ring_stages {
        lassign $s inst pin output
        lappend want $inst/$pin $inst/$output
    }
    lappend want out
    set period 0.0
    foreach e {rise fall} {
        set ends [find_timing_paths -unconstrained -${e}_from $in -to $out]
        if {[llength $ends] != 1} {
            error "ring_period: no path from a $e at in to out: [break_point]"
        }
        set points [get_property [lindex $ends 0] points]
        set got [lmap p $points {get_full_name [$p pin]}]
        if {$got ne $want} {
            error "ring_period: the path from a $e at in runs through $got, not $want"
        }
        if {[[lindex $points 0] arrival] != 0.0} {
            error "ring_period: the $e at in arrives at [figure [[lindex $points 0] arrival]] s, not at 0"
        }
        set arrival [[lindex $points end] arrival]
        lappend lines "arrival_$e = [figure $arrival]"
        set period [expr {$period + $arrival}]
        for {set k 1} {$k <= $n} {incr k} {
            set a [lindex $points [expr {2 * $k - 1}]]
            set b [lindex $points [expr {2 * $k}]]
            set ie [edge [$a edge]]
            set oe [edge [$b edge]]
            lappend lines "$e.$k.in = $ie" "$e.$k.out = $oe" \
                "$e.$k.delay = [figure [expr {[$b arrival] - [$a arrival]}]]" \
                "$e.$k.slew_in = [figure [slew [$a pin] $ie]]" \
                "$e.$k.slew_out = [figure [slew [$b pin] $oe]]"
        }
    }
    lappend lines "period = [figure $period]"
    return $lines
}

# any OpenSTA message fails
sta::redirect_string_begin
set ring_period_failed [catch ring_period::run ring_period_lines]
set ring_period_said [string trim [sta::redirect_string_end]]
if {$ring_period_said ne ""} {
    set ring_period_said "OpenSTA reported: [lindex [split $ring_period_said \n] 0]"
    if {$ring_period_failed} {
        error "$ring_period_lines; $ring_period_said"
    }
    error "ring_period: $ring_period_said"
}
if {$ring_period_failed} {
    error $ring_period_lines
}
puts [join $ring_period_lines \n]
