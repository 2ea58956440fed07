namespace eval cinaudit {
    # replace '#' in Magic's node names by this, because ngspice's control
    # language reads '#' as the start of a comment
    variable HASH_SUB _n
}

# magic's version line, read once
proc cinaudit::magic_version {} {
    variable magic_version
    if {![info exists magic_version]} {
        require_tool magic
        catch {exec magic --version} out
        set v [string trim [lindex [split $out \n] 0]]
        if {![regexp {^\d+\.\d+\.\d+$} $v]} {
            error "magic: cannot read its version from 'magic --version': $out"
        }
        set magic_version $v
    }
    return $magic_version
}

# magic on a layout copy
proc cinaudit::extract_raw {kit cell view dir} {
    variable root
    global env
    require_tool magic
    set mag [file join [dict get $kit mag] $cell.mag]
    if {![file readable $mag]} {
        error "extract: $cell: no layout $mag"
    }
    file delete -force $dir
    file mkdir $dir
    file copy $mag [file join $dir $cell.mag]

    # magic in the copy's folder
    set script [file join $root extract extract.tcl]
    set env(CINAUDIT_CELL) $cell
    set env(CINAUDIT_VIEW) $view
    set here [pwd]
    cd $dir
    set rc [catch {exec env HOME=[pwd] magic -dnull -noconsole -rcfile [dict get $kit magicrc] $script \
                       < /dev/null > magic.log 2>@1} msg]
    cd $here

    # log and outputs
    set log [file join $dir magic.log]
    set text [expr {[file readable $log] ? [read_file_text $log] : ""}]
    set last [string trim [lindex [split [string trim $text] \n] end]]
    if {$rc || $last ne "cinaudit extract: done"} {
        set why [lsearch -inline [split $text \n] {cinaudit extract: error*}]
        error "extract: $cell ($view): magic did not finish[expr {$why ne "" ? ": $why" : ""}] (see $log)"
    }
    foreach f [list $cell.ext $cell.spice] {
        if {![file exists [file join $dir $f]]} {
            error "extract: $cell ($view): magic wrote no $f in $dir (see $log)"
        }
    }
    return [read_file_text [file join $dir $cell.spice]]
}

proc cinaudit::read_file_text {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

# head, ports and node names
proc cinaudit::extracted_text {raw cell ports view} {
    variable HASH_SUB
    set lines [split [string trimright $raw \n] \n]
    if {![string match "* NGSPICE file created from $cell.ext*" [lindex $lines 0]]} {
        error "extract: $cell: Magic's SPICE does not start with its own first line: [lindex $lines 0]"
    }
    set names {}
    set out {}
    set caps {}
    set seen_subckt 0
    set seen_ends 0
    foreach l [lrange $lines 1 end] {
        if {[string index $l 0] eq "+"} {
            error "extract: $cell: a continuation line, which cinaudit does not edit: $l"
        }
        set w [regexp -all -inline {\S+} $l]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            if {$seen_subckt} { error "extract: $cell: more than one .subckt" }
            set seen_subckt 1
            if {[lindex $w 1] ne $cell} {
                error "extract: $cell: Magic wrote .subckt [lindex $w 1]"
            }
            set got [lrange $w 2 end]
            if {[lsort $got] ne [lsort $ports]} {
                error "extract: $cell: the extracted ports {$got} are not the plain netlist's {$ports}"
            }
            lappend out ".subckt $cell [join $ports]"
            continue
        }
        if {$key eq ".ends"} {
            set seen_ends 1
            # sort the capacitors by their nodes and number them again,
            # because Magic writes them in an order that changes between runs
            set i 0
            foreach c [lsort -index 0 [lsort -index 1 [lsort -dictionary -index 2 $caps]]] {
                lappend out "C$i [join $c]"
                incr i
            }
        }
        if {[string first # $l] >= 0} {
            set nl {}
            foreach t $w {
                if {[string first = $t] < 0 && [string first # $t] >= 0} {
                    set t [string map [list # $HASH_SUB] $t]
                    dict set names [string tolower $t] 1
                }
                lappend nl $t
            }
            set l [join $nl]
        }
        if {[string match {[cC]*} $key]} {
            set w [regexp -all -inline {\S+} $l]
            if {[llength $w] != 4} {
                error "extract: $cell: a capacitor line of [llength $w] fields, not 4: $l"
            }
            lassign $w - a b v
            lappend caps [list {*}[lsort [list $a $b]] $v]
            continue
        }
        lappend out $l
    }
    if {!$seen_subckt || !$seen_ends} {
        error "extract: $cell: Magic's SPICE has no .subckt $cell ... .ends"
    }
    # refuse a renamed node that meets a name Magic gave, ignoring case as
    # SPICE does
    set plainnames {}
    foreach l [split $raw \n] {
        foreach t [regexp -all -inline {\S+} $l] {
            if {[string first # $t] < 0 && [string first = $t] < 0} {
                dict set plainnames [string tolower $t] 1
            }
        }
    }
    foreach n [dict keys $names] {
        if {[dict exists $plainnames $n]} {
            error "extract: $cell: the renamed node $n is also a name Magic gave"
        }
    }
    set what [dict get {c "C-only with coupling, cthresh 0" lvs "no capacitance, for LVS"} $view]
    set head "* generated by cinaudit (make netlists: extract/extract.tcl, Magic [magic_version], $what) from the kit's $cell.mag; do not edit"
    return "$head\n[join $out \n]\n"
}

proc cinaudit::extract_cell {kit cell ports view file} {
    variable root
    set dir [file join $root build extract $view $cell]
    set text [extracted_text [extract_raw $kit $cell $view $dir] $cell $ports $view]
    file mkdir [file dirname $file]
    write_atomic $file $text
    return $file
}

# continuations joined, generator line dropped
proc cinaudit::device_lines {text} {
    set out {}
    foreach l [lrange [split [string trimright $text \n] \n] 1 end] {
        if {[string index $l 0] eq "+"} {
            if {[llength $out]} { lset out end "[lindex $out end] [string range $l 1 end]" }
            continue
        }
        lappend out $l
    }
    return [lsearch -all -inline -not -regexp $out {^\s*[cC]}]
}

# {name a b farads} each
proc cinaudit::capacitor_lines {text} {
    set out {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match {[cC]*} [lindex $w 0]]} continue
        if {[llength $w] != 4} {
            error "capacitor line with [llength $w] fields, not 4: $l"
        }
        lassign $w name a b v
        if {[catch {spice_number $v} f]} {
            error "capacitor $name: value '$v' is not a number"
        }
        lappend out [list $name $a $b $f]
    }
    return $out
}

# scale suffix to SI
proc cinaudit::spice_number {v} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-z]*)$} $v -> num suf]} {
        error "not a SPICE number: $v"
    }
    set suf [string tolower $suf]
    if {$suf eq ""} { return [expr {double($num)}] }
    foreach p {meg f p n u m k g t} {
        if {[string match $p* $suf]} { return [expr {$num * [dict get $scale $p]}] }
    }
    error "not a SPICE number: $v"
}

