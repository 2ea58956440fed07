# The kit and the corners cinaudit characterises. Corners are data: each
# names a shipped Liberty (whose header gives voltage, temperature,
# thresholds and units) and a section of the kit's model library.
# Slews are in the Liberty's time unit (ns): s1 < s2 < s3, s2 the reference
# slew of the scalar values.

define_kit sky130A \
    -library sky130_fd_sc_hd \
    -models libs.tech/combined/sky130.lib.spice \
    -spiceinit libs.tech/combined/spinit \
    -spice libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    -lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
    -liberty_dir libs.ref/sky130_fd_sc_hd/lib

define_corner tt -kit sky130A -liberty sky130_fd_sc_hd__tt_025C_1v80.lib -models tt \
    -slews {0.02 0.25 0.5}
