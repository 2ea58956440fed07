namespace eval cinaudit {
    variable kits
    variable corners
    variable corner_order {}
    variable netlists
    array set kits {}
    array set netlists {}
    array set corners {}
}

proc cinaudit::pdk_root {cmd} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "$cmd: PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

proc cinaudit::define_kit {args} {
    variable kits
    variable netlists
    set cmd define_kit
    set files {-models -spiceinit -spice -lef -liberty_dir -magicrc -netgen}
    set optional {-mag -gds}
    parse_key_args $cmd args keys [concat -library -netlists $files $optional] flags {}
    check_argc $cmd $args 1 "a kit name"
    set name [lindex $args 0]
    set root [file join [pdk_root $cmd] $name]
    if {![file isdirectory $root]} {
        error "$cmd: no kit '$name': $root is not a directory (PDK_ROOT=[pdk_root $cmd])"
    }
    set k [dict create name $name root $root]
    foreach key [concat -library -netlists $files] {
        if {![info exists keys($key)]} {
            error "$cmd: $name: $key is required"
        }
    }
    dict set k library $keys(-library)
    foreach key [concat $files $optional] {
        if {![info exists keys($key)]} continue
        set v $keys($key)
        set path [file join $root $v]
        if {![file exists $path]} {
            error "$cmd: $name: $key: no such file $path"
        }
        dict set k [string range $key 1 end] $path
        # deck form, through $PDK_ROOT
        dict set k [string range $key 1 end]_deck "\$PDK_ROOT/$name/$v"
    }

    # netlist names and kinds
    set nls $keys(-netlists)
    if {![llength $nls] || [llength $nls] % 2} {
        error "$cmd: $name: -netlists needs name and kind pairs, got '$nls'"
    }
    foreach {nl kind} $nls {
        if {$kind ni {plain extracted}} {
            error "$cmd: $name: netlist $nl: the kind must be plain or extracted, got '$kind'"
        }
        if {[info exists netlists($nl)] && [dict get $netlists($nl) kit] ne $name} {
            error "$cmd: $name: netlist $nl is already a netlist of kit [dict get $netlists($nl) kit]"
        }
    }
    foreach {nl kind} $nls {
        set netlists($nl) [dict create kit $name kind $kind]
    }
    dict set k netlists [dict keys $nls]
    set kits($name) $k
    return $name
}

proc cinaudit::netlist_of {nl {cmd netlist}} {
    variable netlists
    if {![info exists netlists($nl)]} {
        error "$cmd: no netlist '$nl' defined (defined: [lsort [array names netlists]])"
    }
    return $netlists($nl)
}

proc cinaudit::netlist_kind {nl} { return [dict get [netlist_of $nl] kind] }

# cell kit against netlist kit
proc cinaudit::netlist_kit_check {cmd cellname kitname nl} {
    set nlkit [netlist_kit $nl]
    if {$nlkit ne $kitname} {
        error "$cmd: $cellname is a cell of kit $kitname, whose netlists are [join [dict get [kit $kitname $cmd] netlists] {, }]; netlist $nl is one of kit $nlkit"
    }
}

# cell kit against corner kit
proc cinaudit::corner_kit_check {cmd cellname kitname corner_name} {
    set corner_kit [dict get [corner $corner_name $cmd] kit]
    if {$corner_kit ne $kitname} {
        error "$cmd: $cellname is a cell of kit $kitname, and corner $corner_name is a corner of kit $corner_kit"
    }
}

# the kind whose bars a netlist takes, or a bare kind itself
proc cinaudit::limit_kind {nl} {
    variable netlists
    if {[info exists netlists($nl)]} { return [dict get $netlists($nl) kind] }
    return $nl
}
proc cinaudit::netlist_kit {nl} { return [dict get [netlist_of $nl] kit] }

# a kit's corners in order
proc cinaudit::kit_corners {kitname} {
    variable corner_order
    return [lmap corner_name $corner_order {
        expr {[dict get [corner $corner_name] kit] eq $kitname ? $corner_name : [continue]}
    }]
}

proc cinaudit::kit {name {cmd kit}} {
    variable kits
    if {![info exists kits($name)]} {
        error "$cmd: no kit '$name' defined (defined: [lsort [array names kits]])"
    }
    return $kits($name)
}

