source [file join [file dirname [info script]] common.tcl]

# both kits, and a corner whose Liberty gives no supplies
define_sky130A
set ::supplies [file join $::casedir supplies]
define_corner lefsup -kit sky130A -liberty [file join $::supplies supplies.lib] -models tt \
    -slews [corner_slews tt]
set ::tmp [scratch]
set ::env(CINAUDIT_CACHE) [file join $::tmp cache]

proc define_supply_cell {cell} {
    set cinaudit::netlist_root $::supplies
    try {
        define_cell $cell -corner lefsup -lef [file join $::supplies supplies.lef]
    } finally {
        set cinaudit::netlist_root ""
    }
}

# pin and volts pairs, sorted by pin
proc volts {cell corner_name} {
    set out {}
    dict for {pin v} [cinaudit::supply_volts $cell $corner_name] {
        lappend out $pin [format %g $v]
    }
    return [lsort -stride 2 $out]
}

# ihp-sg13g2 as corners.tcl defines it, with other netlists
proc define_sg13g2 {netlists} {
    define_kit ihp-sg13g2 \
        -library sg13g2_stdcell \
        -models libs.tech/ngspice/models/cornerMOSlv.lib \
        -spiceinit libs.tech/ngspice/.spiceinit \
        -spice libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
        -lef libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
        -liberty_dir libs.ref/sg13g2_stdcell/lib \
        -gds libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
        -magicrc libs.tech/magic/ihp-sg13g2.magicrc \
        -netgen libs.tech/netgen/ihp-sg13g2_setup.tcl \
        -netlists $netlists
}

# xor one byte with 1 and drop the file's memoised hash
proc flip_byte {file offset} {
    set f [open $file r+]
    fconfigure $f -translation binary
    seek $f $offset
    binary scan [read $f 1] cu byte
    seek $f $offset
    puts -nonewline $f [binary format cu [expr {$byte ^ 1}]]
    close $f
    unset -nocomplain cinaudit::file_sha($file)
}

# supplies from the LEF

test kit-supply-none {no voltage_map, no pg_pin and no USE POWER or USE GROUND pin in the macro: define_cell fails naming the missing supplies} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_supply_cell supplies_test__nouse
} -returnCodes error -match glob -result {define_cell: supplies_test__nouse: no supply: */supplies/supplies.lib has no voltage_map and no pg_pin, and MACRO supplies_test__nouse in */supplies/supplies.lef has no USE POWER pin}

test kit-supply-no-ground {a macro with a USE POWER pin and no USE GROUND pin fails naming the ground} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_supply_cell supplies_test__noground
} -returnCodes error -match glob -result {define_cell: supplies_test__noground: no supply: * MACRO supplies_test__noground in * has no USE GROUND pin}

test kit-supply-not-port {a LEF supply pin that is not a port of the netlist fails naming the pin} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_supply_cell supplies_test__noport
} -returnCodes error -match glob -result {define_cell: supplies_test__noport: LEF supply pin VSS (primary_ground) is not a port of */supplies/plain/supplies_test__noport.spice (ports: A VDD VGND Y)}

test kit-supply-volts-lef {LEF supplies: the power pin at the header's nom_voltage, the ground pin at 0 V} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_supply_cell supplies_test__inv
    list [lsort -unique [lmap p [dict get [cinaudit::cell supplies_test__inv] pg_pins] {dict get $p source}]] \
        [volts supplies_test__inv lefsup]
} -result {lef {VDD 1.8 VSS 0}}

test kit-supply-volts-map {a sky130 cell takes its supplies from the voltage_map of each corner} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_cell sky130_fd_sc_hd__nand4b_4
    list [volts sky130_fd_sc_hd__nand4b_4 tt] [volts sky130_fd_sc_hd__nand4b_4 ff]
} -result {{VGND 0 VNB 0 VPB 1.8 VPWR 1.8} {VGND 0 VNB 0 VPB 1.95 VPWR 1.95}}

