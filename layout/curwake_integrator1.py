import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import PITCH, RES_PITCH, RES_WIDTH, RPM_SIDE, TRACK, Block, Pin, cell_height  # noqa: E402

OUT = "build/layout/curwake_integrator1.gds"

# devices: kind, drain, gate, source, body, w, l (as netlist/curwake_integrator1.spice)
DEVICES = {
    "Mchi1": ("p", "chopb", "chop", "vddl", "vddl", 1, 0.35),
    "Mchi2": ("n", "chopb", "chop", "vss", "vss", 0.5, 0.15),
    "Mic1": ("n", "inp", "chopb", "xp", "vss", 1, 0.15),
    "Mic2": ("n", "inn", "chopb", "xn", "vss", 1, 0.15),
    "Mic3": ("n", "inp", "chop", "xn", "vss", 1, 0.15),
    "Mic4": ("n", "inn", "chop", "xp", "vss", 1, 0.15),
    "Mwh1": ("n", "vdd_sw", "rst_int", "xp", "vss", 1, 0.15),
    "Mwh2": ("n", "vdd_sw", "rst_int", "xn", "vss", 1, 0.15),
    "Mr1": ("p", "vg", "vg", "vdd_sw", "vdd_sw", 5, 2),
    "Mrs": ("n", "vg", "vcn", "rs", "vss", 5, 1),
    "Mru": ("n", "rs", "vbn", "vss", "vss", 5, 16),
    "M1pa": ("p", "xp", "vg", "vdd_sw", "xp", 5, 2),
    "M1pb": ("p", "xp", "vg", "vdd_sw", "xp", 5, 2),
    "M2p": ("p", "mp", "vg", "vdd_sw", "xp", 5, 2),
    "M2cp": ("p", "yp", "vcp", "mp", "vdd_sw", 5, 2),
    "M1na": ("p", "xn", "vg", "vdd_sw", "xn", 5, 2),
    "M1nb": ("p", "xn", "vg", "vdd_sw", "xn", 5, 2),
    "M2n": ("p", "mn", "vg", "vdd_sw", "xn", 5, 2),
    "M2cn": ("p", "yn", "vcp", "mn", "vdd_sw", 5, 2),
    "Mcb": ("p", "vcp", "vcp", "vdd_sw", "vdd_sw", 1, 6),
    "Mcbs": ("n", "vcp", "vcn", "cbs", "vss", 5, 1),
    "Mcbu": ("n", "cbs", "vbn", "vss", "vss", 5, 16),
    "Mxp1": ("n", "xp", "vcn", "sxp", "vss", 15, 1),
    "Mxp2": ("n", "sxp", "vbn", "vss", "vss", 5, 16),
    "Mxp3": ("n", "sxp", "vbn", "vss", "vss", 5, 16),
    "Mxp4": ("n", "sxp", "vbn", "vss", "vss", 5, 16),
    "Mxn1": ("n", "xn", "vcn", "sxn", "vss", 15, 1),
    "Mxn2": ("n", "sxn", "vbn", "vss", "vss", 5, 16),
    "Mxn3": ("n", "sxn", "vbn", "vss", "vss", 5, 16),
    "Mxn4": ("n", "sxn", "vbn", "vss", "vss", 5, 16),
    "Msp": ("n", "s", "sensep", "vss", "vss", 0.84, 1.5),
    "Msn": ("n", "s", "sensen", "vss", "vss", 0.84, 1.5),
    "Md1": ("p", "s", "s", "vdd_sw", "vdd_sw", 1, 1),
    "Mm1": ("p", "c", "s", "vdd_sw", "vdd_sw", 1, 1),
    "Mcd": ("n", "c", "c", "dcd", "vss", 2, 0.5),
    "Mcp1": ("n", "yp", "vcs", "scp", "vss", 3, 1),
    "Mcp2": ("n", "scp", "c", "dcp", "vss", 2, 0.5),
    "Mcp3": ("n", "scp", "c", "dcp", "vss", 2, 0.5),
    "Mcp4": ("n", "scp", "c", "dcp", "vss", 2, 0.5),
    "Mcn1": ("n", "yn", "vcs", "scn", "vss", 3, 1),
    "Mcn2": ("n", "scn", "c", "dcn", "vss", 2, 0.5),
    "Mcn3": ("n", "scn", "c", "dcn", "vss", 2, 0.5),
    "Mcn4": ("n", "scn", "c", "dcn", "vss", 2, 0.5),
    "Mcsg": ("p", "vcs", "vg", "vdd_sw", "vdd_sw", 5, 2),
    "Mcs": ("n", "vcs", "vcs", "rcs", "vss", 1, 1),
    "Mna1": ("p", "nora", "chopb", "vddl", "vddl", 1, 0.35),
    "Mna2": ("p", "cross", "straight_late", "nora", "vddl", 1, 0.35),
    "Mna3": ("n", "cross", "chopb", "vss", "vss", 0.42, 0.15),
    "Mna4": ("n", "cross", "straight_late", "vss", "vss", 0.42, 0.15),
    "Mnb1": ("p", "norb", "chop", "vddl", "vddl", 1, 0.35),
    "Mnb2": ("p", "straight", "cross_late", "norb", "vddl", 1, 0.35),
    "Mnb3": ("n", "straight", "chop", "vss", "vss", 0.42, 0.15),
    "Mnb4": ("n", "straight", "cross_late", "vss", "vss", 0.42, 0.15),
    "Mda1": ("p", "cross_mid", "cross", "vddl", "vddl", 0.42, 0.35),
    "Mda2": ("n", "cross_mid", "cross", "vss", "vss", 0.42, 0.15),
    "Mda3": ("p", "cross_late", "cross_mid", "vddl", "vddl", 0.42, 0.35),
    "Mda4": ("n", "cross_late", "cross_mid", "vss", "vss", 0.42, 0.15),
    "Mdb1": ("p", "straight_mid", "straight", "vddl", "vddl", 0.42, 0.35),
    "Mdb2": ("n", "straight_mid", "straight", "vss", "vss", 0.42, 0.15),
    "Mdb3": ("p", "straight_late", "straight_mid", "vddl", "vddl", 0.42, 0.35),
    "Mdb4": ("n", "straight_late", "straight_mid", "vss", "vss", 0.42, 0.15),
    "Moc1": ("n", "yp", "straight", "zp", "vss", 0.42, 0.15),
    "Moc2": ("n", "yn", "straight", "zn", "vss", 0.42, 0.15),
    "Moc3": ("n", "yp", "cross", "zn", "vss", 0.42, 0.15),
    "Moc4": ("n", "yn", "cross", "zp", "vss", 0.42, 0.15),
    "Mrst": ("n", "zp", "rst_int", "zn", "vss", 1, 0.15),
    "Mtp": ("n", "outp", "zp", "ts", "vss", 20, 0.5),
    "Mtn": ("n", "outn", "zn", "ts", "vss", 20, 0.5),
    "Mt1": ("n", "ts", "vbn", "vss", "vss", 5, 16),
    "Mt2": ("n", "ts", "vbn", "vss", "vss", 5, 16),
    "Mt3": ("n", "ts", "vbn", "vss", "vss", 5, 16),
    "Mt4": ("n", "ts", "vbn", "vss", "vss", 5, 16),
    "Mdu1": ("n", "tail_a", "vbn", "vss", "vss", 5, 16),
    "Mdc1": ("n", "steer_a", "vcn", "tail_a", "vss", 5, 1),
    "Mdp1": ("n", "inp", "q", "steer_a", "vss", 2, 0.5),
    "Mdn1": ("n", "inn", "qb", "steer_a", "vss", 2, 0.5),
    "Mdu2": ("n", "tail_b", "vbn", "vss", "vss", 5, 16),
    "Mdc2": ("n", "steer_b", "vcn", "tail_b", "vss", 5, 1),
    "Mdp2": ("n", "inp", "q", "steer_b", "vss", 2, 0.5),
    "Mdn2": ("n", "inn", "qb", "steer_b", "vss", 2, 0.5),
    "Mdu3": ("n", "tail_c", "vbn", "vss", "vss", 5, 16),
    "Mdc3": ("n", "steer_c", "vcn", "tail_c", "vss", 5, 1),
    "Mdp3": ("n", "inp", "q", "steer_c", "vss", 2, 0.5),
    "Mdn3": ("n", "inn", "qb", "steer_c", "vss", 2, 0.5),
}

