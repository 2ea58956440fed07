namespace eval cinaudit {
    variable lib_text      ;# file -> contents
    variable lib_header    ;# file -> header dict
}

# pass fresh to read a library written again in the same process, because
# the cache keeps a file's first text
proc cinaudit::lib_read_file {file {how cached}} {
    variable lib_text
    if {$how ni {cached fresh}} {
        error "liberty: read $file cached or fresh, not '$how'"
    }
    if {$how eq "cached" && [info exists lib_text($file)]} {
        return $lib_text($file)
    }
    if {![file isfile $file] || ![file readable $file]} {
        error "liberty: cannot read '$file'"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    if {$how eq "cached"} {
        set lib_text($file) $text
    }
    return $text
}

# mark a quoted string with a leading \x01 so that "1" and 1 stay distinct
proc cinaudit::lib_tokens {text where} {
    # comments and continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text

    set toks {}
    set n [string length $text]
    set i 0
    while {$i < $n} {
        set c [string index $text $i]
        if {[string is space $c]} {
            incr i
        } elseif {$c in {( ) \{ \} : ; ,}} {
            lappend toks $c
            incr i
        } elseif {$c eq "\""} {
            set j [string first "\"" $text [expr {$i + 1}]]
            if {$j < 0} {
                error "liberty: $where: unterminated string"
            }
            lappend toks "\x01[string range $text [expr {$i + 1}] [expr {$j - 1}]]"
            set i [expr {$j + 1}]
        } else {
            if {![regexp -start $i -indices {[^\s(){}:;,"]+} $text m]} {
                error "liberty: $where: cannot read at offset $i"
            }
            lassign $m a b
            lappend toks [string range $text $a $b]
            set i [expr {$b + 1}]
        }
    }
    return $toks
}

proc cinaudit::lib_unquote {tok} {
    if {[string index $tok 0] eq "\x01"} {
        return [string range $tok 1 end]
    }
    return $tok
}

# statements of a group
proc cinaudit::lib_parse_stmts {toks i_var where {group ""}} {
    upvar 1 $i_var i
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            if {$group eq ""} {
                error "liberty: $where: '\}' closes no group"
            }
            incr i
            return $out
        }
        if {$t eq ";"} { incr i; continue }
        set name [lib_unquote $t]
        set nx [lindex $toks [expr {$i + 1}]]
        # simple attribute
        if {$nx eq ":"} {
            set i [expr {$i + 2}]
            set vals {}
            while {$i < $n && [lindex $toks $i] ni {; \} }} {
                lappend vals [lib_unquote [lindex $toks $i]]
                incr i
            }
            if {[lindex $toks $i] eq ";"} { incr i }
            lappend out [list attr $name [join $vals " "]]
        } elseif {$nx eq "("} {
            # group or complex attribute
            set i [expr {$i + 2}]
            set args {}
            while {$i < $n && [lindex $toks $i] ne ")"} {
                set a [lindex $toks $i]
                if {$a ne ","} { lappend args [lib_unquote $a] }
                incr i
            }
            if {$i >= $n} {
                error "liberty: $where: '$name (' is not closed"
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                set body [lib_parse_stmts $toks i $where "$name ([join $args {, }])"]
                lappend out [list group $name $args $body]
            } else {
                if {[lindex $toks $i] eq ";"} { incr i }
                lappend out [list complex $name $args]
            }
        } else {
            error "liberty: $where: unexpected '[lib_unquote $t]' before '[lib_unquote $nx]'"
        }
    }
    if {$group ne ""} {
        error "liberty: $where: group $group is not closed"
    }
    return $out
}

proc cinaudit::lib_parse {text where} {
    set toks [lib_tokens $text $where]
    set i 0
    return [lib_parse_stmts $toks i $where]
}

# statement list accessors
proc cinaudit::lib_attr {stmts name {default \x00}} {
    foreach s $stmts {
        if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} {
            return [lindex $s 2]
        }
    }
    if {$default eq "\x00"} {
        error "no attribute '$name'"
    }
    return $default
}

proc cinaudit::lib_groups {stmts type} {
    set out {}
    foreach s $stmts {
        if {[lindex $s 0] eq "group" && [lindex $s 1] eq $type} {
            lappend out $s
        }
    }
    return $out
}

