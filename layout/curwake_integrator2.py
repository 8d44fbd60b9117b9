import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, mirror, part  # noqa: E402

OUT = "build/layout/curwake_integrator2.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_integrator2.spice)
DEVICES = {
    "XMwh1": ("n", "vdd_sw", "rst_int", "inp", "vss", 1, 0.15),
    "XMwh2": ("n", "vdd_sw", "rst_int", "inn", "vss", 1, 0.15),
    "XMr1": ("p", "vg", "vg", "vdd_sw", "vdd_sw", 5, 2),
    "XMr2": ("p", "vg", "vg", "vdd_sw", "vdd_sw", 5, 2),
    "XMrs": ("n", "vg", "vcn", "rs", "vss", 5, 1),
    "XMru": ("n", "rs", "vbn", "vss", "vss", 5, 16),
    "XM1pa": ("p", "inp", "vg", "vdd_sw", "inp", 5, 2),
    "XM1pb": ("p", "inp", "vg", "vdd_sw", "inp", 5, 2),
    "XM2p": ("p", "mp", "vg", "vdd_sw", "inp", 5, 2),
    "XM2cp": ("p", "zp", "vcp", "mp", "vdd_sw", 5, 2),
    "XM1na": ("p", "inn", "vg", "vdd_sw", "inn", 5, 2),
    "XM1nb": ("p", "inn", "vg", "vdd_sw", "inn", 5, 2),
    "XM2n": ("p", "mn", "vg", "vdd_sw", "inn", 5, 2),
    "XM2cn": ("p", "zn", "vcp", "mn", "vdd_sw", 5, 2),
    "XMcb": ("p", "vcp", "vcp", "vdd_sw", "vdd_sw", 1, 6),
    "XMcbs": ("n", "vcp", "vcn", "cbs", "vss", 5, 1),
    "XMcbu": ("n", "cbs", "vbn", "vss", "vss", 5, 16),
    "XMsp": ("n", "s", "sensep", "vss", "vss", 0.42, 3),
    "XMsn": ("n", "s", "sensen", "vss", "vss", 0.42, 3),
    "XMd1": ("p", "s", "s", "vdd_sw", "vdd_sw", 1, 1),
    "XMm1": ("p", "c", "s", "vdd_sw", "vdd_sw", 1, 1),
    "XMcd": ("n", "c", "c", "vss", "vss", 1, 1),
    "XMcp1": ("n", "zp", "vcn", "scp", "vss", 2, 1),
    "XMcp2": ("n", "scp", "c", "vss", "vss", 1, 1),
    "XMcp3": ("n", "scp", "c", "vss", "vss", 1, 1),
    "XMcn1": ("n", "zn", "vcn", "scn", "vss", 2, 1),
    "XMcn2": ("n", "scn", "c", "vss", "vss", 1, 1),
    "XMcn3": ("n", "scn", "c", "vss", "vss", 1, 1),
    "XMrst": ("n", "zp", "rst_int", "zn", "vss", 1, 0.15),
    "XMtp": ("n", "outp", "zp", "ts", "vss", 13, 0.5),
    "XMtn": ("n", "outn", "zn", "ts", "vss", 13, 0.5),
    "XMt1": ("n", "ts", "vbn", "vss", "vss", 5, 16),
    "XMt2": ("n", "ts", "vbn", "vss", "vss", 5, 16),
}

# capacitor units: top plate, bottom plate, side
# the floating part of C2 is two units with their bottom plates on opposite nodes, because the
# bottom plate carries the substrate capacitance and the larger fringe, so that each plate gets
# one top and one bottom plate; the floating units stand under the rows and the grounded ones
# over them, each pair as mirror images about the axis
CAPS = {
    "XC1": ("zp", "zn", 5.7),
    "XC4": ("zn", "zp", 5.7),
    "XC2": ("zp", "vss", 10),
    "XC3": ("zn", "vss", 10),
}

PORTS = ["inp", "inn", "outp", "outn", "zp", "zn", "sensep", "sensen", "rst_int", "vbn", "vcn", "vdd_sw", "vss"]

# the cascode and correction-sink sources are met1 links inside their row
LOCAL = {"mp", "mn", "scp", "scn"}

QUIET = {"inp", "inn", "zp", "zn"}
SUPPLIES = {"vss", "vdd_sw"}

