import argparse
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
PAIR_ROWS = ["ABBAABBA", "BAABBAAB"]
TRIPLE_ROWS = ["CABBAABBAC", "CBAABBAABC"]
LENGTH = 500
WIDTH = 2000
PITCH = 1500
DIFF_HALF = 600
CONTACT_OFFSET = 425
ROW_BOTTOM = [4000, 0]
RAIL = {("A", 0): 6650, ("B", 0): 7350, ("A", 1): -650, ("B", 1): -1350}
STRAP_LEFT = -3000
RING_WIDTH = 400
IMPLANT_MARGIN = 130

# source and drain tracks: height over the row's bottom, and the x of the met3 joining the two rows
TRACK = {"source": 350, "drain_a": 750, "drain_b": 1150, "drain_c": 1550}
RISER_X = {"source": -2400, "drain_a": -1900, "drain_b": -1400, "drain_c": -900}


def box(cx, cy, width, height):
    return db.Box(cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)


class Case:
    def __init__(self, cell, rows):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.rows = rows
        self.strap_right = (len(rows[0]) + 1) * PITCH + 3000
        self.ring_inner = db.Box(STRAP_LEFT - 1500, -2500, self.strap_right + 1500, 9000)
        self.contacts = {}

    def add(self, name, shape, cell=None):
        (cell or self.top).shapes(self.layout.layer(*LAYERS[name])).insert(shape)

    def label(self, text, layer, datatype, x, y):
        self.top.shapes(self.layout.layer(layer, datatype)).insert(
            db.Text(text, db.Trans(db.Point(x, y))))

    def contact(self, net, row, x):
        if net is None:
            return
        bottom = ROW_BOTTOM[row]
        self.add("licon", box(x, bottom + WIDTH // 2, 170, 170))
        self.add("li1", box(x, bottom + WIDTH // 2, 330, 330))
        self.add("mcon", box(x, bottom + WIDTH // 2, 170, 170))
        self.add("met1", db.Box(x - 125, bottom + 150, x + 125, bottom + WIDTH - 150))
        self.add("via", box(x, bottom + TRACK[net], 150, 150))
        self.contacts.setdefault((net, row), []).append(x)

    def finger(self, device, rail, row, x, dx=0, dy=0):
        bottom = ROW_BOTTOM[row] + dy
        self.add("diff", db.Box(x + dx - DIFF_HALF, bottom, x + dx + DIFF_HALF, bottom + WIDTH))
        x += dx
        if device == "D":
            self.add("poly", db.Box(x - LENGTH // 2, bottom - 200, x + LENGTH // 2, bottom + WIDTH + 200))
            return
        y = RAIL[rail, row] + dy
        low = min(bottom - 200, y - LENGTH // 2)
        high = max(bottom + WIDTH + 200, y + LENGTH // 2)
        self.add("poly", db.Box(x - LENGTH // 2, low, x + LENGTH // 2, high))
        self.add("licon", box(x, y, 170, 170))
        self.add("li1", box(x, y, 330, 330))
        self.add("mcon", box(x, y, 170, 170))

    def gate_rails(self, rail_of):
        straps = {"A": STRAP_LEFT, "B": self.strap_right}
        for (rail, row), y in RAIL.items():
            xs = [(1 + i) * PITCH for i, d in enumerate(self.rows[row]) if rail_of.get(d) == rail]
            if not xs:
                continue
            ends = [straps[rail], xs[0], xs[-1]]
            self.add("met1", db.Box(min(ends) - 150, y - 150, max(ends) + 150, y + 150))
            self.add("via", box(straps[rail], y, 150, 150))
        for rail, x in straps.items():
            if rail in rail_of.values():
                self.add("met2", db.Box(x - 150, RAIL[rail, 1] - 150, x + 150, RAIL[rail, 0] + 150))

    def tracks(self):
        for net, x in RISER_X.items():
            ys = []
            for row in range(len(self.rows)):
                xs = self.contacts.get((net, row))
                if not xs:
                    continue
                y = ROW_BOTTOM[row] + TRACK[net]
                self.add("met2", db.Box(x - 150, y - 150, max(xs) + 150, y + 150))
                self.add("via2", box(x, y, 150, 150))
                ys.append(y)
            if ys:
                self.add("met3", db.Box(x - 150, min(ys) - 150, x + 150, max(ys) + 150))

    def ring(self, implant, gap):
        cell = self.layout.create_cell("guard_ring")
        inner = self.ring_inner
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        sides = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        if gap:
            top = sides.pop(1)
            middle = top.center().x
            sides += [db.Box(top.left, top.bottom, middle - 300, top.top),
                      db.Box(middle + 300, top.bottom, top.right, top.top)]
        for side in sides:
            for layer in ("tap", "li1", "met1"):
                self.add(layer, side, cell)
            self.add(implant, side.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN), cell)
            centre = side.center()
            along = side.width() > side.height()
            span = (side.width() if along else side.height()) // 2 - 300
            for step in range(-span, span + 1, 1000):
                x, y = (centre.x + step, centre.y) if along else (centre.x, centre.y + step)
                self.add("licon", box(x, y, 170, 170), cell)
                self.add("mcon", box(x, y, 170, 170), cell)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        return sides

    def write(self, path):
        self.layout.write(path)


def build(path, kind="pmos", gap=False, wrong_tap=False, drop=(), far=None, shift=(0, 0),
          short=False, common_gate=False, rows=PAIR_ROWS, third_shift=(0, 0), dummy_on_drain=False,
          drain_short=False):
    case = Case("sinks" if common_gate else "input_pair", rows)
    rail_of = {d: "A" for d in "ABC"} if common_gate else {"A": "A", "B": "B", "C": "B"}
    drain_of = {"A": "drain_a", "B": "drain_b", "C": "drain_c"}
    for row, pattern in enumerate(rows):
        devices = "D" + pattern + "D"
        for i, device in enumerate(devices):
            side = "left" if i == 0 else "right"
            if device == "D" and (row + 1, side) in drop:
                continue
            x = i * PITCH
            if device == "D" and (row + 1, side) == far:
                x = (len(devices) - 2 + 2.5) * PITCH
            dx, dy = {"A": shift, "C": third_shift}.get(device, (0, 0))
            case.finger(device, rail_of.get(device), row, int(x), dx, dy)

            # source on the left of each finger, drain on the right
            if device != "D":
                case.contact("source", row, int(x) - CONTACT_OFFSET)
                case.contact(drain_of[device], row, int(x) + CONTACT_OFFSET)
            elif dummy_on_drain:
                neighbour = devices[1] if i == 0 else devices[-2]
                for offset in (-CONTACT_OFFSET, CONTACT_OFFSET):
                    case.contact(drain_of[neighbour], row, int(x) + offset)
    case.gate_rails(rail_of)
    case.tracks()

    # implants and wells
    channel, ring = ("psdm", "nsdm") if kind == "pmos" else ("nsdm", "psdm")
    if wrong_tap:
        ring = channel
    for row in range(len(rows)):
        strip = db.Box(-PITCH, ROW_BOTTOM[row], (len(rows[row]) + 2) * PITCH, ROW_BOTTOM[row] + WIDTH)
        case.add(channel, strip.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
    sides = case.ring(ring, gap)
    if kind == "pmos":
        case.add("nwell", case.ring_inner.enlarged(RING_WIDTH + 1000, RING_WIDTH + 1000))
    elif wrong_tap:
        # an n-tap needs its n-well, here a band under the ring that leaves the devices on the substrate
        for side in sides:
            case.add("nwell", side.enlarged(300, 300))

    # labels on several label and pin layers
    if common_gate:
        case.label("sink_gate", 69, 16, STRAP_LEFT, 3000)
    elif kind == "pmos":
        case.label("gate_a", 69, 16, STRAP_LEFT, 3000)
        case.label("gate_b", 68, 5, 6000, RAIL["B", 0])
        if short:
            case.label("gate_b", 69, 5, STRAP_LEFT, 2000)
    else:
        case.label("gate_a", 66, 5, PITCH, 6300)
        case.add("via2", box(case.strap_right, 3000, 200, 200))
        case.add("met3", box(case.strap_right, 3000, 400, 400))
        case.label("gate_b", 70, 16, case.strap_right, 3000)
    case.label("source", 69, 5, RISER_X["source"], ROW_BOTTOM[0] + TRACK["source"])
    case.label("drain_a", 69, 16, RISER_X["drain_a"], ROW_BOTTOM[0] + TRACK["drain_a"])
    case.label("drain_b", 70, 5, RISER_X["drain_b"], 3000)
    if drain_short:
        case.label("drain_b", 70, 16, RISER_X["drain_a"], 3000)
    if any("C" in row for row in rows):
        case.label("drain_c", 70, 16, RISER_X["drain_c"], 3000)
    case.write(path)


def main():
    parser = argparse.ArgumentParser(usage="make_layout_cases.py FOLDER")
    parser.add_argument("folder")
    folder = parser.parse_args().folder
    os.makedirs(folder, exist_ok=True)

    def path(name):
        return os.path.join(folder, name + ".gds")

    # pmos pair by its gates
    build(path("pmos_pass"))
    build(path("ring_gap"), gap=True)
    build(path("ring_wrong_type"), wrong_tap=True)
    build(path("row1_left_dummy"), drop=[(1, "left")])
    build(path("row2_right_dummy"), drop=[(2, "right")])
    build(path("dummy_far"), far=(1, "right"))
    build(path("centroid_x15"), shift=(15, 0))
    build(path("centroid_y15"), shift=(0, -15))
    build(path("centroid_5"), shift=(3, -4))
    build(path("shorted"), short=True)

    # nmos pair on the substrate
    build(path("nmos_pass"), kind="nmos")
    build(path("nmos_ring_gap"), kind="nmos", gap=True)
    build(path("nmos_ring_wrong_type"), kind="nmos", wrong_tap=True)
    build(path("nmos_row1_right_dummy"), kind="nmos", drop=[(1, "right")])
    build(path("nmos_centroid_10"), kind="nmos", shift=(6, 8))
    build(path("nmos_centroid_11"), kind="nmos", shift=(11, 0))

    # nmos sinks on one gate, named by their drains
    sinks = dict(kind="nmos", common_gate=True)
    build(path("sinks_pass"), **sinks)
    build(path("sinks_ring_gap"), gap=True, **sinks)
    build(path("sinks_ring_wrong_type"), wrong_tap=True, **sinks)
    build(path("sinks_row2_left_dummy"), drop=[(2, "left")], **sinks)
    build(path("sinks_centroid_10"), shift=(0, -10), **sinks)
    build(path("sinks_centroid_11"), shift=(-8, 8), **sinks)
    build(path("sinks_dummy_on_drain"), dummy_on_drain=True, **sinks)
    build(path("sinks_drains_shorted"), drain_short=True, **sinks)

    # three devices on one gate, the third at the row ends
    build(path("triple_pass"), rows=TRIPLE_ROWS, **sinks)
    build(path("triple_third_off_centre"), rows=TRIPLE_ROWS, third_shift=(40, 0), **sinks)
    build(path("triple_row1_left_dummy"), rows=TRIPLE_ROWS, drop=[(1, "left")], **sinks)
    build(path("triple_ring_gap"), rows=TRIPLE_ROWS, gap=True, **sinks)
    build(path("triple_centroid_11"), rows=TRIPLE_ROWS, shift=(11, 0), **sinks)

    with open(path("garbled"), "wb") as stream:
        stream.write(bytes(range(256)) * 4)
    with open(path("pmos_pass"), "rb") as source, open(path("truncated"), "wb") as stream:
        stream.write(source.read(300))
    if os.path.exists(path("absent")):
        os.remove(path("absent"))


if __name__ == "__main__":
    main()
