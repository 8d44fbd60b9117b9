import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, mirror, part  # noqa: E402

OUT = "build/layout/curwake_bias.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_bias.spice)
DEVICES = {
    "XINVP": ("p", "pdb", "pd", "vddl", "vddl", 0.42, 4),
    "XINVN": ("n", "pdb", "pd", "vss", "vss", 0.42, 1),
    "XSW": ("n", "iref", "pdb", "vbn", "vss", 1, 0.5),
    **{f"XNC0{x}": ("n", "vbn", "vcn", "mid_ref", "vss", 5, 1) for x in "ABC"},
    **{f"XNU0{x}": ("n", "mid_ref", "vbn", "vss", "vss", 5, 16) for x in "ABC"},
    **{f"XNU4{x}": ("n", "vbp_aux", "vbn", "vss", "vss", 5, 16) for x in "AB"},
    **{f"XPU4{x}": ("p", "vbp_aux", "vbp_aux", "vdd_sw", "vdd_sw", 20, 2) for x in "AB"},
    **{f"XPU2{x}": ("p", "vcn", "vbp_aux", "vdd_sw", "vdd_sw", 20, 2) for x in "AB"},
    **{f"XNG2{x}": ("n", "vcn", "vcn", "vss", "vss", 1, 12) for x in "AB"},
    **{f"XNU3{x}": ("n", "vcp", "vbn", "vss", "vss", 5, 16) for x in "AB"},
    **{f"XPG3{x}": ("p", "vcp", "vcp", "vdd_sw", "vdd_sw", 1.5, 2) for x in "AB"},
    "XKEN": ("n", "vdd_sw", "pdb", "kick", "vss", 0.42, 0.5),
    "XKICK": ("n", "kick", "vcp", "vbn", "vss", 0.42, 1),
    "XCLN": ("n", "vbn", "pd", "vss", "vss", 0.42, 1),
    "XCLC": ("n", "vcn", "pd", "vss", "vss", 0.42, 1),
    "XCLR": ("p", "vbp_aux", "pdb", "vdd_sw", "vdd_sw", 0.42, 1),
    "XCLQ": ("p", "vcp", "pdb", "vdd_sw", "vdd_sw", 0.42, 1),
    "XPARK": ("p", "vbp", "vss", "vdd_sw", "vdd_sw", 0.42, 1),
}

PORTS = ["iref", "pd", "vddl", "vdd_sw", "vss", "vbn", "vcn", "vbp", "vcp"]


def dummy(name):
    return part(name, dummy=True)


def folded(name, flip=False):
    return part(name, flip=flip, fold=True)


# the reference units and their copies on vbp_aux and vcp share one row and one centroid, each
# a whole 5 um finger as every unit tail of the dacs is, with a shorted dummy at each end; the
# right half is the mirror image of the left
UNITS = [dummy("XNU3A"), "XNU3A", "XNU0A", "tap", "XNU4A", "XNU0B"] + \
    mirror([dummy("XNU3B"), "XNU3B", "XNU0C", "tap", "XNU4B"])

# the reference's cascodes between dummies of their own, and the vcn diodes beside them
CASCODES = [dummy("XNC0A"), "XNC0A", "XNC0B", "XNC0C", dummy("XNC0A")]
VCN_DIODES = [dummy("XNG2A"), "XNG2A", "XNG2B", dummy("XNG2A")]

# power-down clamps, reference switch and the wake-up follower with its enable
SWITCHES = ["XSW", "XKEN", "XKICK", "XCLN", "XCLC", "XINVN"]

# the vcn mirror as two folded pairs in common centroid, taps between them
PMOS_MIRROR = [folded("XPU2A"), "tap", folded("XPU4A"), folded("XPU4B", True), "tap", folded("XPU2B", True)]
PMOS_SMALL = ["XPG3A", "XPG3B", "XCLR", "XCLQ", "XPARK"]

ROWS = [
    [(None, UNITS, True)],
    [(None, CASCODES, True), (None, VCN_DIODES), (None, SWITCHES)],
    [("vdd_sw", PMOS_MIRROR, True), ("vdd_sw", PMOS_SMALL), ("vddl", ["XINVP"])],
]

block = Block("curwake_bias", DEVICES, PORTS, gap=0, pitch=0.7, margin=0.2, row_gaps=(0.6, 0.6))
block.draw(ROWS)
block.write(OUT)