# capacitor units: top plate, bottom plate, side
CAPS = {
    "C1": ("zp", "zn", 28), "C2": ("zp", "zn", 28), "C3": ("zp", "zn", 28),
    "C4": ("zn", "zp", 28), "C5": ("zn", "zp", 28), "C6": ("zn", "zp", 28),
    "Cgp": ("zp", "vss", 20), "Cgn": ("zn", "vss", 20),
}
CAP_SIDE = 28

# poly resistors: top end, bottom end, 107 um units in series
RESISTORS = {
    "Rcs": ("rcs", "vss", 8), "Rcp": ("dcp", "vss", 2), "Rcd": ("dcd", "vss", 6), "Rcn": ("dcn", "vss", 2),
}
RES_UNIT = 107
RES_X = 0.2

# the chopped nodes and the cascode sources under them are joined on met1 inside their
# row and never reach a channel
LOCAL = {"yp", "yn", "mp", "mn", "scp", "scn"}

# nets kept off the tracks and trunks next to the chopper phases
QUIET = {"xp", "xn", "mp", "mn", "yp", "yn", "scp", "scn", "dcp", "dcn", "sxp", "sxn", "zp", "zn"}
PHASES = {"chop", "chopb", "straight", "cross", "straight_mid", "cross_mid", "straight_late", "cross_late",
          "nora", "norb", "q", "qb"}