proc cinaudit::lib_complexes {stmts name} {
    set out {}
    foreach s $stmts {
        if {[lindex $s 0] eq "complex" && [lindex $s 1] eq $name} {
            lappend out [lindex $s 2]
        }
    }
    return $out
}

# whole library
proc cinaudit::lib_parse_library {text where} {
    set lib [lindex [lib_groups [lib_parse $text $where] library] 0]
    if {$lib eq ""} {
        error "liberty: $where: no library group"
    }
    return $lib
}

proc cinaudit::lib_read_library {file {how cached}} {
    return [lib_parse_library [lib_read_file $file $how] $file]
}

# cell groups by name
proc cinaudit::lib_cells {library} {
    set out [dict create]
    foreach g [lib_groups [lindex $library 3] cell] {
        dict set out [lindex $g 2 0] $g
    }
    return $out
}

# farads
proc cinaudit::lib_cap_unit {library file} {
    set clu [lindex [lib_complexes [lindex $library 3] capacitive_load_unit] 0]
    if {[llength $clu] != 2} {
        error "liberty: $file: the header has no capacitive_load_unit"
    }
    return [lib_unit "[lindex $clu 0][lindex $clu 1]" capacitive_load_unit $file]
}

# a pin's edge capacitances
proc cinaudit::lib_pin_caps {library file cellname pin} {
    set cu [lib_cap_unit $library $file]
    set cells [lib_cells $library]
    if {![dict exists $cells $cellname]} {
        error "liberty: no cell $cellname in $file"
    }
    foreach pg [lib_groups [lindex [dict get $cells $cellname] 3] pin] {
        if {[lindex $pg 2 0] ne $pin} continue
        set out [dict create]
        foreach e {rise fall} {
            set v [lib_attr [lindex $pg 3] ${e}_capacitance [lib_attr [lindex $pg 3] capacitance ""]]
            if {![string is double -strict $v]} {
                error "liberty: $file cell $cellname pin $pin has no capacitance"
            }
            dict set out $e [expr {$v * $cu}]
        }
        return $out
    }
    error "liberty: $file cell $cellname has no pin $pin"
}

