"""pwl_cell, the bipolar translinear piecewise-linear current cell: its facts, which the shared machinery reads"""

from rioloop import ROOT

NAME = "pwl_cell"
DESIGN = ROOT / "design" / "pwl_cell.toml"
LIMITS = ROOT / "signoff" / "pwl_cell.limits.toml"

# Pins in the order of the subcircuit, and the inner nets that the benches probe
PINS = ("VDD", "VSS", "IB", "IH", "IL", "IR", "IX", "I1", "I2")
PROBED = ("E12", "E34", "B1", "B2", "C1", "C2", "NA", "NB")

# Give each signal pin the direction of its current, as the pin table does, so that the outputs I1 and I2,
# which sink the current of their load, are inputs and the input IX, which the sensor draws, is an output.
# Directions follow the signal: the programming currents and ix go in, i1 and i2 come out, whichever way each current flows
FLOW = {"VDD": "supply", "VSS": "ground", "IB": "in", "IH": "in", "IL": "in", "IR": "in", "IX": "in", "I1": "out", "I2": "out"}

# The common-centroid HBT arrays of the loop, by the wrapper cells of their two unit groups
ARRAYS = {"Q1/Q2": ("q1_unit", "q2_unit"), "Q3/Q4": ("q3_unit", "q4_unit")}

# The mirror blocks whose copies set a breakpoint or copy the input, on a common centroid, by the devices that the
# block's cell name joins with "__", in the order of their drain bands from the bottom up; the layout gives each a
# dummy at both ends, in the block that holds a device of DUMMY_ENDS
MIRRORS = {"IX": ("ix_diode", "ix_copy_a", "ix_copy_b"), "IR": ("ir_diode", "ir_copy"), "IL": ("il_diode", "il_copy")}
DUMMY_ENDS = ("ix_diode", "ir_diode", "il_diode")

# The xschem views of views/
SCHEMATIC = ROOT / "views" / "pwl_cell_tb.sch"
SYMBOL = ROOT / "views" / "pwl_cell.sym"
