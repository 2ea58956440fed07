* second file of an .include cycle
.include inc_a.spice
