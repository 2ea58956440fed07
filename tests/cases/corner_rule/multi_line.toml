include = "signoff/cinaudit-extracted.limits.toml"

[library]
cells = [
  "sky130_fd_sc_hd__a2111oi_1",
  "sky130_fd_sc_hd__nand4b_4",
]

[[corner]]
name = "tt"
lib = [
  # written by make
  "build/lib/extracted/tt/cinaudit.lib",  # the merged library
  "build/lib/extracted/tt/other.lib",
]

# left out by gate 1
[[corner]]
name = "ss"

[[corner]]
lib = [ "build/lib/extracted/ff/cinaudit.lib" ]
name = "ff"

[[fault]]
patch = "tests/faults/miller_reversed.patch"
command = "make test-miller"
