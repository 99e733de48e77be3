* STAND-IN COMPARATOR
* Q turns high when INP - INN exceeds the global parameter offset_v, over a width of width_v.
.subckt comparator VDD VSS INP INN CLK Q QB
bq Q VSS v = v(VDD)*(0.5 + 0.5*tanh((v(INP) - v(INN) - offset_v)/width_v))
bqb QB VSS v = v(VDD)*(0.5 - 0.5*tanh((v(INP) - v(INN) - offset_v)/width_v))
.ends