test kit-supply-volts-sg13g2 {sg13g2_nand4_1: VDD at each corner's nom_voltage, VSS at 0 V} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_cell sg13g2_nand4_1 -kit ihp-sg13g2 -netlist sg13g2-plain
    list [volts sg13g2_nand4_1 typ] [volts sg13g2_nand4_1 fast] [volts sg13g2_nand4_1 slow]
} -result {{VDD 1.2 VSS 0} {VDD 1.32 VSS 0} {VDD 1.08 VSS 0}}

test kit-lef-macro-prefix {a macro whose name begins a later one's (sg13g2_inv_1, sg13g2_inv_16) ends at its own END} -body {
    set body [cinaudit::lef_macro [dict get [cinaudit::kit ihp-sg13g2] lef] sg13g2_inv_1]
    regexp -all -inline {PIN \S+} $body
} -result {{PIN VDD} {PIN Y} {PIN A} {PIN VSS}}

test kit-lef-macro-area {sky130's inv_1 and inv_16 read their own SIZE, and a macro the LEF lacks fails, naming it} -body {
    set lef [dict get [cinaudit::kit sky130A] lef]
    list [cinaudit::lef_area $lef sky130_fd_sc_hd__inv_1] [cinaudit::lef_area $lef sky130_fd_sc_hd__inv_16] \
        [catch {cinaudit::lef_macro $lef sky130_fd_sc_hd__inv_99} m] [string match "no MACRO sky130_fd_sc_hd__inv_99 in *" $m]
} -result {3.7536 20.0192 1 1}

# osdi modules

test kit-spiceinit-sg13g2 {the ihp-sg13g2 run folder .spiceinit loads four osdi modules through $PDK_ROOT/ihp-sg13g2, names no $PDK and runs one thread} -body {
    set text [cinaudit::spiceinit_text [cinaudit::kit ihp-sg13g2]]
    set lines [split $text \n]
    list [llength [lsearch -all -regexp $lines {^osdi\s+'\$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/osdi/\w+\.osdi'$}]] \
        [llength [lsearch -all -regexp $lines {^osdi\s}]] \
        [string first {$PDK/} $text] [string first {${PDK}} $text] \
        [expr {"set num_threads=1" in $lines}] [llength [cinaudit::osdi_files $text]]
} -result {4 4 -1 -1 1 4}

