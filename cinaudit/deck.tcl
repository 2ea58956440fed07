namespace eval cinaudit {
    variable template_cache
    variable file_sha
    variable ngspice_version ""
    array set template_cache {}
    array set file_sha {}
}

# template blocks by name
proc cinaudit::template_blocks {name} {
    variable template_cache
    variable root
    if {![info exists template_cache($name)]} {
        set file [file join $root templates $name]
        if {![file readable $file]} {
            error "template: no template $file"
        }
        set f [open $file r]
        set text [read $f]
        close $f
        set blocks {}
        set cur ""
        foreach line [split $text \n] {
            if {[regexp {^\*@\s+(\S+)\s*$} $line -> b]} {
                set cur $b
                dict set blocks $cur {}
            } elseif {$cur ne ""} {
                dict lappend blocks $cur $line
            }
        }
        dict for {b lines} $blocks {
            # trim trailing blank lines
            while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
                set lines [lrange $lines 0 end-1]
            }
            dict set blocks $b [join $lines \n]
        }
        set template_cache($name) $blocks
    }
    return $template_cache($name)
}

# placeholders and values must match
proc cinaudit::render {template block values} {
    set blocks [template_blocks $template]
    if {![dict exists $blocks $block]} {
        error "template: $template has no block '$block'"
    }
    set text [dict get $blocks $block]
    set map {}
    dict for {k v} $values {
        if {[string first "\{$k\}" $text] < 0} {
            error "template: $template block $block has no placeholder {$k}"
        }
        lappend map "\{$k\}" $v
    }
    set out [string map $map $text]

    # look for unfilled placeholders in the template text, because a value
    # may itself hold braces
    foreach ph [regexp -all -inline {\{[a-z_0-9]+\}} $text] {
        if {![dict exists $values [string range $ph 1 end-1]]} {
            error "template: $template block $block: no value for $ph"
        }
    }
    return $out
}

# write ten significant digits, so that a vertex and a measure limit taken
# from the same value are the same number in the deck
proc cinaudit::num {x} {
    return [format %.10g $x]
}

proc cinaudit::sha256_file {file} {
    variable file_sha
    if {![info exists file_sha($file)]} {
        if {![file readable $file]} {
            error "cache: cannot read $file"
        }
        set file_sha($file) [lindex [exec sha256sum $file] 0]
    }
    return $file_sha($file)
}

proc cinaudit::sha256_text {text} {
    set tmp [file join [cache_dir] .key[pid]]
    set f [open $tmp w]
    fconfigure $f -translation binary
    puts -nonewline $f [encoding convertto utf-8 $text]
    close $f
    set hash [lindex [exec sha256sum $tmp] 0]
    file delete $tmp
    return $hash
}

proc cinaudit::require_tool {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool: not found on PATH; cinaudit needs it"
    }
}

proc cinaudit::ngspice_version {} {
    variable ngspice_version
    if {$ngspice_version eq ""} {
        require_tool ngspice
        catch {exec ngspice -v} out
        foreach l [split $out \n] {
            if {[regexp {ngspice-\S+} $l v]} {
                set ngspice_version $v
                break
            }
        }
        if {$ngspice_version eq ""} {
            error "ngspice: cannot read its version from 'ngspice -v': $out"
        }
    }
    return $ngspice_version
}

proc cinaudit::cache_dir {} {
    variable root
    global env
    if {[info exists env(CINAUDIT_CACHE)] && $env(CINAUDIT_CACHE) ne ""} {
        set d $env(CINAUDIT_CACHE)
    } else {
        set d [file join $root build cache]
    }
    file mkdir $d
    return $d
}

# give every run folder the kit's set and osdi lines and one thread, because
# ngspice reads the .spiceinit of the folder it runs in. $PDK is written as
# the kit's own name, because a shell of another kit sets it to that kit
proc cinaudit::spiceinit_text {kit} {
    set f [open [dict get $kit spiceinit] r]
    set lines {}
    foreach l [split [read $f] \n] {
        set l [string trim $l]
        if {[regexp {^set\s} $l]} {
            lappend lines $l
        } elseif {[regexp {^osdi\s} $l]} {
            lappend lines [string map [list {$PDK/} "[dict get $kit name]/" {${PDK}/} "[dict get $kit name]/"] $l]
        }
    }
    close $f
    if {![llength $lines]} {
        error "kit [dict get $kit name]: [dict get $kit spiceinit] has no set or osdi lines"
    }
    lappend lines "set num_threads=1"
    return "* written by cinaudit from the kit's [file tail [dict get $kit spiceinit]], with one thread\n[join $lines \n]\n"
}

