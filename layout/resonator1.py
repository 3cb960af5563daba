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
SIGNALS = ["fp", "fn", "dp", "dn", "outp", "outn", "zp", "zn", "xp", "xn", "ocm", "cmg", "inp", "inn",
           "sp", "sn", "tp", "tn", "gp", "gn", "ap1", "ap2", "bp1", "bp2"]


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

    def __init__(self, tap=None, clearance=ROW_CLEARANCE, lead=0.0, well=False):
        self.tap = tap
        self.clearance = clearance
        self.lead = lead
        self.well = well
        self.last_tap = -100.0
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
        self.shared = False
        self.span = None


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


# Cg is about 5 fF, so any wire beside its bottom plates that runs from a
# top plate adds to it: they go last, away from every signal
ISOLATED = ["gp", "gn"]


def spaced(nets, gap=1):
    """Every signal between empty places, the quiet nets after them."""
    order = []
    for number, net in enumerate(net for net in nets if net in SIGNALS and net not in ISOLATED):
        order += [net] + [f"~{number}.{place}" for place in range(gap)]
    order += [net for net in nets if net not in SIGNALS]
    for net in ISOLATED:
        if net in nets:
            order += [f"~{net}", net]
    return order


def table_of(band, side):
    return band.lower if side == "up" or band.shared else band.upper


def plan_bands(rows, shared=(), order=arrange):
    bands = [Band() for _ in range(len(rows) + 1)]
    for index in shared:
        bands[index].shared = True
    for index, row in enumerate(rows):
        for pin in row.pins:
            band = bands[index + 1] if pin.side == "up" else bands[index]
            table_of(band, pin.side).setdefault(pin.net, None)
        if row.tap:
            bands[index].tap = row.tap
    for band in bands:
        band.lower = dict.fromkeys(order(list(band.lower)))
        tap_net = band.tap[1] if band.tap else None
        upper = [net for net in band.upper if net != tap_net]
        band.upper = dict.fromkeys(([tap_net] if tap_net in band.upper else []) + order(upper))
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
            rows[index].base = snap(y + rows[index].lead)
            y = rows[index].base + rows[index].height
    return y


def wire(canvas, rows, bands, trunk_origin=-2.0, extra=(), forced=(), tie_taps=False, order=arrange):
    """Draw the placed rows, their taps, stubs, tracks and trunks."""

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
        tap = canvas.kit_cell(kind, {"w": f"{TAP_WIDTH}u", "l": f"{snap(band.span)}u"})
        canvas.place(tap, band.span, band.tap_y - TAP_WIDTH / 2, 90)
        if tie_taps:
            pins = [pin.x for row in rows if bands[rows.index(row)] is band for pin in row.pins]
            for x in (0.5, band.span / 2, band.span - 0.5):
                if all(abs(x - other) > 1.0 for other in pins):
                    canvas.via("Metal1", x, band.tap_y)

    # stubs from pins to their tracks
    extent = {}
    pads = {}
    for index, row in enumerate(rows):
        for pin in row.pins:
            band = bands[index + 1] if pin.side == "up" else bands[index]
            track = table_of(band, pin.side)[pin.net]
            side = "up" if band.shared else pin.side
            start = row.base + pin.y
            sign = 1.0 if track >= start else -1.0
            key = (id(band), side, pin.net)
            low, high = extent.get(key, (pin.x, pin.x))
            extent[key] = (min(low, pin.x), max(high, pin.x))
            pads.setdefault((pin.net, track), []).append(pin.x)
            half_width = pin.width / 2
            if pin.kind == "Metal1":
                canvas.box("Metal1", pin.x - half_width, start, pin.x + half_width, track)
                canvas.via("Metal1", pin.x, track)
            elif pin.kind == "Metal5":
                canvas.box("Metal5", pin.x - half_width, start, pin.x + half_width, track + sign * PAD / 2)
                canvas.via_stack(pin.x, track, "Metal2", "Metal5")
            else:
                # top plate: TopMetal1 out over the plate edge, down through an own Metal5 island
                canvas.box("TopMetal1", pin.x - 0.82, start, pin.x + 0.82, track + sign * 0.82)
                canvas.square("TopVia1", pin.x, track, 0.42)
                canvas.square("Metal5", pin.x, track, 1.64)
                canvas.via_stack(pin.x, track, "Metal2", "Metal4")
                canvas.via("Metal4", pin.x, track)

    # pads of one track closer than the metal space are joined
    for key, places in pads.items():
        places.sort()
        for first, second in zip(places, places[1:]):
            if PAD <= second - first < PAD + 0.25:
                canvas.box("Metal2", first, key[1] - PAD / 2, second, key[1] + PAD / 2)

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
                    low, high = min(low, 0.0), max(high, band.span)
                tracks.setdefault(net, []).append((y, low, high))
    for net, y, low, high in extra:
        tracks.setdefault(net, []).append((y, low, high))
    trunk_x = {}
    for place, net in enumerate(order([net for net, spans in tracks.items() if len(spans) > 1 or net in forced])):
        if "~" in net and order is arrange:
            raise RuntimeError("too few quiet trunks to separate the signal trunks")
        if "~" not in net:
            trunk_x[net] = trunk_origin - TRUNK_PITCH * place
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
    return tracks, trunk_x


