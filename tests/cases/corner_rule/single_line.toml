# two corners on one line each
include = "signoff/cinaudit-plain.limits.toml"

[[corner]]
name = "tt"
lib = ["build/lib/plain/tt/cinaudit.lib"]

[library]
cells = ["sky130_fd_sc_hd__a2111oi_1", "sky130_fd_sc_hd__nand4b_4"]

[[corner]]
name = "ss"   # ss_100C_1v60
lib = [ "build/lib/plain/ss/cinaudit.lib", "build/lib/plain/ss/extra#1.lib" ]

[[rebuilt]]
committed = "liberty/plain/cinaudit_tt.lib"
built = "build/lib/plain/tt/cinaudit.lib"
