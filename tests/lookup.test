source [file join [file dirname [info script]] common.tcl]

# delay table in ns by input slew (ns) and load (pF)
set ::slews {0.01 0.1 0.5}
set ::loads {0.001 0.01 0.05 0.2}
set ::delays {
    {0.021 0.047 0.139 0.402}
    {0.058 0.091 0.197 0.523}
    {0.163 0.214 0.358 0.861}
}

# name, slew and load of each point OpenSTA looks up
set ::points {
    first-interval {0.04 0.004}
    last-interval {0.3 0.12}
    grid-point {0.1 0.05}
    off-index-2 {0.1 0.03}
    off-index-1 {0.25 0.2}
}

proc lib_table {name values} {
    set rows [lmap row $values {string cat \" [join $row {, }] \"}]
    return [string cat \
        "                $name (delay_3x4) \{\n" \
        "                    index_1 (\"[join $::slews {, }]\");\n" \
        "                    index_2 (\"[join $::loads {, }]\");\n" \
        "                    values ([join $rows ", \\\n                        "]);\n" \
        "                \}\n"]
}

# Y is given no capacitance, because OpenSTA adds an output pin's own
# capacitance to the load it looks up
proc lookup_lib {} {
    set ramps {
        {0.02 0.03 0.1 0.4}
        {0.05 0.06 0.12 0.42}
        {0.2 0.21 0.25 0.5}
    }
    set text {library (lookup_test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template (delay_3x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("@SLEWS@");
        index_2 ("@LOADS@");
    }
    cell (lookup_buf) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 0;
        }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
@TABLES@            }
        }
    }
}
}
    set tables ""
    foreach name {cell_rise cell_fall} { append tables [lib_table $name $::delays] }
    foreach name {rise_transition fall_transition} { append tables [lib_table $name $ramps] }
    return [string map [list @SLEWS@ [join $::slews {, }] @LOADS@ [join $::loads {, }] @TABLES@ $tables] $text]
}

# rise and fall delay of u1 at every point, from one sta run
proc sta_lookups {} {
    if {[info exists ::sta_run]} { return $::sta_run }
    set dir [scratch]
    write_text [file join $dir lookup.lib] [lookup_lib]
    write_text [file join $dir top.v] "module top (a, y);\n  input a;\n  output y;\n  lookup_buf u1 (.A(a), .Y(y));\nendmodule\n"

    # an ideal driver on a, and no wire load beside the set load
    set script "read_liberty {[file join $dir lookup.lib]}\nread_verilog {[file join $dir top.v]}\nlink_design top\n"
    foreach {name point} $::points {
        lassign $point slew load
        append script "set_input_transition $slew \[get_ports a\]\nset_load $load \[get_ports y\]\n"
        append script "report_dcalc -from u1/A -to u1/Y -digits 9\n"
    }
    write_text [file join $dir lookup.tcl] $script
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir lookup.tcl] 2>@1} out]
    file delete -force $dir
    if {$rc} { error "sta failed: $out" }

    # delay blocks in report order, the slew blocks skipped
    set found {}
    set edge ""
    foreach l [split $out \n] {
        if {[regexp {^A ([\^v]) -> Y [\^v]$} $l -> e]} {
            set edge [expr {$e eq "^" ? "rise" : "fall"}]
        } elseif {[regexp {input_net_transition = (\S+)} $l -> s]} {
            set slew $s
        } elseif {[regexp {total_output_net_capacitance = (\S+)} $l -> c]} {
            set load $c
        } elseif {$edge ne "" && [regexp {^Delay = (\S+)} $l -> d]} {
            lappend found [list $edge $slew $load $d]
            set edge ""
        }
    }
    set ::sta_run [dict create out $out found $found]
    return $::sta_run
}

# interp2 against OpenSTA at one named point
proc compare_point {name} {
    set run [sta_lookups]
    set i [lsearch -exact [dict keys $::points] $name]
    lassign [dict get $::points $name] slew load
    set want [cinaudit::interp2 $::slews $::loads $::delays $slew $load]
    set bad {}
    foreach row [lrange [dict get $run found] [expr {2 * $i}] [expr {2 * $i + 1}]] edge {rise fall} {
        if {$row eq ""} { lappend bad "no $edge delay reported at $slew ns, $load pF"; continue }
        lassign $row e s c d
        if {$e ne $edge} { lappend bad "report $e in place of $edge"; continue }
        if {![within $s $slew 1e-6] || ![within $c $load 1e-6]} {
            lappend bad "OpenSTA looked up $edge at $s ns, $c pF in place of $slew ns, $load pF"
        }
        if {![within $d $want 1e-6]} {
            lappend bad "$edge at $slew ns, $load pF: OpenSTA $d ns, interp2 $want ns"
        }
    }
    return [join $bad \n]
}

