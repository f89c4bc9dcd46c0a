v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path pwl_cell.sym]]/../build/netlist/pwl_cell.spice])"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IB dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IH dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=IL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IR dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IX dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=I1 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=I2 dir=out}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {layer=7 hcenter=true}
T {IB} -75 -46 0 0 0.2 0.2 {layer=7}
T {IH} -75 -26 0 0 0.2 0.2 {layer=7}
T {IL} -75 -6 0 0 0.2 0.2 {layer=7}
T {IR} -75 14 0 0 0.2 0.2 {layer=7}
T {IX} -75 34 0 0 0.2 0.2 {layer=7}
T {I1} 75 -16 0 1 0.2 0.2 {layer=7}
T {I2} 75 4 0 1 0.2 0.2 {layer=7}