test kit-osdi-missing {an osdi line whose file is missing or that cannot be expanded fails naming the line} -body {
    set out {}
    foreach line {{osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/nosuch.osdi'}
                  {osdi '$PDK/libs.tech/ngspice/osdi/psp103.osdi'}} {
        lappend out [catch {cinaudit::osdi_files "set num_threads=1\n$line\n"} m] $m
    }
    join $out \n
} -match glob -result {1
osdi line 'osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/nosuch.osdi'': no such file */ihp-sg13g2/libs.tech/ngspice/osdi/nosuch.osdi
1
osdi line 'osdi '$PDK/libs.tech/ngspice/osdi/psp103.osdi'': cannot expand $PDK/libs.tech/ngspice/osdi/psp103.osdi}

test kit-osdi-key {DR 46: one byte changed in a loaded osdi module gives a new deck key, and changed back gives the first key again} -setup {
    set pdk $::env(PDK_ROOT)
    set copies [file join $::tmp pdk]
    set osdi [file join $copies ihp-sg13g2 libs.tech ngspice osdi]
    file delete -force $copies
    file mkdir $osdi
    foreach f [glob -directory [file join $pdk ihp-sg13g2 libs.tech ngspice osdi] *.osdi] {
        file copy $f $osdi
    }
    set ::env(PDK_ROOT) $copies
} -body {
    set deck "* cinaudit deck: kit test\n.end\n"
    set netlist [list [file join $::root netlists sg13g2-plain sg13g2_nand4_1.spice]]
    set loaded [cinaudit::osdi_files [cinaudit::spiceinit_text [cinaudit::kit ihp-sg13g2]]]
    set module [lsearch -inline -glob $loaded */psp103.osdi]

    set first [cinaudit::deck_key $deck $netlist typ]
    flip_byte $module 4096
    set changed [cinaudit::deck_key $deck $netlist typ]
    flip_byte $module 4096
    set back [cinaudit::deck_key $deck $netlist typ]

    list [llength [lsearch -all -glob $loaded $copies/*]] [expr {$changed ne $first}] [expr {$back eq $first}]
} -cleanup {
    set ::env(PDK_ROOT) $pdk
} -result {4 1 1}

# kits, netlists and corners

test kit-define-netlists {define_kit refuses an odd -netlists list, a kind other than plain or extracted, and another kit's netlist name} -body {
    set out {}
    foreach netlists {sg13g2-plain {sg13g2-plain spice} {plain plain}} {
        catch {define_sg13g2 $netlists} m
        lappend out $m
    }
    lappend out "[cinaudit::netlist_kit plain] [cinaudit::netlist_kit sg13g2-plain] [cinaudit::netlist_kind sg13g2-plain]"
    join $out \n
} -result {define_kit: ihp-sg13g2: -netlists needs name and kind pairs, got 'sg13g2-plain'
define_kit: ihp-sg13g2: netlist sg13g2-plain: the kind must be plain or extracted, got 'spice'
define_kit: ihp-sg13g2: netlist plain is already a netlist of kit sky130A
sky130A ihp-sg13g2 plain}

test kit-define-refused-keeps-no-netlist {a refused define_kit registers none of its netlist names} -body {
    catch {define_sg13g2 {sg13g2-extra plain plain plain}}
    catch {cinaudit::netlist_of sg13g2-extra} m
    set m
} -match glob -result {netlist: no netlist 'sg13g2-extra' defined *}

test kit-corner-clash {define_corner refuses another kit's corner name, and the corner keeps its kit} -body {
    list [catch {define_corner tt -kit ihp-sg13g2 -liberty sg13g2_stdcell_typ_1p20V_25C.lib -models mos_tt \
                     -slews {0.02 0.06 0.55}} m] $m \
        [dict get [cinaudit::corner tt] kit] [cinaudit::kit_corners ihp-sg13g2]
} -result {1 {define_corner: tt is already a corner of kit sky130A} sky130A {typ fast slow}}

# cells and rings of the other kit

test kit-cell-listed {with sky130A's plain netlist current, an SG13G2 cell is listed and not read} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_cell sg13g2_a221oi_1 -kit ihp-sg13g2
    list [catch {cinaudit::cell sg13g2_a221oi_1} m] $m \
        [cinaudit::cell_kit sg13g2_a221oi_1] [cinaudit::listed_elsewhere sg13g2_a221oi_1]
} -match glob -result {1 {cell: no cell 'sg13g2_a221oi_1' defined *} ihp-sg13g2 1}

test kit-ring-mixed {a ring of listed SG13G2 cells is listed, and one whose stages mix the kits fails} -setup {
    set cinaudit::current_netlist plain
} -body {
    define_cell sky130_fd_sc_hd__nand4b_4
    define_cell sg13g2_xor2_1 -kit ihp-sg13g2
    define_ring sg13g2_xor2_1 -stages {sg13g2_xor2_1 A} -n 7
    list [dict get $cinaudit::kit_rings ihp-sg13g2] [catch {cinaudit::ring sg13g2_xor2_1}] \
        [catch {define_ring kit_mixed -stages {sky130_fd_sc_hd__nand4b_4 B sg13g2_xor2_1 A sky130_fd_sc_hd__nand4b_4 B}} m] $m
} -result {sg13g2_xor2_1 1 1 {define_ring: kit_mixed: its stages are cells of more than one kit}}

cleanupTests
