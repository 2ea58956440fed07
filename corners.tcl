# The kit and the corners cinaudit characterises. Corners are data: each
# names a shipped Liberty (whose header gives voltage, temperature,
# thresholds and units) and a section of the kit's model library.
# Slews are in the Liberty's time unit (ns): s1 < s2 < s3 is every pin's
# base grid, s2 the reference slew of the scalar values; a pin's grid gains
# the probes that the base grid's linear reading misses.

define_kit sky130A \
    -library sky130_fd_sc_hd \
    -models libs.tech/combined/sky130.lib.spice \
    -spiceinit libs.tech/combined/spinit \
    -spice libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    -lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
    -liberty_dir libs.ref/sky130_fd_sc_hd/lib

# tt: s1..s3 = 20, 250, 500 ps, a first choice that the ring issue revisits:
# 20 ps for the fastest edges a stage sees, 500 ps a third of the kit's
# max_transition, s2 where the error of the three-point model between the
# slews is least. tools/slew_sweep.tcl on a2111oi_1 and nand4b_4 (tt,
# plain, 5 fF, switching state) gave the worst |error| at the interval
# middles and 90% of the last: 20/100/500 ps 5.64% (a2111oi_1 D1 rise at
# 300 ps), 20/250/500 ps 2.48% (nand4b_4 B rise at 375 ps), 20/200/400 ps
# 2.27%, 50/200/700 ps 5.28%.
define_corner tt -kit sky130A -liberty sky130_fd_sc_hd__tt_025C_1v80.lib -models tt \
    -slews {0.02 0.25 0.5}
