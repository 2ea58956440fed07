source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]
source [file join $::root rings.tcl]

set ::mixed sky130_fd_sc_hd__ebufn_8_mixed
set ::nand4b sky130_fd_sc_hd__nand4b_4

# read afresh: the scratch libraries reuse their names
proc library_body {file} {
    return [lindex [cinaudit::lib_read_library $file fresh] 3]
}

proc pin_body {body cellname pin} {
    foreach g [cinaudit::lib_groups $body cell] {
        if {[lindex $g 2 0] ne $cellname} continue
        foreach p [cinaudit::lib_groups [lindex $g 3] pin] {
            if {[lindex $p 2 0] eq $pin} { return [lindex $p 3] }
        }
    }
    error "no pin $cellname $pin"
}

# the ring arc's timing group, "" when the library has none
proc arc_body {body cellname pin out} {
    foreach t [cinaudit::lib_groups [pin_body $body $cellname $out] timing] {
        if {[cinaudit::lib_attr [lindex $t 3] related_pin ""] eq $pin} { return [lindex $t 3] }
    }
    return ""
}

# the first written library, extracted tt first, that holds every ring arc
proc full_library {} {
    if {[info exists ::full]} { return $::full }
    foreach unit {extracted/tt plain/tt extracted/ff plain/ff extracted/ss plain/ss} {
        set f [file join $::root build lib $unit cinaudit.lib]
        if {![file exists $f]} continue
        set body [library_body $f]
        set whole 1
        foreach name $cinaudit::ring_order {
            foreach s [dict get [cinaudit::ring $name] stages] {
                if {[arc_body $body [dict get $s cell] [dict get $s pin] [dict get $s out]] eq ""} { set whole 0 }
            }
        }
        if {$whole} { return [set ::full $f] }
    }
    error "no written library under build/lib holds every ring arc: run make all first"
}

# the ring's stages for cinaudit::ring_chain, every table and capacitance
# read back from the library, in SI
proc library_stages {name file} {
    set library [cinaudit::lib_read_library $file fresh]
    set body [lindex $library 3]
    set tu [cinaudit::lib_unit [cinaudit::lib_attr $body time_unit] time_unit $file]
    set cu [cinaudit::lib_cap_unit $library $file]
    set stages [dict get [cinaudit::ring $name] stages]
    set n [llength $stages]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set s [lindex $stages $k]
        set next [lindex $stages [expr {($k + 1) % $n}]]
        set t [arc_body $body [dict get $s cell] [dict get $s pin] [dict get $s out]]
        set tables [dict create]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set g [lindex [cinaudit::lib_groups $t $kind] 0 3]
            set i1 [lmap x [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes $g index_1] 0]] {expr {$x * $tu}}]
            set i2 [lmap x [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes $g index_2] 0]] {expr {$x * $cu}}]
            set values [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes $g values] 0]]
            set m [llength $i2]
            set rows {}
            for {set i 0} {$i < [llength $i1]} {incr i} {
                lappend rows [lmap x [lrange $values [expr {$i * $m}] [expr {$i * $m + $m - 1}]] {expr {$x * $tu}}]
            }
            dict set tables $kind $rows
        }
        # the output's own capacitance of each edge, as OpenSTA adds it
        set ob [pin_body $body [dict get $s cell] [dict get $s out]]
        set own [dict create]
        foreach e {rise fall} {
            set v [cinaudit::lib_attr $ob ${e}_capacitance ""]
            if {$v eq ""} { set v [cinaudit::lib_attr $ob capacitance 0] }
            dict set own $e [expr {$v * $cu}]
        }
        set p [pin_body $body [dict get $next cell] [dict get $next pin]]
        lappend out [dict create sense [cinaudit::lib_attr $t timing_sense] index_1 $i1 index_2 $i2 tables $tables own $own \
            load_rise [expr {[cinaudit::lib_attr $p rise_capacitance] * $cu}] \
            load_fall [expr {[cinaudit::lib_attr $p fall_capacitance] * $cu}]]
    }
    return $out
}

# T_STA against the table walk on the same library
proc hand_check {name {lib ""}} {
    if {$lib eq ""} { set lib [full_library] }
    set sta [dict get [cinaudit::sta_ring $name -liberty $lib] period]
    set walk [dict get [cinaudit::ring_chain [library_stages $name $lib] 50e-12] period]
    puts [format "%s on %s: T_STA %.2f ps, ring_chain %.2f ps, %+.4f%%" $name \
        [file join {*}[lrange [file split $lib] end-2 end]] [expr {$sta * 1e12}] [expr {$walk * 1e12}] [expr {100 * ($sta - $walk) / $walk}]]
    within $sta $walk 0.005
}

