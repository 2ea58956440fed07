# seven stages of one cell, each its ring arc under the switching state
# that the pin's written capacitances use
define_ring sky130_fd_sc_hd__a2111oi_1 -stages {sky130_fd_sc_hd__a2111oi_1 A1} -n 7
define_ring sky130_fd_sc_hd__mux4_2 -stages {sky130_fd_sc_hd__mux4_2 S0} -n 7
define_ring sky130_fd_sc_hd__fa_1 -stages {sky130_fd_sc_hd__fa_1 A} -n 7
define_ring sky130_fd_sc_hd__xor3_1 -stages {sky130_fd_sc_hd__xor3_1 A} -n 7
define_ring sky130_fd_sc_hd__nand4b_4 -stages {sky130_fd_sc_hd__nand4b_4 B} -n 7

# ebufn_8 A to Z does not invert, so it runs with the five inverting arcs
define_ring sky130_fd_sc_hd__ebufn_8_mixed -stages {
    sky130_fd_sc_hd__ebufn_8 A
    sky130_fd_sc_hd__a2111oi_1 A1
    sky130_fd_sc_hd__mux4_2 S0
    sky130_fd_sc_hd__fa_1 A
    sky130_fd_sc_hd__xor3_1 A
    sky130_fd_sc_hd__nand4b_4 B
}