proc cinaudit::define_corner {args} {
    variable corners
    variable corner_order
    set cmd define_corner
    parse_key_args $cmd args keys {-kit -liberty -models -slews -heldout} flags {}
    check_argc $cmd $args 1 "a corner name"
    set name [lindex $args 0]
    foreach key {-kit -liberty -models -slews} {
        if {![info exists keys($key)]} {
            error "$cmd: $name: $key is required"
        }
    }

    # the corner's Liberty header
    set k [kit $keys(-kit) $cmd]
    if {[info exists corners($name)] && [dict get $corners($name) kit] ne $keys(-kit)} {
        error "$cmd: $name is already a corner of kit [dict get $corners($name) kit]"
    }
    set lib [file join [dict get $k liberty_dir] $keys(-liberty)]
    if {![file readable $lib]} {
        error "$cmd: $name: -liberty: no such file $lib"
    }
    if {[catch {liberty_header $lib} header]} {
        error "$cmd: $name: -liberty: $header"
    }

    # model section; its include closure is read on first use, because
    # walking sky130's model files takes about 0.6 s a corner
    set section $keys(-models)
    if {[catch {model_section_check [dict get $k models] $section} msg]} {
        error "$cmd: $name: -models: $msg"
    }

    # slews in Liberty time units
    set tu [dict get $header time_s]
    set slews {}
    foreach s $keys(-slews) {
        lappend slews [expr {[check_real $cmd -slews $s 0] * $tu}]
    }
    if {[llength $slews] != 3} {
        error "$cmd: $name: -slews needs three slews s1 < s2 < s3, got [llength $slews]"
    }
    lassign $slews s1 s2 s3
    if {!($s1 < $s2 && $s2 < $s3)} {
        error "$cmd: $name: -slews must rise: $keys(-slews)"
    }

    # extra held-out slews
    set held {}
    if {[info exists keys(-heldout)]} {
        set probes [lmap pr [grid_probes $slews] {lindex $pr 1}]
        foreach s $keys(-heldout) {
            set s [expr {[check_real $cmd -heldout $s 0] * $tu}]
            if {$s <= $s1 || $s >= $s3} {
                error "$cmd: $name: -heldout slew [expr {$s / $tu}] is not strictly inside \[s1, s3\]"
            }
            if {[slew_among $s [concat $slews $probes]] ne ""} {
                error "$cmd: $name: -heldout slew [expr {$s / $tu}] is a base slew or a probe of the grid"
            }
            lappend held $s
        }
    }
    set held [lsort -real -unique $held]

    set c [dict create name $name kit $keys(-kit) liberty $lib header $header section $section \
               closure "" slews $slews heldout $held \
               vdd [dict get $header oc_voltage] temp [dict get $header oc_temperature]]
    set corners($name) $c
    if {$name ni $corner_order} { lappend corner_order $name }
    return $name
}

proc cinaudit::corner {name {cmd corner}} {
    variable corners
    if {![info exists corners($name)]} {
        error "$cmd: no corner '$name' defined (defined: [lsort [array names corners]])"
    }
    return $corners($name)
}

# files of a .lib section
# a corner's model files, walked once a process
proc cinaudit::corner_closure {name} {
    variable corners
    set c [corner $name]
    if {[dict get $c closure] eq ""} {
        dict set corners($name) closure [model_closure [dict get [kit [dict get $c kit]] models] [dict get $c section]]
    }
    return [dict get $corners($name) closure]
}

# the model library's top file names the section
proc cinaudit::model_section_check {file section} {
    if {![file readable $file]} {
        error "model library: cannot read $file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> sec] && [string equal -nocase $sec $section]} {
            return
        }
    }
    error "model library: no section '$section' in $file"
}

proc cinaudit::model_closure {file section} {
    set seen {}
    set walked {}
    model_closure_walk [path_lexical $file] $section {} seen walked
    return $seen
}

# . and .. taken out
proc cinaudit::path_lexical {path} {
    set out {}
    foreach part [file split $path] {
        if {$part eq "."} continue
        set last [lindex $out end]
        if {$part ne ".." || $last eq "" || $last eq ".."} {
            lappend out $part
        } elseif {[file pathtype $last] ne "absolute"} {
            set out [lrange $out 0 end-1]
        }
    }
    if {![llength $out]} { return . }
    return [file join {*}$out]
}

# STACK holds the {file section} pairs being read, to name a cycle
proc cinaudit::model_closure_walk {file section stack seen_var walked_var} {
    upvar 1 $seen_var seen $walked_var walked
    set me [list $file [string tolower $section]]
    if {$me in $stack} {
        set from [lsearch -exact $stack $me]
        set names [lmap e [concat [lrange $stack $from end] [list $me]] {
            string trim "[lindex $e 0] [lindex $e 1]"
        }]
        error "model library: include cycle: [join $names { -> }]"
    }
    if {$me in $walked} return
    lappend walked $me
    lappend stack $me
    if {![file readable $file]} {
        error "model library: cannot read $file"
    }
    if {$file ni $seen} { lappend seen $file }
    set f [open $file r]
    set lines [split [read $f] \n]
    close $f
    set dir [file dirname $file]

    set inside [expr {$section eq ""}]
    set found [expr {$section eq ""}]
    foreach line $lines {
        set l [string trim $line]
        # section bounds
        if {$section ne ""} {
            if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $l -> sec]} {
                if {[string equal -nocase $sec $section]} {
                    set inside 1
                    set found 1
                }
                continue
            }
            if {[regexp -nocase {^\.endl} $l]} {
                if {$inside} { break }
                continue
            }
        }
        if {!$inside} continue

        # includes and nested libraries
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $l -> inc]} {
            model_closure_walk [path_lexical [file join $dir $inc]] "" $stack seen walked
        } elseif {[regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+(\S+)} $l -> lf sec]} {
            model_closure_walk [path_lexical [file join $dir $lf]] $sec $stack seen walked
        }
    }
    if {!$found} {
        error "model library: no section '$section' in $file"
    }
}
