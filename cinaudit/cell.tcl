namespace eval cinaudit {
    variable cells
    variable cell_order {}
    variable current_netlist plain
    # netlist root, set by tests
    variable netlist_root ""
    variable lef_text
    # every kit's cells, in order
    variable kit_cells [dict create]
    # cinaudit list: no netlist read
    variable listing 0
    # inputs of listed cells
    variable listed_inputs [dict create]
    array set cells {}
    array set lef_text {}
}

proc cinaudit::netlist_file {cell netlist} {
    variable root
    variable netlist_root
    set base [expr {$netlist_root eq "" ? [file join $root netlists] : $netlist_root}]
    return [file join $base $netlist $cell.spice]
}

# lines of MACRO CELL
proc cinaudit::lef_macro {lef cell} {
    variable lef_text
    if {![info exists lef_text($lef)]} {
        set f [open $lef r]
        set lef_text($lef) [read $f]
        close $f
    }

    # find the macro's two lines in one search, because a scan line by line
    # took 0.3 s for a cell near the end of sky130's LEF in every process
    set name [regsub -all {[][\\.*+?(){}|^$]} $cell {\\&}]
    set text $lef_text($lef)
    if {![regexp -indices -line "^\[ \t\]*MACRO\[ \t\]+$name\[ \t\]*\r?$" $text start]} {
        error "no MACRO $cell in $lef"
    }
    set from [expr {[lindex $start 1] + 1}]
    if {![regexp -indices -line -start $from "^\[ \t\]*END\[ \t\]+$name\[ \t\]*\r?$" $text end]} {
        error "no MACRO $cell in $lef"
    }
    return [string range $text [expr {$from + 1}] [expr {[lindex $end 0] - 2}]]
}

proc cinaudit::lef_area {lef cell} {
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [lef_macro $lef $cell] -> width height]} {
        error "MACRO $cell in $lef has no SIZE"
    }
    return [expr {$width * $height}]
}

# a macro's supply pins
proc cinaudit::lef_pg_pins {lef cell} {
    set out {}
    set pin ""
    foreach l [split [lef_macro $lef $cell] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {$pin eq ""} {
            if {[lindex $w 0] eq "PIN" && [llength $w] == 2} {
                set pin [lindex $w 1]
                set use ""
            }
            continue
        }
        if {[lindex $w 0] eq "USE" && [llength $w] >= 2} {
            set use [string toupper [string trimright [lindex $w 1] ";"]]
        } elseif {$w eq [list END $pin]} {
            switch -- $use {
                POWER { set type primary_power }
                GROUND { set type primary_ground }
                default { set type "" }
            }
            if {$type ne ""} {
                lappend out [dict create name $pin pg_type $type voltage_name $pin related_bias_pin "" source lef]
            }
            set pin ""
        }
    }
    return $out
}

