namespace eval cinaudit {
    # allow this share between OpenSTA's load on out and stage 1's pin
    # capacitance, because OpenSTA reads the capacitance as a float
    variable STA_LOAD_TOL 1e-5
}

# ring opened at stage 1
proc cinaudit::ring_verilog {name} {
    set cmd ring_verilog
    set stages [dict get [ring $name $cmd] stages]
    set n [llength $stages]
    set nets [list in]
    for {set k 1} {$k < $n} {incr k} { lappend nets n$k }
    lappend nets out

    set L [list "module ring (in, out);" "  input in;" "  output out;" "  wire [join [lrange $nets 1 end-1] {, }];"]
    set k 0
    foreach s $stages {
        incr k
        set cellname [dict get $s cell]
        set pin [dict get $s pin]
        set state [dict get [plan $cellname $pin] switch]
        set conns [list ".$pin\([lindex $nets [expr {$k - 1}]])" ".[dict get $s out]\([lindex $nets $k])"]
        foreach p [dict get [cell $cellname $cmd] inputs] {
            if {$p eq $pin} continue
            if {![dict exists $state $p]} {
                error "$cmd: $name stage $k: $cellname $p has no level in the switching state of $pin ($state)"
            }
            lappend conns ".$p\(1'b[dict get $state $p])"
        }
        lappend L "  $cellname u$k ([join $conns {, }]);"
    }
    lappend L "endmodule"
    return "[join $L \n]\n"
}

# ring_period.tcl output in SI
proc cinaudit::ring_period_parse {name text} {
    set stages [dict get [ring $name ring_period_parse] stages]
    set n [llength $stages]

    # one line per name
    set v [dict create]
    set i 0
    foreach line [split [string trimright $text \n] \n] {
        incr i
        if {![regexp {^([a-z0-9_.]+) = (\S+)$} $line -> key value]} {
            error "line $i '$line' is not NAME = VALUE"
        }
        if {[dict exists $v $key]} {
            error "line $i '$line' gives $key a second time"
        }
        dict set v $key $value
    }

    # every name and no other
    set edges {}
    set numbers {load_rise load_fall slew_in_rise slew_in_fall arrival_rise arrival_fall period}
    for {set k 1} {$k <= $n} {incr k} {
        foreach e {rise fall} {
            lappend edges $e.$k.in $e.$k.out
            lappend numbers $e.$k.delay $e.$k.slew_in $e.$k.slew_out
        }
    }
    set want [concat stages iterations $numbers $edges]
    foreach key $want {
        if {![dict exists $v $key]} { error "no line gives $key" }
    }
    dict for {key value} $v {
        if {$key ni $want} { error "unknown name $key = $value" }
    }
    if {[dict get $v stages] ne $n} {
        error "stages = [dict get $v stages], but $name has $n"
    }
    set count [dict get $v iterations]
    if {![string is integer -strict $count] || $count < 1} {
        error "iterations = $count is not a whole number above 0"
    }
    foreach key $numbers {
        set x [dict get $v $key]
        if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
            error "$key = $x is not a number"
        }
        if {![string match *.delay $key] && $x < 0} {
            error "$key = $x is below 0"
        }
    }
    foreach key $edges {
        if {[dict get $v $key] ni {rise fall}} {
            error "$key = [dict get $v $key] is neither rise nor fall"
        }
    }
    set period [dict get $v period]
    if {!($period > 0) || abs($period - [dict get $v arrival_rise] - [dict get $v arrival_fall]) > 1e-6 * $period} {
        error "period = $period is not above 0 or not arrival_rise + arrival_fall"
    }

    # edges from stage to stage
    foreach e {rise fall} {
        set at $e
        for {set k 1} {$k <= $n} {incr k} {
            if {[dict get $v $e.$k.in] ne $at} {
                error "$e.$k.in = [dict get $v $e.$k.in], but the edge before it is $at"
            }
            set at [dict get $v $e.$k.out]
        }
    }
    set rows {}
    set k 0
    foreach s $stages {
        incr k
        set row [dict create]
        foreach e {rise fall} {
            set ie [dict get $v $e.$k.in]
            if {[dict exists $row edge_after_$ie]} {
                error "stage $k: both edges at in reach its input as a $ie"
            }
            dict set row delay_${ie}_in [dict get $v $e.$k.delay]
            dict set row edge_after_$ie [dict get $v $e.$k.out]
            dict set row slew_in_$ie [dict get $v $e.$k.slew_in]
        }
        lappend rows [dict create stage $k cell [dict get $s cell] \
            delay_rise_in [dict get $row delay_rise_in] delay_fall_in [dict get $row delay_fall_in] \
            edge_after_rise [dict get $row edge_after_rise] edge_after_fall [dict get $row edge_after_fall] \
            slew_in_rise [dict get $row slew_in_rise] slew_in_fall [dict get $row slew_in_fall]]
    }
    return [dict create period $period iterations $count \
        slew_in [dict create rise [dict get $v slew_in_rise] fall [dict get $v slew_in_fall]] \
        load [dict create rise [dict get $v load_rise] fall [dict get $v load_fall]] stages $rows]
}