# a scratch copy of the full library, each FROM replaced by TO once
proc edited_library {args} {
    set text [read_text [full_library]]
    foreach {from to} $args {
        set at [string first $from $text]
        if {$at < 0} { error "the library has no '$from'" }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    set f [file join [scratch] edited.lib]
    write_text $f $text
    return $f
}

proc a2111oi_arc {} {
    return "related_pin : \"A1\";\n                timing_sense : \"negative_unate\";"
}

proc noisy_lines {out} {
    join [lmap l [split $out \n] {expr {[regexp -nocase {warning|error} $l] ? $l : [continue]}}] \n
}

test sta-hand-nand4b {nand4b_4 ring: T_STA from OpenSTA equals cinaudit::ring_chain on the tables and capacitances read back from the same written library within 0.5%} -body {
    hand_check $::nand4b
} -result 1

test sta-hand-mixed {mixed ring, ebufn_8's Z capacitance in its load: T_STA equals cinaudit::ring_chain on the same written library within 0.5%} -body {
    list [expr {[dict get [lindex [library_stages $::mixed [full_library]] 0] own rise] > 0}] [hand_check $::mixed]
} -result {1 1}

test sta-edges-senses {every stage of every ring: the output edge after each input edge is the one its sense gives} -body {
    set bad {}
    foreach name $cinaudit::ring_order {
        foreach s [dict get [cinaudit::ring $name] stages] r [dict get [cinaudit::sta_ring $name -liberty [full_library]] stages] {
            foreach e {rise fall} {
                set want [cinaudit::out_edge [dict get $s sense] $e]
                if {[dict get $r edge_after_$e] ne $want} {
                    lappend bad "$name stage [dict get $r stage]: input $e, STA [dict get $r edge_after_$e], sense $want"
                }
            }
        }
    }
    join $bad \n
} -result {}

# OpenSTA drops an arc whose sense contradicts the cell's function under
# the tied pins, so the function is made to agree
test sta-edges-positive-unate {a2111oi_1 A1 to Y made positive_unate, its function to match: in the mixed ring stage 2's output rises after its input rises and the other stages keep their edges} -body {
    set lib [edited_library [a2111oi_arc] [string map {negative positive} [a2111oi_arc]] \
        {function : "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)";} {function : "(A1&A2) | (B1) | (C1) | (D1)";}]
    set r [cinaudit::sta_ring $::mixed -liberty $lib]
    file delete -force [file dirname $lib]
    lmap s [dict get $r stages] {list [dict get $s edge_after_rise] [dict get $s edge_after_fall]}
} -result {{rise fall} {rise fall} {fall rise} {fall rise} {fall rise} {fall rise}}

test sta-sense-against-function {a2111oi_1 A1 to Y made positive_unate alone: the mixed ring fails naming stage 2} -body {
    set lib [edited_library [a2111oi_arc] [string map {negative positive} [a2111oi_arc]]]
    catch {cinaudit::sta_ring $::mixed -liberty $lib} msg
    file delete -force [file dirname $lib]
    string match "sta_ring $::mixed: `sta *` on $lib exited non-zero: *no edge from in reaches u2/Y (stage 2, sky130_fd_sc_hd__a2111oi_1 A1 to Y)*" $msg
} -result 1

# the shipped-capacitance copy of the full library, {file text}
proc shipped_library {} {
    set lib [full_library]
    set corner_name [lindex [file split $lib] end-1]
    set out [file join [scratch] shipped_caps.lib]
    cinaudit::shipped_caps_library $lib $out -corner $corner_name
    return [list $out [read_text $out] $corner_name]
}

test sta-shipped-value {the shipped-capacitance library: nand4b_4 B's rise_capacitance is the shipped Liberty's within 0.1%, and no receiver_capacitance is left} -body {
    lassign [shipped_library] out text corner_name
    file delete -force [file dirname $out]
    set kit [read_text [dict get [cinaudit::corner $corner_name] liberty]]
    set got [expr {[lib_pin_attr $text $::nand4b B rise_capacitance] * [lib_cap_unit $text]}]
    set want [expr {[lib_pin_attr $kit $::nand4b B rise_capacitance] * [lib_cap_unit $kit]}]
    puts [format "nand4b_4 B rise_capacitance: %.4f fF in the copy, %.4f fF in the kit's Liberty" [expr {$got * 1e15}] [expr {$want * 1e15}]]
    list [within $got $want 0.001] [regexp receiver_capacitance $text] [regexp receiver_capacitance [read_text [full_library]]]
} -result {1 0 1}

test sta-shipped-load {OpenSTA and Yosys read the shipped-capacitance library with no warning} -body {
    lassign [shipped_library] out
    set dir [file dirname $out]
    write_text [file join $dir load.tcl] "read_liberty {$out}\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n"
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir load.tcl] 2>@1} sta]
    set rc2 [catch {exec yosys -p "read_liberty -lib $out; ls =*" 2>@1} yosys]
    file delete -force $dir
    list $rc [noisy_lines $sta] [regexp {cells 6} $sta] $rc2 [noisy_lines $yosys] [regexp {sky130_fd_sc_hd__ebufn_8} $yosys]
} -result {0 {} 1 0 {} 1}