SUPPLIES = {"vss", "vddl", "vdd_sw"}

PORTS = ["inp", "inn", "outp", "outn", "zp", "zn", "sensep", "sensen", "q", "qb", "chop", "rst_int",
         "vbn", "vcn", "vddl", "vdd_sw", "vss"]


def mirrored(name):
    return ("mirrored", name)


def folded(name, flip=False):
    """two fingers on one drain, which halves the drain junction"""
    return ("folded", name, flip)


def dac():
    """one row of whole unit tails, drawn at the width of the bias reference so that both fall
    in one model bin, then their cascodes and switches"""
    tails = [("dummy", "Mdu1", 1)] + [f"Mdu{i}" for i in (1, 2, 3)] + [("dummy", "Mdu1", 1), "tap"]
    cascodes = [("dummy", "Mdc1", 1)] + [f"Mdc{i}" for i in (1, 2, 3)] + [("dummy", "Mdc1", 1)]
    switches = [("dummy", "Mdp1", 1)]
    for i in (1, 2, 3):
        switches += [f"Mdp{i}", f"Mdn{i}"]
    switches.append(("dummy", "Mdp1", 1))
    return tails, cascodes, switches


DAC_TAILS, DAC_CASCODES, DAC_SWITCHES = dac()


def well(node, name, flip=False):
    return (node, [folded(name, flip)])


def mirror(group):
    """the right-hand image of a left-hand group, given the right-hand names"""
    return [member if member == "tap" else folded(member[1], True) if member[0] == "folded" else mirrored(member)
            for member in reversed(group)]


# the chopped-node row, mirrored about its middle tap: output device in its own small well
# of the input node, pmos cascode, output chopper and correction sink on each side, so that
# mp, yp and scp (mn, yn, scn) are met1 links
# M2p sits apart from M1pa and M1pb, so the two can be mismatched. The ratio error is harmless
# because DAC1 joins ahead of the input chopper and the ratio scales input and feedback alike.
LEFT = [folded("M2cp", True)], ["Moc3", "Moc1", folded("Mcp1"), "Mcp2", "Mcp3", "Mcp4"]
RIGHT = [folded("M2cn")], mirror(["Moc4", "Moc2", folded("Mcn1"), "Mcn2", "Mcn3", "Mcn4"])

