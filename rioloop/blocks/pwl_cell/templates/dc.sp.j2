{{ bench }} testbench of {{ cell.name }}, I_H = {{ "%g" % (ih * 1e6) }} uA, I_L = {{ "%g" % (il * 1e6) }} uA, I_R = {{ "%g" % (ir * 1e6) }} uA
* Rendered by rioloop.decks. The sweep starts at {{ "%g" % (start * 1e6) }} uA so that I_L - S/10 and I_R + S/10 lie on its grid.
.include ../netlist/{{ cell.name }}.spice
.param vdd=1.8

* Allow 100 Newton steps per sweep point instead of 50, because the point after I_L swings NB by a few
* hundred millivolts and failed to converge on the extracted netlist at ss, -40 C, 1.98 V with the default.
.options itl2=100

* supply and programming currents
vdd vdd 0 {vdd}
iih vdd ih {{ "%g" % (ih * 1e6) }}u
iil vdd il {{ "%g" % (il * 1e6) }}u
iir vdd ir {{ "%g" % (ir * 1e6) }}u
iix ix 0 0

* output loads, the input of the next stage
vmeter1 load1 i1 0
vmeter2 load2 i2 0
xload1 load1 load1 vdd vdd sg13_hv_pmos w=400u l=1u ng=40
xload2 load2 load2 vdd vdd sg13_hv_pmos w=400u l=1u ng=40

xdut vdd 0 ih il ir ix i1 i2 {{ cell.name }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iix {{ "%g" % (start * 1e6) }}u {{ "%g" % (stop * 1e6) }}u {{ "%g" % (step * 1e6) }}u
let i1 = i(vmeter1)
let i2 = i(vmeter2)
wrdata dc.txt i1 i2 v(ix) v(xdut.c1) v(xdut.c2) v(xdut.e12) v(xdut.b1) v(xdut.b2) v(xdut.e34)
.endc
.end
