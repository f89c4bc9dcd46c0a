* hand-made netlist of Magic's form through signoff: inner nets in lower case
.subckt cell E12 E34 VSS
X0 e12 VSS VSS VSS sg13_hv_nmos w=10u l=2u
Cw0 e12 VSS 8f
Cw1 E12 VSS
+ 4.0e-15
Cw2 e12 e34 5e-15
Cw3 e12 e34 1f
.ends cell
