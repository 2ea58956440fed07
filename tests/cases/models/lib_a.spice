* first library of a .lib cycle
.lib tt
.lib lib_b.spice x
.endl
