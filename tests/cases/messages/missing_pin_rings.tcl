define_ring sky130_fd_sc_hd__a2111oi_1 -stages {sky130_fd_sc_hd__a2111oi_1 A1} -n 7
define_ring sky130_fd_sc_hd__fa_1_mixed -stages {
    sky130_fd_sc_hd__a2111oi_1 A1
    sky130_fd_sc_hd__fa_1 CI
    sky130_fd_sc_hd__xor3_1 A
}
