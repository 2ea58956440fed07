* two sections that both pull in one file
.lib tt
.lib diamond.spice left
.lib diamond.spice right
.endl
.lib left
.include common.spice
.endl
.lib right
.include common.spice
.endl
