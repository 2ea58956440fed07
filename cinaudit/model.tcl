# raise an error outside the index rather than clamp
proc cinaudit::interp1 {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "interp1: needs two or more points and as many values (index $xs, values $ys)"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "interp1: index does not rise: $xs"
        }
    }
    set x0 [lindex $xs 0]
    set xn [lindex $xs end]

    # rounding slack at the ends
    set eps [expr {1e-9 * ($xn - $x0)}]
    if {$x < $x0 - $eps || $x > $xn + $eps} {
        error "interp1: $x is outside the index \[$x0, $xn\]: the model is not defined there"
    }

    for {set i 1} {$i < $n - 1 && $x > [lindex $xs $i]} {incr i} {}
    set xa [lindex $xs [expr {$i - 1}]]
    set xb [lindex $xs $i]
    set ya [lindex $ys [expr {$i - 1}]]
    set yb [lindex $ys $i]
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / double($xb - $xa)}]
}

# weighted C1 and C2
proc cinaudit::receiver_model {index c1 c2 w1 w2 s} {
    set a [interp1 $index $c1 $s]
    set b [interp1 $index $c2 $s]
    return [expr {($a * $w1 + $b * $w2) / double($w1 + $w2)}]
}

# spans of C1 and C2
proc cinaudit::edge_spans {header edge} {
    set v [dict get [edge_geometry $header $edge 1.0] v]
    return [list [expr {abs([lindex $v 2] - [lindex $v 1])}] [expr {abs([lindex $v 3] - [lindex $v 2])}]]
}
