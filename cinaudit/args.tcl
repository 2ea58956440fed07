namespace eval cinaudit {
    variable version 0.1
}

# positionals left in ARGS_VAR
proc cinaudit::parse_key_args {cmd args_var keys_var keys flags_var flags} {
    upvar 1 $args_var argv $keys_var kv $flags_var fv
    array set kv {}
    array set fv {}
    set rest {}
    set n [llength $argv]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $argv $i]
        if {$a in $keys} {
            if {$i + 1 >= $n} {
                error "$cmd: $a needs a value"
            }
            set kv($a) [lindex $argv [incr i]]
        } elseif {$a in $flags} {
            set fv($a) 1
        } elseif {[regexp {^-[A-Za-z_]} $a]} {
            error "$cmd: unknown option $a (known: [lsort [concat $keys $flags]])"
        } else {
            lappend rest $a
        }
    }
    set argv $rest
}

proc cinaudit::check_argc {cmd argv n what} {
    if {[llength $argv] != $n} {
        error "$cmd: expected $what, got [llength $argv] positional argument(s): $argv"
    }
}

proc cinaudit::check_real {cmd arg value {min ""} {max ""}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "$cmd: $arg must be a number, got '$value'"
    }
    if {$min ne "" && $value < $min} {
        error "$cmd: $arg must be at least $min, got $value"
    }
    if {$max ne "" && $value > $max} {
        error "$cmd: $arg must be at most $max, got $value"
    }
    return $value
}

proc cinaudit::check_pin_values {cmd arg pairs pins} {
    if {[llength $pairs] % 2} {
        error "$cmd: $arg must be PIN VALUE pairs, got '$pairs'"
    }
    foreach {p v} $pairs {
        if {$p ni $pins} {
            error "$cmd: $arg names pin '$p', not an input of the cell (inputs: $pins)"
        }
        if {$v ni {0 1}} {
            error "$cmd: $arg gives $p the value '$v'; only 0 or 1"
        }
    }
    return $pairs
}

# a cell command's arguments
proc cinaudit::cell_command_args {cmd arglist} {
    variable current_netlist
    parse_key_args $cmd arglist keys {-corner} flags {}
    check_argc $cmd $arglist 1 CELL
    set cellname [lindex $arglist 0]
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    corner $keys(-corner) $cmd

    # cell, netlist and corner kits
    set cell_kit [cell_kit $cellname]
    if {$cell_kit ne ""} {
        netlist_kit_check $cmd $cellname $cell_kit $current_netlist
        corner_kit_check $cmd $cellname $cell_kit $keys(-corner)
    }
    cell $cellname $cmd
    return [list $cellname $keys(-corner)]
}