def draw_ota1(canvas):
    rows = []

    # passives: nulling resistors next to the trunks, so that fp and fn stay short
    passives = Row(clearance=CAP_CLEARANCE)
    resistor_item(canvas, passives, 0.5, 122, 0, ["fp", "zp"])
    resistor_item(canvas, passives, 0.5, 122, 0, ["fn", "zn"])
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
    # taps on both sides of the input quad and after the mirrored half keep
    # every device within 20 um of one, since the row's own tap lies 19 um below
    tap_item(canvas, core)
    for drain, gate in [("xp", "inp"), ("xn", "inn"), ("xn", "inn"), ("xp", "inp")]:
        mos_item(canvas, core, "nmos", 1.1, 2, 1, drain, gate, "tail")
    tap_item(canvas, core)
    mos_item(canvas, core, "nmos", 2, 2, 1, "vdd", "cmg", "cs")
    mos_item(canvas, core, "nmos", 2, 2, 1, "xn", "vcm", "cs")
    mos_item(canvas, core, "nmos", 20, 1, 4, "fn", "vcasc", "xn")
    mos_item(canvas, core, "nmos", 0.94, 3.7, 1, "dn", "fn", "vss")
    core.cursor += 2.0
    tap_item(canvas, core)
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
    for band in bands:
        band.span = width
    tracks, trunk_x = wire(canvas, rows, bands)

    # one nwell over both pmos rows and their taps
    well_bottom = bands[rows.index(rows[-2])].tap_y - TAP_WIDTH / 2 - 1.0
    well_top = rows[-1].base + rows[-1].height + 0.6
    canvas.box("NWell", -0.6, well_bottom, width + 0.6, well_top)

    # port labels
    ports = {}
    for port in OTA1_PORTS:
        y, low, high = tracks[port][0]
        if port in trunk_x:
            canvas.label("Metal3", port, trunk_x[port], y)
            ports[port] = (trunk_x[port], y)
        else:
            canvas.label("Metal2", port, (low + high) / 2, y)
            ports[port] = (low, y)
    return width, height, ports


def tap_item(canvas, row):
    """Add a short tap inside the row, tied down to the row's tap track."""
    kind, net = row.tap
    cell = canvas.kit_cell(kind, {"w": f"{TAP_WIDTH}u", "l": f"{TAP_WIDTH}u"})
    active = canvas.shapes_of(cell, "Activ")[0]
    metal = canvas.shapes_of(cell, "Metal1")[0]
    x = row.cursor - active.left
    y = -active.bottom
    row.items.append(("cell", cell, x, y, 0))
    row.pins.append(Pin(net, x + metal.center().x, y + metal.center().y, "down"))
    row.height = max(row.height, active.height())
    row.cursor = x + active.right + DEVICE_GAP
    row.last_tap = row.cursor


