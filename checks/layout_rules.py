import argparse
import collections
import math
import os
import statistics
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
STACK = ["poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
LABELED = ["poly", "li1", "met1", "met2", "met3"]
LABEL_DATATYPES = (5, 16)
CENTROID_LIMIT_NM = 10.0
DUMMY_REACH_PITCHES = 2.0
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


class Finger:
    def __init__(self, polygon, gate, terminals):
        self.polygon = polygon
        self.gate = net_id(gate)
        self.nets = names(gate)
        self.terminals = {net_id(net): names(net) for net in terminals}
        self.terminal_nets = set().union(set(), *self.terminals.values())
        self.area = polygon.area()
        self.x, self.y = centroid(polygon)
        box = polygon.bbox()
        self.width, self.height = box.width(), box.height()

    def tied(self, drain):
        return any(self.gate == terminal and drain not in nets for terminal, nets in self.terminals.items())


def centroid(polygon):
    points = list(polygon.each_point_hull())
    area = sx = sy = 0.0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        area += cross
        sx += (p.x + q.x) * cross
        sy += (p.y + q.y) * cross
    return sx / (3 * area), sy / (3 * area)


def names(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def net_id(net):
    return None if net is None else net.cluster_id


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")

    # flatten so that every label names the top-level net it sits on
    cell.flatten(True)
    return layout, cell


def extract_fingers(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in STACK + ["diff", "tap"]}
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(source_drain, "source_drain")

    for name in STACK:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for region in (source_drain, layers["tap"]):
        l2n.connect(region)
        l2n.connect(region, layers["licon"])
    for name in LABELED:
        for datatype in LABEL_DATATYPES:
            index = layout.layer(LAYERS[name][0], datatype)
            l2n.connect(layers[name], l2n.make_text_layer(index, f"{name}_{datatype}"))
    l2n.extract_netlist()

    gates = (shapes(layout, cell, "poly") & shapes(layout, cell, "diff")).merged()
    fingers = []
    for gate in gates.each():
        inner = gate.decompose_trapezoids()[0].bbox().center()
        net = l2n.probe_net(layers["poly"], inner)

        # source and drain lie on the two sides of the gate that diffusion crosses
        box = gate.bbox()
        middle = box.center()
        sides = [db.Point(box.left - 2, middle.y), db.Point(box.right + 2, middle.y),
                 db.Point(middle.x, box.bottom - 2), db.Point(middle.x, box.top + 2)]
        terminals = []
        for point in sides:
            terminal = l2n.probe_net(source_drain, point)
            if terminal is not None:
                terminals.append(terminal)
        fingers.append(Finger(gate, net, terminals))
    return fingers


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def split_rows(fingers):
    tolerance = min(f.height for f in fingers) / 2
    rows = []
    for finger in sorted(fingers, key=lambda f: -f.y):
        if rows and rows[-1][0].y - finger.y <= tolerance:
            rows[-1].append(finger)
        else:
            rows.append([finger])
    return rows, tolerance


def check_dummies(group_fingers, others, active):
    rows, tolerance = split_rows(group_fingers)
    steps = []
    for row in rows:
        row_y = statistics.mean(f.y for f in row)
        xs = sorted(f.x for f in row + [f for f in active if abs(f.y - row_y) <= tolerance])
        steps += [b - a for a, b in zip(xs, xs[1:])]
    pitch = statistics.median(steps) if steps else 2 * max(f.width for f in group_fingers)
    reach = DUMMY_REACH_PITCHES * pitch

    # a third device on the group's gate lengthens the row, and its dummy sits beyond it
    dummies, spanned, missing = [], [], []
    for number, row in enumerate(rows, 1):
        row_y = statistics.mean(f.y for f in row)
        near = [f for f in others if abs(f.y - row_y) <= tolerance]
        for side, sign, edge in (("left", -1, min(f.x for f in row)), ("right", 1, max(f.x for f in row))):
            while True:
                candidates = [f for f in near if 0 < sign * (f.x - edge) <= reach]
                if not candidates:
                    missing.append(f"row {number} {side} end has no dummy")
                    break
                nearest = min(candidates, key=lambda f: abs(f.x - edge))
                if nearest not in active:
                    dummies.append(nearest)
                    break
                spanned.append(nearest)
                edge = nearest.x
    return dummies + spanned, missing


def check_ring(layout, cell, group_fingers, members):
    nwell = shapes(layout, cell, "nwell")
    tap = shapes(layout, cell, "tap")
    rings = {"n-tap": tap & shapes(layout, cell, "nsdm"), "p-tap": tap & shapes(layout, cell, "psdm")}
    gates = db.Region([f.polygon for f in group_fingers])
    if (gates - nwell).is_empty():
        well, need, other = "n-well", "n-tap", "p-tap"
    elif (gates & nwell).is_empty():
        well, need, other = "p-substrate", "p-tap", "n-tap"
    else:
        return "group fingers sit partly in n-well, no guard ring type fits"

    enclosed = db.Region([f.polygon for f in members])
    if encloses(rings[need], enclosed):
        return None
    if encloses(rings[other], enclosed):
        return f"guard ring around the group is {other}, {well} needs {need}"
    return f"no closed {need} guard ring around the group"


def encloses(ring, enclosed):
    for polygon in ring.merged().each():
        for h in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(h))))
            if (enclosed - hole).is_empty():
                return True
    return False


