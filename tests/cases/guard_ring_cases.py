import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "hvi": (75, 20),
}

TAP_WIDTH = 0.29
IMPLANT_OVER = 0.125
CONTACT = 0.17
CONTACT_PITCH = 0.51

# p+ ring centre line to the deep n-well ring, for the isolated cases
HOLE_OVER_RING = 1.2
NTAP_OVER_RING = 1.9
DEEP_OVER_RING = 2.23
NWELL_OVER_DEEP = 0.4


class Case:
    def __init__(self):
        self.shapes = {name: db.Region() for name in LAYERS}

    def write(self, path, cell="guard_ring_case"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        for name, region in self.shapes.items():
            if not region.is_empty():
                top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        layout.write(path)


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def add(case, layer, x1, y1, x2, y2):
    case.shapes[layer].insert(box(x1, y1, x2, y2))


def cut(case, layers, x1, y1, x2, y2):
    window = db.Region(box(x1, y1, x2, y2))
    for layer in layers:
        case.shapes[layer] -= window


# W 1 L 0.5 device centred on the origin, so the origin is the gate point
# farthest from a square ring around it
def device(case, kind):
    implant = "nsdm" if kind == "n" else "psdm"
    add(case, "diff", -0.9, -0.5, 0.9, 0.5)
    add(case, "poly", -0.25, -0.63, 0.25, 0.63)
    add(case, implant, -0.9 - IMPLANT_OVER, -0.5 - IMPLANT_OVER, 0.9 + IMPLANT_OVER, 0.5 + IMPLANT_OVER)
    for x in (-0.6, 0.6):
        add(case, "licon", x - CONTACT / 2, -CONTACT / 2, x + CONTACT / 2, CONTACT / 2)
    add(case, "hvi", -1.5, -1.5, 1.5, 1.5)


# square tap ring on the centre line at half size a, contacted along each side
def ring(case, kind, a):
    implant = "psdm" if kind == "p" else "nsdm"
    half = TAP_WIDTH / 2
    sides = ((-a, -a, a, -a), (-a, a, a, a), (-a, -a, -a, a), (a, -a, a, a))
    for x1, y1, x2, y2 in sides:
        add(case, "tap", x1 - half, y1 - half, x2 + half, y2 + half)
        add(case, "li1", x1 - half + 0.03, y1 - half + 0.03, x2 + half - 0.03, y2 + half - 0.03)
        over = half + IMPLANT_OVER
        add(case, implant, x1 - over, y1 - over, x2 + over, y2 + over)
    count = int((2 * a - 0.6) / CONTACT_PITCH)
    for k in range(count + 1):
        t = -a + 0.3 + k * CONTACT_PITCH + CONTACT / 2
        if t + CONTACT / 2 > a - 0.3:
            break
        for x, y in ((t, -a), (t, a), (-a, t), (a, t)):
            add(case, "licon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    outer = a + half + IMPLANT_OVER + 0.3
    add(case, "hvi", -outer, -outer, outer, outer)


# one tap width taken out of the top side of the ring at half size a
def gap(case, a):
    cut(case, ("tap", "licon", "li1"), -TAP_WIDTH / 2, a - 1, TAP_WIDTH / 2, a + 1)


def nwell_around(case, a):
    outer = a + TAP_WIDTH / 2 + 0.4
    add(case, "nwell", -outer, -outer, outer, outer)


# deep n-well under the p+ ring at half size a, with an n-well ring on its
# edge that carries an n+ tap ring
def deep_ring(case, a, tap=True, well=True, tap_kind="n"):
    deep = a + DEEP_OVER_RING
    add(case, "dnwell", -deep, -deep, deep, deep)
    if well:
        outer = deep + NWELL_OVER_DEEP
        hole = a + HOLE_OVER_RING
        for x1, y1, x2, y2 in ((-outer, -outer, outer, -hole), (-outer, hole, outer, outer),
                               (-outer, -hole, -hole, hole), (hole, -hole, outer, hole)):
            add(case, "nwell", x1, y1, x2, y2)
    if tap:
        ring(case, tap_kind, a + NTAP_OVER_RING)


def device_ring(case, kind, a, with_ring, with_gap):
    if with_ring:
        ring(case, kind, a)
        if with_gap:
            gap(case, a)


def nfet(a, kind="p", with_ring=True, with_gap=False):
    case = Case()
    device(case, "n")
    device_ring(case, kind, a, with_ring, with_gap)
    return case


def pfet(a, kind="n", with_ring=True, with_gap=False):
    case = Case()
    device(case, "p")
    nwell_around(case, max(a, 1.0))
    device_ring(case, kind, a, with_ring, with_gap)
    return case


def isolated(a, kind="p", with_ring=True, with_gap=False, deep_tap=True, deep_well=True, deep_gap=False):
    case = Case()
    device(case, "n")
    device_ring(case, kind, a, with_ring, with_gap)
    deep_ring(case, a, tap=deep_tap, well=deep_well)
    if deep_gap:
        gap(case, a + NTAP_OVER_RING)
    return case


def ring_only():
    case = Case()
    ring(case, "p", 2.0)
    return case