# matching brace, strings skipped
proc cinaudit::lib_match_brace {text open where} {
    set depth 0
    set i $open
    while {[regexp -start $i -indices {[{}"]|/\*} $text m]} {
        set at [lindex $m 0]
        switch -- [string range $text $at [lindex $m 1]] {
            "\{" {
                incr depth
                set i [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} { return $at }
                set i [expr {$at + 1}]
            }
            "\"" {
                set j [string first "\"" $text [expr {$at + 1}]]
                if {$j < 0} { error "liberty: $where: unterminated string" }
                set i [expr {$j + 1}]
            }
            default {
                set j [string first "*/" $text [expr {$at + 2}]]
                if {$j < 0} { error "liberty: $where: unterminated comment" }
                set i [expr {$j + 2}]
            }
        }
    }
    error "liberty: $where: group is not closed"
}

# a unit attribute in SI
proc cinaudit::lib_unit {value what file} {
    if {![regexp {^\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*$} $value -> num unit]} {
        error "liberty: $file: cannot read $what '$value'"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 {} 1]
    set u [string tolower $unit]
    foreach base {s v a ohm f w} {
        if {[string match *$base $u]} {
            set pre [string range $u 0 end-[string length $base]]
            if {[dict exists $scale $pre]} {
                return [expr {$num * [dict get $scale $pre]}]
            }
        }
    }
    error "liberty: $file: unknown unit in $what '$value'"
}

proc cinaudit::liberty_header {file} {
    variable lib_header
    if {[info exists lib_header($file)]} {
        return $lib_header($file)
    }

    # cut before the first cell and close the library group, to parse the header alone
    set text [lib_read_file $file]
    set first [regexp -inline -indices {\n\s*cell\s*\(} $text]
    if {$first eq ""} {
        set head $text
    } else {
        set head "[string range $text 0 [lindex $first 0 0]] \}"
    }
    set top [lib_parse $head $file]
    set lib [lindex [lib_groups $top library] 0]
    if {$lib eq ""} {
        error "liberty: $file: no library group"
    }
    set body [lindex $lib 3]
    set header [dict create file $file name [lindex $lib 2 0]]

    # required attributes
    set need {
        time_unit voltage_unit
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_derate_from_library default_operating_conditions
        nom_process nom_voltage nom_temperature
    }
    foreach a $need {
        set v [lib_attr $body $a ""]
        if {$v eq ""} {
            error "liberty: $file: the header has no $a"
        }
        dict set header $a $v
    }

    # units
    dict set header time_s [lib_unit [dict get $header time_unit] time_unit $file]
    dict set header volt_v [lib_unit [dict get $header voltage_unit] voltage_unit $file]
    set clu [lindex [lib_complexes $body capacitive_load_unit] 0]
    if {[llength $clu] != 2} {
        error "liberty: $file: the header has no capacitive_load_unit"
    }
    dict set header capacitive_load_unit $clu
    dict set header cap_f [lib_unit "[lindex $clu 0][lindex $clu 1]" capacitive_load_unit $file]
    foreach a {current_unit pulling_resistance_unit leakage_power_unit} {
        dict set header $a [lib_attr $body $a ""]
    }

    # default operating conditions
    set ocname [dict get $header default_operating_conditions]
    set oc ""
    foreach g [lib_groups $body operating_conditions] {
        if {[lindex $g 2 0] eq $ocname} { set oc $g }
    }
    if {$oc eq ""} {
        error "liberty: $file: no operating_conditions ($ocname) for default_operating_conditions"
    }
    foreach a {voltage temperature process} {
        set v [lib_attr [lindex $oc 3] $a ""]
        if {$v eq ""} {
            error "liberty: $file: operating_conditions ($ocname) has no $a"
        }
        dict set header oc_$a $v
    }
    dict set header oc_tree_type [lib_attr [lindex $oc 3] tree_type ""]

    # voltage map
    set vmap {}
    foreach c [lib_complexes $body voltage_map] {
        lappend vmap [lindex $c 0] [lindex $c 1]
    }
    dict set header voltage_map $vmap

    # thresholds as swing shares
    foreach e {rise fall} {
        set lo [expr {[dict get $header slew_lower_threshold_pct_$e] / 100.0}]
        set hi [expr {[dict get $header slew_upper_threshold_pct_$e] / 100.0}]
        set mid [expr {[dict get $header input_threshold_pct_$e] / 100.0}]
        if {!(0 < $lo && $lo < $mid && $mid < $hi && $hi < 1)} {
            error "liberty: $file: thresholds for $e out of order (lower $lo, input $mid, upper $hi)"
        }
        dict set header lo_$e $lo
        dict set header hi_$e $hi
        dict set header mid_$e $mid
    }

    set lib_header($file) $header
    return $header
}

proc cinaudit::liberty_cell {file cell} {
    set text [lib_read_file $file]
    set re "\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $re $text m]} {
        error "liberty: no cell '$cell' in $file"
    }
    set open [expr {[lindex $m 1]}]
    set close [lib_match_brace $text $open "$file cell $cell"]
    set stmts [lib_parse [string range $text [lindex $m 0] $close] "$file cell $cell"]
    return [lindex [lib_groups $stmts cell] 0]
}

# pins in library order
proc cinaudit::liberty_pins {cellgroup} {
    set out {}
    foreach g [lib_groups [lindex $cellgroup 3] pin] {
        set b [lindex $g 3]
        set d [dict create name [lindex $g 2 0]]
        foreach a {direction function three_state capacitance rise_capacitance fall_capacitance
                   related_power_pin related_ground_pin} {
            dict set d $a [lib_attr $b $a ""]
        }
        lappend out $d
    }
    return $out
}

proc cinaudit::liberty_pg_pins {cellgroup} {
    set out {}
    foreach g [lib_groups [lindex $cellgroup 3] pg_pin] {
        set b [lindex $g 3]
        lappend out [dict create name [lindex $g 2 0] pg_type [lib_attr $b pg_type ""] \
            voltage_name [lib_attr $b voltage_name ""] related_bias_pin [lib_attr $b related_bias_pin ""]]
    }
    return $out
}

# table values, flat
proc cinaudit::lib_numbers {args_list} {
    set out {}
    foreach a $args_list {
        foreach x [split $a ", "] {
            if {$x ne ""} { lappend out $x }
        }
    }
    return $out
}

# take the edge's own capacitance where the pin has it, else capacitance, as
# OpenSTA does; "" where it has neither
proc cinaudit::edge_kind {caps edge} {
    foreach k [list ${edge}_capacitance capacitance] {
        if {[dict exists $caps $k]} { return $k }
    }
    return ""
}