# rows from the bottom up: a group is (well net or None for substrate, members) or ("gap", um)
# a member is a device name, (name, parts) for a device cut into equal parallel parts,
# or ("dummy", model device, parts) for a shorted dummy of that size; a ("res", names) row is
# one stack of poly resistor units with its own channel
# the input devices stand in common centroid over two rows, one split well each (xp xn above,
# xn xp below); the gaps centre them, the well sinks and the input chopper on the chopped-node
# row, so that xp and xn get mirrored routes
ROWS = [
    ("caps", ["C1", "C4", "C2", "Cgp"]),
    ("res", ["dummy", "Rcs", "Rcp", "Rcd", "Rcn", "dummy"]),
    ("mos", [("gap", 9.1), (None, ["Mru", "Mcbu"]),
             (None, ["Mxp2", "Mxp3", "Mxp4", "tap", mirrored("Mxn4"), mirrored("Mxn3"), mirrored("Mxn2")]),
             (None, ["Mt1", "Mt2", "Mt3", "Mt4"])]),
    ("mos", [("gap", 7.6), (None, ["Mtp"]), (None, DAC_TAILS), (None, [mirrored("Mtn")])]),
    ("mos", [("gap", 14.4), (None, DAC_CASCODES), (None, DAC_SWITCHES)]),
    ("mos", [(None, ["Msp", "Msn", "Mcd", "Mcs"]),
             (None, ["Mna3", "Mna4", "Mnb3", "Mnb4", "Mda2", "Mda4", "Mdb2", "Mdb4"]), ("gap", 0.86),
             well("xn", "M1nb"), well("xp", "M1pb", True), (None, ["Mchi2", "Mrst", "Mrs", "Mcbs"])]),
    ("mos", [(None, ["Mxp1"]), ("gap", 16.75), well("xp", "M1pa"), well("xn", "M1na", True), ("gap", 16.75),
             (None, [mirrored("Mxn1")])]),
    ("mos", [("gap", 5.9), well("xp", "M2p"), ("vdd_sw", LEFT[0]), (None, LEFT[1] + ["tap"] + RIGHT[1]),
             ("vdd_sw", RIGHT[0]), well("xn", "M2n", True)]),
    ("mos", [("vdd_sw", [folded("Mr1"), "Mcb", "Md1", "tap", "Mm1", "Mcsg"]), ("gap", 10.24),
             (None, ["Mic1", "Mic4", "Mwh1", mirrored("Mwh2"), mirrored("Mic3"), mirrored("Mic2")]),
             ("vddl", ["Mchi1", "Mna1", "Mna2", "Mnb1", "tap", "Mnb2", "Mda1", "Mda3", "Mdb1", "Mdb3"])]),
    ("caps_down", ["C5", "C3", "C6", "Cgn"]),
]

block = Block("curwake_integrator1", DEVICES, PORTS, local=LOCAL, caps=CAPS)
box, square = block.box, block.square


def members(group):
    """(kind, w, l, gate, near, far, flip, fingers) for every drawn part of a group"""
    parts = []
    for member in group:
        if member == "tap":
            parts.append(None)
            continue
        flip, fingers = False, 1
        if isinstance(member, str):
            member = (member, 1)
        if member[0] == "folded":
            member, flip, fingers = (member[1], 2), member[2], 2
        if member[0] == "mirrored":
            member, flip = (member[1], 1), True
        if member[0] == "dummy":
            kind, *_, w, l = DEVICES[member[1]]
            parts.append((kind, w / member[2], l, "vss", "vss", "vss", False, 1))
            continue
        name, count = member
        kind, drain, gate, source, _, w, l = DEVICES[name]
        parts.append((kind, w / count, l, gate, drain, source, flip, fingers))
    return parts


