import os
import statistics

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# device cell: gate across x, far contact row at the bottom, near row at the top,
# gate contact on the left and the far row brought out on the right
GATE_X, DIFF_X = 0.6, 1.05
TAP_WIDTH = 1.4
GROUP_GAP = 2.4
PITCH, TRACK = 0.8, 0.4

# mim rows: gap between units, tab reach past the plate, channel margin
CAP_GAP, CAP_TABS, CAP_MARGIN = 2.0, 3.3, 2.0

# poly resistor units: res_high_po_0p35 with Magic's 2.08 um contact heads, rpm past the poly
RES_WIDTH, RES_HEAD, RES_PITCH = 0.35, 2.08, 0.83
RPM_END, RPM_SIDE = 0.2, 0.46


def grid(value):
    return int(round(value * 200)) * 5


def cell_height(l, fingers):
    return 0.6 + l if fingers == 1 else 0.91 + 2 * l


def cell_width(w):
    return w + 1.95


class Pin:
    def __init__(self, x, y, net, role, above=False):
        self.x, self.y, self.net, self.role, self.above = x, y, net, role, above
        self.upside = False


def part(name, flip=False, fold=False, dummy=False):
    """a group member: flip draws the mirror image in the same slot, fold draws two fingers of
    half the width on one drain, dummy draws a device of that size with every terminal on the body"""
    return {"name": name, "flip": flip, "fold": fold, "dummy": dummy}


def mirror(members):
    """the right-hand image of a left-hand list of members"""
    image = []
    for member in reversed(members):
        if member == "tap":
            image.append(member)
            continue
        if isinstance(member, str):
            member = part(member)
        image.append(dict(member, flip=not member["flip"]))
    return image