def switch_item(canvas, row, model, w, l, drain, gate, source):
    """Add a one-finger transistor with a gate head wide enough for a contact."""
    # taps in the row keep every device within the latch-up distance
    if row.tap and row.cursor - row.last_tap > 12.0:
        tap_item(canvas, row)
    cell = canvas.kit_cell(model, {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    actives = canvas.shapes_of(cell, "Activ")
    strips = sorted(canvas.shapes_of(cell, "Metal1"), key=lambda box: box.left)
    poly = canvas.shapes_of(cell, "GatPoly")[0]
    left = min(box.left for box in actives)
    right = max(box.right for box in actives)
    top = max([box.top for box in actives] + [box.top for box in strips])
    x = row.cursor - left
    row.items.append(("cell", cell, x, 0.0, 0))
    for number, strip in enumerate(strips):
        net = source if number % 2 == 0 else drain
        row.pins.append(Pin(net, x + strip.center().x, strip.bottom + 0.1, "down"))

    # gate head: poly pad, contact and first-metal bar
    middle = x + poly.center().x
    half = max(poly.width(), 0.4) / 2
    row.items.append(("box", "GatPoly", x + poly.left, poly.top - 0.05, x + poly.right, top + 0.56))
    row.items.append(("box", "GatPoly", middle - half, top + 0.2, middle + half, top + 0.56))
    row.items.append(("box", "Cont", middle - 0.08, top + 0.3, middle + 0.08, top + 0.46))
    row.items.append(("box", "Metal1", middle - half, top + 0.25, middle + half, top + 0.51))
    row.pins.append(Pin(gate, middle, top + 0.51, "up"))
    row.height = max(row.height, top + 0.56)
    row.cursor = x + right + DEVICE_GAP


UNIT = 8.0
UNIT_PITCH = 12.2


def cap_unit(canvas, row, x, w, l, top_net, bottom_net, side):
    """Add an array unit at x; a full unit takes both plates to one side, a small one splits them."""
    cell = canvas.kit_cell("cmim", {"w": f"{w}u", "l": f"{l}u"})
    plate = canvas.shapes_of(cell, "Metal5")[0]
    y = -plate.bottom
    row.items.append(("cell", cell, x, y, 0))
    other = "down" if side == "up" else "up"
    edge = {"up": y + plate.top, "down": y + plate.bottom}
    if w < UNIT:
        # the stub covers the whole top plate, which alone is narrower than TopMetal1 may be
        row.pins.append(Pin(top_net, x + w / 2, y + 0.1, side, kind="TopMetal1", width=1.64))
        row.pins.append(Pin(bottom_net, x + w / 2, edge[other], other, kind="Metal5", width=1.0))
    else:
        # the two sides use different places, so that rows facing one band never cross
        top_x, bottom_x = (6.7, 3.3) if side == "up" else (1.3, 4.8)
        row.pins.append(Pin(top_net, x + top_x, y + l / 2, side, kind="TopMetal1", width=1.64))
        row.pins.append(Pin(bottom_net, x + bottom_x, edge[side], side, kind="Metal5", width=1.0))
    row.height = max(row.height, plate.height())
    row.cursor = max(row.cursor, x + plate.right + DEVICE_GAP)


# array groups: top plate, bottom plate and count
GROUPS = {
    "sp": ("tp", "bp", 10),
    "sn": ("tn", "bn", 10),
    "a1": ("ap1", "ab1", 23),
    "a2": ("ap2", "ab2", 23),
    "b1": ("bp1", "bb1", 23),
    "b2": ("bp2", "bb2", 23),
}
CG = {"cgp": ("tp", "gp"), "cgn": ("tn", "gn")}
CG_SIZE = (1.655, 1.865)


def plan_array(inner_rows=9, inner_columns=13):
    """Common-centroid placement: groups in point-symmetric pairs, odd groups with one balanced triple."""
    rows, columns = inner_rows + 2, inner_columns + 2
    centre_row, centre_column = rows // 2, columns // 2
    grid = {(r, c): "dummy" for r in range(rows) for c in range(columns)
            if r in (0, rows - 1) or c in (0, columns - 1)}
    fixed = {
        (0, 0): "dummy", (0, -1): "cgp", (0, 1): "cgn",
        (0, -2): "a1", (1, 1): "a1", (-1, 1): "a1",
        (0, 2): "a2", (1, -1): "a2", (-1, -1): "a2",
        (-2, 0): "b1", (1, 2): "b1", (1, -2): "b1",
        (2, 0): "b2", (-1, 2): "b2", (-1, -2): "b2",
    }
    for (dr, dc), group in fixed.items():
        grid[(centre_row + dr, centre_column + dc)] = group
    placed = {group: list(fixed.values()).count(group) for group in GROUPS}

    pairs = []
    for r in range(1, rows - 1):
        for c in range(1, columns - 1):
            dr, dc = r - centre_row, c - centre_column
            if (r, c) in grid or (dr, dc) < (0, 0):
                continue
            pairs.append((dr * dr + dc * dc, dr, dc))
    pairs.sort()
    for _, dr, dc in pairs:
        left = {group: (count - placed[group]) / count for group, (_, _, count) in GROUPS.items()}
        group = max(GROUPS, key=lambda name: left[name])
        if left[group] <= 0:
            group = "dummy"
        else:
            placed[group] += 2
        grid[(centre_row + dr, centre_column + dc)] = group
        grid[(centre_row - dr, centre_column - dc)] = group
    for group, (_, _, count) in GROUPS.items():
        if placed[group] != count:
            raise RuntimeError(f"array group {group} has {placed[group]} units, not {count}")
    return grid, rows, columns


RESONATOR1_PORTS = ["vdd", "vss", "inp", "inn", "y2p", "y2n", "vrefp", "vrefn", "vcm", "ibias", "p1", "p2",
                    "bit", "bitb", "g_p1", "g_p1e", "g_p2", "g_p2e", "g_as", "g_bs", "g_ax", "g_bx", "outp", "outn"]
OTA1_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]
OTA1_NETS = {"inp": "sp", "inn": "sn"}


def bootstrap_nmos(canvas, row, side, signal, output):
    def net(name):
        return f"{name}_{side}"
    switch_item(canvas, row, "nmos", 8, 0.13, signal, net("gate"), output)
    switch_item(canvas, row, "nmos", 2, 0.13, net("bot"), net("gate"), signal)
    switch_item(canvas, row, "nmos", 0.5, 0.13, net("ctl"), "p1", net("bot"))
    switch_item(canvas, row, "nmos", 0.5, 0.13, net("ctl"), net("gate"), net("bot"))
    switch_item(canvas, row, "nmos", 0.5, 0.13, net("bot"), net("late"), "vss")
    switch_item(canvas, row, "nmos", 1, 0.13, net("gate"), "vdd", net("mid"))
    switch_item(canvas, row, "nmos", 1, 0.13, net("mid"), net("clkb"), "vss")
    switch_item(canvas, row, "nmos", 0.5, 0.13, net("clkb"), "p1", "vss")
    switch_item(canvas, row, "nmos", 0.15, 0.5, net("clkd"), net("clkb"), "vss")
    switch_item(canvas, row, "nmos", 0.15, 0.5, net("late"), net("clkd"), "vss")


def bootstrap_pmos(canvas, row, side):
    def net(name):
        return f"{name}_{side}"
    switch_item(canvas, row, "pmos", 1, 0.13, net("clkb"), "p1", "vdd")
    switch_item(canvas, row, "pmos", 0.5, 0.13, net("ctl"), "p1", "vdd")
    switch_item(canvas, row, "pmos", 0.15, 0.5, net("clkd"), net("clkb"), "vdd")
    switch_item(canvas, row, "pmos", 0.15, 0.5, net("late"), net("clkd"), "vdd")


def pair_switches(canvas, row, pair, straight, crossed):
    t1, b1, t2, b2 = f"{pair}p1", f"{pair}b1", f"{pair}p2", f"{pair}b2"
    straight_late, crossed_late = f"{straight}_late", f"{crossed}_late"
    for drain, gate, source in [(t1, straight, "sn"), (b1, straight_late, "outp"),
                                (t2, straight, "sp"), (b2, straight_late, "outn"),
                                (t1, crossed, "sp"), (b1, crossed_late, "outn"),
                                (t2, crossed, "sn"), (b2, crossed_late, "outp")]:
        switch_item(canvas, row, "nmos", 2, 0.13, drain, gate, source)


def draw_resonator1(canvas, ota1, ota1_size, ota1_ports):
    rows = []

    # gate delay resistors of the pair switches, one row each
    for gate in ["g_as", "g_ax", "g_bs", "g_bx"]:
        row = Row()
        resistor_item(canvas, row, 0.5, 390, 0, [gate, f"{gate}_late"])
        rows.append(row)

    # pair, top-plate, Cg and dac switches
    switches = Row(tap=("ptap1", "vss"))
    pair_switches(canvas, switches, "a", "g_as", "g_ax")
    switches.cursor += 2.0
    for drain, gate, source in [("tp", "g_p1e", "vcm"), ("tp", "g_p2e", "sn"), ("gp", "g_p1", "y2n"),
                                ("gp", "g_p2", "vcm"), ("bp", "ab", "vrefn"),
                                ("bn", "aa", "vrefn"), ("gn", "g_p2", "vcm"), ("gn", "g_p1", "y2p"),
                                ("tn", "g_p2e", "sp"), ("tn", "g_p1e", "vcm")]:
        switch_item(canvas, switches, "nmos", 0.5 if drain in ("gp", "gn") else 2, 0.13, drain, gate, source)
    switches.cursor += 2.0
    pair_switches(canvas, switches, "b", "g_bs", "g_bx")
    tap_item(canvas, switches)
    rows.append(switches)

    # bootstrap nmos and the dac gating
    logic = Row(tap=("ptap1", "vss"))
    bootstrap_nmos(canvas, logic, "p", "inp", "bp")
    logic.cursor += 2.0
    for drain, gate, source in [("na", "p2", "na_mid"), ("na_mid", "bit", "vss"), ("aa", "na", "vss"),
                                ("ab", "nb", "vss"), ("nb_mid", "bitb", "vss"), ("nb", "p2", "nb_mid")]:
        switch_item(canvas, logic, "nmos", 0.5 if drain in ("aa", "ab") else 1, 0.13, drain, gate, source)
    logic.cursor += 2.0
    bootstrap_nmos(canvas, logic, "n", "inn", "bn")
    tap_item(canvas, logic)
    rows.append(logic)

    # pmos with the body on vdd
    pmos = Row(tap=("ntap1", "vdd"), clearance=3.0, well=True)
    bootstrap_pmos(canvas, pmos, "p")
    pmos.cursor += 2.0
    switch_item(canvas, pmos, "pmos", 4, 0.13, "bp", "na", "vrefp")
    for drain, gate in [("na", "p2"), ("na", "bit"), ("aa", "na"), ("ab", "nb"), ("nb", "bitb"), ("nb", "p2")]:
        switch_item(canvas, pmos, "pmos", 1, 0.13, drain, gate, "vdd")
    switch_item(canvas, pmos, "pmos", 4, 0.13, "bn", "nb", "vrefp")
    pmos.cursor += 2.0
    bootstrap_pmos(canvas, pmos, "n")
    tap_item(canvas, pmos)
    rows.append(pmos)

    # bootstrap pmos on their own boosted wells
    for side in ["p", "n"]:
        boosted = Row(tap=("ntap1", f"top_{side}"), clearance=3.0, well=True)
        switch_item(canvas, boosted, "pmos", 1, 0.13, f"top_{side}", f"gate_{side}", "vdd")
        switch_item(canvas, boosted, "pmos", 2, 0.13, f"gate_{side}", f"ctl_{side}", f"top_{side}")
        tap_item(canvas, boosted)
        rows.append(boosted)

    # bootstrap capacitors
    boot = Row(clearance=CAP_CLEARANCE)
    mim_item(canvas, boot, 18, "top_p", "bot_p")
    mim_item(canvas, boot, 18, "top_n", "bot_n")
    rows.append(boot)

    # capacitor array, rows facing in pairs so that two rows share each band
    grid, array_rows, array_columns = plan_array()
    first = len(rows)
    for r in range(array_rows):
        row = Row(clearance=CAP_CLEARANCE, lead=1.5)
        side = "up" if r % 2 else "down"
        for c in range(array_columns):
            group = grid[(r, c)]
            x = c * UNIT_PITCH
            if group in CG:
                cap_unit(canvas, row, x + 6.7 - CG_SIZE[0] / 2, *CG_SIZE, *CG[group], side)
            elif group == "dummy":
                cap_unit(canvas, row, x, UNIT, UNIT, "vss", "vss", side)
            else:
                cap_unit(canvas, row, x, UNIT, UNIT, GROUPS[group][0], GROUPS[group][1], side)
        rows.append(row)
    shared = [first + r + 1 for r in range(1, array_rows - 1, 2)]

    bands = plan_bands(rows, shared, order=spaced)
    place_rows(rows, bands)
    for index, band in enumerate(bands):
        band.span = rows[index].width() if index < len(rows) else 0.0

    # ota1 below, joined through its port tracks
    ota1_width, ota1_height = ota1_size
    offset = -ota1_height - 6.0
    canvas.place(ota1, 0.0, offset)
    extra = []
    for port, (x, y) in ota1_ports.items():
        extra.append((OTA1_NETS.get(port, port), y + offset, x, x))
    forced = set(RESONATOR1_PORTS) | {net for net, *_ in extra}
    tracks, trunk_x = wire(canvas, rows, bands, trunk_origin=ota1.dbbox().left - 3.0, extra=extra, forced=forced,
                           tie_taps=True, order=lambda nets: spaced(nets, gap=2))

    # wells of the pmos rows
    for index, row in enumerate(rows):
        if row.well:
            bottom = bands[index].tap_y - TAP_WIDTH / 2 - 1.0
            canvas.box("NWell", -0.6, bottom, row.width() + 0.6, row.base + row.height + 0.6)

    # port labels
    for port in RESONATOR1_PORTS:
        y = max(span[0] for span in tracks[port])
        canvas.label("Metal3", port, trunk_x[port], y)

    box = canvas.cell.dbbox()
    return box.width(), box.height()


def write(layout, cell, name):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    path = os.path.join(OUT_DIR, f"{name}.gds")
    layout.write(path, options)
    return path


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    os.makedirs(OUT_DIR, exist_ok=True)

    ota1 = layout.create_cell("ota1")
    canvas = Canvas(layout, ota1)
    width, height, ports = draw_ota1(canvas)
    path = write(layout, ota1, "ota1")
    print(f"ota1: {width:.1f} um x {height:.1f} um written to {path}")

    resonator1 = layout.create_cell("resonator1")
    outer = Canvas(layout, resonator1)
    outer.variants = canvas.variants
    width, height = draw_resonator1(outer, ota1, (width, height), ports)
    path = write(layout, resonator1, "resonator1")
    print(f"resonator1: {width:.1f} um x {height:.1f} um written to {path}")


main()
