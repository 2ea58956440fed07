source [file join [file dirname [info script]] common.tcl]

# ebufn_1, cut from the kit into the fixtures: its enabled driver is weaker
# than ebufn_8's
define_sky130A
set cinaudit::netlist_root [file join $::root tests fixtures netlists]
define_cell sky130_fd_sc_hd__ebufn_1 -corner tt

test pull-default {a pin that drives a three-state output is pulled by 100 kohm unless -pull says otherwise; Z itself is not} -body {
    list [dict get [cinaudit::plan sky130_fd_sc_hd__ebufn_1 A] pull] \
        [dict get [cinaudit::plan sky130_fd_sc_hd__ebufn_1 Z] pull]
} -result {100000.0 0}

test pull-settle {a pulled point waits five time constants of the pull into its load plus 20 fF after each edge} -body {
    set header [dict get [cinaudit::corner tt] header]
    set a [cinaudit::point_timing $header 250e-12 5e-15 0]
    set b [cinaudit::point_timing $header 250e-12 5e-15 100e3]
    set rise [expr {[dict get $b tb] - [dict get $a tb]}]
    set both [expr {[dict get $b tc] - [dict get $a tc]}]
    list [format %.4g $rise] [format %.4g $both]
} -result {1.25e-08 2.5e-08}

test pull-deck {a TE_B point loads Z with the load and pulls it to VGND with the pull, on a bench whose frame leaves both open} -body {
    set p [define_pin_cap sky130_fd_sc_hd__ebufn_1 TE_B -pull 20]
    set pt [cinaudit::charge_point charge.sp 1 sky130_fd_sc_hd__ebufn_1 TE_B switch [dict get $p switch] Z \
        [dict get $p sense] [corner_s2 tt] [dict get $p load] [dict get $p pull] tt "TE_B s2"]
    set deck [cinaudit::charge_deck pincap.sp sky130_fd_sc_hd__ebufn_1 tt [list [dict get $pt text]] [dict create pins TE_B]]
    list [lindex [regexp -line -inline {^rpull_z .*$} $deck] 0] [lindex [regexp -line -inline {^cload_z .*$} $deck] 0] \
        [regexp -all -inline -line {^alter (?:rpull|cload|rdrv)_\S+ = \S+$} [dict get $pt text]]
} -result {{rpull_z z vgnd 1e+15} {cload_z z 0 0} {{alter rdrv_a = 0.001} {alter rdrv_te_b = 0.001} {alter rdrv_z = 1e+15} {alter cload_z = 5e-15} {alter rpull_z = 20000}}}

test pull-20k-rail {with a pull of 20 kohm the enabled ebufn_1 leaves Z more than 2% of VDD low, and the switching run of TE_B stops with the rail check's message} -body {
    define_pin_cap sky130_fd_sc_hd__ebufn_1 TE_B -pull 20
    char_pin_cap sky130_fd_sc_hd__ebufn_1 TE_B -corner tt
} -returnCodes error -match glob -result {*switching output Z is at * V before the rise, not within 2% of VDD of its rail at 1.8 V*}

cleanupTests