class Block:
    """rows of device groups from the bottom up, met3 channels between rows, met2 risers from the
    pads to the channel tracks and met4 trunks between channels

    Every row is shifted so that its centred group stands on one axis. Matched pairs get trunks
    and tracks mirrored about that axis, and a centred net gets two trunks mirrored about it, so
    that both sides of the axis see the same wiring. Tracks are stacked by rank from the bottom of
    each channel (channel_ranks can give a channel its own), with gap empty tracks between ranks.
    A rank given as a list takes one track for each of its nets, in its order; one given as a set
    packs its nets and puts a pair's two tracks pair_gap apart."""

    def __init__(self, name, devices, ports, local=(), ranks=(None,), channel_ranks=None, gap=1, pairs=(),
                 pair_gap=0, centred=(), spacing=None, pitch=PITCH, margin=0.5, row_gaps=(0.8, 0.7), caps=None):
        self.name = name
        self.devices = devices
        self.caps = caps or {}
        self.ports = list(ports)
        self.local = set(local)
        self.ranks = list(ranks)
        self.channel_ranks = channel_ranks or {}
        self.pitch = pitch
        self.margin = margin
        self.spacing_below, self.spacing_above = row_gaps
        self.gap = gap
        self.pairs = list(pairs)
        self.pair_gap = pair_gap
        self.centred = list(centred)
        self.spacing = spacing or (lambda a, b: 0.69)
        self.axis = None
        self.bodies = {"vss"}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    # shapes

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, size):
        # the corner is snapped and the size added after, so that an off-grid centre
        # never rounds a contact below its width
        left, bottom, side = grid(x - size / 2), grid(y - size / 2), grid(size)
        self.top.shapes(self.index[layer]).insert(db.Box(left, bottom, left + side, bottom + side))

    def label(self, net, x0, y0, x1, y1):
        self.box("met3_pin", x0, y0, x1, y1)
        centre = db.Trans(db.Vector(grid((x0 + x1) / 2), grid((y0 + y1) / 2)))
        for layer in ("met3_pin", "met3_label"):
            self.top.shapes(self.index[layer]).insert(db.Text(net, centre))

    def pad_stack(self, x, y, via=True):
        """mcon, met1 and via1 on a li landing"""
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)
        if via:
            self.square("via1", x, y, 0.15)

    # devices

    def mos(self, x0, y0, kind, w, l, gate, near, far, flip=False, fingers=1, upside=False):
        """one device, or two fingers of width w around a shared near row (its pin in the middle);
        flip mirrors the cell in x and upside in y. kind is n or p for the low-threshold devices
        and ns or ps for the standard ones"""
        height = cell_height(l, fingers)
        width = cell_width(w)

        def X(v):
            return x0 + width - (v - x0) if flip else v

        def Y(v):
            return y0 + height - (v - y0) if upside else v

        def xbox(layer, a, b, c, d):
            self.box(layer, X(a), Y(b), X(c), Y(d))

        def xsquare(layer, x, y, size):
            self.square(layer, X(x), Y(y), size)

        dx = x0 + DIFF_X
        xbox("diff", dx, y0, dx + w, y0 + height)

        gx = x0 + GATE_X
        gates = [y0 + 0.3] if fingers == 1 else [y0 + 0.3, y0 + 0.61 + l]
        for bottom in gates:
            xbox("poly", gx - 0.185, bottom, dx + w + 0.13, bottom + l)
        yg = (gates[0] + gates[-1] + l) / 2
        xbox("poly", gx - 0.185, gates[0], gx + 0.185, gates[-1] + l)
        xsquare("poly", gx, yg, 0.37)
        xsquare("npc", gx, yg, 0.37)
        xsquare("licon", gx, yg, 0.17)
        xsquare("li", gx, yg, 0.33)
        self.pad_stack(X(gx), Y(yg), gate not in self.local)

        count = max(1, int((w - 0.29) / 0.34 + 1e-9) + 1)
        span = (count - 1) * 0.34 + 0.17
        start = dx + (w - span) / 2
        fx = dx + w + 0.4
        nx = dx + w / 2
        far_rows = [y0 + 0.145, y0 + height - 0.145] if fingers == 2 else [y0 + 0.145]
        near_y = y0 + height - 0.145 if fingers == 1 else y0 + 0.3 + l + 0.155
        for i in range(count):
            cx = start + i * 0.34
            for row in far_rows + [near_y]:
                xbox("licon", cx, row - 0.085, cx + 0.17, row + 0.085)
        for row in far_rows:
            xbox("li", start - 0.08, row - 0.125, fx + 0.165, row + 0.125)
        if fingers == 2:
            xbox("li", fx - 0.165, far_rows[0], fx + 0.165, far_rows[1])
        xbox("li", start - 0.08, near_y - 0.125, start + span + 0.08, near_y + 0.125)
        self.pad_stack(X(fx), Y(y0 + 0.145), far not in self.local)
        self.pad_stack(X(nx), Y(near_y), near not in self.local)

        implant = "nsdm" if kind[0] == "n" else "psdm"
        self.box(implant, x0, y0 - 0.2, x0 + width, y0 + height + 0.2)
        if kind in ("n", "p"):
            self.box("lvtn", x0, y0 - 0.2, x0 + width, y0 + height + 0.2)
        pins = [Pin(X(gx), Y(yg), gate, "gate"), Pin(X(nx), Y(near_y), near, "near"),
                Pin(X(fx), Y(y0 + 0.145), far, "far")]
        return width, pins

    def resistors(self, x0, y0, length, count):
        """count res_high_po_0p35 units of body length um, running along x side by side from the
        bottom, their poly starting at x0 and their rpm at y0; every head gets licon and li.
        Returns the (left, right) head centres of every unit"""
        half = RES_WIDTH / 2
        end = x0 + length + 2 * RES_HEAD
        heads = []
        for number in range(count):
            y = y0 + RPM_SIDE + half + number * RES_PITCH
            self.box("poly", x0, y - half, end, y + half)
            self.box("polyres", x0 + RES_HEAD, y - half, end - RES_HEAD, y + half)
            self.box("npc", x0 - 0.095, y - half - 0.095, end + 0.095, y + half + 0.095)
            for left in (x0, end - RES_HEAD - 0.08):
                self.box("licon", left + 0.08, y - 0.095, left + 2.08, y + 0.095)
                self.box("li", left, y - half, left + RES_HEAD + 0.08, y + half)
            heads.append(((x0 + 1.08, y), (end - 1.08, y)))
        top = y0 + 2 * RPM_SIDE + RES_WIDTH + (count - 1) * RES_PITCH
        self.box("psdm", x0 - 0.11, y0 + RPM_SIDE - 0.11, end + 0.11, top - RPM_SIDE + 0.11)
        self.box("rpm", x0 - RPM_END, y0, end + RPM_END, top)
        return heads

    def head_strap(self, x, y):
        """mcon and met1 along a resistor head centred at x, y"""
        for number in range(6):
            self.square("mcon", x - 0.9 + number * 0.36, y, 0.17)
        self.box("met1", x - 1.05, y - 0.125, x + 1.05, y + 0.125)

    def tap(self, x0, y0, kind, net, height=0.6):
        self.box("tap", x0 + 0.4, y0, x0 + 1.0, y0 + height)

        # contacts up the whole tap, because the latch-up rules measure from a contact and a
        # tall row would leave the far corners of its diffusion out of reach
        count = max(1, int((height - 0.6) / 0.5) + 1)
        step = (height - 0.6) / (count - 1) if count > 1 else 0.0
        for i in range(count):
            self.square("licon", x0 + 0.7, y0 + 0.3 + i * step, 0.17)
        self.box("li", x0 + 0.535, y0 + 0.135, x0 + 0.865, y0 + 0.465 + (count - 1) * step)
        self.pad_stack(x0 + 0.7, y0 + 0.3)
        self.box("psdm" if kind == "n" else "nsdm", x0, y0 - 0.2, x0 + TAP_WIDTH, y0 + height + 0.2)
        return TAP_WIDTH, [Pin(x0 + 0.7, y0 + 0.3, net, "tap")]

    def mim(self, x0, y0, down, top_net, bottom_net, side):
        """one mim unit of side um, its plate tabs towards its channel (above it, or below when
        down); the bottom plate comes out on met3 and the top plate on met4"""
        def y(v):
            return y0 - v if down else y0 + v

        self.box("capm", x0, y(0), x0 + side, y(side))
        self.box("met4", x0, y(0), x0 + side, y(side))
        self.box("met3", x0 - 0.2, y(-0.2), x0 + side + 0.2, y(side + 0.2))
        steps = 10
        for i in range(steps):
            for j in range(steps):
                self.square("via3", x0 + 1.0 + (side - 2.0) * i / (steps - 1), y(1.0 + (side - 2.0) * j / (steps - 1)), 0.2)

        bottom_x = x0 + 4
        self.box("met3", bottom_x - 0.3, y(side), bottom_x + 0.3, y(side + 1.0))
        self.square("via2", bottom_x, y(side + 0.7), 0.2)
        self.square("met2", bottom_x, y(side + 0.7), 0.37)

        top_x = x0 + side - 4
        self.box("met4", top_x - 0.3, y(side), top_x + 0.3, y(side + 2.4))
        self.square("via3", top_x, y(side + 2.1), 0.2)
        self.box("met3", top_x - 0.3, y(side + 1.75), top_x + 0.3, y(side + 3.1))
        self.square("via2", top_x, y(side + 2.8), 0.2)
        self.square("met2", top_x, y(side + 2.8), 0.37)
        return [Pin(bottom_x, y(side + 0.7), bottom_net, "cap", above=down),
                Pin(top_x, y(side + 2.8), top_net, "cap", above=down)]

    # rows

    def parts(self, members, body):
        """(kind, w, l, gate, near, far, flip, fingers) for every member, None for a tap"""
        drawn = []
        for member in members:
            if member == "tap":
                drawn.append(None)
                continue
            if isinstance(member, str):
                member = part(member)
            kind, drain, gate, source, _, w, l = self.devices[member["name"]]
            fingers = 2 if member["fold"] else 1
            if member["dummy"]:
                drain = gate = source = body
            drawn.append((kind, w / fingers, l, gate, drain, source, member["flip"], fingers))
        return drawn

    def group_width(self, members):
        drawn = self.parts(members, "vss")
        return 2 * TAP_WIDTH + sum(TAP_WIDTH if d is None else cell_width(d[1]) for d in drawn)

    @staticmethod
    def unpack(row):
        """(direction, groups) of a row, which is a list of groups, ("down", groups),
        ("split", groups), or a row of mim units ("caps", names) or ("caps_down", names)"""
        if row and row[0] in ("down", "split", "caps", "caps_down"):
            return row[0], row[1]
        return "up", row

    @staticmethod
    def options(group):
        """a group's third element, True for centred or a set of the words centred and upside"""
        if len(group) < 3 or not group[2]:
            return set()
        return {"centred"} if group[2] is True else set(group[2])

    def row_offset(self, row):
        """distance from the left end of a row to the middle of its centred group"""
        direction, groups = self.unpack(row)
        if direction.startswith("caps"):
            return self.cap_row_width(groups) / 2
        x = 0.0
        for group in groups:
            if group[0] == "gap":
                x += group[1]
                continue
            width = self.group_width(group[1])
            if "centred" in self.options(group):
                return x + width / 2
            x += width + GROUP_GAP
        return (x - GROUP_GAP) / 2

    def cap_row_width(self, names):
        side = max(self.caps[name][2] for name in names)
        return len(names) * (side + CAP_GAP) - CAP_GAP

    def place_caps(self, direction, names, x, y, height, channels):
        """a row of mim units with a channel of its own: on top of the units for caps, under
        them for caps_down; the units of a row are aligned on their tab side"""
        side = max(self.caps[name][2] for name in names)
        reach = side + CAP_TABS
        pins = []
        if direction == "caps":
            for number, name in enumerate(names):
                top_net, bottom_net, own = self.caps[name]
                pins += self.mim(x + number * (side + CAP_GAP), y + side - own, False, top_net, bottom_net, own)
            y += reach
            channels.append({"y0": y, "margin": CAP_MARGIN, "pins": pins})
            return y + height

        channels.append({"y0": y, "margin": CAP_MARGIN, "pins": pins})
        y += height
        for number, name in enumerate(names):
            top_net, bottom_net, own = self.caps[name]
            pins += self.mim(x + number * (side + CAP_GAP), y + own + CAP_TABS, True, top_net, bottom_net, own)
        return y + reach

    def place(self, rows, heights):
        """draw the rows from the bottom up, each channel given its height; return the channels.
        A row's pins go up to a channel of its own, or down into the channel of the row below, or
        split, with the far and tap pads down and the others up.
        The far pads of a group's body net join a met1 rail under the group."""
        offsets = [self.row_offset(row) for row in rows]
        self.axis = round(max(offsets), 2)
        channels = []
        y = 0.0
        for row, offset in zip(rows, offsets):
            direction, groups = self.unpack(row)
            if direction.startswith("caps"):
                y = self.place_caps(direction, groups, round(self.axis - offset, 2), y,
                                    heights[len(channels)], channels)
                continue
            assert direction == "up" or channels, "a row whose pins go down needs a channel below it"

            # taps run the height of their group and stand at both ends of it, and each
            # well is cut to its own group
            x = round(self.axis - offset, 2)
            row_y = y + self.spacing_below
            pins = []
            tallest = 0.6
            for group in groups:
                well, members = group[:2]
                if well == "gap":
                    x += members
                    continue
                upside = "upside" in self.options(group)
                kind = "p" if well else "n"
                body = well or "vss"
                drawn = self.parts(members, body)
                rise = max(cell_height(d[2], d[7]) for d in drawn if d)
                tallest = max(tallest, rise)
                start = x
                found_here = []
                for device in [None] + drawn + [None]:
                    if device is None:
                        size, found = self.tap(x, row_y, kind, body, rise)
                    else:
                        size, found = self.mos(x, row_y, *device, upside=upside)
                    for pin in found:
                        pin.upside = upside
                    found_here += found
                    x += size
                if well:
                    self.box("nwell", start - 0.4, row_y - 0.6, x + 0.4, row_y + rise + 0.6)
                x += GROUP_GAP

                # body rail under the group (over it when upside); the taps still reach the channel
                rail = [p for p in found_here if p.net == body and p.role == "far"]
                taps = [p for p in found_here if p.net == body and p.role == "tap"]
                if rail:
                    rail_y = row_y + rise + 0.45 if upside else row_y - 0.45
                    for pin in rail + taps:
                        self.box("met1", pin.x - 0.07, min(rail_y, pin.y) - 0.07, pin.x + 0.07, max(rail_y, pin.y) + 0.07)
                    for pin in rail:
                        self.square("met2", pin.x, pin.y, 0.32)
                    xs = [p.x for p in rail + taps]
                    self.box("met1", min(xs) - 0.07, rail_y - 0.07, max(xs) + 0.07, rail_y + 0.07)
                pins += [p for p in found_here if p not in rail]

            # local nets: a riser from every pad to one met1 link just over the highest pad (under
            # the lowest in an upside group), with no overlap between links and no pad beyond one
            spans = []
            for net in sorted({p.net for p in pins if p.net in self.local}):
                xs = [p.x for p in pins if p.net == net]
                upside = all(p.upside for p in pins if p.net == net)
                if upside:
                    link_y = min(p.y for p in pins if p.net == net) - 0.45
                else:
                    link_y = max(p.y for p in pins if p.net == net) + 0.45
                left, right = min(xs), max(xs)
                assert all(r + 0.3 < left or right + 0.3 < l for l, r in spans), f"{net} link overlaps another"
                assert all(abs(p.y - link_y) > 0.37 and (p.y > link_y) == upside for p in pins
                           if p.net != net and left - 0.3 < p.x < right + 0.3), f"{net} link crosses a pad"
                spans.append((left, right))
                for pin in pins:
                    if pin.net == net:
                        self.box("met1", pin.x - 0.07, min(pin.y, link_y) - 0.07, pin.x + 0.07, max(pin.y, link_y) + 0.07)
                self.box("met1", left - 0.07, link_y - 0.07, right + 0.07, link_y + 0.07)
            pins = [p for p in pins if p.net not in self.local]

            xs = sorted(p.x for p in pins)
            for a, b in zip(xs, xs[1:]):
                assert b - a > 0.449, f"pins too close at x = {a:.3f} and {b:.3f}"

            y = row_y + tallest + self.spacing_above
            if direction != "up":
                low = [p for p in pins if direction == "down" or p.role in ("far", "tap")]
                for pin in low:
                    pin.above = True
                channels[-1]["pins"] += low
                pins = [p for p in pins if p not in low]
                if not pins:
                    continue
            channels.append({"y0": y, "margin": self.margin, "pins": pins})
            y += heights[len(channels) - 1]
        return channels

    # routing

    @staticmethod
    def rank(net, ranks):
        for number, nets in enumerate(ranks):
            if nets is not None and net in nets:
                return number
        return ranks.index(None)

    def partner(self, net):
        for left, right in self.pairs:
            if net == left:
                return right
            if net == right:
                return left
        return None

    def free(self, net, columns, trunks, pins):
        return all(abs(x - p) >= 0.6 for x in columns for p in pins[net]) and \
            all(abs(x - u) >= self.spacing(net, other) for x in columns for other, us in trunks.items() for u in us)

    @staticmethod
    def apart(a, b):
        return a[1] + 0.6 < b[0] or b[1] + 0.6 < a[0]

    def stack(self, order, spans, trunks, assignment, count):
        """an ordered rank: one track for each net present, in order, and a shield track of a
        supply, ("shield", net), between nets; a shield spans every net of its rank"""
        present = [item for item in order if isinstance(item, tuple) or item in spans]
        items = []
        for item in present:
            if not (isinstance(item, tuple) and items and isinstance(items[-1], tuple)):
                items.append(item)
        nets = [item for item in items if not isinstance(item, tuple)]
        if not nets:
            return count
        left = min(spans[n][0] for n in nets)
        right = max(spans[n][1] for n in nets)
        previous = None
        for item in items:
            if isinstance(item, tuple):
                net = item[1]
                assert net in trunks, f"shield net {net} has no trunk"
                xs = [x for x in trunks[net]]
                spans[("shield", net, count)] = (min([left] + [x - 0.3 for x in xs]), max([right] + [x + 0.3 for x in xs]))
                assignment[("shield", net, count)] = count
                count += 1
                previous = None
                continue
            partner = self.partner(item)
            if previous is not None and partner == previous and self.apart(spans[item], spans[previous]):
                assignment[item] = assignment[previous]
                previous = None
                continue
            assignment[item] = count
            count += 1
            previous = item
        return count

    def plan(self, channels):
        """trunk columns and track numbers; only the x of every pin matters here"""
        net_channels = {}
        for number, channel in enumerate(channels):
            for pin in channel["pins"]:
                net_channels.setdefault(pin.net, set()).add(number)
        pins = {net: [p.x for c in channels for p in c["pins"] if p.net == net] for net in net_channels}
        axis = self.axis

        # mirrored columns first: a pair at axis -+ offset, a centred net on both
        trunks = {}
        for left_net, right_net in self.pairs + [(net, net) for net in self.centred]:
            if len(net_channels.get(left_net, ())) < 2:
                continue
            start = min(abs(statistics.median(pins[left_net]) - axis), 20.0)
            for step in range(800):
                offset = start + step * 0.05 if step < 400 else start - (step - 399) * 0.05
                if offset < 0.35:
                    continue
                columns = {left_net: [axis - offset], right_net: [axis + offset]}
                if left_net == right_net:
                    columns = {left_net: [axis - offset, axis + offset]}
                if all(self.free(net, xs, trunks, pins) for net, xs in columns.items()):
                    trunks.update(columns)
                    break

        for net in sorted(net_channels, key=lambda n: (-len(net_channels[n]), n)):
            if len(net_channels[net]) < 2 or net in trunks:
                continue
            want = statistics.median(pins[net])
            for k in sorted(range(1, 400), key=lambda k: abs(k * 0.7 - want)):
                if self.free(net, [k * 0.7], trunks, pins):
                    trunks[net] = [k * 0.7]
                    break
        missing = {n for n in net_channels if len(net_channels[n]) > 1} - set(trunks)
        assert not missing, f"no trunk column for {sorted(missing)}"

        for number, channel in enumerate(channels):
            ranks = self.channel_ranks.get(number, self.ranks)
            spans = {}
            for pin in channel["pins"]:
                spans.setdefault(pin.net, []).append(pin.x)
            for net in spans:
                spans[net] += trunks.get(net, [])
            spans = {n: (min(xs) - 0.3, max(xs) + 0.3) for n, xs in spans.items()}

            # the tracks of a pair are mirror images and those of a centred net other than a
            # supply symmetric
            for net in spans:
                image = self.partner(net) or (net if net in self.centred and net not in self.bodies else None)
                if image in spans:
                    left = min(spans[net][0], 2 * axis - spans[image][1])
                    right = max(spans[net][1], 2 * axis - spans[image][0])
                    spans[net] = (left, right)
                    spans[image] = (2 * axis - right, 2 * axis - left)

            # ranks from the bottom up; a pair shares one track where its mirrored spans leave
            # room and takes two of its own otherwise
            assignment = {}
            count = 0
            for rank in range(len(ranks)):
                group = [n for n in spans if isinstance(n, str) and self.rank(n, ranks) == rank]
                if not group:
                    continue
                if count:
                    count += self.gap
                if isinstance(ranks[rank], (list, tuple)):
                    count = self.stack(ranks[rank], spans, trunks, assignment, count)
                    continue
                for left, right in self.pairs:
                    if left in group and right in group:
                        if self.apart(spans[left], spans[right]):
                            assignment[left] = assignment[right] = count
                            count += 1
                        else:
                            assignment[left], assignment[right] = count, count + 1 + self.pair_gap
                            count += 2 + self.pair_gap
                ends = []
                for net in sorted((n for n in group if n not in assignment), key=lambda n: spans[n]):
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
            channel["spans"] = spans
            channel["assignment"] = assignment
            channel["height"] = count * self.pitch + 2 * channel["margin"]
        return trunks

    def route(self, channels, trunks):
        trunk_ys = {}
        for channel in channels:
            base = channel["y0"] + channel["margin"] + self.pitch / 2
            ys = {key: base + k * self.pitch for key, k in channel["assignment"].items()}
            channel["ys"] = ys
            for key, (left, right) in channel["spans"].items():
                net = key[1] if isinstance(key, tuple) else key
                self.box("met3", left, ys[key] - TRACK / 2, right, ys[key] + TRACK / 2)
                for x in trunks.get(net, []):
                    if left <= x <= right:
                        self.square("via3", x, ys[key], 0.2)
                if net in trunks:
                    trunk_ys.setdefault(net, []).append(ys[key])

            # a pair's risers all reach the farther of its two tracks, so that both nets carry
            # the same met2
            risers = []
            for pin in channel["pins"]:
                reach = [pin.y, ys[pin.net]]
                partner = self.partner(pin.net)
                if partner in ys:
                    reach.append(ys[partner])
                low, high = min(reach) - 0.185, max(reach) + 0.185
                self.box("met2", pin.x - 0.14, low, pin.x + 0.14, high)

                # a riser from the far side within a via of one of its own net shares that via
                twin = [other for other, *_ in risers if other.net == pin.net and other.above != pin.above
                        and abs(other.x - pin.x) < 0.45]
                if twin:
                    track = ys[pin.net]
                    self.box("met2", min(pin.x, twin[0].x) - 0.14, track - 0.185, max(pin.x, twin[0].x) + 0.14,
                             track + 0.185)
                else:
                    self.square("via2", pin.x, ys[pin.net], 0.2)
                risers.append((pin, low, high))

            # risers from the rows on both sides of a shared channel must not meet
            meetings = [f"{pin.net} and {other.net} at x = {pin.x:.2f}"
                        for pin, low, high in risers for other, other_low, other_high in risers
                        if not pin.above and other.above and pin.net != other.net and
                        abs(pin.x - other.x) < 0.45 and high + 0.14 > other_low]
            assert not meetings, "risers meet: " + ", ".join(meetings)
        for net, ys in trunk_ys.items():
            for x in trunks[net]:
                self.box("met4", x - 0.17, min(ys) - 0.2, x + 0.17, max(ys) + 0.2)

        labelled = set()
        for channel in channels:
            for net, y in channel["ys"].items():
                if net in self.ports and net not in labelled:
                    left, right = channel["spans"][net]
                    self.label(net, left, y - TRACK / 2, right, y + TRACK / 2)
                    labelled.add(net)
        return labelled

    def draw(self, rows, unwired=()):
        """place, plan, then place again with the channel heights and route; a port in unwired
        has no device in the block and gets a labelled met3 stub over the top channel"""
        self.bodies |= {group[0] for row in rows if not self.unpack(row)[0].startswith("caps")
                        for group in self.unpack(row)[1] if group[0] not in (None, "gap")}
        channels = self.place(rows, [0.0] * len(rows))
        trunks = self.plan(channels)
        heights = [c["height"] for c in channels]
        self.top.clear()
        channels = self.place(rows, heights)
        self.plan(channels)
        labelled = self.route(channels, trunks)

        y = channels[-1]["y0"] + channels[-1]["height"] + 0.5
        for number, net in enumerate(unwired):
            self.box("met3", number * 3.0, y, number * 3.0 + 2.0, y + TRACK)
            self.label(net, number * 3.0, y, number * 3.0 + 2.0, y + TRACK)
            labelled.add(net)
        missing = set(self.ports) - labelled
        assert not missing, f"ports without a track: {sorted(missing)}"

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        extent = self.top.dbbox()
        print(f"{path}: {extent.width():.1f} x {extent.height():.1f} um, {extent.width() * extent.height():.0f} um2")