proc cinaudit::lvs_check {kit cell kitports netlist dir} {
    require_tool netgen
    file delete -force $dir
    file mkdir $dir

    # check the port order here, because netgen does not compare it
    set ours [read_netlist $netlist $cell]
    set ports [dict get $ours ports]
    if {$ports ne $kitports} {
        for {set i 0} {$i < max([llength $ports], [llength $kitports])} {incr i} {
            if {[lindex $ports $i] ne [lindex $kitports $i]} break
        }
        return "ports: port [expr {$i + 1}] is '[lindex $ports $i]', the kit's is '[lindex $kitports $i]' (ports {$ports}, kit {$kitports})"
    }

    # netlist without capacitors
    set lvsnet [file join $dir $cell.spice]
    set f [open $lvsnet w]
    puts $f "* $cell from $netlist, capacitors dropped"
    puts $f [join [device_lines [read_file_text $netlist]] \n]
    close $f

    # netgen
    set out [file join $dir lvs.out]
    set rc [catch {exec env HOME=[file normalize $dir] netgen -batch lvs "$lvsnet $cell" \
                       "[dict get $kit spice] $cell" [dict get $kit netgen] $out \
                       < /dev/null > [file join $dir netgen.log] 2>@1} msg]
    if {$rc || ![file readable $out]} {
        error "lvs: $cell: netgen did not run (see [file join $dir netgen.log])"
    }
    set why [lvs_difference [read_file_text $out]]
    return [expr {$why eq "" ? "" : "netgen: $why"}]
}

# first difference in netgen's report
proc cinaudit::lvs_difference {report} {
    set lines [split $report \n]
    set fin [lsearch -all $lines {Final result:*}]
    if {![llength $fin]} {
        return "netgen's report has no final result"
    }
    set tail [lrange $lines [lindex $fin end] end]
    set rest [lsearch -all -inline -not -regexp [lrange $tail 1 end] {^\s*\.?\s*$}]
    if {[string trim [lindex $tail 0]] eq "Final result: Circuits match uniquely." && ![llength $rest]} {
        return ""
    }
    # verdict and first difference
    set verdict [join [lmap l [concat [lindex $tail 0] [lrange $rest 0 0]] {string trim $l}] { }]
    set start [lindex [lsearch -all $lines {Subcircuit summary:*}] end]
    if {$start eq ""} { set start 0 }
    for {set i $start} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {\*\*Mismatch\*\*|delta=|do not match|has no match|no matching} $l]} {
            set what [regsub -all {\s+} [string trim $l] { }]
            # devices from the line above
            if {[string match *delta=* $l]} {
                set what "[string trim [lindex $lines [expr {$i - 1}]]] $what"
            }
            return "$verdict; first difference: $what"
        }
    }
    return $verdict
}

proc cinaudit::lvs_cell {kit cell file} {
    variable root
    if {![file readable $file]} {
        error "lvs: $cell: no netlist $file (make netlists writes it)"
    }
    set ports [dict get [read_netlist [dict get $kit spice] $cell] ports]
    set why [lvs_check $kit $cell $ports $file [file join $root build lvs $cell]]
    if {$why ne ""} {
        return $why
    }
    # compare the devices line for line with a fresh capacitor-free
    # extraction as well, to show that netgen passed what Magic writes
    set fresh [extract_cell $kit $cell $ports lvs [file join $root build netlists lvs $cell.spice]]
    set a [device_lines [read_file_text $file]]
    set b [device_lines [read_file_text $fresh]]
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} {
            return "without its first line and its capacitors, line [expr {$i + 1}] is '[lindex $a $i]'; the capacitor-free extraction has '[lindex $b $i]'"
        }
    }
    return ""
}
