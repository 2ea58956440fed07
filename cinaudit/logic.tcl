proc cinaudit::logic_tokens {expr where} {
    set toks {}
    set s [string trim $expr]
    while {$s ne ""} {
        if {[regexp {^\s+(.*)$} $s -> rest]} {
            # space between operands: AND
            set s $rest
            set prev [lindex $toks end]
            if {$prev ne "" && $prev ni {( ! & | ^} && [regexp {^[A-Za-z_0-9(!]} $s]} {
                lappend toks &
            }
        } elseif {[regexp {^([A-Za-z_][A-Za-z_0-9\[\]]*|[01])(.*)$} $s -> id rest]} {
            lappend toks $id
            set s $rest
        } elseif {[regexp {^([()!'&*|+^])(.*)$} $s -> op rest]} {
            lappend toks [string map {* & + |} $op]
            set s $rest
        } else {
            error "logic: cannot read '$s' in $where '$expr'"
        }
    }
    return $toks
}

# expression over the array v
proc cinaudit::logic_compile {expr where} {
    set toks [logic_tokens $expr $where]
    set i 0
    set out [logic_or $toks i $expr $where]
    if {$i != [llength $toks]} {
        error "logic: unexpected '[lindex $toks $i]' in $where '$expr'"
    }
    return $out
}

proc cinaudit::logic_or {toks i_var expr where} {
    upvar 1 $i_var i
    set a [logic_and $toks i $expr $where]
    while {[lindex $toks $i] eq "|"} {
        incr i
        set a "($a || [logic_and $toks i $expr $where])"
    }
    return $a
}

proc cinaudit::logic_and {toks i_var expr where} {
    upvar 1 $i_var i
    set a [logic_xor $toks i $expr $where]
    while {[lindex $toks $i] eq "&"} {
        incr i
        set a "($a && [logic_xor $toks i $expr $where])"
    }
    return $a
}

proc cinaudit::logic_xor {toks i_var expr where} {
    upvar 1 $i_var i
    set a [logic_unary $toks i $expr $where]
    while {[lindex $toks $i] eq "^"} {
        incr i
        set a "(($a) != ([logic_unary $toks i $expr $where]))"
    }
    return $a
}

proc cinaudit::logic_unary {toks i_var expr where} {
    upvar 1 $i_var i
    set t [lindex $toks $i]
    if {$t eq "!"} {
        incr i
        return "(!([logic_unary $toks i $expr $where]))"
    }
    if {$t eq "("} {
        incr i
        set a [logic_or $toks i $expr $where]
        if {[lindex $toks $i] ne ")"} {
            error "logic: missing ')' in $where '$expr'"
        }
        incr i
    } elseif {$t in {0 1}} {
        incr i
        set a $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        incr i
        set a "\$v([logic_key $t])"
    } else {
        error "logic: unexpected '$t' in $where '$expr'"
    }
    while {[lindex $toks $i] eq "'"} {
        incr i
        set a "(!($a))"
    }
    return $a
}

proc cinaudit::logic_support {expr where} {
    set out {}
    foreach t [logic_tokens $expr $where] {
        if {[regexp {^[A-Za-z_]} $t] && $t ni $out} { lappend out $t }
    }
    return $out
}

# map a bus bit's brackets, which would run as a command inside an array index
proc cinaudit::logic_key {pin} {
    return [string map {[ < ] >} $pin]
}

proc cinaudit::logic_eval {compiled values} {
    foreach {pin x} $values { set v([logic_key $pin]) $x }
    return [expr $compiled ? 1 : 0]
}

# first pin most significant
proc cinaudit::logic_states {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set st {}
        for {set b 0} {$b < $n} {incr b} {
            lappend st [lindex $pins $b] [expr {($k >> ($n - 1 - $b)) & 1}]
        }
        lappend out $st
    }
    return $out
}