def units(stack):
    return sum(RESISTORS[name][2] if name in RESISTORS else 1 for name in stack)


def place_resistors(stack, row_y):
    """one stack of resistor units from the bottom up, each resistor a serpentine of whole units
    with both ends on the left, a shorted dummy unit at either end of the stack; every end
    climbs to the channel on a met2 column of its net over the left heads"""
    heads = block.resistors(RES_X, row_y, RES_UNIT, units(stack))
    nets = ["vss"] + [RESISTORS[name][0] for name in stack if name in RESISTORS]
    columns = {net: heads[0][0][0] - 0.92 + 0.46 * number for number, net in enumerate(nets)}
    ends = []
    number = 0
    for name in stack:
        if name == "dummy":
            left, right = heads[number]
            block.head_strap(*right)
            outside = left[1] + (0.6 if number else -0.6)
            for x in (left[0], right[0]):
                box("met1", x - 0.07, min(left[1], outside) - 0.07, x + 0.07, max(left[1], outside) + 0.07)
            box("met1", left[0] - 0.07, outside - 0.07, right[0] + 0.07, outside + 0.07)
            ends.append(("vss", left))
            number += 1
            continue

        # the segments join on li, alternately at the right and at the left heads
        top, bottom, count = RESISTORS[name]
        for step in range(count - 1):
            side = 1 if step % 2 == 0 else 0
            a, b = heads[number + step][side], heads[number + step + 1][side]
            box("li", a[0] - 1.08, a[1] - RES_WIDTH / 2, a[0] + 1.08, b[1] + RES_WIDTH / 2)
        ends += [(top, heads[number][0]), (bottom, heads[number + count - 1][0])]
        number += count

    pins = []
    for net, (x, y) in ends:
        block.head_strap(x, y)
        square("met1", columns[net], y, 0.32)
        square("via1", columns[net], y, 0.15)
    for net in nets:
        lowest = min(y for n, (x, y) in ends if n == net)
        highest = max(y for n, (x, y) in ends if n == net)
        if highest > lowest:
            box("met2", columns[net] - 0.14, lowest - 0.185, columns[net] + 0.14, highest + 0.185)
        pins.append(Pin(columns[net], lowest, net, "far"))
    return pins