proc cinaudit::define_cell {args} {
    variable cells
    variable cell_order
    variable corner_order
    variable current_netlist
    variable kit_cells
    variable listing
    variable listed_inputs
    set cmd define_cell
    parse_key_args $cmd args keys {-netlist -lef -corner -kit} flags {}
    check_argc $cmd $args 1 "a cell name"
    set cell [lindex $args 0]
    set nlkind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : $current_netlist}]
    netlist_of $nlkind $cmd
    if {![llength $corner_order]} {
        error "$cmd: $cell: no corner defined yet; define_corner comes first (corners.tcl)"
    }

    # kit and corner
    set kitname [expr {[info exists keys(-kit)] ? $keys(-kit) : [dict get [corner [lindex $corner_order 0]] kit]}]
    set kit [kit $kitname $cmd]
    if {![llength [kit_corners $kitname]]} {
        error "$cmd: $cell: kit $kitname has no corner defined"
    }
    set corner_name [expr {[info exists keys(-corner)] ? $keys(-corner) : [lindex [kit_corners $kitname] 0]}]
    corner_kit_check $cmd $cell $kitname $corner_name
    set c [corner $corner_name]
    set lib [dict get $c liberty]

    # listed cell in its Liberty
    if {$listing} {
        if {[catch {liberty_cell $lib $cell} group]} {
            error "$cmd: unknown cell '$cell': not in $lib"
        }
        dict set listed_inputs $cell [lmap p [liberty_pins $group] {
            expr {[dict get $p direction] eq "input" ? [dict get $p name] : [continue]}
        }]
    }
    if {![dict exists $kit_cells $kitname] || $cell ni [dict get $kit_cells $kitname]} {
        dict lappend kit_cells $kitname $cell
    }

    # list another kit's cell only, because its netlists are not this one's
    if {$listing || [netlist_kit $nlkind] ne $kitname} {
        return $cell
    }

    # cell group, netlist and LEF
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
    set lef [expr {[info exists keys(-lef)] ? $keys(-lef) : [dict get $kit lef]}]
    if {[catch {lef_area $lef $cell} area]} {
        error "$cmd: $cell: $area"
    }

    # take the supplies from the pg_pin groups, else from the LEF where the
    # header has no voltage_map
    set pins [liberty_pins $group]
    set pg [lmap p [liberty_pg_pins $group] {dict set p source liberty}]
    set ports [dict get $nl ports]
    if {![llength $pg] && ![llength [dict get $c header voltage_map]]} {
        if {[catch {lef_pg_pins $lef $cell} pg]} {
            error "$cmd: $cell: $pg"
        }
        set types [lmap p $pg {dict get $p pg_type}]
        foreach type {primary_power primary_ground} use {POWER GROUND} {
            if {$type ni $types} {
                error "$cmd: $cell: no supply: $lib has no voltage_map and no pg_pin, and MACRO $cell in $lef has no USE $use pin"
            }
        }
        foreach p $pg {
            if {[dict get $p name] ni $ports} {
                error "$cmd: $cell: LEF supply pin [dict get $p name] ([dict get $p pg_type]) is not a port of $nlfile (ports: $ports)"
            }
        }
    }

    # pins against ports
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
            error "$cmd: $cell: port $port of $nlfile is neither a pin nor a supply pin of $lib or $lef"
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
        liberty $lib kit $kitname plans {}]
    if {$cell ni $cell_order} { lappend cell_order $cell }
    return $cell
}

# each supply pin's voltage at a corner comes from the header's voltage_map
# where it has one, else the LEF's power pins are at nom_voltage and its
# ground pins at 0 V
proc cinaudit::supply_volts {cellname corner_name} {
    set cl [cell $cellname]
    set c [corner $corner_name]
    set header [dict get $c header]
    set vmap [dict get $header voltage_map]
    set out [dict create]
    foreach pg [dict get $cl pg_pins] {
        set vn [dict get $pg voltage_name]
        if {[dict exists $vmap $vn]} {
            set v [dict get $vmap $vn]
        } elseif {[llength $vmap] || [dict get $pg source] ne "lef"} {
            error "$cellname: pg_pin [dict get $pg name]: no voltage_map for $vn in [dict get $c liberty]"
        } elseif {[dict get $pg pg_type] eq "primary_power"} {
            set v [dict get $header nom_voltage]
        } else {
            set v 0
        }
        dict set out [dict get $pg name] $v
    }
    return $out
}

# listed but not read
proc cinaudit::listed_elsewhere {name} {
    variable cells
    if {[info exists cells($name)]} { return 0 }
    return [expr {[cell_kit $name] ne ""}]
}

proc cinaudit::cell_kit {name} {
    variable kit_cells
    dict for {k names} $kit_cells {
        if {$name in $names} { return $k }
    }
    return ""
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

# a ring stage's pin must be an input of its cell. Another kit's cell that
# was not read is left to cinaudit list and to its own kit's commands
proc cinaudit::stage_pin_check {cmd ring stage cellname pin} {
    variable cells
    variable listed_inputs
    if {[info exists cells($cellname)]} {
        set inputs [dict get $cells($cellname) inputs]
    } elseif {[dict exists $listed_inputs $cellname]} {
        set inputs [dict get $listed_inputs $cellname]
    } else {
        return
    }
    if {$pin ni $inputs} {
        error "$cmd: $ring: stage $stage ($cellname $pin): $cellname has no input $pin (inputs: $inputs)"
    }
}

# cell of an input pin
proc cinaudit::input_pin {cell pin cmd} {
    set c [cell $cell $cmd]
    cell_pin $cell $pin $cmd
    if {$pin ni [dict get $c inputs]} {
        error "$cmd: $cell $pin is not an input"
    }
    return $c
}
