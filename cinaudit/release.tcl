proc cinaudit::toml_tokens {line where number {start 0}} {
    set tokens {}
    set n [string length $line]
    set i $start
    while {$i < $n} {
        set ch [string index $line $i]
        if {[string is space $ch]} {
            incr i
        } elseif {$ch eq "#"} {
            break
        } elseif {$ch eq "\""} {
            set value ""
            incr i
            while 1 {
                if {$i >= $n} {
                    error "$where:$number: unterminated string: $line"
                }
                set ch [string index $line $i]
                if {$ch eq "\""} break
                if {$ch eq "\\"} {
                    incr i
                    set e [string index $line $i]
                    if {$e in {u U}} {
                        set width [expr {$e eq "u" ? 4 : 8}]
                        set hex [string range $line [expr {$i + 1}] [expr {$i + $width}]]
                        if {![regexp "^\[0-9A-Fa-f\]{$width}\$" $hex]} {
                            error "$where:$number: bad escape \\$e in string: $line"
                        }
                        append value [format %c [scan $hex %x]]
                        incr i $width
                    } elseif {[dict exists {\\ \\ \" \" b \b t \t n \n f \f r \r} $e]} {
                        append value [dict get {\\ \\ \" \" b \b t \t n \n f \f r \r} $e]
                    } elseif {$e eq ""} {
                        error "$where:$number: unterminated string: $line"
                    } else {
                        error "$where:$number: bad escape \\$e in string: $line"
                    }
                } else {
                    append value $ch
                }
                incr i
            }
            incr i
            lappend tokens [list str $value $number]
        } elseif {$ch eq "'"} {
            set end [string first ' $line [expr {$i + 1}]]
            if {$end < 0} {
                error "$where:$number: unterminated string: $line"
            }
            lappend tokens [list str [string range $line [expr {$i + 1}] [expr {$end - 1}]] $number]
            set i [expr {$end + 1}]
        } elseif {$ch in {[ \{}} {
            lappend tokens [list open $ch $number]
            incr i
        } elseif {$ch in {] \}}} {
            lappend tokens [list close $ch $number]
            incr i
        } elseif {$ch eq ","} {
            lappend tokens [list comma $ch $number]
            incr i
        } elseif {$ch eq "="} {
            lappend tokens [list eq $ch $number]
            incr i
        } else {
            regexp -start $i {[^\s\[\]{},=#"']+} $line word
            lappend tokens [list bare $word $number]
            incr i [string length $word]
        }
    }
    return $tokens
}

# one value over lines
proc cinaudit::toml_value {lines first rest where} {
    set number [expr {$first + 1}]
    set line [lindex $lines $first]
    set tokens [toml_tokens $line $where $number [expr {[string length $line] - [string length $rest]}]]
    if {![llength $tokens]} {
        error "$where:$number: no value: $line"
    }

    # arrays across lines
    set value {}
    set stack {}
    set next [expr {$first + 1}]
    while 1 {
        foreach t $tokens {
            lassign $t kind text
            if {[llength $value] && ![llength $stack]} {
                error "$where:[lindex $t 2]: text after the value: [lindex $lines [expr {[lindex $t 2] - 1}]]"
            }
            lappend value $t
            if {$kind eq "open"} {
                lappend stack $text
            } elseif {$kind eq "close"} {
                if {[dict get {] [ \} \{} $text] ne [lindex $stack end]} {
                    error "$where:[lindex $t 2]: unbalanced $text: [lindex $lines [expr {[lindex $t 2] - 1}]]"
                }
                set stack [lrange $stack 0 end-1]
            } elseif {$kind eq "eq" && [lindex $stack end] eq "\["} {
                error "$where:$number: unterminated array: $line"
            }
        }
        if {![llength $stack]} break
        if {$next >= [llength $lines]} {
            error "$where:$number: unterminated array: $line"
        }
        set tokens [toml_tokens [lindex $lines $next] $where [expr {$next + 1}]]
        incr next
    }
    return [list $value $next]
}

proc cinaudit::toml_lib_strings {value where lines number} {
    set line [lindex $lines [expr {$number - 1}]]
    if {[lindex $value 0 1] ne "\["} {
        error "$where:$number: lib is not an array of quoted strings: $line"
    }
    set out {}
    set want value
    foreach t [lrange $value 1 end-1] {
        lassign $t kind text at
        if {$kind eq "str"} {
            if {$want ne "value"} {
                error "$where:$at: lib values need a comma between them: [lindex $lines [expr {$at - 1}]]"
            }
            lappend out $text
            set want comma
        } elseif {$kind eq "comma"} {
            if {$want ne "comma"} {
                error "$where:$at: lib has an empty value: [lindex $lines [expr {$at - 1}]]"
            }
            set want value
        } else {
            error "$where:$at: lib value $text is not a quoted string: [lindex $lines [expr {$at - 1}]]"
        }
    }
    return $out
}

# [[NAME]] tables in file order
proc cinaudit::signoff_table_walk {text where name} {
    set lines [split $text \n]
    set out {}
    set table ""
    set i 0
    while {$i < [llength $lines]} {
        set number [expr {$i + 1}]
        set line [lindex $lines $i]
        set trimmed [string trim $line]
        incr i
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue

        # table headers
        if {[string index $trimmed 0] eq "\["} {
            if {$table eq "mine"} { lappend out [list $header $keys] }
            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> t]} {
                set table [expr {$t eq $name ? "mine" : "other"}]
            } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\](\s*#.*)?$} $trimmed]} {
                set table other
            } else {
                error "$where:$number: cannot read the table header: $line"
            }
            set header $number
            set keys [dict create]
            continue
        }

        if {![regexp {^\s*([A-Za-z0-9_.-]+)\s*=(.*)$} $line -> key rest]} {
            error "$where:$number: cannot read the line as key = value: $line"
        }
        lassign [toml_value $lines [expr {$i - 1}] $rest $where] value i
        if {$table ne "mine"} continue
        if {[dict exists $keys $key]} {
            error "$where:$number: key $key repeats line [lindex [dict get $keys $key] 1] in this \[\[$name\]\]"
        }
        dict set keys $key [list $value $number]
    }
    if {$table eq "mine"} { lappend out [list $header $keys] }
    return [list $out $lines]
}

# [[corner]] tables only
proc cinaudit::signoff_corner_libs {text where} {
    lassign [signoff_table_walk $text $where corner] tables lines
    set out [dict create]
    set seen [dict create]
    foreach t $tables {
        lassign $t header keys
        if {![dict exists $keys name]} {
            error "$where:$header: \[\[corner\]\] has no name"
        }
        lassign [dict get $keys name] value number
        if {[llength $value] != 1 || [lindex $value 0 0] ne "str"} {
            error "$where:$number: name is not a quoted string: [lindex $lines [expr {$number - 1}]]"
        }
        set name [lindex $value 0 1]
        if {[dict exists $seen $name]} {
            error "$where:$number: corner $name repeats line [dict get $seen $name]"
        }
        dict set seen $name $number
        set libs {}
        if {[dict exists $keys lib]} {
            lassign [dict get $keys lib] value at
            set libs [toml_lib_strings $value $where $lines $at]
        }
        dict set out $name $libs
    }
    return $out
}

proc cinaudit::signoff_corner_libs_file {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "no signoff configuration $file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    return [signoff_corner_libs $text $file]
}

# gate 1's corner rule
proc cinaudit::corner_rule_problems {netlist status pending libs} {
    variable KIT_MEDIAN_BAR
    if {![dict exists $KIT_MEDIAN_BAR [limit_kind $netlist]]} {
        error "corner rule: no netlist '$netlist' (plain or extracted)"
    }
    set config signoff/cinaudit-$netlist.toml
    set problems {}
    dict for {corner_name s} $status {
        if {[llength $s] != 2} {
            error "corner rule: $corner_name ($netlist): status '$s' is not {written|left_out MEDIAN}"
        }
        lassign $s state median
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $median]} {
            error "corner rule: $corner_name ($netlist): median '$median' is not a number"
        }
        if {$median < 0} {
            error "corner rule: $corner_name ($netlist): median '$median' is below zero"
        }
        set key cinaudit-$netlist:liberty:$corner_name/present
        set lib build/lib/$netlist/$corner_name/cinaudit.lib
        set printed [format %.2f%% [expr {100 * $median}]]
        set has [expr {[dict exists $libs $corner_name] ? [dict get $libs $corner_name] : {}}]
        set at "$corner_name ($netlist netlist)"
        switch -- $state {
            written {
                if {[dict exists $pending $key]} {
                    lappend problems "$at is written but $key stands in signoff/pending: remove the row"
                }
                if {![llength $has]} {
                    lappend problems "$at is written but its \[\[corner\]\] in $config has no lib: give it lib = \[\"$lib\"\]"
                } elseif {$lib ni $has} {
                    lappend problems "$at is written but its lib in $config does not hold $lib: [join $has {, }]"
                }
            }
            left_out {
                if {![dict exists $pending $key]} {
                    lappend problems "$at is left out by gate 1 but $key does not stand in signoff/pending: list it with the median $printed"
                } elseif {![regexp "(^|\[^0-9.\])[string map {. \\.} $printed]" [dict get $pending $key]]} {
                    lappend problems "$at is left out by gate 1 but the row $key in signoff/pending does not quote the median $printed: [dict get $pending $key]"
                }
                if {[llength $has]} {
                    lappend problems "$at is left out by gate 1 but its \[\[corner\]\] in $config has a lib: remove [join $has {, }]"
                }
            }
            default {
                error "corner rule: $corner_name ($netlist): status '$state' is neither written nor left_out"
            }
        }
    }
    return $problems
}

# [[NAME]] tables as dicts
proc cinaudit::signoff_tables {text where name} {
    set out {}
    foreach t [lindex [signoff_table_walk $text $where $name] 0] {
        set d [dict create]
        dict for {key v} [lindex $t 1] {
            set value [lindex $v 0]
            if {[llength $value] == 1 && [lindex $value 0 0] eq "str"} {
                dict set d $key [lindex $value 0 1]
            } else {
                dict set d $key [lmap tok $value {lindex $tok 1}]
            }
        }
        lappend out $d
    }
    return $out
}

# ring fault declarations
proc cinaudit::ring_fault_problems {configs patch} {
    variable root
    variable cell_order
    set pf [file join $root $patch]
    if {![file readable $pf]} {
        error "ring fault: no patch $patch"
    }
    set f [open $pf r]
    set added [lsearch -all -inline [split [read $f] \n] {+*}]
    close $f
    set named {}
    foreach cellname $cell_order {
        if {[string first "\"$cellname\"" [join $added \n]] >= 0} { lappend named $cellname }
    }
    if {[llength $named] != 1} {
        error "ring fault: $patch names [llength $named] defined cells on its added lines ([join $named {, }]), not one"
    }
    set cellname [lindex $named 0]
    set arcs [cell_arcs $cellname]
    if {[llength $arcs] != 1} {
        error "ring fault: $cellname has [llength $arcs] ring arcs, not one"
    }
    set arc [lindex $arcs 0]

    set problems {}
    set lines {}
    dict for {netlist file} $configs {
        if {![file readable $file]} {
            error "ring fault: no signoff configuration $file"
        }
        set fh [open $file r]
        set text [read $fh]
        close $fh
        foreach t [signoff_tables $text $file fault] {
            if {![dict exists $t patch] || [dict get $t patch] ne $patch} continue
            set what "[file tail $file] [expr {[dict exists $t name] ? [dict get $t name] : $patch}]"
            if {![dict exists $t build] || ![regexp {build/lib/([a-z]+)/([A-Za-z0-9_]+)/} [dict get $t build] -> nl corner_name]} {
                lappend problems "$what: its build names no build/lib/NETLIST/CORNER/ target"
                continue
            }
            if {$nl ne $netlist} {
                lappend problems "$what: its build remakes a $nl unit in the $netlist configuration"
                continue
            }
            set libfile [build_path lib $nl $corner_name cinaudit.lib]
            if {![file readable $libfile]} {
                lappend problems "$what: $corner_name ($nl) has no written library, so the patched arc $cellname $arc is not written there"
                continue
            }
            set cells [lib_cells [lib_read_library $libfile]]
            if {![dict exists $cells $cellname] || $arc ni [written_arcs [dict get $cells $cellname]]} {
                lappend problems "$what: the patched arc $cellname $arc is not in the library of $corner_name ($nl)"
                continue
            }
            lappend lines "$what: patched arc $cellname $arc written at $corner_name ($nl)"
        }
    }
    if {![llength $lines]} {
        lappend problems "no signoff configuration declares $patch at a corner whose library holds the patched arc $cellname $arc"
    }
    return [list $problems $lines]
}
