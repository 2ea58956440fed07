namespace eval cinaudit {
    variable cells
    variable cell_order {}
    variable current_netlist plain
    # netlists/NETLIST/CELL.spice root, moved by tests to their cases
    variable netlist_root ""
    variable lef_text
    array set cells {}
    array set lef_text {}
}

proc cinaudit::netlist_file {cell netlist} {
    variable root
    variable netlist_root
    set base [expr {$netlist_root eq "" ? [file join $root netlists] : $netlist_root}]
    return [file join $base $netlist $cell.spice]
}

proc cinaudit::lef_area {lef cell} {
    variable lef_text
    if {![info exists lef_text($lef)]} {
        set f [open $lef r]
        set lef_text($lef) [read $f]
        close $f
    }
    set re "MACRO\\s+[string map {. \\.} $cell]\\s*\n(.*?)\nEND\\s+[string map {. \\.} $cell]"
    if {![regexp $re $lef_text($lef) -> body]} {
        error "no MACRO $cell in $lef"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> w h]} {
        error "MACRO $cell in $lef has no SIZE"
    }
    return [expr {$w * $h}]
}

proc cinaudit::define_cell {args} {
    variable cells
    variable cell_order
    variable corner_order
    variable current_netlist
    set cmd define_cell
    parse_key_args $cmd args keys {-netlist -lef -corner} flags {}
    check_argc $cmd $args 1 "a cell name"
    set cell [lindex $args 0]
    set nlkind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : $current_netlist}]
    if {$nlkind ni {plain extracted}} {
        error "$cmd: -netlist must be plain or extracted, got '$nlkind'"
    }

    # Liberty, netlist and LEF
    if {![llength $corner_order]} {
        error "$cmd: $cell: no corner defined yet; define_corner comes first (corners.tcl)"
    }
    set c [corner [expr {[info exists keys(-corner)] ? $keys(-corner) : [lindex $corner_order 0]}] $cmd]
    set lib [dict get $c liberty]
    set nlfile [netlist_file $cell $nlkind]
    if {[catch {liberty_cell $lib $cell} group]} {
        error "$cmd: unknown cell '$cell': not in $lib[expr {[file exists $nlfile] ? "" : ", and no netlist $nlfile"}]"
    }
    if {![file exists $nlfile]} {
        error "$cmd: $cell: no netlist $nlfile (make netlists writes it)"
    }
    if {[catch {read_netlist $nlfile $cell} nl]} {
        error "$cmd: $cell: $nl"
    }
    set kit [kit [dict get $c kit] $cmd]
    set lef [expr {[info exists keys(-lef)] ? $keys(-lef) : [dict get $kit lef]}]
    if {[catch {lef_area $lef $cell} area]} {
        error "$cmd: $cell: $area"
    }

    # pins against ports
    set pins [liberty_pins $group]
    set pg [liberty_pg_pins $group]
    set ports [dict get $nl ports]
    set inputs {}
    set outputs {}
    foreach p $pins {
        set n [dict get $p name]
        if {$n ni $ports} {
            error "$cmd: $cell: pin $n is not a port of $nlfile (ports: $ports)"
        }
        switch -- [dict get $p direction] {
            input { lappend inputs $n }
            output - inout { lappend outputs $n }
            default { error "$cmd: $cell: pin $n has direction '[dict get $p direction]'" }
        }
    }
    foreach p $pg {
        if {[dict get $p name] ni $ports} {
            error "$cmd: $cell: pg_pin [dict get $p name] is not a port of $nlfile (ports: $ports)"
        }
    }
    foreach port $ports {
        set known 0
        foreach p [concat $pins $pg] {
            if {[dict get $p name] eq $port} { set known 1 }
        }
        if {!$known} {
            error "$cmd: $cell: port $port of $nlfile is neither a pin nor a pg_pin in $lib"
        }
    }

    # compile each output's functions
    set funcs {}
    foreach o $outputs {
        foreach p $pins { if {[dict get $p name] eq $o} { set pd $p } }
        set f [dict get $pd function]
        set t [dict get $pd three_state]
        if {$f eq ""} {
            error "$cmd: $cell: output $o has no function in $lib"
        }
        dict set funcs $o [dict create function $f compiled [logic_compile $f "$cell $o function"] \
            support [logic_support $f "$cell $o"] three_state $t \
            compiled_ts [expr {$t eq "" ? "" : [logic_compile $t "$cell $o three_state"]}] \
            support_ts [expr {$t eq "" ? "" : [logic_support $t "$cell $o three_state"]}]]
    }

    set tristate {}
    dict for {o f} $funcs {
        if {[dict get $f three_state] ne ""} { lappend tristate $o }
    }
    set cells($cell) [dict create name $cell netlist $nlkind netlist_file $nlfile ports $ports \
        pins $pins pg_pins $pg inputs $inputs outputs $outputs tristate $tristate functions $funcs area $area \
        liberty $lib plans {}]
    if {$cell ni $cell_order} { lappend cell_order $cell }
    return $cell
}

proc cinaudit::cell {name {cmd cell}} {
    variable cells
    if {![info exists cells($name)]} {
        error "$cmd: no cell '$name' defined (defined: [lsort [array names cells]])"
    }
    return $cells($name)
}

proc cinaudit::cell_pin {cell pin cmd} {
    set c [cell $cell $cmd]
    foreach p [dict get $c pins] {
        if {[dict get $p name] eq $pin} { return $p }
    }
    error "$cmd: $cell has no pin '$pin' (pins: [lmap p [dict get $c pins] {dict get $p name}])"
}

# the cell, once PIN is known to be one of its inputs
proc cinaudit::input_pin {cell pin cmd} {
    set c [cell $cell $cmd]
    cell_pin $cell $pin $cmd
    if {$pin ni [dict get $c inputs]} {
        error "$cmd: $cell $pin is not an input"
    }
    return $c
}
