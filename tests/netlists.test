source [file join [file dirname [info script]] common.tcl]

# reports/netlists.txt: plain and extracted side by side, and the wiring
# hand check

define_sky130A

set text {.subckt cx A B VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A VGND 0.1f
C1 B A 0.2f
C2 A n1 0.3f
C3 n1 Y 0.4f
C4 a Y 0.05f
.ends}

test netlists-wiring-sum {capacitors on the net, split by the far node, case-blind; a gate is no diffusion} -body {
    set w [cinaudit::net_wiring $text A {VGND VPWR B}]
    list [format %.4g [expr {[dict get $w fixed] * 1e15}]] [format %.4g [expr {[dict get $w moving] * 1e15}]] \
        [dict get $w diffusion]
} -result {0.3 0.35 0}

test netlists-wiring-diffusion {a source or a drain on the net is diffusion, in either place} -body {
    list [dict get [cinaudit::net_wiring "X0 A G n1 VNB nfet w=1 l=0.15" A {}] diffusion] \
        [dict get [cinaudit::net_wiring "X0 n1 G a VNB nfet w=1 l=0.15" A {}] diffusion] \
        [dict get [cinaudit::net_wiring "X0 n1 A n2 VNB nfet w=1 l=0.15" A {}] diffusion]
} -result {1 1 0}

test netlists-wiring-garbled {a garbled capacitor fails} -body {
    cinaudit::net_wiring "C0 A VGND 0.1q" A {VGND}
} -returnCodes error -result {capacitor C0: value '0.1q' is not a number}

# fixed 1 fF, moving 0.6 fF, window 0.6: lo = 1 - 0.4 - 0.05 = 0.55 fF,
# hi = 1 + 1.6 + 0.05 = 2.65 fF
foreach {name w want} {
    below-lo 0.549 0
    above-lo 0.551 1
    below-hi 2.649 1
    above-hi 2.651 0
} {
    test netlists-check-$name "the wiring hand check just past its limits ($w fF)" -body {
        lindex [cinaudit::wiring_check [expr {$w * 1e-15}] 1e-15 0.6e-15 0.6] 0
    } -result $want
}

test netlists-check-bounds {the hand bounds by hand: 0.55 and 2.65 fF} -body {
    lassign [cinaudit::wiring_check 1e-15 1e-15 0.6e-15 0.6] ok lo hi
    list [format %.4f [expr {$lo * 1e15}]] [format %.4f [expr {$hi * 1e15}]]
} -result {0.5500 2.6500}

test netlists-check-bad {a window outside (0, 1] or a garbled share fails} -body {
    list [catch {cinaudit::wiring_check 1e-15 1e-15 0 1.2} e1] $e1 \
        [catch {cinaudit::wiring_check x 1e-15 0 0.6} e2] [string match {wiring_check:*} $e2]
} -result {1 {wiring_check: the window is a share of the swing in (0, 1], not 1.2} 1 1}

test netlists-window {the window is the header's slew thresholds of the edge (20% to 80% here)} -body {
    set header [dict get [cinaudit::corner tt] header]
    lmap k {rise_capacitance fall_capacitance capacitance} {format %.3f [cinaudit::kind_window $header $k]}
} -result {0.600 0.600 0.600}

test netlists-no-extracted {a cell with no extracted netlist fails naming the file} -body {
    define_test_cells cinaudit_test__cap2
    cinaudit::netlists_rows
} -cleanup {
    set cinaudit::netlist_root ""
} -returnCodes error -match glob -result {netlists report: cinaudit_test__cap2: no extracted netlist *cinaudit_test__cap2.spice (make netlists writes it)}

test netlists-cells-extracted {the report reads the cells as plain, and a cell defined on the extracted netlist fails} -body {
    set cinaudit::cell_order {}
    define_cell sky130_fd_sc_hd__a2111oi_1 -netlist extracted
    cinaudit::netlists_rows
} -returnCodes error -result {netlists report: sky130_fd_sc_hd__a2111oi_1 is defined on the extracted netlist; the report reads the cells as plain}

# the committed report, read back at one row

proc report_row {cell pin kind corner_name} {
    foreach l [split [read_text [need_build reports/netlists.txt]] \n] {
        if {[string index $l 0] eq "#"} continue
        if {[lrange $l 0 3] eq [list $cell $pin $kind $corner_name]} { return $l }
    }
    error "reports/netlists.txt has no row $cell $pin $kind $corner_name"
}

test netlists-readback {one row (ff, written on both netlists): plain and extracted equal the written samples, wiring their difference, the capacitor sums a plain sum of the netlist's lines} -body {
    set cell sky130_fd_sc_hd__a2111oi_1
    set row [report_row $cell A1 rise_capacitance ff]
    lassign $row - - - - ship plain - extr - wire fixed moving
    set bad {}
    foreach {nl v} [list plain $plain extracted $extr] {
        set lib [read_text [file join $::root liberty $nl cinaudit_ff.lib]]
        set lv [expr {[lib_pin_attr $lib $cell A1 rise_capacitance] * [lib_cap_unit $lib] * 1e15}]
        if {![within $v $lv 0.001]} { lappend bad "$nl $v fF, the written sample $lv fF" }
    }
    if {abs($wire - ($extr - $plain)) > 0.0002} { lappend bad "wiring $wire fF is not $extr - $plain" }
    # the sums over the netlist's C lines with A1 on one end
    set f 0.0
    set m 0.0
    foreach l [split [read_text [file join $::root netlists extracted $cell.spice]] \n] {
        if {![regexp {^C\S* (\S+) (\S+) ([0-9.]+)f?$} $l -> a b v]} continue
        if {$a ne "A1" && $b ne "A1"} continue
        set far [expr {$a eq "A1" ? $b : $a}]
        if {$far in {VGND VPWR VNB VPB A2 B1 C1 D1}} { set f [expr {$f + $v}] } else { set m [expr {$m + $v}] }
    }
    if {abs($fixed - $f) > 0.0001 || abs($moving - $m) > 0.0001} {
        lappend bad "fixed $fixed and moving $moving fF, the netlist's sums $f and $m fF"
    }
    set bad
} -result {}

cleanupTests
