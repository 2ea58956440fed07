# sky130
define_kit sky130A \
    -library sky130_fd_sc_hd \
    -models libs.tech/combined/sky130.lib.spice \
    -spiceinit libs.tech/combined/spinit \
    -spice libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    -lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
    -liberty_dir libs.ref/sky130_fd_sc_hd/lib \
    -mag libs.ref/sky130_fd_sc_hd/mag \
    -magicrc libs.tech/magic/sky130A.magicrc \
    -netgen libs.tech/netgen/sky130A_setup.tcl \
    -netlists {plain plain extracted extracted}

# s2 is the median input slew of the corner's ring stages over the rings of
# both netlists, rounded to 10 ps, and make gates checks it against
# build/rings. s1 and s3 hold every ring slew of the corner inside the kit's
# own index (0.01 to 1.5 ns at tt and ff, 0.01 to 5 ns at ss). make all at
# commit 6c5bf1b gave ring slews of 20.5 to 479.1 ps at tt (164 stage edges),
# 29.2 to 716.7 ps at ss and 17.4 to 372.6 ps at ff

# tt ring median 64.71 ps
define_corner tt -kit sky130A -liberty sky130_fd_sc_hd__tt_025C_1v80.lib -models tt \
    -slews {0.015 0.06 0.55}

# ss ring median 93.40 ps
define_corner ss -kit sky130A -liberty sky130_fd_sc_hd__ss_100C_1v60.lib -models ss \
    -slews {0.02 0.09 0.8}

# ff ring median 49.18 ps
define_corner ff -kit sky130A -liberty sky130_fd_sc_hd__ff_n40C_1v95.lib -models ff \
    -slews {0.015 0.05 0.5}

# sg13g2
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
    -netlists {sg13g2-plain plain}

# take the model sections from the Liberty files' names (typ on mos_tt, fast
# on mos_ff, slow on mos_ss), because the kit names none for its corners, and
# gate 1 and signoff's reference median at each corner show a wrong pick.
# Until the SG13G2 rings run, the slews are those of sky130's like corner,
# with s1 at 20 ps inside the kit's index (from 18.6 ps)
define_corner typ -kit ihp-sg13g2 -liberty sg13g2_stdcell_typ_1p20V_25C.lib -models mos_tt \
    -slews {0.02 0.06 0.55}
define_corner fast -kit ihp-sg13g2 -liberty sg13g2_stdcell_fast_1p32V_m40C.lib -models mos_ff \
    -slews {0.02 0.05 0.5}
define_corner slow -kit ihp-sg13g2 -liberty sg13g2_stdcell_slow_1p08V_125C.lib -models mos_ss \
    -slews {0.02 0.09 0.8}
