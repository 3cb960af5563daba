import os

import pya

LIBRARY = "SG13_dev"
OUT_DIR = os.environ.get("GDS_DIR", "build/gds")

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# drawing sizes (um)
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.3
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3
VIA = 0.19
M1_PAD = 0.3
PAD = 0.5
STUB = 0.16
DEVICE_GAP = 0.8
ROW_CLEARANCE = 1.0
CAP_CLEARANCE = 2.2
TAP_WIDTH = 1.0

# signal nets never run beside each other on a track or trunk: a quiet net or
# an empty track goes between them, because a long pair of differential tracks
# loads each side with twice its coupling capacitance
SIGNALS = ["fp", "fn", "dp", "dn", "outp", "outn", "zp", "zn", "xp", "xn", "ocm", "cmg", "inp", "inn"]


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.variants = {}
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_index[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def kit_cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"kit PCell {name} {params} did not load")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer):
        boxes = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                boxes.append(shape.dbbox().transformed(iterator.dtrans()))
            iterator.next()
        unique = []
        for box in boxes:
            if box not in unique:
                unique.append(box)
        return unique

    def via(self, lower, x, y):
        """One cut from metal `lower` to the metal above, with pads on both."""
        level = METALS.index(lower)
        pad_low = M1_PAD if lower == "Metal1" else PAD
        self.square(lower, x, y, pad_low)
        self.square(VIAS[level], x, y, VIA)
        self.square(METALS[level + 1], x, y, PAD)

    def via_stack(self, x, y, lower, upper):
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[level], x, y)


class Pin:
    def __init__(self, net, x, y, side, kind="Metal1", width=STUB):
        self.net = net
        self.x = x
        self.y = y
        self.side = side
        self.kind = kind
        self.width = width


class Row:
    """Devices in a line, gate heads up, source and drain strips down."""

    def __init__(self, tap=None, clearance=ROW_CLEARANCE):
        self.tap = tap
        self.clearance = clearance
        self.items = []
        self.pins = []
        self.cursor = 0.0
        self.height = 0.0
        self.base = 0.0

    def width(self):
        return self.cursor - DEVICE_GAP if self.items else 0.0


