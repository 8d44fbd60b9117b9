import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, mirror  # noqa: E402

OUT = "build/layout/curwake_levelshift.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_levelshift.spice)
DEVICES = {
    "XMN1": ("n", "x", "q", "vss", "vss", 3, 0.5),
    "XMN2": ("n", "y", "qb", "vss", "vss", 3, 0.5),
    "XMP1": ("p", "x", "y", "vddl", "vddl", 0.42, 2),
    "XMP2": ("p", "y", "x", "vddl", "vddl", 0.42, 2),
    "XMO1": ("p", "bit", "x", "vddl", "vddl", 1, 2),
    "XMO2": ("n", "bit", "x", "vss", "vss", 0.42, 0.5),
}

PORTS = ["q", "qb", "bit", "vdd_sw", "vddl", "vss"]

# the cross-coupled halves mirrored about a middle tap, the output driver in a group of its own
# beside them; x and y are not routed as a pair, because x also drives the output stage
PAIR_N = ["XMN1", "tap"] + mirror(["XMN2"])
PAIR_P = ["XMP1", "tap"] + mirror(["XMP2"])

RANKS = [["q", "qb"], None, ["vss", "vddl"]]

ROWS = [
    [(None, ["XMO2"]), (None, PAIR_N, True)],
    [("vddl", ["XMO1"]), ("vddl", PAIR_P, True)],
]

# no device sits on vdd_sw, which is a port only for the level of q and qb
block = Block("curwake_levelshift", DEVICES, PORTS, ranks=RANKS, gap=0,
              pitch=0.7, margin=0.2, row_gaps=(0.6, 0.6))
block.draw(ROWS, unwired=["vdd_sw"])
block.write(OUT)
