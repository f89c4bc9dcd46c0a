{{ bench }} testbench of {{ cell.name }}, I_H = {{ "%g" % (ih * 1e6) }} uA, I_L = {{ "%g" % (il * 1e6) }} uA, I_R = {{ "%g" % (ir * 1e6) }} uA
* Rendered by rioloop.blocks.pwl_cell.decks. The sweep runs from {{ "%g" % (points[0] * 1e6) }} to {{ "%g" % (points[-1] * 1e6) }} uA in {{ points | length }} points,
* steps of {{ "%g" % (step * 1e6) }} uA within S/5 of each knee and {{ "%g" % (coarse * 1e6) }} uA elsewhere, so that I_L - S/10 and I_R + S/10 are points of it.
.include ../netlist/{{ cell.name }}.spice
.param vdd=1.8

* Allow 100 Newton steps per sweep point instead of 50, because the point after I_L swings NB by a few
* hundred millivolts and failed to converge on the extracted netlist at ss, -40 C, 1.98 V with the default.
.options itl2=100

* supply and programming currents
vdd vdd 0 {vdd}
iib vdd ib {{ "%g" % (ib * 1e6) }}u
iih vdd ih {{ "%g" % (ih * 1e6) }}u
iil vdd il {{ "%g" % (il * 1e6) }}u
iir vdd ir {{ "%g" % (ir * 1e6) }}u

* the input current: point k of the sweep is drawn when v(sweep) = k, and vmeterx reads it back as the scale
vsweep sweep 0 0
vmeterx ix ixm 0
bix ixm 0 i = pwl(v(sweep)
{%- for line in pwl %}
+ {{ line }}
{%- endfor %})

* output loads, the input of the next stage
vmeter1 load1 i1 0
vmeter2 load2 i2 0
xload1 load1 load1 vdd vdd sg13_hv_pmos w=400u l=1u ng=40
xload2 load2 load2 vdd vdd sg13_hv_pmos w=400u l=1u ng=40

xdut vdd 0 ib ih il ir ix i1 i2 {{ cell.name }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0 {{ (points | length) - 1 }} 1
let iin = i(vmeterx)
setscale iin
let i1 = i(vmeter1)
let i2 = i(vmeter2)
wrdata dc.txt i1 i2 v(ix) v(xdut.c1) v(xdut.c2) v(xdut.e12) v(xdut.b1) v(xdut.b2) v(xdut.e34)
.endc
.end