def mos_item(canvas, row, model, w, l, ng, drain, gate, source):
    """Add a transistor; strip 0 is the source, then the nets alternate."""
    cell = canvas.kit_cell(model, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    active = max(canvas.shapes_of(cell, "Activ"), key=lambda box: box.area())
    x = row.cursor - active.left
    finger = active.height()
    strips = sorted((box for box in canvas.shapes_of(cell, "Metal1") if box.height() > finger * 0.5),
                    key=lambda box: box.left)
    polys = sorted(canvas.shapes_of(cell, "GatPoly"), key=lambda box: box.left)
    row.items.append(("cell", cell, x, 0.0, 0))

    for number, strip in enumerate(strips):
        net = source if number % 2 == 0 else drain
        row.pins.append(Pin(net, x + strip.center().x, 0.0, "down"))

    # gate heads: poly tab, contact and a first-metal bar over every finger
    head_bottom = finger + 0.25
    head_top = finger + 0.51
    for poly in polys:
        row.items.append(("box", "GatPoly", x + poly.left, finger, x + poly.right, finger + 0.55))
        row.items.append(("box", "Cont", x + poly.center().x - 0.08, finger + 0.30,
                          x + poly.center().x + 0.08, finger + 0.46))
    row.items.append(("box", "Metal1", x + polys[0].left, head_bottom, x + polys[-1].right, head_top))
    middle = polys[len(polys) // 2]
    row.pins.append(Pin(gate, x + middle.center().x, head_top, "up"))

    row.height = max(row.height, head_top)
    row.cursor = x + active.right + DEVICE_GAP


def resistor_item(canvas, row, w, l, bends, nets, gap=DEVICE_GAP):
    """Add an rppd turned on its side, body along x."""
    cell = canvas.kit_cell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": str(bends)})
    frame = cell.dbbox().transformed(pya.DCplxTrans(1.0, 90, False, 0, 0))
    x = row.cursor - frame.left + 0.5
    y = -frame.bottom
    trans = pya.DCplxTrans(1.0, 90, False, x, y)
    row.items.append(("cell", cell, x, y, 90))
    pads = sorted((box.transformed(trans) for box in canvas.shapes_of(cell, "Metal1")),
                  key=lambda box: (box.bottom, box.left))
    if bends % 2:
        # both ends on one side: the lower pad leaves downwards, the upper one upwards
        row.pins.append(Pin(nets[0], pads[0].center().x, pads[0].bottom, "down", width=0.3))
        row.pins.append(Pin(nets[1], pads[1].center().x, pads[1].top, "up", width=0.3))
    else:
        for net, pad in zip(nets, sorted(pads, key=lambda box: box.left)):
            row.pins.append(Pin(net, pad.center().x, pad.top, "up", width=0.3))
    row.height = max(row.height, frame.height())
    row.cursor = x + frame.right + 0.5 + gap


def mim_item(canvas, row, side, top_net, bottom_net):
    """Add a cap_cmim; both plates leave upwards, the top plate on TopMetal1."""
    cell = canvas.kit_cell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    plate = canvas.shapes_of(cell, "Metal5")[0]
    x = row.cursor - plate.left
    y = -plate.bottom
    row.items.append(("cell", cell, x, y, 0))
    top = plate.top + y
    row.pins.append(Pin(bottom_net, x + plate.left + 1.5, top, "up", kind="Metal5", width=1.0))
    row.pins.append(Pin(top_net, x + plate.center().x + 2.0, y + side / 2, "up", kind="TopMetal1", width=1.64))
    row.height = max(row.height, plate.height())
    row.cursor = x + plate.right + 3.0


class Band:
    """Tracks between two rows: the row below uses the lower ones, the row above the upper ones."""

    def __init__(self):
        self.lower = {}
        self.upper = {}
        self.tap = None
        self.tap_y = None


def net_of(key):
    return key.split("~")[0]


def arrange(nets):
    signals = [net for net in nets if net in SIGNALS]
    quiet = [net for net in nets if net not in SIGNALS]
    order = []
    for number, net in enumerate(signals):
        if number:
            order.append(quiet.pop(0) if quiet else f"~{number}")
        order.append(net)
    return order + quiet


def plan_bands(rows):
    bands = [Band() for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for pin in row.pins:
            band = bands[index + 1] if pin.side == "up" else bands[index]
            side = band.lower if pin.side == "up" else band.upper
            side.setdefault(pin.net, None)
        if row.tap:
            bands[index].tap = row.tap
    for band in bands:
        band.lower = dict.fromkeys(arrange(list(band.lower)))
        tap_net = band.tap[1] if band.tap else None
        upper = [net for net in band.upper if net != tap_net]
        band.upper = dict.fromkeys(([tap_net] if tap_net in band.upper else []) + arrange(upper))
    return bands


def place_rows(rows, bands):
    """Stack bands and rows from the bottom and give every track its height."""
    y = 0.0
    for index, band in enumerate(bands):
        below = rows[index - 1] if index > 0 else None
        y += below.clearance if below else 0.0
        for net in band.lower:
            band.lower[net] = y
            y += TRACK_PITCH
        if band.lower and (band.upper or band.tap):
            y += 0.6
        if band.tap:
            y += TAP_WIDTH / 2 + 0.5
            band.tap_y = y
            y += TAP_WIDTH / 2 + 0.5 + TRACK_PITCH - TRACK_WIDTH
        for net in band.upper:
            if band.tap and net == band.tap[1]:
                band.upper[net] = band.tap_y
                continue
            band.upper[net] = y
            y += TRACK_PITCH
        if index < len(rows):
            y += ROW_CLEARANCE - TRACK_PITCH if band.upper else 0.0
            rows[index].base = snap(y)
            y = rows[index].base + rows[index].height
    return y


def draw_ota1(canvas):
    rows = []

    # passives: nulling resistors next to the trunks, so that fp and fn stay short
    passives = Row(clearance=CAP_CLEARANCE)
    resistor_item(canvas, passives, 0.5, 97, 0, ["fp", "zp"])
    resistor_item(canvas, passives, 0.5, 97, 0, ["fn", "zn"])
    resistor_item(canvas, passives, 0.5, 2, 0, ["ocm", "cmg"])
    resistor_item(canvas, passives, 2, 0.5, 0, ["dp", "outp"])
    resistor_item(canvas, passives, 2, 0.5, 0, ["dn", "outn"])
    passives.cursor += 2.0
    mim_item(canvas, passives, 24.4, "zp", "dp")
    mim_item(canvas, passives, 24.4, "zn", "dn")
    mim_item(canvas, passives, 16, "ocm", "outp")
    mim_item(canvas, passives, 16, "ocm", "outn")
    rows.append(passives)

    # common-mode sense resistors, one row each
    sense_p = Row()
    resistor_item(canvas, sense_p, 0.5, 384, 9, ["outp", "ocm"])
    rows.append(sense_p)
    sense_n = Row()
    resistor_item(canvas, sense_n, 0.5, 384, 9, ["outn", "ocm"])
    rows.append(sense_n)

    # nmos mirror units, mirrored about the middle qt unit
    mirror = Row(tap=("ptap1", "vss"))
    half = ["tail", "cs", "tail", "ibias", "tail", "qt", "tail", "nbc", "tail", "cs", "tail"]
    for drain in half + ["qt"] + half[::-1]:
        mos_item(canvas, mirror, "nmos", 6, 8, 1, drain, "ibias", "vss")
    rows.append(mirror)

    # input pair, cascodes, sense pair, replica and second stage
    core = Row(tap=("ptap1", "vss"))
    mos_item(canvas, core, "nmos", 0.94, 3.7, 1, "dp", "fp", "vss")
    mos_item(canvas, core, "nmos", 20, 1, 4, "fp", "vcasc", "xp")
    mos_item(canvas, core, "nmos", 2, 2, 1, "xp", "vcm", "cs")
    mos_item(canvas, core, "nmos", 2, 2, 1, "vdd", "cmg", "cs")
    for drain, gate in [("xp", "inp"), ("xn", "inn"), ("xn", "inn"), ("xp", "inp")]:
        mos_item(canvas, core, "nmos", 1.1, 2, 1, drain, gate, "tail")
    mos_item(canvas, core, "nmos", 2, 2, 1, "vdd", "cmg", "cs")
    mos_item(canvas, core, "nmos", 2, 2, 1, "xn", "vcm", "cs")
    mos_item(canvas, core, "nmos", 20, 1, 4, "fn", "vcasc", "xn")
    mos_item(canvas, core, "nmos", 0.94, 3.7, 1, "dn", "fn", "vss")
    core.cursor += 2.0
    mos_item(canvas, core, "nmos", 0.37, 2, 1, "pl", "inp", "qt")
    mos_item(canvas, core, "nmos", 0.37, 2, 1, "pl", "inn", "qt")
    mos_item(canvas, core, "nmos", 4.7, 4, 1, "rep", "rep", "qt")
    mos_item(canvas, core, "nmos", 2.8, 1, 1, "vcasc", "vcasc", "rep")
    mos_item(canvas, core, "nmos", 4, 1, 1, "pb", "vcm", "nbc")
    rows.append(core)

    # first-stage pmos loads, interdigitated
    loads = Row(tap=("ntap1", "vdd"))
    for drain in ["fp", "fn", "fp", "fn", "fp", "fn", "fp", "pl", "pl", "fn", "fp", "fn", "fp", "fn", "fp", "fn"]:
        mos_item(canvas, loads, "pmos", 4, 8, 1, drain, "pl", "vdd")
    rows.append(loads)

    # second-stage pmos loads and pb units, mirrored about the vcasc unit
    sources = Row(tap=("ntap1", "vdd"))
    half = ["dp", "dn"] * 4 + ["dp", "pb"] + ["dn", "dp"] * 4 + ["dn"]
    for drain in half + ["vcasc"] + half[::-1]:
        mos_item(canvas, sources, "pmos", 2, 6, 1, drain, "pb", "vdd")
    rows.append(sources)

    bands = plan_bands(rows)
    height = place_rows(rows, bands)
    width = max(row.width() for row in rows)

    # devices
    for row in rows:
        for item in row.items:
            if item[0] == "cell":
                _, cell, x, y, rotation = item
                canvas.place(cell, x, row.base + y, rotation)
            else:
                _, layer, x0, y0, x1, y1 = item
                canvas.box(layer, x0, row.base + y0, x1, row.base + y1)

    # taps under the rows that need them
    for band in bands:
        if not band.tap:
            continue
        kind, net = band.tap
        tap = canvas.kit_cell(kind, {"w": f"{TAP_WIDTH}u", "l": f"{snap(width)}u"})
        canvas.place(tap, width, band.tap_y - TAP_WIDTH / 2, 90)

    # stubs from pins to their tracks
    extent = {}
    for index, row in enumerate(rows):
        for pin in row.pins:
            band = bands[index + 1] if pin.side == "up" else bands[index]
            track = (band.lower if pin.side == "up" else band.upper)[pin.net]
            start = row.base + pin.y
            key = (id(band), pin.side, pin.net)
            low, high = extent.get(key, (pin.x, pin.x))
            extent[key] = (min(low, pin.x), max(high, pin.x))
            half_width = pin.width / 2
            if pin.kind == "Metal1":
                canvas.box("Metal1", pin.x - half_width, start, pin.x + half_width, track)
                canvas.via("Metal1", pin.x, track)
            elif pin.kind == "Metal5":
                canvas.box("Metal5", pin.x - half_width, start, pin.x + half_width, track + PAD / 2)
                canvas.via_stack(pin.x, track, "Metal2", "Metal5")
            else:
                # top plate: TopMetal1 out over the plate edge, down through an own Metal5 island
                canvas.box("TopMetal1", pin.x - 0.82, start, pin.x + 0.82, track + 0.82)
                canvas.square("TopVia1", pin.x, track, 0.42)
                canvas.square("Metal5", pin.x, track, 1.64)
                canvas.via_stack(pin.x, track, "Metal2", "Metal4")
                canvas.via("Metal4", pin.x, track)

    # tracks, and trunks for nets on more than one track
    tracks = {}
    for band in bands:
        for side, table in (("up", band.lower), ("down", band.upper)):
            spans = [extent[(id(band), side, key)] for key in table if (id(band), side, key) in extent]
            reach = max((high for _, high in spans), default=0.0)
            for key, y in table.items():
                net = net_of(key)
                if not net:
                    continue
                low, high = extent.get((id(band), side, key), (0.0, reach))
                if band.tap and side == "down" and key == band.tap[1]:
                    low, high = min(low, 0.0), max(high, width)
                tracks.setdefault(net, []).append((y, low, high))
    trunk_x = {}
    for net in arrange([net for net, spans in tracks.items() if len(spans) > 1]):
        if "~" in net:
            raise RuntimeError("too few quiet trunks to separate the signal trunks")
        trunk_x[net] = -2.0 - TRUNK_PITCH * len(trunk_x)
    for net, spans in tracks.items():
        for y, low, high in spans:
            if net in trunk_x:
                low = trunk_x[net]
                canvas.via("Metal2", trunk_x[net], y)
            canvas.box("Metal2", low - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)
        if net in trunk_x:
            ys = [span[0] for span in spans]
            x = trunk_x[net]
            canvas.box("Metal3", x - TRUNK_WIDTH / 2, min(ys) - PAD / 2, x + TRUNK_WIDTH / 2, max(ys) + PAD / 2)

    # one nwell over both pmos rows and their taps
    well_bottom = bands[rows.index(rows[-2])].tap_y - TAP_WIDTH / 2 - 1.0
    well_top = rows[-1].base + rows[-1].height + 0.6
    canvas.box("NWell", -0.6, well_bottom, width + 0.6, well_top)

    # port labels
    for port in ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]:
        y, low, high = tracks[port][0]
        if port in trunk_x:
            canvas.label("Metal3", port, trunk_x[port], y)
        else:
            canvas.label("Metal2", port, (low + high) / 2, y)
    return width, height


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("ota1")
    canvas = Canvas(layout, top)
    width, height = draw_ota1(canvas)
    os.makedirs(OUT_DIR, exist_ok=True)
    path = os.path.join(OUT_DIR, "ota1.gds")
    layout.write(path)
    print(f"ota1: {width:.1f} um x {height:.1f} um written to {path}")


main()
