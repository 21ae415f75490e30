import dataclasses
import sys

import numpy as np

from zirc.flow import characterize
from zirc.model.calibrate import calibrate

CORNER = "typ_1p20V_25C"
EDGES = ("sg13g2_nand3_1/C_A1_B1/fall", "sg13g2_nor2_2/A_B0/rise", "sg13g2_a21oi_1/A1_A21_B10/rise")


def probe(key, corner_name=CORNER):
    """Decision-sample ratio at the fastest slew into the smallest load, with and without the injection above the pin."""
    cell, pin, edge = key.split("/")
    entry = characterize.load(corner_name, cell)["arcs"][f"{cell}/{pin}"]["edges"][edge]
    training = entry["checks"]["training"]
    [corner_point] = [r for r in entry["checks"]["decision"] if r["point"] == ["grid", 0, 0]]
    tau = np.array([r["slew"] for r in training]) / 0.6
    loads = np.array([r["load"] for r in training])
    delays = np.array([r["spice_delay"] for r in training])
    slews = np.array([r["spice_slew"] for r in training])
    figures = []
    for stage in (entry["stage"], dataclasses.replace(entry["stage"], q_d=0.0, q_od=0.0)):
        calibrate(stage, tau, loads, delays, slews)
        item = characterize.ArcEdge(None, None, edge, stage)
        figures.append(characterize.compare(item, [dict(corner_point)]))
    print(f"{key} {corner_name}: 18.6 ps into 1 fF, ratio {figures[0]:.2f} as built, "
          f"{figures[1]:.2f} with no injection above the pin")


if __name__ == "__main__":
    for key in sys.argv[1:] or EDGES:
        probe(key)