# open ring period by OpenSTA
proc cinaudit::sta_ring {args} {
    variable root
    variable STA_LOAD_TOL
    set cmd sta_ring
    parse_key_args $cmd args keys {-liberty} flags {}
    check_argc $cmd $args 1 NAME
    set name [lindex $args 0]
    if {![info exists keys(-liberty)]} { error "$cmd: -liberty is required" }
    set lib [file normalize $keys(-liberty)]
    set stages [dict get [ring $name $cmd] stages]
    if {[catch {lib_read_library $lib fresh} library]} {
        error "$cmd $name: $library"
    }
    if {[catch {require_tool sta} msg]} { error "$cmd $name: $msg" }
    set verilog [ring_verilog $name]
    set insts {}
    set k 0
    foreach s $stages {
        lappend insts [list u[incr k] [dict get $s pin] [dict get $s out]]
    }

    # run in a scratch folder
    set dir [file join $root build sta tmp[pid]]
    file delete -force $dir
    file mkdir $dir
    set netlist [file join $dir ring.v]
    set driver [file join $dir ring_period_driver.tcl]
    set f [open $netlist w]
    puts -nonewline $f $verilog
    close $f
    set f [open $driver w]
    puts $f [list set ring_liberty $lib]
    puts $f [list set ring_netlist $netlist]
    puts $f [list set ring_top ring]
    puts $f [list set ring_stages $insts]
    puts $f [list source [file join $root sta ring_period.tcl]]
    close $f
    set run [list sta -no_init -no_splash -exit $driver]
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$run 2>@1} out]
    cd $here
    file delete -force $dir
    regsub {\nchild process exited abnormally$} $out "" out

    # failed run or stray output
    set where "$cmd $name: `[join $run]` on $lib"
    set lines [split [string trim $out] \n]
    set said [lsearch -inline -regexp $lines {(?i)warning|error}]
    if {$rc} {
        error "$where exited non-zero: [expr {$said ne "" ? $said : [lindex $lines end]}]"
    }
    if {$said ne ""} {
        error "$where: $said"
    }
    if {[catch {ring_period_parse $name $out} r]} {
        error "$where: output does not parse: $r"
    }

    # check the load on out
    set first [lindex $stages 0]
    set caps [lib_pin_caps $library $lib [dict get $first cell] [dict get $first pin]]
    foreach e {rise fall} {
        set got [dict get $r load $e]
        set want [dict get $caps $e]
        if {abs($got - $want) > $STA_LOAD_TOL * $want} {
            error "$where: OpenSTA loads out on the $e with [num $got] F, but the library gives [dict get $first cell] [dict get $first pin] [num $want] F"
        }
    }
    return [dict remove $r load]
}

