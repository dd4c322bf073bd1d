import argparse
import os
import re
import sys
import tempfile

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db

# The kit's library writes its preprocessed PCell code to one fixed name in the temporary folder and
# deletes it after import, so two builds at once break each other. Each import gets its own folder.
_kit_temporary = tempfile.TemporaryDirectory(prefix="sg13g2_pycell_")
tempfile.tempdir = _kit_temporary.name
import sg13g2_pycell_lib  # noqa: E402, F401, registers SG13_dev
tempfile.tempdir = None

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)

# RULES AND PITCHES (um)
VIA = 0.19
PAD = 0.29            # via landing, 0.05 around the cut
STACK_PAD = 0.40      # lone M3 and M4 landings, for the minimum area
STUB = 0.20
TRACK = 0.30
TRACK_PITCH = 0.80
TRUNK = 0.30
TRUNK_PITCH = 1.20
CHANNEL_MARGIN = 0.70
DEVICE_GAP = 0.60
TAP_GAP = 1.00
GATE_BAR_LOW = 0.25   # above the active top
GATE_BAR_HIGH = 0.55

NETLIST = "cells/comparator.spice"
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# SIZES FROM THE NETLIST
def read_sizes(path):
    sizes = {}
    for line in open(path):
        line = line.split(";")[0]
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=([^\s]+)", line))
        sizes[fields[0].lower()] = params
    return sizes


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# DEVICES
class Mos:
    """One PCell instance; strips left to right alternate source and drain."""

    def __init__(self, kind, w, l, ng, gate, source, drain, flip=False):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.finger = w / ng
        # The kit's PCell drops the contacts of such a finger without a word
        if self.finger < 0.3 and abs(self.finger * 100 - round(self.finger * 100)) > 1e-6:
            raise SystemExit(f"{kind} finger of {self.finger:.4f} um is under 0.3 um and off the 10 nm step")
        self.gate = gate
        nets = [source if k % 2 == 0 else drain for k in range(ng + 1)]
        self.strips = nets[::-1] if flip else nets


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net


class Resistor:
    """Nets of the two ends as placed, left first."""

    def __init__(self, w, l, b, left, right, mirror=False):
        self.w, self.l, self.b = w, l, b
        self.nets = (left, right)
        self.mirror = mirror


class Capacitor:
    def __init__(self, w, l, top, bottom):
        self.w, self.l = w, l
        self.top, self.bottom = top, bottom


def dummy(kind, w, l, ng=1):
    rail = "vss" if kind == "nmos" else "vdd"
    return Mos(kind, w, l, ng, rail, rail, rail)


