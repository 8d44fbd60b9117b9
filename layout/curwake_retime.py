import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block  # noqa: E402

OUT = "build/layout/curwake_retime.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_retime.spice)
DEVICES = {
    "XMC1": ("p", "clkb", "clk_cmp", "vdd_sw", "vdd_sw", 1, 0.35),
    "XMC2": ("n", "clkb", "clk_cmp", "vss", "vss", 1, 0.15),
    "XMC3": ("p", "clk", "clkb", "vdd_sw", "vdd_sw", 1, 0.35),
    "XMC4": ("n", "clk", "clkb", "vss", "vss", 1, 0.15),
    "XMM1": ("n", "d", "clk", "m", "vss", 1, 0.15),
    "XMM2": ("p", "d", "clkb", "m", "vdd_sw", 1, 0.35),
    "XMM3": ("p", "mb", "m", "vdd_sw", "vdd_sw", 4, 0.35),
    "XMM4": ("n", "mb", "m", "vss", "vss", 2, 0.15),
    "XMM5": ("p", "mf", "mb", "vdd_sw", "vdd_sw", 0.42, 0.35),
    "XMM6": ("n", "mf", "mb", "vss", "vss", 0.42, 0.15),
    "XMM7": ("n", "mf", "clkb", "m", "vss", 0.42, 0.15),
    "XMM8": ("p", "mf", "clk", "m", "vdd_sw", 0.42, 0.35),
    "XMM9": ("p", "mc", "mb", "vdd_sw", "vdd_sw", 3, 0.35),
    "XMM10": ("n", "mc", "mb", "vss", "vss", 3, 0.15),
    "XMS1": ("n", "mb", "clkb", "s", "vss", 2, 0.15),
    "XMS2": ("p", "mb", "clk", "s", "vdd_sw", 3, 0.35),
    "XMS3": ("n", "mc", "clkb", "sb", "vss", 2, 0.15),
    "XMS4": ("p", "mc", "clk", "sb", "vdd_sw", 3, 0.35),
    "XMK1": ("p", "s", "sb", "vdd_sw", "vdd_sw", 0.42, 1),
    "XMK2": ("n", "s", "sb", "vss", "vss", 0.42, 1),
    "XMK3": ("p", "sb", "s", "vdd_sw", "vdd_sw", 0.42, 1),
    "XMK4": ("n", "sb", "s", "vss", "vss", 0.42, 1),
    "XMO1": ("p", "q", "s", "vdd_sw", "vdd_sw", 6, 0.35),
    "XMO2": ("n", "q", "s", "vss", "vss", 4, 0.15),
    "XMO3": ("p", "qb", "sb", "vdd_sw", "vdd_sw", 6, 0.35),
    "XMO4": ("n", "qb", "sb", "vss", "vss", 4, 0.15),
}

PORTS = ["d", "clk_cmp", "q", "qb", "vdd_sw", "vss"]

# one nmos row and one pmos row, each with a channel of its own above it (the two rows' pads
# line up too closely to share one), in the order of the signal: clock buffer, master, slave,
# keeper and drivers. The pmos row keeps the nmos row's order, and the two slave halves and
# the two drivers sit side by side, so that q and qb see the same wiring.
# A tap after every few devices keeps each diffusion within the 15 um of a tap that the
# latch-up rules ask.
STAGES_N = ["XMC2", "XMC4", "XMM1", "XMM7", "tap", "XMM4", "XMM6", "XMM10", "XMS1", "tap", "XMS3",
            "XMK2", "XMK4", "XMO2", "XMO4"]
STAGES_P = ["XMC1", "XMC3", "XMM2", "XMM8", "tap", "XMM3", "XMM5", "XMM9", "XMS2", "tap", "XMS4",
            "XMK1", "XMK3", "XMO1", "XMO3"]

# the clock lines take the lowest tracks of the channel, next to the nmos row, and the data
# nets the tracks above them; the supplies go on top
# s and sb each run beside the output that switches with them (sb with q, s with qb); packed
# with the other data nets they ran side by side and coupled 8.2 fF in antiphase
RANKS = [["clk_cmp", "clkb", "clk"], None, ["sb", "q", "qb", "s"], ["vss", "vdd_sw"]]

ROWS = [
    [(None, STAGES_N, True)],
    [("vdd_sw", STAGES_P, True)],
]

block = Block("curwake_retime", DEVICES, PORTS, ranks=RANKS, gap=0, pairs=[("s", "sb"), ("q", "qb")],
              pitch=0.7, margin=0.2, row_gaps=(0.6, 0.6))
block.draw(ROWS)
block.write(OUT)