def weighted_centre(fingers):
    area = sum(f.area for f in fingers)
    return (sum(f.x * f.area for f in fingers) / area,
            sum(f.y * f.area for f in fingers) / area)


def pair(group, what):
    names = group.split(",")
    if len(names) != 2 or not all(names):
        raise CheckError(f"group {group}: give two {what} nets as A,B")
    if names[0] == names[1]:
        raise CheckError(f"group {group}: A and B name one net")
    return names


def gate_sides(fingers, group):
    net_a, net_b = pair(group, "gate")
    side_a = [f for f in fingers if net_a in f.nets]
    side_b = [f for f in fingers if net_b in f.nets]
    for net, side in ((net_a, side_a), (net_b, side_b)):
        if not side:
            raise CheckError(f"group {group}: no finger on net {net}")
    shorted = sum(1 for f in side_a if net_b in f.nets)
    if shorted:
        raise CheckError(f"group {group}: nets {net_a} and {net_b} are shorted "
                         f"on {shorted} of {len(fingers)} fingers")
    return side_a, side_b


def drain_side(fingers, group, drain, gate):
    touching = [f for f in fingers if drain in f.terminal_nets]
    if gate:
        side = [f for f in touching if gate in f.nets]
        if not side:
            raise CheckError(f"group {group}: no finger has its drain on net {drain} and its gate on {gate}")
        return side
    if not touching:
        raise CheckError(f"group {group}: no finger has its drain on net {drain}")

    # a dummy may share its diffusion with the drain: the side's devices are the fingers on the most common gate
    counts = collections.Counter(f.gate for f in touching)
    most = max(counts.values())
    leaders = [net for net, count in counts.items() if count == most]
    if len(leaders) > 1:
        untied = [net for net in leaders if not any(f.tied(drain) for f in touching if f.gate == net)]
        if len(untied) != 1:
            raise CheckError(f"group {group}: the fingers on drain {drain} split evenly over "
                             f"{len(leaders)} gate nets, name the gate as A,B,GATE")
        leaders = untied
    return [f for f in touching if f.gate == leaders[0]]


def drain_sides(fingers, group):
    names = group.split(",")
    gate = names.pop() if len(names) == 3 and names[2] else None
    net_a, net_b = pair(",".join(names), "drain")
    side_a = drain_side(fingers, group, net_a, gate)
    shorted = sum(1 for f in side_a if net_b in f.terminal_nets)
    if shorted:
        raise CheckError(f"group {group}: drains {net_a} and {net_b} are shorted "
                         f"on {shorted} of {len(fingers)} fingers")
    return side_a, drain_side(fingers, group, net_b, gate)


def check_group(layout, cell, fingers, side_a, side_b):
    group_fingers = side_a + side_b
    others = [f for f in fingers if f not in group_fingers]
    gates = {f.gate for f in group_fingers}
    active = [f for f in others if f.gate in gates]

    members, missing = check_dummies(group_fingers, others, active)
    ring_error = check_ring(layout, cell, group_fingers, group_fingers + members)

    (xa, ya), (xb, yb) = weighted_centre(side_a), weighted_centre(side_b)
    distance_nm = math.hypot(xa - xb, ya - yb) * layout.dbu * 1000
    centroid_error = None

    # a margin for float rounding, so that exactly 10 nm passes
    if distance_nm > CENTROID_LIMIT_NM + 1e-6:
        centroid_error = (f"A and B centroids {distance_nm:.1f} nm apart, "
                          f"limit {CENTROID_LIMIT_NM:.0f} nm")

    rules = [("guard ring", ring_error), ("dummy", "; ".join(missing) or None), ("centroid", centroid_error)]
    return rules, distance_nm


def main():
    parser = argparse.ArgumentParser(
        usage="layout_rules.py GDS --cell CELL --group GATE_A,GATE_B | --drains DRAIN_A,DRAIN_B [...]")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--group", action="append", default=[], help="a group named by the gates of A and B")
    parser.add_argument("--drains", action="append", default=[],
                        help="a group named by the drains of A and B, and optionally their gate as a third net")
    parser.add_argument("--verbose", action="store_true", help="print every rule, not only failures")
    args = parser.parse_args()
    if not args.group and not args.drains:
        parser.error("one --group or --drains is required")
    groups = [(group, gate_sides) for group in args.group]
    groups += [(f"drains {group}", drain_sides) for group in args.drains]

    # a rule's name is printed only with its failure, so that a fault's word never shows on a clean layout
    try:
        layout, cell = load(args.gds, args.cell)
        fingers = extract_fingers(layout, cell)
        lines, failures = [], 0
        for group, sides in groups:
            side_a, side_b = sides(fingers, group.split()[-1])
            rules, distance_nm = check_group(layout, cell, fingers, side_a, side_b)
            for rule, error in rules:
                if error:
                    failures += 1
                    lines.append(f"{args.cell} {group} {rule}: FAIL {error}")
                elif args.verbose:
                    lines.append(f"{args.cell} {group} {rule}: pass")
            if not any(error for _, error in rules):
                lines.append(f"{args.cell} {group}: pass, centroids {distance_nm:.1f} nm apart")
    except CheckError as error:
        print(f"layout rules: cannot run: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    print(f"layout rules: FAIL ({failures})" if failures else "layout rules: pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
