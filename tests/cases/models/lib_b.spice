* second library of a .lib cycle
.lib x
.lib ../models/lib_a.spice tt
.endl