RANKS = [{"inp", "inn", "zp", "zn"}, None, {"vss", "vdd_sw"}]


def spacing(a, b):
    # a met4 trunk couples along its whole height, so other signals keep 1.4 um from the
    # wells' and plates' trunks
    if ({a, b} & QUIET) and not ({a, b} <= QUIET or {a, b} & SUPPLIES):
        return 1.4
    return 0.69


def folded(name, flip=False):
    return part(name, flip=flip, fold=True)


def well(node, name, flip=False):
    return (node, [folded(name, flip)])


class Integrator(Block):
    """the block with the right-hand unit of each capacitor row drawn as the mirror image of
    the left-hand one"""

    image = None

    def box(self, layer, x0, y0, x1, y1):
        if self.image is not None:
            x0, x1 = 2 * self.image - x0, 2 * self.image - x1
        super().box(layer, x0, y0, x1, y1)

    def square(self, layer, x, y, size):
        if self.image is not None:
            x = 2 * self.image - x
        super().square(layer, x, y, size)

    def mim(self, x0, y0, down, top_net, bottom_net, side):
        if x0 + side / 2 < self.axis:
            return super().mim(x0, y0, down, top_net, bottom_net, side)
        self.image = x0 + side / 2
        pins = super().mim(x0, y0, down, top_net, bottom_net, side)
        for pin in pins:
            pin.x = 2 * self.image - pin.x
        self.image = None
        return pins


# rows from the bottom up, each centred on the block's axis

# tail units centred under the transconductor pair, whole 5 um fingers in the model bin of
# the bias generator's reference diode
TAILS = [(None, ["XMru"]), (None, ["XMt1", "tap", "XMt2"], True), (None, ["XMcbu"])]

# transconductor halves as mirror images about the reset switch, so that zp and zn load alike
# and outp and outn leave on mirrored tracks
TRANSCONDUCTOR = [(None, ["XMtp", "XMrst"] + mirror(["XMtn"]), True)]

# the common-mode sense, its diode and the correction sinks form one mirrored group with the
# diode on the axis, so that zp and zn see the same correction current and wiring
CORRECTION = [(None, ["XMcp2", "XMcp3", "XMcp1", "XMsp", "XMcd"] + mirror(["XMcn2", "XMcn3", "XMcn1", "XMsn"]), True)]

# the input devices stand in common centroid over two rows (inp inn above, inn inp below),
# each folded in a well of its own node, because a bulk-driven device's well is its input and
# the two nodes cannot share one; the wells of a node are joined by metal
# the replica devices are folded like the input devices, so that both fall in one model bin,
# and the gap evens out the replica groups so that the quad's two rows line up on the axis
QUAD_LOWER = [(None, ["XMrs", "XMwh1"]), well("inn", "XM1nb"), well("inp", "XM1pb", True),
              (None, mirror(["XMcbs", "XMwh2"]))]
QUAD_UPPER = [("vdd_sw", [folded("XMr1"), "XMd1", "XMm1"]), well("inp", "XM1pa"), well("inn", "XM1na", True),
              ("vdd_sw", ["XMcb", folded("XMr2", True)]), ("gap", 2.95)]

# the output devices M2p and M2n sit apart from the quad in small wells of their node, so that
# mp and mn stay short links to the cascodes. A ratio error between M2p and M1p scales the
# input from integrator 1 and DAC2 alike, which only moves g2.
OUTPUTS = [well("inp", "XM2p"), ("vdd_sw", [folded("XM2cp", True)]),
           ("vdd_sw", [folded("XM2cn")]), well("inn", "XM2n", True)]

ROWS = [("caps", ["XC1", "XC4"]), TAILS, TRANSCONDUCTOR, CORRECTION, QUAD_LOWER, QUAD_UPPER, OUTPUTS,
        ("caps_down", ["XC2", "XC3"])]

block = Integrator("curwake_integrator2", DEVICES, PORTS, local=LOCAL, ranks=RANKS, gap=0,
                   pairs=[("inp", "inn"), ("zp", "zn"), ("outp", "outn"), ("sensep", "sensen")],
                   centred=["vg", "ts", "c", "vss", "vdd_sw"], spacing=spacing, caps=CAPS)
block.draw(ROWS)
block.write(OUT)