def place(heights):
    """draw the rows from the bottom up, each channel given its height; return the channels"""
    channels = []
    y = 0.0
    for (style, content), height in zip(ROWS, heights):
        if style == "caps_down":
            channel = {"y0": y, "side": "above", "margin": 2.0}
            y += height
            pins = []
            for number, name in enumerate(content):
                side = CAPS[name][2]
                pins += block.mim(number * (CAP_SIDE + 2.0), y + side + 3.3, True, *CAPS[name])
            channel["pins"] = pins
            channels.append(channel)
            y += CAP_SIDE + 3.3
            continue
        if style == "res":
            row_y = y + 1.0
            pins = place_resistors(content, row_y)
            y = row_y + 2 * RPM_SIDE + RES_WIDTH + (units(content) - 1) * RES_PITCH + 1.0
            channels.append({"y0": y, "side": "below", "margin": 0.5, "pins": pins})
            y += height
            continue
        if style == "caps":
            pins = []
            for number, name in enumerate(content):
                side = CAPS[name][2]
                pins += block.mim(number * (CAP_SIDE + 2.0), y + CAP_SIDE - side, False, *CAPS[name])
            y += CAP_SIDE + 3.3
            channels.append({"y0": y, "side": "below", "margin": 2.0, "pins": pins})
            y += height
            continue

        # taps run the height of their group and stand at both ends of every group, so that
        # no diffusion is 15 um from one (latch-up rules); wells are cut to their own group
        # to keep the input wells small
        x = 0.0
        row_y = y + 0.8
        pins = []
        tallest = 0.6
        for number, (well, group) in enumerate(content):
            if well == "gap":
                x += group
                continue
            kind = "p" if well else "n"
            net = well or "vss"
            parts = members(group)
            rise = max(cell_height(part[2], part[7]) for part in parts if part)
            tallest = max(tallest, rise)
            start = x
            last = number == len(content) - 1
            ends_with_tap = well or last or content[number + 1][0]
            for part in [None] + parts + ([None] if ends_with_tap else []):
                if part is None:
                    size, found = block.tap(x, row_y, kind, net, rise)
                else:
                    size, found = block.mos(x, row_y, *part)
                pins += found
                x += size
            if well:
                box("nwell", start - 0.4, row_y - 0.6, x + 0.4, row_y + rise + 0.6)
            x += 2.4 if ends_with_tap else 0.0

        # local nets: a riser from every pad to one met1 link just over the highest pad, with
        # no overlap between links and no taller pad under one
        spans = []
        for net in sorted({p.net for p in pins if p.net in LOCAL}):
            xs = [p.x for p in pins if p.net == net]
            link_y = max(p.y for p in pins if p.net == net) + 0.45
            left, right = min(xs), max(xs)
            assert all(r + 0.3 < left or right + 0.3 < l for l, r in spans), f"{net} link overlaps another"
            assert all(p.y + 0.37 < link_y for p in pins if p.net != net and left - 0.3 < p.x < right + 0.3), \
                f"{net} link crosses a taller pad"
            spans.append((left, right))
            for pin in pins:
                if pin.net == net:
                    box("met1", pin.x - 0.07, pin.y, pin.x + 0.07, link_y + 0.07)
            box("met1", left - 0.07, link_y - 0.07, right + 0.07, link_y + 0.07)
        pins = [p for p in pins if p.net not in LOCAL]

        y = row_y + tallest + 0.7
        channels.append({"y0": y, "side": "below", "margin": 0.5, "pins": pins})
        y += height
    return channels


def plan(channels):
    """trunk columns and track numbers; only the x of every pin matters here"""
    net_channels = {}
    for number, channel in enumerate(channels):
        for pin in channel["pins"]:
            net_channels.setdefault(pin.net, set()).add(number)

    # the input nodes and then the capacitor plates take their columns first, each pair mirrored
    # about the middle of its pins, and keep the other trunks 2.8 um away (phase lines 4.9 um),
    # because a met4 trunk couples along its whole height; the phase lines also keep 2.1 um
    # from the inp and inn trunks
    trunks = {}
    pins = {net: [p.x for c in channels for p in c["pins"] if p.net == net] for net in net_channels}
    for positive, negative in (("xp", "xn"), ("zp", "zn")):
        axis = (statistics.mean(pins[positive]) + statistics.mean(pins[negative])) / 2
        side = -1 if statistics.median(pins[positive]) < axis else 1
        start = abs(statistics.median(pins[positive]) - axis)
        for step in range(800):
            offset = start + step * 0.05
            places = ((axis + side * offset, positive), (axis - side * offset, negative))
            if all(abs(x - p) >= 0.6 for x, net in places for p in pins[net]) and \
                    all(abs(x - u) >= spacing(net, other) for x, net in places for other, u in trunks.items()):
                trunks[positive], trunks[negative] = places[0][0], places[1][0]
                break
        assert positive in trunks, f"no columns for {positive} and {negative}"

    for net in sorted(net_channels, key=lambda n: (-len(net_channels[n]), n)):
        if len(net_channels[net]) < 2 or net in trunks:
            continue
        xs = pins[net]
        want = statistics.median(xs)
        for k in sorted(range(1, 200), key=lambda k: abs(k * 0.7 - want)):
            x = k * 0.7
            if any(abs(x - u) < spacing(net, other) for other, u in trunks.items()) or any(abs(x - p) < 0.6 for p in xs):
                continue
            trunks[net] = x
            break

    for channel in channels:
        spans = {}
        for pin in channel["pins"]:
            spans.setdefault(pin.net, []).append(pin.x)
        for net in spans:
            if net in trunks:
                spans[net].append(trunks[net])
        spans = {n: (min(xs) - 0.3, max(xs) + 0.3) for n, xs in spans.items()}

        # quiet nets at the bottom, then the other signals, the supplies and the phase lines at
        # the top; met3 still couples 25 aF/um across an empty 2 um gap, so the phase lines keep
        # SHIELD tracks from the quiet nets and two from the other signals, and a supply track
        # fills that gap where one runs
        assignment = {}
        count = 0
        ends_of = {}
        for rank in range(4):
            group = [n for n in spans if classify(n) == rank]
            if rank == 3 and group:
                count = max(count, ends_of.get(0, 0) + SHIELD if 0 in ends_of else 0,
                            ends_of.get(1, 0) + 2 if 1 in ends_of else 0)
            ends = []
            for net in sorted(group, key=lambda n: spans[n]):
                left, right = spans[net]
                for k, end in enumerate(ends):
                    if end + 0.6 < left:
                        ends[k] = right
                        assignment[net] = count + k
                        break
                else:
                    assignment[net] = count + len(ends)
                    ends.append(right)
            count += len(ends)
            if ends:
                ends_of[rank] = count
        channel["spans"] = spans
        channel["assignment"] = assignment
        channel["height"] = count * PITCH + 2 * channel["margin"]
    return trunks


