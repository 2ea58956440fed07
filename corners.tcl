define_kit sky130A \
    -library sky130_fd_sc_hd \
    -models libs.tech/combined/sky130.lib.spice \
    -spiceinit libs.tech/combined/spinit \
    -spice libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    -lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
    -liberty_dir libs.ref/sky130_fd_sc_hd/lib

# tt slews: 20 ps for the fastest edge a stage sees, 500 ps a third of the
# kit's max_transition, 250 ps where tools/slew_sweep.tcl found the least
# three-point error (cinaudit manual, Slew grid)
define_corner tt -kit sky130A -liberty sky130_fd_sc_hd__tt_025C_1v80.lib -models tt \
    -slews {0.02 0.25 0.5}
