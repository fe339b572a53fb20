import argparse
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
ROWS = ["ABBAABBA", "BAABBAAB"]
LENGTH = 500
WIDTH = 2000
PITCH = 1500
ROW_BOTTOM = [4000, 0]
RAIL = {("A", 0): 6650, ("B", 0): 7350, ("A", 1): -650, ("B", 1): -1350}
STRAP_X = {"A": -3000, "B": 16500}
RING_INNER = db.Box(-4500, -2500, 18000, 9000)
RING_WIDTH = 400
IMPLANT_MARGIN = 130


def box(cx, cy, width, height):
    return db.Box(cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("input_pair")

    def add(self, name, shape, cell=None):
        (cell or self.top).shapes(self.layout.layer(*LAYERS[name])).insert(shape)

    def label(self, text, layer, datatype, x, y):
        self.top.shapes(self.layout.layer(layer, datatype)).insert(
            db.Text(text, db.Trans(db.Point(x, y))))

    def finger(self, device, row, x, dx=0, dy=0):
        bottom = ROW_BOTTOM[row] + dy
        x += dx
        self.add("diff", db.Box(x - PITCH // 2, bottom, x + PITCH // 2, bottom + WIDTH))
        if device == "D":
            self.add("poly", db.Box(x - LENGTH // 2, bottom - 200, x + LENGTH // 2, bottom + WIDTH + 200))
            return
        rail = RAIL[device, row] + dy
        low = min(bottom - 200, rail - LENGTH // 2)
        high = max(bottom + WIDTH + 200, rail + LENGTH // 2)
        self.add("poly", db.Box(x - LENGTH // 2, low, x + LENGTH // 2, high))
        self.add("licon", box(x, rail, 170, 170))
        self.add("li1", box(x, rail, 330, 330))
        self.add("mcon", box(x, rail, 170, 170))

    def rails(self):
        for (device, row), y in RAIL.items():
            xs = [1 + i for i, d in enumerate(ROWS[row]) if d == device]
            ends = [STRAP_X[device], xs[0] * PITCH, xs[-1] * PITCH]
            self.add("met1", db.Box(min(ends) - 150, y - 150, max(ends) + 150, y + 150))
            self.add("via", box(STRAP_X[device], y, 150, 150))
        for device, x in STRAP_X.items():
            self.add("met2", db.Box(x - 150, RAIL[device, 1] - 150, x + 150, RAIL[device, 0] + 150))

    def ring(self, implant, gap):
        cell = self.layout.create_cell("guard_ring")
        outer = RING_INNER.enlarged(RING_WIDTH, RING_WIDTH)
        sides = [
            db.Box(outer.left, outer.bottom, outer.right, RING_INNER.bottom),
            db.Box(outer.left, RING_INNER.top, outer.right, outer.top),
            db.Box(outer.left, RING_INNER.bottom, RING_INNER.left, RING_INNER.top),
            db.Box(RING_INNER.right, RING_INNER.bottom, outer.right, RING_INNER.top),
        ]
        if gap:
            top = sides.pop(1)
            middle = top.center().x
            sides += [db.Box(top.left, top.bottom, middle - 300, top.top),
                      db.Box(middle + 300, top.bottom, top.right, top.top)]
        for side in sides:
            self.add("tap", side, cell)
            self.add(implant, side.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN), cell)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    def write(self, path):
        self.layout.write(path)


def build(path, kind="pmos", gap=False, wrong_tap=False, drop=(), far=None, shift=(0, 0),
          short=False):
    case = Case()
    for row, pattern in enumerate(ROWS):
        devices = "D" + pattern + "D"
        for i, device in enumerate(devices):
            side = "left" if i == 0 else "right"
            if device == "D" and (row + 1, side) in drop:
                continue
            x = i * PITCH
            if device == "D" and (row + 1, side) == far:
                x = (len(devices) - 2 + 2.5) * PITCH
            dx, dy = shift if device == "A" else (0, 0)
            case.finger(device, row, int(x), dx, dy)
    case.rails()

    # implants and wells
    channel, ring = ("psdm", "nsdm") if kind == "pmos" else ("nsdm", "psdm")
    if wrong_tap:
        ring = channel
    for row in range(len(ROWS)):
        strip = db.Box(-PITCH, ROW_BOTTOM[row], (len(ROWS[row]) + 2) * PITCH, ROW_BOTTOM[row] + WIDTH)
        case.add(channel, strip.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
    case.ring(ring, gap)
    if kind == "pmos":
        case.add("nwell", RING_INNER.enlarged(RING_WIDTH + 1000, RING_WIDTH + 1000))

    # labels on several label and pin layers
    if kind == "pmos":
        case.label("gate_a", 69, 16, STRAP_X["A"], 3000)
        case.label("gate_b", 68, 5, 6000, RAIL["B", 0])
        if short:
            case.label("gate_b", 69, 5, STRAP_X["A"], 2000)
    else:
        case.label("gate_a", 66, 5, PITCH, 6300)
        case.add("via2", box(STRAP_X["B"], 3000, 200, 200))
        case.add("met3", box(STRAP_X["B"], 3000, 400, 400))
        case.label("gate_b", 70, 16, STRAP_X["B"], 3000)
    case.write(path)


def main():
    parser = argparse.ArgumentParser(usage="make_layout_cases.py FOLDER")
    parser.add_argument("folder")
    folder = parser.parse_args().folder
    os.makedirs(folder, exist_ok=True)

    def path(name):
        return os.path.join(folder, name + ".gds")

    build(path("pmos_pass"))
    build(path("ring_gap"), gap=True)
    build(path("ring_wrong_type"), wrong_tap=True)
    build(path("row1_left_dummy"), drop=[(1, "left")])
    build(path("row2_right_dummy"), drop=[(2, "right")])
    build(path("dummy_far"), far=(1, "right"))
    build(path("centroid_x15"), shift=(15, 0))
    build(path("centroid_y15"), shift=(0, -15))
    build(path("centroid_5"), shift=(3, -4))
    build(path("nmos_pass"), kind="nmos")
    build(path("shorted"), short=True)

    with open(path("garbled"), "wb") as stream:
        stream.write(bytes(range(256)) * 4)
    with open(path("pmos_pass"), "rb") as source, open(path("truncated"), "wb") as stream:
        stream.write(source.read(300))
    if os.path.exists(path("absent")):
        os.remove(path("absent"))


if __name__ == "__main__":
    main()
