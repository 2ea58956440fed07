# The receiver model at another slew, read as OpenSTA reads the written
# tables: C1 and C2 linear in the slew between neighbouring index points,
# C(s) = (C1*(V50-Vlo) + C2*(Vhi-V50)) / (Vhi-Vlo). Outside the index the
# model is not defined: an error, not a clamp.

# Linear interpolation in a table XS (rising) -> YS at X inside [x0, xn].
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

# C(s) from the two receiver tables of one edge; W1 and W2 are the voltage
# spans of C1 (start of the edge to the input threshold) and C2 (from there
# to the end threshold).
proc cinaudit::receiver_model {index c1 c2 w1 w2 s} {
    set a [interp1 $index $c1 $s]
    set b [interp1 $index $c2 $s]
    return [expr {($a * $w1 + $b * $w2) / double($w1 + $w2)}]
}

# The voltage spans of C1 and C2 on EDGE, as shares of the swing.
proc cinaudit::edge_spans {h edge} {
    set v [dict get [edge_geometry $h $edge 1.0] v]
    return [list [expr {abs([lindex $v 2] - [lindex $v 1])}] [expr {abs([lindex $v 3] - [lindex $v 2])}]]
}
