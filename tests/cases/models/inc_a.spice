* first file of an .include cycle
.include inc_b.spice