# match the lines exactly as merge_library writes them, so this copy must
# follow any change to that layout
proc cinaudit::shipped_caps_library {args} {
    set cmd shipped_caps_library
    parse_key_args $cmd args keys {-corner} flags {}
    check_argc $cmd $args 2 "IN OUT"
    lassign $args in out
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    set corner_name $keys(-corner)
    set c [corner $corner_name $cmd]
    if {[file normalize $in] eq [file normalize $out]} {
        error "$cmd: OUT is IN ($in)"
    }
    if {[catch {lib_read_file $in fresh} text]} {
        error "$cmd: $text"
    }
    set header [dict get $c header]
    set lib [lib_parse_library $text $in]
    set oc [lib_attr [lindex $lib 3] default_operating_conditions ""]
    if {$oc ne [dict get $header default_operating_conditions]} {
        error "$cmd: $in is a library of '$oc', not of corner $corner_name ([dict get $header default_operating_conditions])"
    }
    set cu [lib_cap_unit $lib $in]

    set L [list "/* generated by cinaudit shipped_caps_library from [file tail $in]: the shipped pin capacitances" \
        "   of [file tail [dict get $c liberty]] and no receiver tables, for timing only; never a cinaudit library. */"]
    set cellname ""
    set pin ""
    set skip 0
    set head 1
    set found [dict create]
    foreach line [split [string trimright $text \n] \n] {
        # replace the generator's comment
        if {$head} {
            if {[regexp {^library \("([^"]+)"\) \{$} $line -> name]} {
                set head 0
                lappend L "library (\"${name}_shipped_caps\") \{"
            }
            continue
        }
        if {$skip} {
            if {$line eq "            \}"} { set skip 0 }
            continue
        }
        if {[regexp {^    cell \("([^"]+)"\) \{$} $line -> cellname]} {
            cell $cellname $cmd
            dict set found $cellname {}
        } elseif {[regexp {^        pin \("([^"]+)"\) \{$} $line -> p]} {
            dict lappend found $cellname $p
            set pin [expr {$p in [measured_pins $cellname] ? $p : ""}]
            set seen {}
        } elseif {$pin ne "" && $line eq "        \}"} {
            dict for {kind farads} [shipped_caps $corner_name $cellname $pin] {
                if {$kind ni $seen} {
                    error "$cmd: $in cell $cellname pin $pin: the shipped library has $kind, which $in does not write"
                }
            }
            set pin ""
        } elseif {$pin ne "" && [regexp {^            (capacitance|rise_capacitance|fall_capacitance) : \S+;$} $line -> kind]} {
            lappend seen $kind
            set ship [shipped_caps $corner_name $cellname $pin]
            if {![dict exists $ship $kind]} continue
            set line "            $kind : [lib_num [expr {[dict get $ship $kind] / $cu}]];"
        } elseif {$pin ne "" && [regexp {^            /\* capacitance } $line]} {
            continue
        } elseif {$line eq "            receiver_capacitance () \{"} {
            set skip 1
            continue
        }
        lappend L $line
    }
    if {$head} {
        error "$cmd: $in has no library group"
    }
    dict for {cellname pins} $found {
        foreach p [measured_pins $cellname] {
            if {$p ni $pins} {
                error "$cmd: $in cell $cellname has no pin $p"
            }
        }
    }
    write_atomic $out "[join $L \n]\n"
    return $out
}

# periods of a unit's rings
proc cinaudit::sta_unit {args} {
    variable current_netlist
    set cmd sta_unit
    parse_key_args $cmd args keys {-corner} flags {}
    check_argc $cmd $args 0 "no positional argument"
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    set corner_name $keys(-corner)
    corner $corner_name $cmd
    set nl $current_netlist
    set status [ring_unit_status $nl $corner_name]
    set lib [build_path lib $nl $corner_name cinaudit.lib]
    set shipped [build_path sta $nl $corner_name shipped_caps.lib]
    set made 0
    set out [dict create]
    dict for {name st} $status {
        if {[dict get $st timed]} {
            if {!$made} {
                file mkdir [file dirname $shipped]
                shipped_caps_library $lib $shipped -corner $corner_name
                set made 1
            }
            # keep a ring that OpenSTA cannot time, with its error, for gate 3 to fail
            foreach which {own shipped} file [list $lib $shipped] {
                if {[catch {sta_ring $name -liberty $file} r]} {
                    dict set st ${which}_error $r
                } else {
                    dict set st $which $r
                }
            }
        }
        dict set out $name $st
    }
    write_dict_file [build_path sta $nl $corner_name rings.tcl] $out "STA ring periods at $corner_name, $nl netlist"
    return $out
}
