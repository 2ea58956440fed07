define_kit sky130A \
    -library sky130_fd_sc_hd \
    -models libs.tech/combined/sky130.lib.spice \
    -spiceinit libs.tech/combined/spinit \
    -spice libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    -lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
    -liberty_dir libs.ref/sky130_fd_sc_hd/lib \
    -mag libs.ref/sky130_fd_sc_hd/mag \
    -magicrc libs.tech/magic/sky130A.magicrc \
    -netgen libs.tech/netgen/sky130A_setup.tcl

# tt slews: 20 ps for the fastest edge a stage sees, 500 ps a third of the
# kit's max_transition, 250 ps where tools/slew_sweep.tcl found the least
# three-point error (cinaudit manual, Slew grid)
define_corner tt -kit sky130A -liberty sky130_fd_sc_hd__tt_025C_1v80.lib -models tt \
    -slews {0.02 0.25 0.5}

# ss and ff keep s1 and s3 of tt, because every corner's max_transition is
# 1.5 ns and its own index (0.01 to 5 ns at ss, 0.01 to 1.5 ns at ff) holds
# them; s2 is the slew_sweep choice (cinaudit manual, Slew grid)
define_corner ss -kit sky130A -liberty sky130_fd_sc_hd__ss_100C_1v60.lib -models ss \
    -slews {0.02 0.15 0.5}
define_corner ff -kit sky130A -liberty sky130_fd_sc_hd__ff_n40C_1v95.lib -models ff \
    -slews {0.02 0.2 0.5}
