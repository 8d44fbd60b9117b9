import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block  # noqa: E402

OUT = "build/layout/curwake_input_cap.gds"

# units: top plate, bottom plate, side (as netlist/curwake_input_cap.spice); the second unit
# is turned round, so that each pin carries one bottom plate and one top plate
CAPS = {
    "XCa": ("inp", "inn", 16),
    "XCb": ("inn", "inp", 16),
}

ROWS = [("caps", ["XCa", "XCb"])]

block = Block("curwake_input_cap", {}, ["inp", "inn"], caps=CAPS, pairs=[("inp", "inn")], pitch=0.7)
block.draw(ROWS)

# substrate tap on vss under the middle of the row, so that the bottom plates' capacitance
# to the substrate is extracted onto vss
x, y = block.axis, -2.5
block.tap(x - 0.7, y - 0.3, "n", "vss")
block.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.9)
block.square("via2", x, y + 0.7, 0.2)
block.box("met3", x - 0.5, y + 0.2, x + 0.5, y + 1.2)
block.label("vss", x - 0.5, y + 0.2, x + 0.5, y + 1.2)
block.write(OUT)
