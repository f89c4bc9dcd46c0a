"""Tail copy alone at ss_res_low"""

import numpy as np

from rioloop import ROOT
from rioloop.sim import ngspice
from rioloop.sim.ngspice import Corner, Run

GATE = 0.8209

DECK = f"""vgate g 0 {GATE}
vdrain d 0 0.25
xtail d g 0 0 sg13_hv_nmos w=80u l=2u ng=8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrain 0.1 1.0 0.005
let id = -i(vdrain)
wrdata tail.txt id
.endc
"""


def main():
    corner = Corner("ss_res_low", "ss", 1.62, 125, "bcs", "bcs", "wcs")
    print(f"sweeping the drain of the tail copy (80/2 um, ng = 8) alone at {corner.label()}, gate-source voltage {GATE} V as in the cell")
    outcome = ngspice.run_one(Run("tail_alone", DECK, corner), ROOT / "build" / "case14" / "tail_alone")
    if not outcome.ok:
        raise SystemExit(f"tail_alone failed: {outcome.errors}")
    lines = [line.split() for line in (outcome.folder / "tail.txt").read_text().splitlines()[1:] if line.strip()]
    vds, current = (np.array([float(row[i]) for row in lines]) for i in (0, 1))
    for drain in (0.22, 0.25, 0.28, 0.31, 0.40, 0.60, 0.90):
        index = int(np.argmin(np.abs(vds - drain)))
        slope = np.gradient(current, vds)[index]
        print(f"  VDS {vds[index]:.3f} V: {current[index] * 1e6:.3f} uA, dI/dVDS {slope * 1e6:.2f} uA/V")


if __name__ == "__main__":
    main()