# against OpenSTA

test lookup-opensta-reads {OpenSTA reads the one-cell library and netlist with no warning, and reports a rise and a fall delay at every point} -body {
    set run [sta_lookups]
    set bad [lmap l [split [dict get $run out] \n] {expr {[regexp -nocase {warning|error} $l] ? $l : [continue]}}]
    set n [llength [dict get $run found]]
    if {$n != 2 * [dict size $::points]} { lappend bad "$n delays reported for [dict size $::points] points" }
    join $bad \n
} -result {}

test lookup-opensta-first-interval {off the grid in both indices inside their first intervals: interp2 agrees with OpenSTA within 1e-6} -body {
    compare_point first-interval
} -result {}

test lookup-opensta-last-interval {off the grid in both indices inside their last intervals: interp2 agrees with OpenSTA within 1e-6} -body {
    compare_point last-interval
} -result {}

test lookup-opensta-grid-point {on a grid point inside the table: interp2 agrees with OpenSTA and gives the table value} -body {
    set bad [compare_point grid-point]
    set v [cinaudit::interp2 $::slews $::loads $::delays 0.1 0.05]
    if {![within $v 0.197 1e-12]} { append bad "\ninterp2 gives $v at a grid point of 0.197" }
    string trim $bad
} -result {}

test lookup-opensta-off-index-2 {on an index_1 point, between index_2 points: interp2 agrees with OpenSTA within 1e-6} -body {
    compare_point off-index-2
} -result {}

test lookup-opensta-off-index-1 {between index_1 points, on the last index_2 point: interp2 agrees with OpenSTA within 1e-6} -body {
    compare_point off-index-1
} -result {}

# outside the index

test lookup-below-index-1 {a slew below index_1 is an error, not a clamp} -body {
    cinaudit::interp2 $::slews $::loads $::delays 0.005 0.03
} -returnCodes error -match glob -result {interp2: index_1: *0.005 is outside the index*}

test lookup-above-index-1 {a slew above index_1 is an error, not a clamp} -body {
    cinaudit::interp2 $::slews $::loads $::delays 0.6 0.03
} -returnCodes error -match glob -result {interp2: index_1: *0.6 is outside the index*}

test lookup-below-index-2 {a load below index_2 is an error, not a clamp} -body {
    cinaudit::interp2 $::slews $::loads $::delays 0.2 0.0005
} -returnCodes error -match glob -result {interp2: index_2: *0.0005 is outside the index*}

test lookup-above-index-2 {a load above index_2 is an error, not a clamp} -body {
    cinaudit::interp2 $::slews $::loads $::delays 0.2 0.3
} -returnCodes error -match glob -result {interp2: index_2: *0.3 is outside the index*}

# garbled tables

test lookup-garbled-row-count {fewer rows than index_1 points is an error} -body {
    cinaudit::interp2 $::slews $::loads [lrange $::delays 0 1] 0.2 0.03
} -returnCodes error -result {interp2: 2 rows for 3 points of index_1}

test lookup-garbled-row-length {a row shorter than index_2 is an error} -body {
    cinaudit::interp2 $::slews $::loads [lreplace $::delays 1 1 {0.058 0.091 0.197}] 0.2 0.03
} -returnCodes error -result {interp2: a row of 3 values for 4 points of index_2}

test lookup-garbled-index-1-order {an index_1 that does not rise is an error} -body {
    cinaudit::interp2 {0.01 0.5 0.1} $::loads $::delays 0.2 0.03
} -returnCodes error -match glob -result {interp2: index_1: *index does not rise*}

test lookup-garbled-index-2-repeat {an index_2 with a repeated point is an error} -body {
    cinaudit::interp2 $::slews {0.001 0.01 0.01 0.2} $::delays 0.2 0.03
} -returnCodes error -match glob -result {interp2: index_2: *index does not rise*}

cleanupTests
