"""Curwake floorplan, and the top-level wire loads that follow from it.

Nothing is routed. A top-level net is taken as the rectilinear minimum spanning tree of its
ports, a port being the block's labelled track (its first label) or a macro pin on the edge.
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "curwake.spice"
WIRES = ROOT / "netlist" / "curwake_wires.spice"
PICTURE = ROOT / "doc" / "floorplan.png"
GDS = ROOT / "build" / "layout"

# columns from the input pins to the bit output, each a stack of instances from the bottom up;
# the phase lines enter from the top edge over the blocks that take them, while x1, x2 and q
# cross between the columns lower down
COLUMNS = [
    ["Xhead", "Xcin"],
    ["Xint1"],
    ["Xdac2", "Xint2", "Xbias"],
    ["Xdac0", "Xcmp", "Xretime", "Xshift"],
]
SPACE = 10.0

# macro pins: edge and position along it as a fraction of the edge
PINS = {
    "inp": ("left", 0.55), "inn": ("left", 0.45), "iref": ("bottom", 0.5), "vdda": ("left", 0.1),
    "pd": ("top", 0.05), "chop": ("top", 0.3), "rst_int": ("top", 0.45), "clk_cmp": ("top", 0.85),
    "bit": ("right", 0.5),
}

# control lines brought in along the top edge, above every block, with a drop to each port
SPINES = {"pd", "chop", "rst_int", "clk_cmp"}
MARGIN = 5.0

# stiff supplies on rails of their own, which the benches drive directly
RAILS = {"vss", "vdda", "vddl"}

# the nets that switch in every cycle, and the nets whose coupling to them counts
AGGRESSORS = {"chop", "clk_cmp", "rst_int", "d", "bit"}
VICTIMS = {"x1p", "x1n", "x2p", "x2n", "q", "qb"}
PAIRS = [("x1p", "x1n"), ("x2p", "x2n"), ("q", "qb")]

# met3 of the kit's extraction rules: 12.37 aF/um2 to substrate, 40.99 aF/um fringe on each edge,
# and a sidewall coupling of 74.0 aF/um over (separation + 0.4 um)
AREA, FRINGE, SIDEWALL, OFFSET = 12.37, 40.99, 74.0, 0.4
SIGNAL_WIDTH, STRAP_WIDTH, PAIR_GAP = 0.4, 2.0, 1.2

# the closest that two nets of the top level come on met3
TRACK_GAP = 0.4

# beyond this the rest of the top-level wiring stands between two nets
REACH = 20.0


def per_um(width):
    """ground capacitance of a met3 route in fF per um"""
    return (width * AREA + 2 * FRINGE) / 1000


def coupling_per_um(separation):
    return SIDEWALL / (separation + OFFSET) / 1000


def subcircuits(path):
    """port lists of every .subckt in a netlist, and the instances of the first one"""
    text = re.sub(r"\n\+", " ", path.read_text())
    heads = re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I)
    ports = {name: [w for w in rest.split() if "=" not in w] for name, rest in heads}
    return ports, text


def top_instances():
    ports, text = subcircuits(TOP)
    instances = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].upper() != "X":
            continue
        model = words[-1]
        if not model.startswith("curwake"):
            continue
        block_ports, _ = subcircuits(ROOT / "netlist" / f"{model}.spice")
        instances[words[0]] = (model, dict(zip(block_ports[model], words[1:-1])))
    return ports["curwake"], instances


def block_view(model):
    path = GDS / f"{model}.gds"
    if not path.is_file():
        raise SystemExit(f"floorplan: {path} is missing; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    box = cell.dbbox()
    labels = {}
    pins = layout.find_layer(70, 16)
    if pins is not None:
        shapes = list(cell.shapes(pins).each())
        boxes = [shape.bbox() for shape in shapes if not shape.is_text()]
        for shape in shapes:
            if shape.is_text() and shape.text.string not in labels:
                point = db.Point(shape.text.x, shape.text.y)
                track = next((b for b in boxes if b.contains(point)), db.Box(point, point))
                labels[shape.text.string] = tuple(v * layout.dbu for v in (
                    track.left, track.bottom, track.right, track.top)) 
                labels[shape.text.string] = (labels[shape.text.string][0] - box.left, labels[shape.text.string][1] - box.bottom,
                                             labels[shape.text.string][2] - box.left, labels[shape.text.string][3] - box.bottom)
    return box.width(), box.height(), labels


def place(instances):
    views = {name: block_view(model) for name, (model, _) in instances.items()}
    placed = {name for column in COLUMNS for name in column}
    if placed != set(instances):
        raise SystemExit(f"floorplan: instances without a place {sorted(set(instances) - placed)}, "
                         f"places without an instance {sorted(placed - set(instances))}")
    places = {}
    x = 0.0
    heights = []
    for column in COLUMNS:
        width = max(views[name][0] for name in column)
        y = 0.0
        for name in column:
            w, h, _ = views[name]
            places[name] = (x + (width - w) / 2, y, w, h)
            y += h + SPACE
        heights.append(y - SPACE)
        x += width + SPACE
    size = (x - SPACE, max(heights))
    return places, views, size


def pin_point(net, size):
    edge, fraction = PINS[net]
    width, height = size
    return {"left": (0.0, fraction * height), "right": (width, fraction * height),
            "bottom": (fraction * width, 0.0), "top": (fraction * width, height)}[edge]


def net_points(ports, instances, places, views, size):
    points = {}
    for name, (model, mapping) in instances.items():
        x0, y0, _, _ = places[name]
        labels = views[name][2]
        for port, net in mapping.items():
            if net in RAILS:
                continue
            if port not in labels:
                raise SystemExit(f"floorplan: {model} has no label for port {port}")
            left, bottom, right, top = labels[port]
            points.setdefault(net, []).append((x0 + left, y0 + bottom, x0 + right, y0 + top, name))
    for net in ports:
        if net in points and net in PINS:
            x, y = pin_point(net, size)
            points[net].append((x, y, x, y, "pin"))
    return {net: p for net, p in points.items() if len({port[4] for port in p}) > 1}


def gap(a, b):
    """rectilinear distance between two port tracks"""
    return max(0.0, max(a[0], b[0]) - min(a[2], b[2])) + max(0.0, max(a[1], b[1]) - min(a[3], b[3]))


def meeting(a, b):
    """the points of two port tracks nearest each other"""
    def near(low, high, other_low, other_high):
        if high < other_low:
            return high, other_low
        if other_high < low:
            return low, other_high
        middle = (max(low, other_low) + min(high, other_high)) / 2
        return middle, middle
    ax, bx = near(a[0], a[2], b[0], b[2])
    ay, by = near(a[1], a[3], b[1], b[3])
    return (ax, ay), (bx, by)


def spanning_tree(points):
    """edges of the rectilinear minimum spanning tree of the port tracks (Prim), as point pairs"""
    inside = [points[0]]
    rest = list(points[1:])
    edges = []
    while rest:
        a, b = min(((a, b) for a in inside for b in rest), key=lambda e: gap(*e))
        edges.append(meeting(a, b))
        inside.append(b)
        rest.remove(b)
    return edges


def segments(net, points, size, avoid=()):
    """straight pieces of a net as (vertical, position, start, end): a spine net runs along the
    top edge with a drop to every port, any other net runs each tree edge across and then up or
    down, or up or down and then across where that keeps it further from the pieces in avoid"""
    pieces = []
    if net in SPINES:
        top = size[1] + MARGIN
        ports = [p for p in points if p[4] != "pin"]
        xs = [(p[0] + p[2]) / 2 for p in points]
        pieces.append((False, top, min(xs), max(xs)))
        for left, _, right, high, _ in ports:
            pieces.append((True, (left + right) / 2, high, top))
        return pieces
    for a, b in spanning_tree(points):
        across_first = [(False, a[1], min(a[0], b[0]), max(a[0], b[0])), (True, b[0], min(a[1], b[1]), max(a[1], b[1]))]
        up_first = [(True, a[0], min(a[1], b[1]), max(a[1], b[1])), (False, b[1], min(a[0], b[0]), max(a[0], b[0]))]
        pieces += min((across_first, up_first), key=lambda choice: side_by_side(choice, avoid)[0])
    return [piece for piece in pieces if piece[3] > piece[2]]


def length(pieces):
    return sum(end - start for _, _, start, end in pieces)


def side_by_side(first, second):
    """coupling in fF of two nets over their parallel pieces within REACH of each other"""
    total = 0.0
    closest = None
    for vertical, position, start, end in first:
        for other_vertical, other_position, other_start, other_end in second:
            if vertical != other_vertical:
                continue
            run = min(end, other_end) - max(start, other_start)
            gap = max(abs(position - other_position), TRACK_GAP)
            if run <= 0 or gap > REACH:
                continue
            total += run * coupling_per_um(gap)
            closest = gap if closest is None else min(closest, gap)
    return total, closest


def wire_file(points, size):
    pieces = {net: segments(net, p, size) for net, p in points.items() if net not in VICTIMS}
    switching = [piece for net in AGGRESSORS & set(pieces) for piece in pieces[net]]
    pieces.update({net: segments(net, p, size, switching) for net, p in points.items() if net in VICTIMS})
    lengths = {net: length(p) for net, p in pieces.items()}

    # the two nets of a pair run together, so each is as long as the longer
    for positive, negative in PAIRS:
        if positive in lengths and negative in lengths:
            lengths[positive] = lengths[negative] = max(lengths[positive], lengths[negative])
    lines = [
        "* top-level wire loads of curwake, written by layout/floorplan.py from the floorplan of the drawn",
        "* blocks (doc/floorplan.png); do not edit. A net runs each edge of the rectilinear spanning tree",
        "* of its ports across and then up or down (x1, x2 and q whichever way keeps them further from the",
        "* switching lines), and pd, chop, rst_int and clk_cmp run along the top edge with a drop to each",
        "* port. Ground capacitance on met3 is "
        f"{per_um(SIGNAL_WIDTH) * 1000:.1f} aF/um for a {SIGNAL_WIDTH} um signal",
        f"* and {per_um(STRAP_WIDTH) * 1000:.1f} aF/um for the {STRAP_WIDTH} um vdd_sw strap. x1, x2 and q run "
        f"as pairs, {PAIR_GAP} um apart and as long as the longer, and",
        f"* a switching line couples to x1, x2, q and qb where pieces run parallel within {REACH:.0f} um.",
        f"* macro {size[0]:.1f} x {size[1]:.1f} um",
    ]
    for net in sorted(lengths):
        width = STRAP_WIDTH if net == "vdd_sw" else SIGNAL_WIDTH
        cap = lengths[net] * per_um(width)
        lines.append(f"Cw{net} {net} vss {cap:.2f}f $ {lengths[net]:.0f} um")
    for positive, negative in PAIRS:
        if positive in lengths and negative in lengths:
            run = min(lengths[positive], lengths[negative])
            lines.append(f"Cp{positive} {positive} {negative} {run * coupling_per_um(PAIR_GAP):.2f}f "
                         f"$ side by side over {run:.0f} um")
    for aggressor in sorted(AGGRESSORS & set(points)):
        for victim in sorted(VICTIMS & set(points)):
            coupling, gap = side_by_side(pieces[aggressor], pieces[victim])
            if gap is not None:
                lines.append(f"Cx{aggressor}_{victim} {aggressor} {victim} {coupling:.3f}f $ {gap:.1f} um apart at the closest")
    return "\n".join(lines) + "\n", pieces


def picture(places, views, instances, trees, size):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 6.4 * size[1] / size[0] + 0.6), dpi=110)
    for name, (x, y, w, h) in places.items():
        axes.add_patch(plt.Rectangle((x, y), w, h, facecolor="#dde4ee", edgecolor="#334455", linewidth=0.8))
        axes.text(x + w / 2, y + h / 2, f"{name[1:]}\n{instances[name][0][8:]}\n{w:.0f} x {h:.0f}",
                  ha="center", va="center", fontsize=6)
    colours = {"chop": "#d03030", "clk_cmp": "#d03030", "rst_int": "#d08030", "d": "#d08030", "bit": "#d08030",
               "vdd_sw": "#999999", "vbn": "#30a050", "vcn": "#30a050"}
    for net, pieces in sorted(trees.items()):
        colour = colours.get(net, "#2050c0")
        for vertical, position, start, end in pieces:
            xs, ys = ([position, position], [start, end]) if vertical else ([start, end], [position, position])
            axes.plot(xs, ys, color=colour, linewidth=0.7, alpha=0.8)
    axes.add_patch(plt.Rectangle((0, 0), size[0], size[1], fill=False, edgecolor="black", linewidth=1))
    axes.set_xlim(-10, size[0] + 10)
    axes.set_ylim(-10, size[1] + MARGIN + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("curwake floorplan: blocks at drawn size, nets as estimated for their loads (not routes)", fontsize=7)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(PICTURE)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if the wire file is not what would be written")
    options = parser.parse_args()
    ports, instances = top_instances()
    places, views, size = place(instances)
    points = net_points(ports, instances, places, views, size)
    text, trees = wire_file(points, size)
    if options.check:
        if WIRES.read_text() != text:
            print(f"floorplan: {WIRES.relative_to(ROOT)} differs from what layout/floorplan.py writes", file=sys.stderr)
            return 1
        return 0
    WIRES.write_text(text)
    picture(places, views, instances, trees, size)
    print(f"floorplan: {size[0]:.1f} x {size[1]:.1f} um, {len(points)} top-level nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
