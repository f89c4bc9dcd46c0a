* hand-made netlist of rioloop.extract's form: E12 has two nodes of its own besides the main one
.subckt cell E12 E34 VSS
Rw1 E12 E12__1 0.1
Rw2 E12 e12__2 0.1
Cw1 E12 VSS 10f
Cw2 E12__1 VSS 2e-15
Cw3 E12__1 E34 2f
Cw4 e12__2 E34 2f
Cw5 E34 E34__1 7f
Cw6 E34__1 E34 0.5f
.ends cell
