# sky130 cells
define_cell sky130_fd_sc_hd__a2111oi_1
define_cell sky130_fd_sc_hd__mux4_2
define_cell sky130_fd_sc_hd__fa_1
define_cell sky130_fd_sc_hd__xor3_1
define_cell sky130_fd_sc_hd__nand4b_4
define_cell sky130_fd_sc_hd__ebufn_8

# sky130 ring arcs
define_arc sky130_fd_sc_hd__a2111oi_1 A1 Y
define_arc sky130_fd_sc_hd__mux4_2 S0 X
define_arc sky130_fd_sc_hd__fa_1 A SUM
define_arc sky130_fd_sc_hd__xor3_1 A X
define_arc sky130_fd_sc_hd__nand4b_4 B Y
define_arc sky130_fd_sc_hd__ebufn_8 A Z

# sg13g2 cells
define_cell sg13g2_a221oi_1 -kit ihp-sg13g2
define_cell sg13g2_mux4_1 -kit ihp-sg13g2
define_cell sg13g2_xor2_1 -kit ihp-sg13g2
define_cell sg13g2_nand4_1 -kit ihp-sg13g2
define_cell sg13g2_nand3b_1 -kit ihp-sg13g2
define_cell sg13g2_ebufn_8 -kit ihp-sg13g2

# sg13g2 ring arcs
define_arc sg13g2_a221oi_1 A1 Y
define_arc sg13g2_mux4_1 S0 X
define_arc sg13g2_xor2_1 A X
define_arc sg13g2_nand4_1 B Y
define_arc sg13g2_nand3b_1 B Y
define_arc sg13g2_ebufn_8 A Z
