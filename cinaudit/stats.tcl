proc cinaudit::check_numbers {cmd values} {
    if {![llength $values]} {
        error "$cmd: no values"
    }
    foreach v $values {
        if {![string is double -strict $v]} {
            error "$cmd: '$v' is not a number"
        }
    }
}

proc cinaudit::median {values} {
    check_numbers median $values
    set s [lsort -real $values]
    set n [llength $s]
    if {$n % 2} {
        return [lindex $s [expr {$n / 2}]]
    }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# linear interpolation at q*(n-1)
proc cinaudit::quantile {values q} {
    check_numbers quantile $values
    set s [lsort -real $values]
    set pos [expr {$q * ([llength $s] - 1)}]
    set i [expr {int(floor($pos))}]
    set f [expr {$pos - $i}]
    if {$i + 1 >= [llength $s]} { return [lindex $s end] }
    return [expr {[lindex $s $i] + $f * ([lindex $s [expr {$i + 1}]] - [lindex $s $i])}]
}

# worst or best key
proc cinaudit::pick {which items} {
    if {![dict size $items]} {
        error "pick: no items"
    }
    set best ""
    foreach k [lsort -dictionary [dict keys $items]] {
        set v [dict get $items $k]
        if {![string is double -strict $v]} {
            error "pick: $k has no number ('$v')"
        }
        set a [expr {abs($v)}]
        if {$best eq ""
            || ($which eq "worst" && $a > $ba)
            || ($which eq "best" && $a < $ba)} {
            set best $k
            set ba $a
        }
    }
    if {$which ni {worst best}} {
        error "pick: worst or best, not '$which'"
    }
    return $best
}
