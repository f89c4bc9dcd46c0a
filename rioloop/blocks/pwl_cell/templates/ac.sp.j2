ac testbench of {{ cell.name }}, bandwidth from ix to i2 at ix = {{ "%g" % (ix * 1e6) }} uA, I_L = {{ "%g" % (il * 1e6) }} uA, I_R = {{ "%g" % (ir * 1e6) }} uA
* Rendered by rioloop.decks.
.include ../netlist/{{ cell.name }}.spice
.param vdd=1.8

* supply, programming currents and the input with its ac part
vdd vdd 0 {vdd}
iib vdd ib {{ "%g" % (ib * 1e6) }}u
iih vdd ih {{ "%g" % (ih * 1e6) }}u
iil vdd il {{ "%g" % (il * 1e6) }}u
iir vdd ir {{ "%g" % (ir * 1e6) }}u
iix ix 0 dc {{ "%g" % (ix * 1e6) }}u ac 1

* output loads, the input of the next stage
vmeter1 load1 i1 0
vmeter2 load2 i2 0
xload1 load1 load1 vdd vdd sg13_hv_pmos w=400u l=1u ng=40
xload2 load2 load2 vdd vdd sg13_hv_pmos w=400u l=1u ng=40

xdut vdd 0 ib ih il ir ix i1 i2 {{ cell.name }}

.control
set num_threads=1
ac dec 50 1k 10g
let gain = abs(i(vmeter2))
meas ac gain_low find gain at=1k
let corner_gain = gain_low / sqrt(2)
meas ac bandwidth_hz when gain=corner_gain fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
print bandwidth_mhz
.endc
.end
