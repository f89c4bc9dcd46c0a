* {{ cell.name }} schematic, rendered by rioloop.decks from design/pwl_cell.toml
{%- macro mos(kind, name, drain, gate, source, instance="") %}
{%- set d = device[name] %}
x{{ instance or name }} {{ drain }} {{ gate }} {{ source }} {{ "VDD" if kind == "pmos" else "VSS" }} sg13_hv_{{ kind }} w={{ "%g" % (d.fingers * d.finger_w) }}u l={{ "%g" % d.l }}u ng={{ d.fingers }}
{%- endmacro %}
.subckt {{ cell.name }} VDD VSS IB IH IL IR IX I1 I2

* IX input
{{- mos("pmos", "ix_diode", "IX", "IX", "VDD") }}
{{- mos("pmos", "ix_copy_a", "NA", "IX", "VDD") }}
{{- mos("pmos", "ix_copy_b", "XB", "IX", "VDD") }}
{{- mos("pmos", "ix_cascode_b", "NB", "VBP", "XB") }}

* IX keeper, a path for the IX node when ix is zero
{{- mos("nmos", "ix_keeper", "IX", "IB", "VSS") }}

{%- for name, pin, node in (("ir", "IR", "NA"), ("il", "IL", "NB")) %}

* {{ pin }} input
{%- if cell.matching == "cascode" %}
{{- mos("nmos", name ~ "_diode_cascode", pin, "VREF", pin ~ "D") }}
{{- mos("nmos", name ~ "_diode", pin ~ "D", pin, "VSS") }}
{{- mos("nmos", name ~ "_copy_cascode", node, "VREF", pin ~ "C") }}
{{- mos("nmos", name ~ "_copy", pin ~ "C", pin, "VSS") }}
{%- else %}
{{- mos("nmos", name ~ "_diode", pin, pin, "VSS") }}
{{- mos("nmos", name ~ "_copy", node, pin, "VSS") }}
{%- endif %}
{%- endfor %}

* IH input and tail
{{- mos("nmos", "ih_diode_cascode", "IH", "VREF", "HD") }}
{{- mos("nmos", "ih_diode", "HD", "IH", "VSS") }}
{{- mos("nmos", "ih_tail", "E12", "IH", "VSS") }}

* IB input and the bias copies of the holder and the PMOS cascode
{{- mos("nmos", "ib_diode", "IB", "IB", "VSS") }}
{{- mos("nmos", "ib_bias_n", "PB", "IB", "VSS") }}
{{- mos("nmos", "ib_bias_p", "VBP", "IB", "VSS") }}

* rectifier A, its gate GA held one shift above NA
{{- mos("pmos", "rect_a_diode", "NA", "GA", "VDD") }}
{{- mos("pmos", "rect_a_copy", "B1", "GA", "VDD") }}

* rectifier B and its turn-around
{{- mos("nmos", "rect_b_diode_cascode", "NB", "VREF", "BD") }}
{{- mos("nmos", "rect_b_diode", "BD", "GB", "VSS") }}
{{- mos("nmos", "rect_b_copy_cascode", "NT", "VREF", "BC") }}
{{- mos("nmos", "rect_b_copy", "BC", "GB", "VSS") }}
{{- mos("pmos", "turn_diode", "NT", "NT", "VDD") }}
{{- mos("pmos", "turn_copy", "B2", "NT", "VDD") }}

* level shifts of the rectifier gates: a current from IB through rppd segments, sourced on the upper end and
* sunk at the lower end by matched copies, so that no shift current reaches NA or NB
{{- mos("nmos", "ib_shift", "SN", "IB", "VSS") }}
{{- mos("pmos", "shift_bias", "SN", "SN", "VDD") }}
{%- for side, top, bottom in (("a", "GA", "NA"), ("b", "NB", "GB")) %}
{{- mos("pmos", "shift_" ~ side ~ "_source", top, "SN", "VDD") }}
{%- for segment in range(segments) %}
xshift_{{ side }}_{{ segment }} {{ top if loop.first else "S" ~ side | upper ~ segment }} {{ bottom if loop.last else "S" ~ side | upper ~ (segment + 1) }} VSS rppd w={{ "%g" % resistor.shift.w }}u l={{ "%g" % resistor.shift.l }}u
{%- endfor %}
{{- mos("nmos", "shift_" ~ side ~ "_sink", bottom, "IB", "VSS") }}
{%- endfor %}

* bleeds, a DC path for B1 and B2 while their rectifier is off
{{- mos("pmos", "bleed", "B1", "SN", "VDD", "bleed_1") }}
{{- mos("pmos", "bleed", "B2", "SN", "VDD", "bleed_2") }}

* translinear loop, repeated unit devices
{%- for unit in range(cell.units) %}
xq1_{{ unit }} C1 B1 E12 VSS npn13G2
xq2_{{ unit }} C2 B2 E12 VSS npn13G2
xq3_{{ unit }} B1 B1 E34 VSS npn13G2
xq4_{{ unit }} B2 B2 E34 VSS npn13G2
{%- endfor %}

* output cascodes
{{- mos("nmos", "out_cascode", "I1", cell.output_cascode_gate, "C1", "out_cascode_1") }}
{{- mos("nmos", "out_cascode", "I2", cell.output_cascode_gate, "C2", "out_cascode_2") }}
{%- if cell.output_cascode_gate == "VCG" %}

* output cascode gate, two diode drops above VSS and fed from the shift bias; below VDD it keeps the collector of
* an output that is off clear of breakdown while E12 falls at turn-on
{{- mos("pmos", "out_gate_source", "VCG", "SN", "VDD") }}
{{- mos("nmos", "out_gate_upper", "VCG", "VCG", "CGM") }}
{{- mos("nmos", "out_gate_lower", "CGM", "CGM", "VSS") }}
{%- endif %}

* E34 holder
{{- mos("pmos", "holder_bias_diode", "PB", "PB", "VDD") }}
{{- mos("pmos", "holder_bias_copy", "SG", "PB", "VDD") }}
{{- mos("pmos", "holder_reference_copy", "VREF", "PB", "VDD") }}
{{- mos("nmos", "holder_follower", "SG", "VREF", "E34") }}
{{- mos("nmos", "holder_replica", "VREF", "VREF", "RT") }}
{{- mos("nmos", "holder_shunt", "E34", "SG", "VSS") }}
xholder_reference RT VSS VSS rppd w={{ "%g" % resistor.holder_reference.w }}u l={{ "%g" % resistor.holder_reference.l }}u
xholder_compensation SG VSS cap_cmim w={{ "%g" % capacitor.holder_compensation.w }}u l={{ "%g" % capacitor.holder_compensation.l }}u

* cascode bias
{{- mos("pmos", "cascode_bias_p", "VBP", "VBP", "VDD") }}
.ends {{ cell.name }}
