source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

# the stage's written table and its own pin capacitance, in Liberty units
proc written_arc {text cell pin out} {
    set lib [lindex [cinaudit::lib_groups [cinaudit::lib_parse $text written] library] 0]
    foreach g [cinaudit::lib_groups [lindex $lib 3] cell] {
        if {[lindex $g 2 0] ne $cell} continue
        foreach pg [cinaudit::lib_groups [lindex $g 3] pin] {
            if {[lindex $pg 2 0] ne $out} continue
            foreach tg [cinaudit::lib_groups [lindex $pg 3] timing] {
                set st [lindex $tg 3]
                if {[cinaudit::lib_attr $st related_pin] ne $pin} continue
                set t [lindex [cinaudit::lib_groups $st cell_rise] 0]
                return [dict create \
                    index_1 [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes [lindex $t 3] index_1] 0]] \
                    index_2 [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes [lindex $t 3] index_2] 0]] \
                    own [cinaudit::lib_attr [lindex $pg 3] capacitance 0]]
            }
        }
    }
    error "$cell $pin to $out is not in the written library"
}

# rise and fall delay at one slew (ns) and set_load (pF), side pins tied as in the ring
proc sta_stage {lib cell pin out slew load} {
    set dir [scratch]
    set c [cinaudit::cell $cell]
    set state [dict get [cinaudit::plan $cell $pin] switch]
    set conns {}
    foreach p [concat [dict get $c inputs] [dict get $c outputs]] {
        if {$p eq $pin} {
            lappend conns ".$p\(a)"
        } elseif {$p eq $out} {
            lappend conns ".$p\(y)"
        } elseif {[dict exists $state $p]} {
            lappend conns ".$p\(1'b[dict get $state $p])"
        }
    }
    write_text [file join $dir top.v] "module top (a, y);\n  input a;\n  output y;\n  $cell u1 ([join $conns {, }]);\nendmodule\n"
    write_text [file join $dir stage.tcl] [join [list "read_liberty {$lib}" "read_verilog {[file join $dir top.v]}" \
        "link_design top" "set_input_transition $slew \[get_ports a\]" "set_load $load \[get_ports y\]" \
        "report_dcalc -from u1/$pin -to u1/$out -digits 6"] \n]
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir stage.tcl] 2>@1} text]
    file delete -force $dir
    if {$rc || [regexp -nocase {warning|error} $text]} { error "sta: $text" }
    set d [dict create]
    set edge ""
    foreach l [split $text \n] {
        if {[regexp "^$pin (\[\\^v\]) -> $out (\[\\^v\])\$" $l -> ie oe]} {
            set edge [expr {$oe eq "^" ? "rise" : "fall"}]
        } elseif {$edge ne "" && [regexp {^Delay = (\S+)} $l -> v]} {
            dict set d cell_$edge [expr {$v * 1e-9}]
        } elseif {$edge ne "" && [regexp {^Slew = (\S+)} $l -> v]} {
            dict set d ${edge}_transition [expr {$v * 1e-9}]
            set edge ""
        }
    }
    if {[dict size $d] != 4} { error "sta reported no rise and fall delay and slew: $text" }
    return $d
}

