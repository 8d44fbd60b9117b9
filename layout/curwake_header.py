import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, part  # noqa: E402

OUT = "build/layout/curwake_header.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_header.spice); ps is the
# standard-threshold pfet_01v8
DEVICES = {
    **{f"XMh{i}": ("ps", "vdd_sw", "hg", "vdda", "vdda", 20, 0.15) for i in range(1, 11)},
    "XMhi1": ("p", "pdh", "pd", "vddl", "vddl", 0.42, 1),
    "XMhi2": ("n", "pdh", "pd", "vss", "vss", 0.42, 1),
    "XMhu": ("p", "hg", "pdh", "vddl", "vddl", 0.42, 1),
    "XMhd1": ("n", "hg", "pdh", "hs1", "vss", 0.42, 20),
    "XMhd2": ("n", "hs1", "pdh", "hs2", "vss", 0.42, 20),
    "XMhd3": ("n", "hs2", "pdh", "hs3", "vss", 0.42, 20),
    "XMhd4": ("n", "hs3", "pdh", "vss", "vss", 0.42, 20),
    "XMhz": ("n", "vdd_sw", "pd", "vss", "vss", 0.42, 1),
}

CAPS = {"XCh": ("hg", "vdd_sw", 10)}

PORTS = ["pd", "vdda", "vddl", "vdd_sw", "vss"]

# the stack's inner nodes are met1 links inside their row
LOCAL = {"hs1", "hs2", "hs3"}


def folded(name):
    return part(name, fold=True)


# each header device as two 10 um fingers on a shared vdd_sw drain between vdda sources, five
# devices to a row; no more than two devices between taps keeps each diffusion within reach of
# a tap contact (latch-up rules)
HEADER_LOW = [folded("XMh1"), folded("XMh2"), "tap", folded("XMh3"), "tap", folded("XMh4"), folded("XMh5")]
HEADER_HIGH = [folded("XMh6"), folded("XMh7"), "tap", folded("XMh8"), "tap", folded("XMh9"), folded("XMh10")]

# rows from the bottom up: the miller capacitor, the gate drive with the discharge device, and
# the header
ROWS = [
    ("caps", ["XCh"]),
    [(None, ["XMhi2", "XMhz"]), (None, ["XMhd1", "XMhd2", "XMhd3", "XMhd4"]), ("vddl", ["XMhi1", "XMhu"])],
    [("vdda", HEADER_LOW, True)],
    [("vdda", HEADER_HIGH, True)],
]

block = Block("curwake_header", DEVICES, PORTS, local=LOCAL, caps=CAPS, pitch=0.7, margin=0.2,
              row_gaps=(0.6, 0.6))
block.draw(ROWS)
block.write(OUT)
