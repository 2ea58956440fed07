namespace eval cinaudit {
    # project root, the folder above this one
    variable root [file normalize [file join [file dirname [info script]] ..]]
    namespace export define_kit define_corner define_cell define_pin_cap sensitise \
        char_pin_cap char_pins char_gate char_ring_gate write_fragment merge_library write_findings write_methods \
        define_arc define_ring char_ring
}

foreach f {args liberty logic sensitise kit netlist extract cell deck pincap arc ring sta model grid stats fragment methods findings report gates release gate3 ring_report} {
    source [file join [file dirname [info script]] $f.tcl]
}

package provide cinaudit $cinaudit::version
