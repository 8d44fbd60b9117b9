import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, mirror, part  # noqa: E402

OUT = "build/layout/curwake_comparator.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_comparator.spice)
DEVICES = {
    "XMB1": ("n", "vbp", "vbn", "vss", "vss", 5, 16),
    "XMB2": ("p", "vbp", "vbp", "vdd_sw", "vdd_sw", 8, 8),
    **{f"XMS{i}": ("p", "inp", "vbp", "vdd_sw", "vdd_sw", 8, 8) for i in range(1, 6)},
    **{f"XMS{i}": ("p", "inn", "vbp", "vdd_sw", "vdd_sw", 8, 8) for i in range(6, 11)},
    "XMD1": ("n", "inp", "inp", "vss", "vss", 2.5, 4),
    "XMD2": ("n", "inp", "inp", "vss", "vss", 2.5, 4),
    "XMD3": ("n", "inn", "inn", "vss", "vss", 2.5, 4),
    "XMD4": ("n", "inn", "inn", "vss", "vss", 2.5, 4),
    "XMI1": ("n", "pa", "inp", "tail", "vss", 5, 1),
    "XMI2": ("n", "pa", "inp", "tail", "vss", 5, 1),
    "XMI3": ("n", "pb", "inn", "tail", "vss", 5, 1),
    "XMI4": ("n", "pb", "inn", "tail", "vss", 5, 1),
    "XMT1": ("n", "tail", "clk_cmp", "vss", "vss", 1.5, 0.15),
    "XMT2": ("n", "tail", "clk_cmp", "vss", "vss", 1.5, 0.15),
    "XMN1": ("n", "xa", "xb", "pa", "vss", 1, 0.15),
    "XMN2": ("n", "xb", "xa", "pb", "vss", 1, 0.15),
    "XMP1": ("p", "xa", "xb", "vdd_sw", "vdd_sw", 1, 0.35),
    "XMP2": ("p", "xb", "xa", "vdd_sw", "vdd_sw", 1, 0.35),
    "XMR1": ("p", "xa", "clk_cmp", "vdd_sw", "vdd_sw", 0.42, 0.35),
    "XMR2": ("p", "xb", "clk_cmp", "vdd_sw", "vdd_sw", 0.42, 0.35),
    "XMF1": ("p", "ya", "xa", "vdd_sw", "vdd_sw", 0.42, 0.35),
    "XMF2": ("n", "ya", "xa", "vss", "vss", 0.42, 0.15),
    "XMF3": ("p", "yb", "xb", "vdd_sw", "vdd_sw", 0.42, 0.35),
    "XMF4": ("n", "yb", "xb", "vss", "vss", 0.42, 0.15),
    "XMA1": ("p", "na", "yb", "vdd_sw", "vdd_sw", 1, 0.35),
    "XMA2": ("p", "d", "db", "na", "vdd_sw", 1, 0.35),
    "XMA3": ("n", "d", "yb", "vss", "vss", 0.42, 0.15),
    "XMA4": ("n", "d", "db", "vss", "vss", 0.42, 0.15),
    "XMA5": ("p", "nb", "ya", "vdd_sw", "vdd_sw", 1, 0.35),
    "XMA6": ("p", "db", "d", "nb", "vdd_sw", 1, 0.35),
    "XMA7": ("n", "db", "ya", "vss", "vss", 0.42, 0.15),
    "XMA8": ("n", "db", "d", "vss", "vss", 0.42, 0.15),
}

PORTS = ["inp", "inn", "clk_cmp", "d", "vbn", "vcn", "vdd_sw", "vss"]

# the sr latch's series nodes are met1 links inside their row
LOCAL = {"na", "nb"}

# tracks from the bottom of each channel. The matched pairs come first, each between two supply
# tracks, because a femtofarad more on one latch node (xa or pa) moves the offset by 50 to 70 nA.
RANKS = [
    [("shield", "vss"), "pa", "pb", ("shield", "vdd_sw"), "inp", "inn", ("shield", "vdd_sw")],
    ["d", "ya", "yb", "db"],
    [("shield", "vss"), "xa", "xb", "vdd_sw"],
    ["clk_cmp", "tail"],
    {"vbp"},
    None,
]
QUIET = {"inp", "inn", "vbp"}


def spacing(a, b):
    if ({a, b} & QUIET) and not ({a, b} <= QUIET or {a, b} & {"vss", "vdd_sw", "vbn"}):
        return 2.1
    return 0.69


def folded(name, flip=False, dummy=False):
    return part(name, flip=flip, fold=True, dummy=dummy)


# source units in one row around the reference, inp units (XMS1 to XMS5) at slots -5, -4, 1, 3
# and 5 and inn units at -3, -2, -1, 2 and 4, whose centroids coincide with the taps counted in
SOURCES = [
    folded("XMS1", dummy=True), folded("XMS1"), folded("XMS2"), "tap",
    folded("XMS6"), folded("XMS7"), folded("XMS8"), "tap",
    folded("XMB2"), "tap",
    folded("XMS3", True), folded("XMS9", True), folded("XMS4", True), "tap",
    folded("XMS10", True), folded("XMS5", True), folded("XMS1", True, True),
]

# the loads and the latch input pair as cross-coupled quads over two rows, so that each side has
# the other's mirror image and both share one centroid; the tail switch halves stand in the middle
# of the first row and shorted copies of them in the second
CROSS_UPPER = [part("XMD1", dummy=True), "XMD1", folded("XMI1"), "XMT1", "tap"] + \
    mirror([part("XMD3", dummy=True), "XMD3", folded("XMI3"), "XMT2"])
CROSS_LOWER = [part("XMD4", dummy=True), "XMD4", folded("XMI4"), part("XMT1", dummy=True), "tap"] + \
    mirror([part("XMD2", dummy=True), "XMD2", folded("XMI2"), part("XMT2", dummy=True)])

# the latch and the sr latch in an nmos row and a pmos row on either side of one channel, each
# latch pmos device upside down over the nmos device that shares its gate and drain
LATCH_N = ["XMF2", "XMN1"] + mirror(["XMF4", "XMN2"])
LATCH_P = ["XMR1", "XMF1", "XMP1"] + mirror(["XMR2", "XMF3", "XMP2"])
SR_N = ["XMA3", "XMA4"] + mirror(["XMA7", "XMA8"])
SR_P = ["XMA1", "XMA2"] + mirror(["XMA5", "XMA6"])

# rows from the bottom up, each a list of (well net or None for substrate, members, options), or
# ("down", groups) for a row whose pins go down into the channel of the row below, or ("split",
# groups) for one whose sources and taps go down
ROWS = [
    [("vdd_sw", SOURCES, True), (None, ["XMB1"])],
    [(None, CROSS_LOWER, True)],
    [(None, CROSS_UPPER, True)],
    ("split", [(None, SR_N), (None, LATCH_N, True)]),
    ("down", [("vdd_sw", SR_P, {"upside"}), ("vdd_sw", LATCH_P, {"centred", "upside"})]),
]

block = Block("curwake_comparator", DEVICES, PORTS, local=LOCAL, ranks=RANKS, gap=0,
              pairs=[("inp", "inn"), ("pa", "pb"), ("xa", "xb")],
              centred=["clk_cmp", "tail", "vss", "vdd_sw"], spacing=spacing, pitch=0.7, margin=0.2,
              row_gaps=(0.6, 0.6))
block.draw(ROWS, unwired=["vcn"])
block.write(OUT)