SHIELD = 4


def classify(net):
    return 0 if net in QUIET else 3 if net in PHASES else 2 if net in SUPPLIES else 1


def clash(a, b):
    """a phase line against any net that is neither a phase line nor a supply"""
    kinds = {classify(a), classify(b)}
    return 3 in kinds and bool(kinds & {0, 1})


def spacing(a, b):
    inputs = {a, b} & {"xp", "xn", "zp", "zn"}
    sources = {a, b} & {"inp", "inn"}
    if inputs:
        return 4.9 if {a, b} & PHASES else 2.8
    sinks = {a, b} & {"sxp", "sxn"}
    if sinks and {a, b} & {"zp", "zn"}:
        return 2.8
    return 2.1 if clash(a, b) or (sources and {a, b} & PHASES) else 0.69


def route(channels, trunks):
    trunk_ys = {}
    for channel in channels:
        base = channel["y0"] + channel["margin"] + PITCH / 2
        ys = {net: base + k * PITCH for net, k in channel["assignment"].items()}
        channel["ys"] = ys
        for net, (left, right) in channel["spans"].items():
            box("met3", left, ys[net] - TRACK / 2, right, ys[net] + TRACK / 2)
            if net in trunks:
                square("via3", trunks[net], ys[net], 0.2)
                trunk_ys.setdefault(net, []).append(ys[net])
        for pin in channel["pins"]:
            track = ys[pin.net]
            low, high = sorted((pin.y, track))
            box("met2", pin.x - 0.14, low - 0.185, pin.x + 0.14, high + 0.185)
            square("via2", pin.x, track, 0.2)
    for net, ys in trunk_ys.items():
        box("met4", trunks[net] - 0.17, min(ys) - 0.2, trunks[net] + 0.17, max(ys) + 0.2)

    labelled = set()
    for channel in channels:
        for net, y in channel["ys"].items():
            if net in PORTS and net not in labelled:
                left, right = channel["spans"][net]
                block.label(net, left, y - TRACK / 2, right, y + TRACK / 2)
                labelled.add(net)
    missing = set(PORTS) - labelled
    assert not missing, f"ports without a track: {sorted(missing)}"


def check_columns(channels):
    for channel in channels:
        xs = sorted(p.x for p in channel["pins"])
        for a, b in zip(xs, xs[1:]):
            assert b - a > 0.449, f"pins too close at x = {a:.3f} and {b:.3f}"


channels = place([0.0] * len(ROWS))
check_columns(channels)
trunks = plan(channels)
heights = [c["height"] for c in channels]
block.top.clear()
channels = place(heights)
plan(channels)
route(channels, trunks)

block.write(OUT)