# osdi files of a .spiceinit
proc cinaudit::osdi_files {init} {
    set out {}
    foreach l [split $init \n] {
        if {![regexp {^osdi\s+(.+)$} [string trim $l] -> path]} continue
        set path [string trim $path " '\""]
        set path [string map [list {$PDK_ROOT} [pdk_root osdi] {${PDK_ROOT}} [pdk_root osdi]] $path]
        if {[string first {$} $path] >= 0} {
            error "osdi line '$l': cannot expand $path"
        }
        if {![file readable $path]} {
            error "osdi line '$l': no such file $path"
        }
        lappend out $path
    }
    return $out
}

# write under a temporary name and rename, so that a killed run leaves no
# file that looks finished
proc cinaudit::write_atomic {file text} {
    set tmp $file.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $file
}

# name = value lines
proc cinaudit::parse_meas_text {text where strict} {
    set out [dict create]
    foreach l [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$} $l -> n v]} {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]
                || [string match -nocase *inf* $v]} {
                error "$where: measure $n has no finite value: '$v'"
            }
            dict set out [string tolower $n] $v
        } elseif {$strict && [string trim $l] ne ""} {
            error "$where: cannot read line '$l'"
        }
    }
    return $out
}

# lines that void a run
proc cinaudit::log_errors {text} {
    set bad {}
    foreach l [split $text \n] {
        if {[regexp -nocase {error|warning|failed|abort|too small|singular|could not|cannot|unknown|not available} $l]} {
            lappend bad [string trim $l]
        }
    }
    return $bad
}

# model path below $PDK_ROOT
proc cinaudit::model_key_path {kroot file} {
    set file [path_lexical $file]
    set kroot [path_lexical $kroot]
    if {[string first "$kroot/" $file] == 0} {
        return [string range $file [string length $kroot] end]
    }
    return $file
}

namespace eval cinaudit {
    # step scale on a rerun
    variable RETRY_STEP 0.8
}

proc cinaudit::deck_key {deck netlists corner_name} {
    set c [corner $corner_name run_deck]
    set kit [kit [dict get $c kit] run_deck]
    set init [spiceinit_text $kit]
    set parts [list $deck {*}[lmap f $netlists {sha256_file $f}] $init [ngspice_version]]
    set kroot [file dirname [dict get $kit root]]
    foreach f [concat [corner_closure $corner_name] [osdi_files $init]] {
        lappend parts "[model_key_path $kroot $f] [sha256_file $f]"
    }
    return [sha256_text [join $parts \n]]
}

proc cinaudit::retry_deck {deck why} {
    variable RETRY_STEP
    set out {}
    set n 0
    foreach l [split $deck \n] {
        if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $l -> ts stop tmax]} {
            set l "tran [format %.10g [expr {$ts * $RETRY_STEP}]] $stop 0 [format %.10g [expr {$tmax * $RETRY_STEP}]]"
            incr n
        }
        lappend out $l
    }
    if {!$n} {
        error "retry_deck: the deck has no 'tran TSTEP TSTOP 0 TMAX' line"
    }
    set out [linsert $out 2 "* run again with every step and maximum step x $RETRY_STEP: ngspice stopped the deck as first rendered with '$why'"]
    return [join $out \n]
}

# run a deck that ngspice stops with 'Timestep too small' once more with a
# smaller step, because such a stop was seen at one ramp vertex that a
# slightly different step runs through. KEY.stop records the stop so that
# later runs go straight to the second deck
proc cinaudit::run_deck {deck netlists corner_name expect rundir} {
    set key [deck_key $deck $netlists $corner_name]
    set stop [file join [cache_dir] $key.stop]
    set why "Timestep too small"
    if {![file exists $stop]} {
        if {![catch {run_deck_once $deck $netlists $corner_name $expect $rundir} vals opts]} {
            return $vals
        }
        if {[string first "ngspice reported: " $vals] < 0 || [string first $why $vals] < 0} {
            return -options $opts $vals
        }
        file mkdir [cache_dir]
        write_atomic $stop "$vals\n"
    }
    set again [retry_deck $deck $why]
    puts "note: deck $key.sp ([string trimleft [lindex [split $deck \n] 0] {* }]): ngspice stopped it with '$why'; run again as [deck_key $again $netlists $corner_name].sp with every step x [set cinaudit::RETRY_STEP]"
    return [run_deck_once $again $netlists $corner_name $expect $rundir]
}

