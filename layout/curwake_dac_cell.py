import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, part  # noqa: E402

OUT = "build/layout/curwake_dac_cell.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_dac_cell.spice)
DEVICES = {
    "XU": ("n", "tail", "vbn", "vss", "vss", 5, 16),
    "XC": ("n", "steer", "vcn", "tail", "vss", 5, 1),
    "XSP": ("n", "outp", "q", "steer", "vss", 2, 0.5),
    "XSN": ("n", "outn", "qb", "steer", "vss", 2, 0.5),
}

PORTS = ["q", "qb", "outp", "outn", "vbn", "vcn", "vss"]


def dummy(name):
    return part(name, dummy=True)


# the unit tail is one whole 5 um finger, the width of the bias generator's reference diode,
# so that both fall in one model bin; a shorted dummy on each side gives it the edges that
# the reference's inner units see
TAILS = [dummy("XU"), "XU", dummy("XU")]
CASCODES = [dummy("XC"), "XC", dummy("XC")]

# the two switches mirror each other about the cell's axis, so outp and outn see the same
# wiring and the same switch drain
SWITCHES = [dummy("XSP"), "XSP", part("XSN", flip=True), dummy("XSN")]

# the output pair takes the lowest tracks of its channel, away from the bias lines
RANKS = [["outp", "outn"], None, ["vss"]]

ROWS = [
    [(None, TAILS, True)],
    [(None, CASCODES), (None, SWITCHES, True)],
]

block = Block("curwake_dac_cell", DEVICES, PORTS, ranks=RANKS, gap=0, pairs=[("outp", "outn"), ("q", "qb")],
              pitch=0.7, margin=0.2, row_gaps=(0.6, 0.6))
block.draw(ROWS)
block.write(OUT)
