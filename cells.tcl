# The cells cinaudit characterises, one define_cell a cell; overrides
# (sensitise, define_pin_cap) stand beside their cell.

define_cell sky130_fd_sc_hd__a2111oi_1
define_cell sky130_fd_sc_hd__nand4b_4