test sta-shipped-period {T_STA of the nand4b_4 ring on the shipped-capacitance library equals cinaudit::ring_chain on the tables and shipped capacitances read back from it within 0.5%} -body {
    lassign [shipped_library] out
    set ok [hand_check $::nand4b $out]
    file delete -force [file dirname $out]
    set ok
} -result 1

test sta-shipped-kind-unwritten {a pin that lacks a kind the shipped pin has fails naming the pin and kind} -body {
    regexp {\mrise_capacitance : [^;]*;} [read_text [full_library]] line
    set lib [edited_library $line ""]
    set out [file join [file dirname $lib] out.lib]
    catch {cinaudit::shipped_caps_library $lib $out -corner [lindex [file split [full_library]] end-1]} msg
    file delete -force [file dirname $lib]
    set msg
} -match glob -result {shipped_caps_library: * cell sky130_fd_sc_hd__a2111oi_1 pin A1: the shipped library has rise_capacitance, which * does not write}

test sta-missing-library {a missing library fails naming the command and the file} -body {
    cinaudit::sta_ring $::nand4b -liberty [file join $::root build lib none cinaudit.lib]
} -returnCodes error -match glob -result "sta_ring $::nand4b: liberty: cannot read '*/build/lib/none/cinaudit.lib'"

test sta-garbled-library {a library that does not parse fails naming the command and the file} -body {
    set lib [file join [scratch] garbled.lib]
    write_text $lib "library (\"x\") \{\n    cell (\"a\") \{\n"
    catch {cinaudit::sta_ring $::nand4b -liberty $lib} msg
    file delete -force [file dirname $lib]
    string map [list $lib LIB] $msg
} -result "sta_ring $::nand4b: liberty: LIB: group cell (a) is not closed"

test sta-missing-arc {the mixed ring on a library with xor3_1's ring arc cut fails naming stage 5} -body {
    set text [read_text [full_library]]
    set open [string first "related_pin : \"A\";\n                timing_sense : \"negative_unate\";\n                timing_type : \"combinational\";\n                when : \"!B&C\";" $text]
    set open [string last "timing ()" $text $open]
    set close [cinaudit::lib_match_brace $text [string first "\{" $text $open] cut]
    set lib [file join [scratch] cut.lib]
    write_text $lib [string replace $text $open $close ""]
    catch {cinaudit::sta_ring $::mixed -liberty $lib} msg
    file delete -force [file dirname $lib]
    string match "sta_ring $::mixed: `sta *` on $lib exited non-zero: *no edge from in reaches u5/X (stage 5, sky130_fd_sc_hd__xor3_1 A to X)*" $msg
} -result 1

test sta-warning {an OpenSTA warning on reading the library fails the run with the warning} -body {
    set lib [edited_library [a2111oi_arc] [string map {negative_unate sideways_unate} [a2111oi_arc]]]
    catch {cinaudit::sta_ring $::nand4b -liberty $lib} msg
    file delete -force [file dirname $lib]
    set msg
} -match glob -result "sta_ring $::nand4b: `sta *` on * exited non-zero: *OpenSTA reported: Warning *unknown timing_sense sideways_unate*"

# a well-formed output for a ring of seven inverting stages
proc period_text {} {
    set L {"stages = 7" "iterations = 3" "load_rise = 2e-15" "slew_in_rise = 6e-11" "load_fall = 2e-15" "slew_in_fall = 7e-11"}
    foreach e {rise fall} {
        lappend L "arrival_$e = 7e-10"
        set at $e
        for {set k 1} {$k <= 7} {incr k} {
            set o [expr {$at eq "rise" ? "fall" : "rise"}]
            lappend L "$e.$k.in = $at" "$e.$k.out = $o" "$e.$k.delay = 1e-10" "$e.$k.slew_in = 6e-11" "$e.$k.slew_out = 7e-11"
            set at $o
        }
    }
    lappend L "period = 1.4e-09"
    return [join $L \n]
}

test sta-parse-garbled {the parser reads a well-formed output, and fails naming the fault on a warning line, a missing line and an edge that breaks the chain} -body {
    set good [dict get [cinaudit::ring_period_parse $::nand4b [period_text]] period]
    set faults {}
    foreach text [list "Warning: liberty line 3\n[period_text]" [string map {"rise.4.delay = 1e-10\n" ""} [period_text]] \
        [string map {"fall.3.in = fall" "fall.3.in = rise"} [period_text]]] {
        catch {cinaudit::ring_period_parse $::nand4b $text} msg
        lappend faults $msg
    }
    list $good {*}$faults
} -result {1.4e-09 {line 1 'Warning: liberty line 3' is not NAME = VALUE} {no line gives rise.4.delay} {fall.3.in = rise, but the edge before it is fall}}

test sta-no-sta {sta missing from PATH fails with a message} -setup {
    set path $::env(PATH)
    set ::env(PATH) ""
    unset -nocomplain ::auto_execs(sta)
} -body {
    cinaudit::sta_ring $::nand4b -liberty [full_library]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(sta)
} -returnCodes error -result "sta_ring $::nand4b: sta: not found on PATH; cinaudit needs it"

cleanupTests