# the isolated stage in a deck of its own: one ramp up and one down at the
# slew (s), the external capacitor (F) on the output, delays from the input's
# 50% point to the output's
proc spice_stage {cell pin out corner_name slew cload} {
    set c [cinaudit::corner $corner_name]
    set cl [cinaudit::cell $cell]
    set kit [cinaudit::kit [dict get $c kit]]
    set vdd [dict get $c vdd]
    set state [dict get [cinaudit::plan $cell $pin] switch]
    set sense [dict get [cinaudit::plan $cell $pin] sense]
    set ramp [expr {$slew / 0.6}]
    set t1 1e-9
    set t2 [expr {$t1 + $ramp + 5e-9}]
    set dir [scratch]
    file copy [dict get $cl netlist_file] $dir
    write_text [file join $dir .spiceinit] [cinaudit::spiceinit_text $kit]
    set L [list "* isolated stage $cell $pin to $out" \
        ".lib \"[dict get $kit models_deck]\" [dict get $c section]" \
        ".include [file tail [dict get $cl netlist_file]]" ".temp [dict get $c temp]"]
    dict for {p v} [cinaudit::supply_volts $cell $corner_name] { lappend L "v[string tolower $p] [string tolower $p] 0 $v" }
    dict for {p v} $state { lappend L "v[string tolower $p] [string tolower $p] 0 [expr {$v * $vdd}]" }
    lappend L "vin [string tolower $pin] 0 pwl(0 0 $t1 0 [expr {$t1 + $ramp}] $vdd $t2 $vdd [expr {$t2 + $ramp}] 0)"
    lappend L "x1 [string tolower [join [dict get $cl ports] { }]] $cell"
    lappend L "cext [string tolower $out] 0 $cload"
    set half [expr {$vdd / 2}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set first [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
    set second [expr {$first eq "fall" ? "rise" : "fall"}]
    set in [string tolower $pin]
    set o [string tolower $out]
    lappend L ".control" "tran 1p [expr {$t2 + $ramp + 5e-9}] 0 2p"
    foreach n {1 2} ie {rise fall} oe [list $first $second] {
        lappend L "meas tran d$n trig v($in) val=$half $ie=1 targ v($o) val=$half $oe=1"
        if {$oe eq "rise"} {
            lappend L "meas tran s$n trig v($o) val=$low rise=1 targ v($o) val=$high rise=1"
        } else {
            lappend L "meas tran s$n trig v($o) val=$high fall=1 targ v($o) val=$low fall=1"
        }
        lappend L "print d$n" "print s$n"
    }
    lappend L ".endc" ".end"
    write_text [file join $dir stage.sp] [join $L \n]\n
    set here [pwd]
    cd $dir
    set rc [catch {exec env HOME=$dir ngspice -b stage.sp 2>@1} text]
    cd $here
    file delete -force $dir
    set d [dict create]
    foreach n {1 2} oe [list $first $second] {
        if {$rc || ![regexp "\nd$n = (\\S+)" $text -> delay] || ![regexp "\ns$n = (\\S+)" $text -> slew]} {
            error "ngspice: $text"
        }
        dict set d cell_$oe $delay
        dict set d ${oe}_transition $slew
    }
    return $d
}

# OpenSTA on the written library against the isolated stage, at index
# points i and j, or halfway between i and i + 1 and between j and j + 1
proc stage_check {nl corner_name cell pin out i j {between 0}} {
    set cinaudit::current_netlist $nl
    define_cell $cell -kit [cinaudit::cell_kit $cell]
    set f [need_build build/lib/$nl/$corner_name/cinaudit.lib]
    set text [read_text $f]
    set header [dict get [cinaudit::corner $corner_name] header]
    set tu [dict get $header time_s]
    set cu [dict get $header cap_f]
    set w [written_arc $text $cell $pin $out]
    set i1 [dict get $w index_1]
    set i2 [dict get $w index_2]
    if {$between} {
        set slew [expr {([lindex $i1 $i] + [lindex $i1 [expr {$i + 1}]]) / 2.0}]
        set index [expr {([lindex $i2 $j] + [lindex $i2 [expr {$j + 1}]]) / 2.0}]
    } else {
        set slew [lindex $i1 $i]
        set index [lindex $i2 $j]
    }

    # OpenSTA adds the output's own capacitance to the set load
    set load [expr {$index - [dict get $w own]}]
    set sta [sta_stage $f $cell $pin $out $slew $load]
    set spice [spice_stage $cell $pin $out $corner_name [expr {$slew * $tu}] [expr {$load * $cu}]]
    set lines {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set a [dict get $sta $k]
        set b [dict get $spice $k]
        set ok [expr {abs($a - $b) <= max(0.05 * abs($b), 2e-12)}]
        lappend lines [format "%s %s %s %s at %.5g ns, %.5g pF: OpenSTA %.2f ps, ngspice %.2f ps, %s" $nl $corner_name $cell $k \
            $slew $index [expr {$a * 1e12}] [expr {$b * 1e12}] [expr {$ok ? "within 5% or 2 ps" : "MISS"}]]
    }
    return $lines
}

# corners whose library holds the arc
proc written_units {cell pin out} {
    set units {}
    set kit [cinaudit::cell_kit $cell]
    foreach nl [dict get [cinaudit::kit $kit] netlists] {
        foreach corner_name [cinaudit::kit_corners $kit] {
            set f [file join $::root build lib $nl $corner_name cinaudit.lib]
            if {![file exists $f] || [catch {written_arc [read_text $f] $cell $pin $out}]} continue
            lappend units $nl $corner_name
        }
    }
    if {![llength $units]} { error "no written library holds $cell $pin to $out: run make all first" }
    return $units
}

test stage-ebufn-opensta {ebufn_8 A to Z (extracted, tt) at its second load point: OpenSTA's delay and slew on the written library equal the isolated ngspice stage within 5% on both edges} -body {
    set lines [stage_check extracted tt sky130_fd_sc_hd__ebufn_8 A Z 2 1]
    puts [join $lines \n]
    llength [lsearch -all $lines *MISS*]
} -result 0

test stage-nand4b-opensta {nand4b_4 B to Y (extracted, tt) at a middle table point: OpenSTA's delay and slew equal the isolated ngspice stage within 5% on both edges} -body {
    set lines [stage_check extracted tt sky130_fd_sc_hd__nand4b_4 B Y 3 3]
    puts [join $lines \n]
    llength [lsearch -all $lines *MISS*]
} -result 0

test stage-ebufn-every-unit {ebufn_8 A to Z at every unit that writes it, at a grid point and halfway between grid points in both indices: OpenSTA on the written library equals the isolated stage within 5% or 2 ps} -body {
    set lines {}
    foreach {nl corner_name} [written_units sky130_fd_sc_hd__ebufn_8 A Z] {
        lappend lines {*}[stage_check $nl $corner_name sky130_fd_sc_hd__ebufn_8 A Z 4 2]
        lappend lines {*}[stage_check $nl $corner_name sky130_fd_sc_hd__ebufn_8 A Z 1 4 1]
    }
    puts [join $lines \n]
    join [lsearch -all -inline $lines *MISS*] \n
} -result {}

test stage-sg13g2-ebufn-every-unit {sg13g2_ebufn_8 A to Z at every unit that writes it, at a grid point and halfway between grid points in both indices: OpenSTA on the written library equals the isolated stage within 5% or 2 ps} -body {
    set lines {}
    foreach {nl corner_name} [written_units sg13g2_ebufn_8 A Z] {
        lappend lines {*}[stage_check $nl $corner_name sg13g2_ebufn_8 A Z 4 2]
        lappend lines {*}[stage_check $nl $corner_name sg13g2_ebufn_8 A Z 1 4 1]
    }
    puts [join $lines \n]
    join [lsearch -all -inline $lines *MISS*] \n
} -result {}

test stage-spice-failed-meas {the isolated stage fails when a measure fails (the node timed is a pin held at its level)} -body {
    spice_stage sky130_fd_sc_hd__nand4b_4 B A_N tt 50e-12 1e-15
} -returnCodes error -match glob -result {ngspice: *}

cleanupTests