def split(sizes, name, parts):
    """Width, length and fingers of one of `parts` equal instances of a schematic device.

    A split device gets at least two fingers per instance, so that each drain lies between
    two sources of its own and both sides of a pair see the same neighbours.
    """
    size = sizes[name]
    ng = int(size.get("ng", "1"))
    if ng % parts and ng != 1:
        raise SystemExit(f"{name}: {ng} fingers do not split into {parts}")
    fingers = max(1, ng // parts)
    if parts > 1:
        fingers = max(2, fingers)
    return um(size["w"]) / parts, um(size["l"]), fingers


def build_rows(sizes):
    def mos(kind, name, gate, source, drain, parts=1, flip=False):
        w, l, ng = split(sizes, name, parts)
        return Mos(kind, w, l, ng, gate, source, drain, flip)

    rows = []

    # Bias tails: four units for stage 1 outside, two for stage 2 inside
    tail = lambda name, drain, flip=False: mos("nmos", name, "vbn", "vss", drain, flip=flip)
    w, l, _ = split(sizes, "xmtail1a", 1)
    rows.append(("tails", [Tap("ptap", "vss"), dummy("nmos", w, l),
                           tail("xmtail1a", "tail1"), tail("xmtail1b", "tail1"), tail("xmtail2a", "tail2"),
                           Tap("ptap", "vss"),
                           tail("xmtail2b", "tail2", True), tail("xmtail1c", "tail1", True),
                           tail("xmtail1d", "tail1", True), dummy("nmos", w, l), Tap("ptap", "vss")]))

    # Stage 1 input pair, ABBA with dummies
    a = lambda flip: mos("nmos", "xmin1p", "inp", "tail1", "mid1m", 2, flip)
    b = lambda flip: mos("nmos", "xmin1n", "inn", "tail1", "mid1p", 2, flip)
    w, l, ng = split(sizes, "xmin1p", 2)
    rows.append(("stage1", [Tap("ptap", "vss"), dummy("nmos", w / ng, l), a(False), b(False),
                            Tap("ptap", "vss"), b(True), a(True), dummy("nmos", w / ng, l),
                            Tap("ptap", "vss")]))

    # Loads interdigitated, 1m 1p 2m 2p on the left and mirrored on the right, dummies outside
    legs = int(sizes["xrload1m"]["b"]) + 1
    if legs % 2 == 0 and legs == int(sizes["xrloadm"]["b"]) + 1:
        def half(name, left, right, mirror=False):
            size = sizes[name]
            w, l = um(size["w"]), um(size["l"])
            # A half has one bend fewer than the whole, so its legs are longer by a tenth of a bend
            bend = 2 / 1.85 * (w + 0.006) + 0.18
            l = round((l + bend / legs) / 0.01) * 0.01
            return Resistor(w, l, legs // 2 - 1, left, right, mirror)
        rows.append(("loads", [half("xrload1m", "vss", "vss"),
                               half("xrload1m", "vdd", "r1m"), half("xrload1p", "vdd", "r1p"),
                               half("xrloadm", "vdd", "r2m"), half("xrloadp", "vdd", "r2p"),
                               half("xrloadp", "r2p", "outp", True), half("xrloadm", "r2m", "outm", True),
                               half("xrload1p", "r1p", "mid1p", True), half("xrload1m", "r1m", "mid1m", True),
                               half("xrload1m", "vss", "vss", True)]))
    else:
        def load(name, left, right):
            size = sizes[name]
            return Resistor(um(size["w"]), um(size["l"]), int(size["b"]), left, right)
        rows.append(("loads", [load("xrload1m", "vss", "vss"),
                               load("xrload1m", "vdd", "mid1m"), load("xrloadm", "vdd", "outm"),
                               load("xrloadp", "outp", "vdd"), load("xrload1p", "mid1p", "vdd"),
                               load("xrload1p", "vss", "vss")]))

    # Stage 2 input pair, ABBA with dummies, output capacitors outside where the netlist has them
    a = lambda flip: mos("nmos", "xmin2p", "mid1p", "tail2", "outm", 2, flip)
    b = lambda flip: mos("nmos", "xmin2n", "mid1m", "tail2", "outp", 2, flip)
    w, l, ng = split(sizes, "xmin2p", 2)
    stage2 = [Tap("ptap", "vss"), dummy("nmos", w / ng, l), a(False), b(False),
              b(True), a(True), dummy("nmos", w / ng, l), Tap("ptap", "vss")]
    if "xcoutm" in sizes:
        cap = sizes["xcoutm"]
        stage2 = ([Capacitor(um(cap["w"]), um(cap["l"]), "outm", "vss")] + stage2
                  + [Capacitor(um(cap["w"]), um(cap["l"]), "outp", "vss")])
    rows.append(("stage2", stage2))

    # StrongARM input pair around its tail
    a = lambda flip: mos("nmos", "xmlinp", "outp", "ltail", "dim", 2, flip)
    b = lambda flip: mos("nmos", "xmlinn", "outm", "ltail", "dip", 2, flip)
    w, l, ng = split(sizes, "xmlinp", 2)
    rows.append(("latch_input", [Tap("ptap", "vss"), dummy("nmos", w / ng, l), a(False), b(False),
                                 mos("nmos", "xmltail", "eval", "vss", "ltail"),
                                 b(True), a(True), dummy("nmos", w / ng, l), Tap("ptap", "vss")]))

    # StrongARM cross-coupled NMOS
    a = lambda flip: mos("nmos", "xmxnm", "latp", "dim", "latm", 2, flip)
    b = lambda flip: mos("nmos", "xmxnp", "latm", "dip", "latp", 2, flip)
    w, l, ng = split(sizes, "xmxnm", 2)
    # The SR latch's input inverters sit at the row ends, so that latm and latp stay in the latch.
    # The sources face the neighbours here, so a dummy between the two inner halves gives dip
    # the same grounded neighbour that dim has at the outer dummies.
    rows.append(("latch_nmos", [Tap("ptap", "vss"), mos("nmos", "xmsetmn", "latm", "vss", "setm"),
                                dummy("nmos", w / ng, l), a(False), b(False), dummy("nmos", w / ng, l),
                                b(True), a(True), dummy("nmos", w / ng, l),
                                mos("nmos", "xmsetpn", "latp", "vss", "setp", flip=True),
                                Tap("ptap", "vss")]))

    # StrongARM cross-coupled PMOS and resets
    a = lambda flip: mos("pmos", "xmxpm", "latp", "vdd", "latm", 2, flip)
    b = lambda flip: mos("pmos", "xmxpp", "latm", "vdd", "latp", 2, flip)
    w, l, ng = split(sizes, "xmxpm", 2)
    rows.append(("latch_pmos", [Tap("ntap", "vdd"), mos("pmos", "xmsetmp", "latm", "vdd", "setm"),
                                mos("pmos", "xmrstdm", "eval", "vdd", "dim"),
                                mos("pmos", "xmrstm", "eval", "vdd", "latm"),
                                dummy("pmos", w / ng, l), a(False), b(False), b(True), a(True),
                                dummy("pmos", w / ng, l),
                                mos("pmos", "xmrstp", "eval", "vdd", "latp", flip=True),
                                mos("pmos", "xmrstdp", "eval", "vdd", "dip", flip=True),
                                mos("pmos", "xmsetpp", "latp", "vdd", "setp", flip=True),
                                Tap("ntap", "vdd")]))

    # Logic PMOS: SR latch halves back to back in the middle, clock gate on the right
    p = lambda name, gate, source, drain, flip=False: mos("pmos", name, gate, source, drain, flip=flip)
    rows.append(("logic_pmos", [Tap("ntap", "vdd"),
                                p("xmoutp", "qb", "vdd", "dec"), p("xmqbpa", "setm", "vdd", "qbs"),
                                p("xmqbpb", "q", "qbs", "qb"),
                                p("xmqpb", "qb", "qs", "q", True), p("xmqpa", "setp", "vdd", "qs", True),
                                p("xmdummyp", "q", "vdd", "qdummy", True),
                                p("xmenp", "cmp_en", "vdd", "en_b"), p("xmnorpa", "clk", "vdd", "norpa"),
                                p("xmnorpb", "en_b", "norpa", "eval_raw"),
                                p("xmbufap", "eval_raw", "vdd", "eval_b"), p("xmbufbp", "eval_b", "vdd", "eval"),
                                Tap("ntap", "vdd")]))

    # Logic NMOS, in the same order
    n = lambda name, gate, drain, flip=False: mos("nmos", name, gate, "vss", drain, flip=flip)
    rows.append(("logic_nmos", [Tap("ptap", "vss"),
                                n("xmoutn", "qb", "dec"), n("xmqbna", "setm", "qb"), n("xmqbnb", "q", "qb"),
                                n("xmqnb", "qb", "q", True), n("xmqna", "setp", "q", True),
                                n("xmdummyn", "q", "qdummy", True),
                                n("xmenn", "cmp_en", "en_b"), n("xmnorna", "clk", "eval_raw"),
                                n("xmnornb", "en_b", "eval_raw"),
                                n("xmbufan", "eval_raw", "eval_b"), n("xmbufbn", "eval_b", "eval"),
                                Tap("ptap", "vss")]))
    return rows


# Differential partners share mirrored trunk columns
PARTNERS = {"r1m": "r1p", "r2m": "r2p", "mid1m": "mid1p", "outm": "outp", "dim": "dip", "latm": "latp",
            "setm": "setp", "inp": "inn"}
PAIRED_WITH = {p: m for m, p in PARTNERS.items()}
SHIELDED = {"mid1m", "outm", "dim", "latm", "inp"}
EQUALISED = SHIELDED | {"r1m", "r2m"}
FLIPPED = {"logic_nmos"}
SYMMETRIC = {"vss", "vdd", "vbn", "tail1", "tail2", "ltail", "eval"}
PORTS = ["inp", "inn", "clk", "cmp_en", "dec", "vbn", "vdd", "vss"]


class Channel:
    def __init__(self, name):
        self.name = name
        self.stubs = []         # (net, x)
        self.nets = []
        self.y0 = 0.0

    def add(self, net, x):
        self.stubs.append((net, x))
        if net not in self.nets:
            self.nets.append(net)

    def order(self):
        """Tracks bottom up: single nets, then each analog pair between two rail tracks."""
        pairs = [(m, p) for m, p in PARTNERS.items() if m in self.nets and p in self.nets]
        paired = {net for pair in pairs for net in pair}
        shielded = [pair for pair in pairs if pair[0] in SHIELDED]
        self.rail = "vdd" if "vdd" in self.nets and "vss" not in self.nets else "vss"
        tracks = [net for net in self.nets if net not in paired and net != self.rail]
        if shielded or self.rail in self.nets:
            tracks.append(self.rail)
        for m, p in shielded:
            tracks += [m, p, self.rail]
        for m, p in pairs:
            if (m, p) not in shielded:
                tracks += [m, p]
        if self.rail in tracks and self.rail not in self.nets:
            self.nets.append(self.rail)
        self.tracks = tracks

    def height(self):
        return 2 * CHANNEL_MARGIN + len(self.tracks) * TRACK_PITCH

    def ys(self, net):
        return [self.y0 + CHANNEL_MARGIN + (k + 0.5) * TRACK_PITCH
                for k, name in enumerate(self.tracks) if name == net]


class Comparator:
    def __init__(self, sizes):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator")
        self.cells = {}
        self.rows = build_rows(sizes)
        self.m4 = []            # (x0, x1, y0, y1) occupied on Metal4

    # DRAWING PRIMITIVES
    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cut, below, above, x, y, pad_below=PAD, pad_above=PAD):
        self.square(cut, x, y, VIA)
        self.square(below, x, y, pad_below)
        self.square(above, x, y, pad_above)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {name} did not load from SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, mirror=False, flip=False):
        code = db.DTrans.M90 if mirror else db.DTrans.M0 if flip else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, x, y)))

    def resistor_pins(self, device, cell, x):
        """Pin centres as placed, left first, relative to the row."""
        sign = -1 if device.mirror else 1
        pins = [(x + sign * (b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in self.shapes(cell, (8, 2))]
        return sorted(pins)

    def shapes(self, cell, layer):
        boxes = [s.dbbox() for s in cell.shapes(self.layout.layer(*layer)).each()]
        return sorted({(b.left, b.bottom, b.right, b.top) for b in boxes})

    # ROW GEOMETRY, FIRST PASS
    def cell_of(self, device):
        if isinstance(device, Mos):
            return self.pcell(device.kind, {"w": fmt(device.w), "l": fmt(device.l), "ng": str(device.ng)})
        if isinstance(device, Tap):
            return self.pcell(device.kind + "1", {"w": "1u", "l": "1u"})
        if isinstance(device, Resistor):
            return self.pcell("rppd", {"w": fmt(device.w), "l": fmt(device.l), "b": str(device.b)})
        return self.pcell("cmim", {"w": fmt(device.w), "l": fmt(device.l)})

    def extent(self, device):
        """Left and right edge of the part that sets the spacing to the neighbours."""
        cell = self.cell_of(device)
        if isinstance(device, (Mos, Tap)):
            active = self.shapes(cell, ACTIV)
            return min(b[0] for b in active), max(b[2] for b in active)
        if isinstance(device, Capacitor):
            plate = self.shapes(cell, METAL5)[0]
            return plate[0], plate[2] + 0.2
        bbox = cell.dbbox()
        if device.mirror:
            return -bbox.right, -bbox.left
        return bbox.left, bbox.right

    def gap(self, left, right):
        if isinstance(left, Resistor) or isinstance(right, Resistor):
            return 1.2
        if isinstance(left, Capacitor) or isinstance(right, Capacitor):
            return 1.5
        if isinstance(left, Tap) or isinstance(right, Tap):
            return TAP_GAP
        return DEVICE_GAP

    def arrange(self, devices):
        """Origins along x, centred on the axis."""
        spans = [self.extent(d) for d in devices]
        origins, cursor = [], 0.0
        for k, (device, (left, right)) in enumerate(zip(devices, spans)):
            if k:
                cursor += self.gap(devices[k - 1], device)
            origins.append(cursor - left)
            cursor += right - left
        shift = -cursor / 2
        return [round((o + shift) / 0.005) * 0.005 for o in origins]

    def plan(self):
        """Collects the stubs of every row into its channels.

        A flipped row has its gates below and shares the gate channel of the row under it,
        whose devices have their gates on the same nets at the same places.
        """
        self.stack = []
        for name, devices in self.rows:
            flipped = name in FLIPPED
            below = None if flipped else Channel(name + "_below")
            above = Channel(name + "_above")
            sources, gates = (above, self.stack[-1][2]) if flipped else (below, above)
            origins = self.arrange(devices)
            height = 0.0
            for device, x in zip(devices, origins):
                cell = self.cell_of(device)
                if isinstance(device, Mos):
                    for (x0, _, x1, _), net in zip(self.strip_boxes(cell), device.strips):
                        sources.add(net, x + (x0 + x1) / 2)
                    gates.add(device.gate, x + self.gate_x(cell))
                    height = max(height, device.finger + GATE_BAR_HIGH)
                elif isinstance(device, Tap):
                    sources.add(device.net, x + 0.5)
                    height = max(height, 1.0)
                elif isinstance(device, Resistor):
                    for (xc, yc), net in zip(self.resistor_pins(device, cell, x), device.nets):
                        (above if yc > 0 else below).add(net, xc)
                    height = max(height, cell.dbbox().top)
                else:
                    plate, island = self.capacitor_points(cell, x)
                    below.add(device.bottom, plate)
                    below.add(device.top, island)
                    height = max(height, self.capacitor_height(cell))
            self.stack.append((below, (name, devices, origins, height), above))
        for channel in self.channels():
            channel.order()
        self.stack = [(below, row, above if above.nets else None) for below, row, above in self.stack]

    def strip_boxes(self, cell):
        return [b for b in self.shapes(cell, METAL1) if b[1] == 0.0 or abs(b[1]) < 1e-6]

    def gate_boxes(self, cell):
        return self.shapes(cell, GATPOLY)

    def gate_x(self, cell):
        gates = self.gate_boxes(cell)
        return (gates[0][0] + gates[-1][2]) / 2

    # CAPACITOR: plate below, island for the top plate under it
    def capacitor_points(self, cell, x):
        plate = self.shapes(cell, METAL5)[0]
        return x + plate[0] + 0.6, x + (plate[0] + plate[2]) / 2 + 1.2

    def capacitor_height(self, cell):
        plate = self.shapes(cell, METAL5)[0]
        return 2.6 + plate[3] - plate[1]

    # SECOND PASS: heights
    def stack_up(self):
        y = 0.0
        self.row_y = {}
        for below, row, above in self.stack:
            if below:
                below.y0 = snap(y)
                y += below.height() + 0.4
            self.row_y[row[0]] = snap(y)
            y += row[3] + 0.6
            if above:
                above.y0 = snap(y)
                y += above.height() + 0.4

    # THIRD PASS: devices and their stubs
    def draw_rows(self):
        for k, (below, (name, devices, origins, height), above) in enumerate(self.stack):
            y = self.row_y[name]
            if name in FLIPPED:
                self.draw_flipped(devices, origins, y + height, above, self.stack[k - 1][2])
                continue
            for device, x in zip(devices, origins):
                cell = self.cell_of(device)
                if isinstance(device, Capacitor):
                    self.draw_capacitor(device, cell, x, y, below)
                    continue
                self.place(cell, x, y, isinstance(device, Resistor) and device.mirror)
                if isinstance(device, Mos):
                    self.draw_mos(device, cell, x, lambda v, y=y: y + v, below, above)
                elif isinstance(device, Tap):
                    self.via(VIA1, METAL1, METAL2, x + 0.5, y + 0.5)
                    self.stub(x + 0.5, y + 0.5, below, device.net)
                else:
                    for (xc, yc), net in zip(self.resistor_pins(device, cell, x), device.nets):
                        self.via(VIA1, METAL1, METAL2, xc, y + yc)
                        self.stub(xc, y + yc, (above if yc > 0 else below), net)
            pmos = [(d, x) for d, x in zip(devices, origins) if isinstance(d, Mos) and d.kind == "pmos"]
            if pmos:
                self.draw_well(devices, origins, pmos, y)

    def draw_well(self, devices, origins, pmos, y):
        """One NWell and one pSD over a PMOS row.

        The well reaches 1.5 um past the taps, so that the buried layer which the deck
        derives from a wide well covers the taps' own nBuLay and leaves no narrow tab (NBL.a).
        """
        left = origins[0] + self.extent(devices[0])[0]
        right = origins[-1] + self.extent(devices[-1])[1]
        top = max(d.finger for d, _ in pmos)
        self.box(NWELL, left - 1.5, y - 1.5, right + 1.5, y + max(top, 1.0) + 0.31)
        first, last = pmos[0], pmos[-1]
        self.box(PSD, first[1] + self.extent(first[0])[0] - 0.18, y - 0.3,
                 last[1] + self.extent(last[0])[1] + 0.18, y + top + 0.3)

    def draw_flipped(self, devices, origins, top, sources, gates):
        """A row mirrored about its top edge: taps and actives hang from `top`."""
        for device, x in zip(devices, origins):
            cell = self.cell_of(device)
            self.place(cell, x, top, flip=True)
            if isinstance(device, Mos):
                self.draw_mos(device, cell, x, lambda v: top - v, sources, gates)
            else:
                self.via(VIA1, METAL1, METAL2, x + 0.5, top - 0.5)
                self.stub(x + 0.5, top - 0.5, sources, device.net)

    def stub(self, x, y_from, channel, net):
        """Metal2 from a terminal to the nearest track of its net."""
        y_track = min(channel.ys(net), key=lambda y: abs(y - y_from))
        self.box(METAL2, x - STUB / 2, y_track, x + STUB / 2, y_from)
        self.via(VIA2, METAL2, METAL3, x, y_track)

    def draw_mos(self, device, cell, x, at, sources, gates):
        """`at` maps a height in the cell to the layout, so one drawing serves both row senses."""
        w = device.finger

        # Source and drain strips out to their channel
        for (x0, _, x1, _), net in zip(self.strip_boxes(cell), device.strips):
            xc = x + (x0 + x1) / 2
            self.box(METAL1, xc - PAD / 2, at(-0.05), xc + PAD / 2, at(w))
            count = max(1, int((w - PAD) / 0.8) + 1)
            step = (w - PAD) / (count - 1) if count > 1 else 0.0
            for k in range(count):
                self.via(VIA1, METAL1, METAL2, xc, at(PAD / 2 + k * step))
            self.box(METAL2, xc - STUB / 2, at(PAD / 2), xc + STUB / 2, at(w))
            self.stub(xc, at(PAD / 2), sources, net)

        # Gate fingers tied by a poly bar, contacted at every finger
        gate_boxes = self.gate_boxes(cell)
        centres = [x + (g[0] + g[2]) / 2 for g in gate_boxes]
        bar_low, bar_high = w + GATE_BAR_LOW, w + GATE_BAR_HIGH
        bar_mid = at((bar_low + bar_high) / 2)
        for g in gate_boxes:
            self.box(GATPOLY, x + g[0], at(w), x + g[2], at(bar_low))
        self.box(GATPOLY, min(x + gate_boxes[0][0], centres[0] - 0.17), at(bar_low),
                 max(x + gate_boxes[-1][2], centres[-1] + 0.17), at(bar_high))
        self.box(METAL1, centres[0] - 0.17, at(bar_low), centres[-1] + 0.17, at(bar_high))
        for xc in centres:
            self.square(CONT, xc, bar_mid, 0.16)
        xg = x + self.gate_x(cell)
        self.via(VIA1, METAL1, METAL2, xg, bar_mid)
        self.stub(xg, bar_mid, gates, device.gate)

    def draw_capacitor(self, device, cell, x, y, below):
        plate = self.shapes(cell, METAL5)[0]
        lift = 2.6 - plate[1]
        self.place(cell, x, y + lift)
        plate_x, island_x = self.capacitor_points(cell, x)

        # Bottom plate down to the channel
        plate_y = y + 2.6 + 0.6
        self.stack_down(plate_x, plate_y)
        self.stub(plate_x, plate_y, below, device.bottom)

        # Top plate over a TopMetal1 strap to a Metal5 island
        island_y = y + 0.82
        self.square(METAL5, island_x, island_y, 1.64)
        self.square(TOPVIA1, island_x, island_y, 0.42)
        top_plate = self.shapes(cell, TOPMETAL1)[0]
        self.box(TOPMETAL1, island_x - 0.82, y, island_x + 0.82, y + lift + top_plate[1] + 1.0)
        self.stack_down(island_x, island_y)
        self.stub(island_x, island_y, below, device.top)

    def stack_down(self, x, y):
        """Metal5 down to Metal2 at one point."""
        self.square(VIA4, x, y, VIA)
        self.square(METAL4, x, y, STACK_PAD)
        self.square(VIA3, x, y, VIA)
        self.square(METAL3, x, y, STACK_PAD)
        self.square(VIA2, x, y, VIA)
        self.square(METAL2, x, y, PAD)
        self.m4.append((x - STACK_PAD / 2, x + STACK_PAD / 2, y - STACK_PAD / 2, y + STACK_PAD / 2))

    # TRUNKS: Metal4 columns join the tracks of one net in different channels
    def channels(self):
        for below, _, above in self.stack:
            if below:
                yield below
            if above:
                yield above

    def free(self, x, y0, y1):
        for a0, a1, b0, b1 in self.m4:
            if x + TRUNK_PITCH / 2 > a0 and x - TRUNK_PITCH / 2 < a1 and y1 + 0.5 > b0 and y0 - 0.5 < b1:
                return False
        return True

    def column(self, start, spans, mirrored):
        """First free column at or beside `start`; `mirrored` also needs -x."""
        for k in range(400):
            step = (k + 1) // 2 * (1 if k % 2 else -1)
            x = round((start + step * TRUNK_PITCH) / 0.05) * 0.05
            if mirrored and abs(x) < TRUNK_PITCH / 2:
                continue
            if all(self.free(sx * x, y0, y1) for sx, (y0, y1) in spans):
                return x
        raise SystemExit("no free Metal4 column")

    def route_trunks(self):
        where = {}
        for channel in self.channels():
            for net in channel.nets:
                where.setdefault(net, []).append(channel)
        self.trunks = {}
        done = set()
        for net in sorted(where, key=lambda n: -len(where[n])):
            if net in done or len(where[net]) < 2:
                continue
            tracks = [y for c in where[net] for y in c.ys(net)]
            span = (min(tracks), max(tracks))
            xs = [x for c in where[net] for n, x in c.stubs if n == net]
            mean = sum(xs) / len(xs)
            partner = PARTNERS.get(net) or PAIRED_WITH.get(net)
            if partner and partner in where and len(where[partner]) > 1:
                other = [y for c in where[partner] for y in c.ys(partner)]
                x = self.column(mean, [(1, span), (-1, (min(other), max(other)))], True)
                self.add_trunk(net, x, span, where[net])
                self.add_trunk(partner, -x, (min(other), max(other)), where[partner])
                done.update({net, partner})
            elif net in SYMMETRIC:
                x = self.column(abs(mean) + TRUNK_PITCH, [(1, span), (-1, span)], True)
                self.add_trunk(net, x, span, where[net])
                self.add_trunk(net, -x, span, where[net])
                done.add(net)
            else:
                x = self.column(mean, [(1, span)], False)
                self.add_trunk(net, x, span, where[net])
                done.add(net)

    def add_trunk(self, net, x, span, channels):
        self.trunks.setdefault(net, []).append((x, span))
        self.box(METAL4, x - TRUNK / 2, span[0] - PAD / 2, x + TRUNK / 2, span[1] + PAD / 2)
        self.m4.append((x - TRUNK / 2, x + TRUNK / 2, span[0], span[1]))
        for channel in channels:
            for y in channel.ys(net):
                self.via(VIA3, METAL3, METAL4, x, y)
            channel.stubs.append((net, x))

    # TRACKS AND PORTS
    def draw_tracks(self):
        labelled = set()
        for channel in self.channels():
            every = [x for _, x in channel.stubs]
            for k, net in enumerate(channel.tracks):
                xs = [x for n, x in channel.stubs if n == net]
                if net == channel.rail and len(channel.tracks) > 1:
                    xs = every
                partner = PARTNERS.get(net) or PAIRED_WITH.get(net)
                if partner in channel.tracks and (net in EQUALISED or partner in EQUALISED):
                    # Both tracks of a pair get the same, symmetric extent
                    xs = [x for n, x in channel.stubs if n in (net, partner)]
                    xs += [-x for x in xs]
                y = channel.y0 + CHANNEL_MARGIN + (k + 0.5) * TRACK_PITCH
                left, right = min(xs) - PAD / 2, max(xs) + PAD / 2
                if right - left < 1.0:
                    middle = (left + right) / 2
                    left, right = middle - 0.5, middle + 0.5
                self.box(METAL3, left, y - TRACK / 2, right, y + TRACK / 2)
                if net in PORTS and net not in labelled:
                    labelled.add(net)
                    self.box(METAL3_PIN, left, y - TRACK / 2, left + 1.0, y + TRACK / 2)
                    self.top.shapes(self.layout.layer(*METAL3_PIN)).insert(
                        db.DText(net, db.DTrans(left + 0.5, y)))
        missing = set(PORTS) - labelled
        if missing:
            raise SystemExit("ports without a track: " + " ".join(sorted(missing)))

    def build(self):
        self.plan()
        self.stack_up()
        self.draw_rows()
        self.route_trunks()
        self.draw_tracks()
        return self.layout


def snapshot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 900)


def save(layout, gds, png=None):
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    layout.write(gds)
    if png:
        snapshot(gds, png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--png")
    args = parser.parse_args()
    save(Comparator(read_sizes(args.netlist)).build(), args.gds, args.png)


if __name__ == "__main__":
    main()