# one deck, cached or run
proc cinaudit::run_deck_once {deck netlists corner_name expect rundir} {
    set c [corner $corner_name run_deck]
    set kit [kit [dict get $c kit] run_deck]
    set init [spiceinit_text $kit]
    set key [deck_key $deck $netlists $corner_name]
    set cdir [cache_dir]
    set meas [file join $cdir $key.meas]
    set where "deck $key.sp ([string trimleft [lindex [split $deck \n] 0] {* }])"

    # cached result
    if {[file exists $meas]} {
        set f [open $meas r]
        set text [read $f]
        close $f
        # closing count line
        set lines [split [string trimright $text \n] \n]
        if {[string index $text end] ne "\n"
            || ![regexp {^# end of ([0-9]+) measures$} [lindex $lines end] -> count]
            || $count != [llength $lines] - 1} {
            error "cache $meas: not a whole cache file (no closing count line); delete it to run the deck again"
        }
        if {[catch {parse_meas_text [join [lrange $lines 0 end-1] \n] "cache $meas" 1} vals]} {
            error "$vals; delete $meas to run the deck again"
        }
        foreach n $expect {
            if {![dict exists $vals $n]} {
                error "cache $meas: measure $n missing (truncated?); delete it to run the deck again"
            }
        }
        return $vals
    }

    # fresh run
    require_tool ngspice
    file mkdir $rundir
    write_atomic [file join $rundir .spiceinit] $init
    foreach f $netlists {
        file copy -force $f [file join $rundir [file tail $f]]
    }
    set dfile [file join $rundir $key.sp]
    set log [file join $rundir $key.log]
    write_atomic $dfile $deck
    set here [pwd]
    cd $rundir
    set rc [catch {exec env HOME=[pwd] ngspice -b $key.sp > $key.log 2>@1} msg]
    cd $here
    set f [open $log r]
    set text [read $f]
    close $f

    # log and measures
    set bad [log_errors $text]

    # name a transient stop first, because run_deck retries on it
    set stops [lsearch -all -inline $bad {*Timestep too small*}]
    set bad [concat $stops [lsearch -all -inline -not $bad {*Timestep too small*}]]
    if {$rc} {
        error "$where: ngspice failed (log $log): [lindex [split $msg \n] 0][expr {[llength $bad] ? "; ngspice reported: [lindex $bad 0]" : ""}]"
    }
    if {[llength $bad]} {
        error "$where: ngspice reported: [lindex $bad 0] (log $log)"
    }
    set vals [parse_meas_text $text $where 0]
    set keep [dict create]
    foreach n $expect {
        if {![dict exists $vals $n]} {
            error "$where: measure $n missing (log $log)"
        }
        dict set keep $n [dict get $vals $n]
    }

    # cache entry, the .meas last
    set lines {}
    dict for {n v} $keep { lappend lines "$n = $v" }
    write_atomic [file join $cdir $key.sp] $deck
    lappend lines "# end of [dict size $keep] measures"
    write_atomic $meas "[join $lines \n]\n"
    return $keep
}

# ngspice cost of a log
proc cinaudit::log_cost {text where {rate 0}} {
    set circuits 0
    set elapsed {}
    set load {}
    set tran {}
    set accepted {}
    set equations {}
    foreach l [split $text \n] {
        if {[string match "Circuit: *" $l]} {
            incr circuits
        } elseif {[regexp {^Total elapsed time \(seconds\) = (\S+)\s*$} $l -> v]} {
            lappend elapsed $v
        } elseif {[regexp {^Netlist loading time = (\S+)\s*$} $l -> v]} {
            lappend load $v
        } elseif {[regexp {^Transient analysis time = (\S+)\s*$} $l -> v]} {
            lappend tran $v
        } elseif {[regexp {^Accepted timepoints = (\S+)\s*$} $l -> v]} {
            lappend accepted $v
        } elseif {[regexp {^Circuit Equations = (\S+)\s*$} $l -> v]} {
            lappend equations $v
        }
    }

    # one rusage block a load
    set loads [llength $load]
    if {!$loads} {
        error "$where: no netlist load reported (no 'Netlist loading time' line)"
    }
    if {$circuits != $loads} {
        error "$where: $circuits circuit(s) loaded but $loads netlist loading time(s) reported"
    }
    if {[llength $tran] != $loads} {
        error "$where: $loads netlist load(s) but [llength $tran] transient analysis time(s)"
    }
    if {![llength $elapsed]} {
        error "$where: no total elapsed time"
    }
    foreach {name values} [list "total elapsed time" $elapsed "netlist loading time" $load \
                               "transient analysis time" $tran] {
        foreach v $values {
            if {[catch {check_real log_cost $name $v 0}]} {
                error "$where: $name '$v' is not a time in seconds"
            }
        }
    }

    # take the last elapsed time, because ngspice counts it from its start and
    # not from the load before
    set sum [dict create elapsed [lindex $elapsed end] load 0.0 tran 0.0 loads $loads]
    foreach v $load { dict set sum load [expr {[dict get $sum load] + $v}] }
    foreach v $tran { dict set sum tran [expr {[dict get $sum tran] + $v}] }
    if {!$rate} {
        return $sum
    }

    # transient rate over every block
    foreach {name values least} [list "accepted timepoints" $accepted 0 "circuit equations" $equations 1] {
        if {[llength $values] != $loads} {
            error "$where: $loads netlist load(s) but [llength $values] $name line(s), so no transient rate"
        }
        foreach v $values {
            if {![regexp {^(0|[1-9][0-9]*)$} $v] || $v < $least} {
                error "$where: $name '$v' is not a count of $least or more, so no transient rate"
            }
        }
    }
    set points 0
    set products 0
    foreach n $accepted e $equations {
        incr points $n
        incr products [expr {$n * $e}]
    }
    if {!$points || [dict get $sum tran] <= 0} {
        error "$where: $points accepted timepoints in [dict get $sum tran] s of transient analysis, so no transient rate"
    }
    dict set sum timepoints $points
    dict set sum equations [tcl::mathfunc::max {*}$equations]
    dict set sum ms_per_timepoint [expr {1e3 * [dict get $sum tran] / $points}]
    dict set sum us_per_equation_timepoint [expr {1e6 * [dict get $sum tran] / $products}]
    return $sum
}

# deck kind from its title
proc cinaudit::deck_kind {title} {
    if {![regexp {^\* cinaudit deck: (.*) template (\S+)$} $title -> body tpl]} {
        error "not a cinaudit deck title: '$title'"
    }
    switch -- $tpl {
        pincap.sp {
            if {[regexp {^cell \S+ pins \S+ corner } $body]} { return pins }
            if {[regexp {^cell \S+ pin \S+ corner } $body]} { return "pins, one deck a pin" }
        }
        gate.sp {
            if {[regexp {^cell \S+ gate runs at the ring slews(, ring arcs \S+ between points)? corner } $body]} {
                return "gate runs at the ring slews and between arc points"
            }
            if {[regexp {^cell \S+ gate runs at the held-out slews and s2(, ring arcs \S+)? corner } $body]} {
                return "gate runs and ring arcs"
            }
            if {[regexp {^cell \S+ ring arc \S+ gate 4 round [0-9]+ corner } $body]} { return "gate 4 rounds" }
            if {[regexp {^cell \S+ pins \S+ corner } $body]} { return "gate runs" }
        }
        arc.sp {
            if {[regexp {^cell \S+ arc \S+ corner } $body]} { return "ring arcs" }
        }
        ring.sp {
            if {[regexp {^ring \S+ corner } $body]} { return rings }
        }
    }
    error "a deck title of no known kind: '$title'"
}

# cpu seconds from bash times
proc cinaudit::times_cpu {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} {
        error "cannot read times output: '$text'"
    }
    set sum 0.0
    set fields [lindex $lines 1]
    if {[llength $fields] != 2} {
        error "cannot read times line: '[lindex $lines 1]'"
    }
    foreach f $fields {
        if {![regexp {^([0-9]+)m([0-9]+(\.[0-9]+)?)s$} $f -> m sec]} {
            error "cannot read time '$f' in '[lindex $lines 1]'"
        }
        set sum [expr {$sum + 60 * $m + $sec}]
    }
    return $sum
}
