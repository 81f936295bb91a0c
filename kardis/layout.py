# KARDIS core layout

import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import gdstk  # noqa: E402

from kardis import netlist  # noqa: E402

BUILD = ROOT / "build" / "layout"
GDS = BUILD / "kardis_core.gds"
STRAPS = ROOT / "design" / "straps.inc"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
ITF = KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
SPACE = {"metal1": 0.3, "metal2": 0.3, "metal3": 0.3, "metal4": 0.3, "metal5": 0.3, "topmetal1": 1.7}
WIDTH = {"metal1": 0.3, "metal2": 0.3, "metal3": 0.3, "metal4": 0.3, "metal5": 0.3, "topmetal1": 1.7}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Rectangles

@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.x1 = sorted((snap(self.x0), snap(self.x1)))
        self.y0, self.y1 = sorted((snap(self.y0), snap(self.y1)))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Box(self.x0 - d, self.y0 - dy, self.x1 + d, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class Transform:
    def __init__(self, dx=0.0, dy=0.0, rotation=0, mirror=False):
        self.dx, self.dy, self.rotation, self.mirror = dx, dy, rotation % 360, mirror

    def point(self, x, y):
        if self.mirror:
            y = -y
        for _ in range(self.rotation // 90):
            x, y = -y, x
        return x + self.dx, y + self.dy

    def box(self, box):
        xa, ya = self.point(box.x0, box.y0)
        xb, yb = self.point(box.x1, box.y1)
        return Box(xa, ya, xb, yb)

    def place(self, cell):
        return gdstk.Reference(cell, (self.dx, self.dy), rotation=math.radians(self.rotation),
                               x_reflection=self.mirror)


# Drawing primitives on a gdstk cell

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.labels = []

    def rect(self, layer, box):
        number, datatype = LAYER[layer]
        if box.w <= 0 or box.h <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        return box

    def hwire(self, layer, x0, x1, y, width=None):
        width = width or WIDTH[layer]
        return self.rect(layer, Box(min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2))

    def vwire(self, layer, x, y0, y1, width=None):
        width = width or WIDTH[layer]
        return self.rect(layer, Box(x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2))

    def vias(self, layer, box):
        size, space, margin = {"topvia1": (0.42, 0.42, 0.42), "topvia2": (0.9, 1.06, 0.5)}.get(layer, (0.19, 0.29, 0.05))
        if layer == "via1":
            margin = 0.05
        usable_x, usable_y = box.w - 2 * margin, box.h - 2 * margin
        nx = max(1, int((usable_x + space) // (size + space)))
        ny = max(1, int((usable_y + space) // (size + space)))
        if usable_x < size - 1e-6 or usable_y < size - 1e-6:
            raise ValueError(f"{layer} does not fit in {box}")
        spanx, spany = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
        x0, y0 = snap(box.cx - spanx / 2), snap(box.cy - spany / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.rect(layer, Box(x, y, x + size, y + size))

    def stack(self, box, bottom, top):
        # pads grow to each layer's least width and area, then vias join each pair
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high + 1):
            metal = METALS[index]
            least = {"topmetal1": 1.9 if high == 6 else 1.64, "topmetal2": 2.0}.get(
                metal, 0.62 if metal == "metal5" and high >= 5 else 0.39)
            pad = Box(box.cx - max(box.w, least) / 2, box.cy - max(box.h, least) / 2,
                      box.cx + max(box.w, least) / 2, box.cy + max(box.h, least) / 2)
            self.rect(metal, pad)
        for index in range(low, high):
            inner = box
            if VIAS[index] == "topvia1":
                inner = Box(box.cx - max(box.w, 1.64) / 2 + 0.0, box.cy - max(box.h, 1.64) / 2,
                            box.cx + max(box.w, 1.64) / 2, box.cy + max(box.h, 1.64) / 2)
            elif VIAS[index] == "topvia2":
                inner = Box(box.cx - max(box.w, 1.9) / 2, box.cy - max(box.h, 1.9) / 2,
                            box.cx + max(box.w, 1.9) / 2, box.cy + max(box.h, 1.9) / 2)
            elif box.w < 0.39 or box.h < 0.39:
                inner = Box(box.cx - max(box.w, 0.39) / 2, box.cy - max(box.h, 0.39) / 2,
                            box.cx + max(box.w, 0.39) / 2, box.cy + max(box.h, 0.39) / 2)
            self.vias(VIAS[index], inner)
        return box

    def label(self, layer, x, y, text):
        number, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))

    def pin(self, layer, box, text):
        number, _ = LAYER[layer]
        self.rect(layer, box)
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=2))
        self.label(layer, box.cx, box.cy, text)


# Kit PCells

class Kit:
    """Static copies of IHP's PCells, drawn one at a time and read into gdstk."""

    def __init__(self):
        self.cells = {}
        self.extra = []
        self.layout = None
        self.count = 0

    def start(self):
        # The PCell scripts write their temporary files under TMPDIR, so each
        # run takes its own folder to avoid colliding with another run.
        BUILD.mkdir(parents=True, exist_ok=True)
        scratch = tempfile.mkdtemp(prefix="pcells_", dir=BUILD)
        os.environ["TMPDIR"] = scratch
        tempfile.tempdir = scratch
        klayout_path = KIT / "libs.tech" / "klayout"
        os.environ["KLAYOUT_PATH"] = str(klayout_path)
        sys.path[:0] = [str(klayout_path / "python"),
                        str(klayout_path / "python" / "pycell4klayout-api" / "source" / "python")]
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.scratch = Path(scratch)

    def get(self, name, **params):
        params = {k: (f"{snap(v):g}u" if isinstance(v, float) else str(v)) for k, v in params.items()}
        key = (name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))).replace(".", "p")
        if key in self.cells:
            return self.cells[key]
        if self.layout is None:
            self.start()
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"PCell {name} {params} was not drawn")
        static = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
        static.name = key
        path = self.scratch / f"{key}.gds"
        options = self.db.SaveLayoutOptions()
        options.add_cell(static.cell_index())
        self.layout.write(str(path), options)
        library = gdstk.read_gds(str(path))
        top = [cell for cell in library.top_level() if cell.name == key]
        if not top:
            raise RuntimeError(f"PCell {key} missing from {path}")
        for cell in library.cells:
            if cell.name != key:
                cell.name = f"{key}_{cell.name}"
                self.extra.append(cell)
        self.cells[key] = top[0]
        self.count += 1
        return top[0]

    def boxes(self, cell, layer):
        number, datatype = LAYER[layer]
        found = []
        for polygon in cell.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Box(x0, y0, x1, y1))
        return sorted(found, key=lambda b: (b.x0, b.y0))


# Device macros

class Macro:
    def __init__(self, name):
        self.canvas = Canvas(name)
        self.pins = {}

    def bbox(self):
        (x0, y0), (x1, y1) = self.canvas.cell.bounding_box()
        return Box(x0, y0, x1, y1)


class Placed:
    def __init__(self, macro, transform):
        self.macro = macro
        self.transform = transform
        self.pins = {name: (layer, transform.box(box)) for name, (layer, box) in macro.pins.items()}
        self.bbox = transform.box(macro.bbox())

    def __getitem__(self, name):
        return self.pins[name][1]


def place(parent, macro, dx=0.0, dy=0.0, rotation=0, mirror=False, at=None):
    # at puts the lower left corner of the turned macro at a point
    transform = Transform(0, 0, rotation, mirror)
    if at is not None:
        turned = transform.box(macro.bbox())
        dx, dy = at[0] - turned.x0, at[1] - turned.y0
    transform = Transform(dx, dy, rotation, mirror)
    parent.cell.add(transform.place(macro.canvas.cell))
    return Placed(macro, transform)


def unique(boxes):
    seen = {}
    for box in boxes:
        seen.setdefault((box.x0, box.x1), box)
    return [seen[key] for key in sorted(seen)]


def mos(kit, name, kind, wf, l, roles, gate_height=0.3, source_height=0.4, tie=True, dummy=False):
    """A row of fingers with one gate: roles name each strip 's' or its drain net."""
    fingers = len(roles) - 1
    pcell = kit.get("nmos" if kind == "n" else "pmos", w=wf * fingers, l=l, ng=fingers)
    macro = Macro(name)
    canvas = macro.canvas
    canvas.cell.add(gdstk.Reference(pcell))
    strips = unique([b for b in kit.boxes(pcell, "metal1") if b.y0 >= -0.01])
    gates = unique(kit.boxes(pcell, "gatpoly"))
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{name}: {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    top = max(s.y1 for s in strips)

    # join the gates below the channel
    centres = [g.cx for g in gates]
    canvas.rect("gatpoly", Box(min(gates[0].x0, centres[0] - 0.15), -0.54,
                               max(gates[-1].x1, centres[-1] + 0.15), -0.18))
    for x in centres:
        canvas.rect("cont", Box(x - 0.08, -0.47, x + 0.08, -0.31))
    half = max(0.13, 0.2 - (centres[-1] - centres[0]) / 2)
    gate = canvas.rect("metal1", Box(centres[0] - half, -0.26, centres[-1] + half,
                                     min(-0.52, -0.26 - gate_height)))
    macro.pins["g"] = ("metal1", gate)

    # sources up to a bar above the channel
    bar_y = top + 0.26
    source = canvas.rect("metal1", Box(strips[0].x0, bar_y, strips[-1].x1, bar_y + source_height))
    for strip, role in zip(strips, roles):
        if role == "s":
            canvas.rect("metal1", Box(strip.x0, top - 0.1, strip.x1, bar_y + 0.01))
    macro.pins["s"] = ("metal1", source)

    # drains on Metal2 tracks across the channel
    nets = []
    for role in roles:
        if role != "s" and role not in nets:
            nets.append(role)
    if len(nets) == 1:
        height = max(0.29, min(top - 0.3, 1.2))
        tracks = {nets[0]: top / 2 - height / 2}
    else:
        height, pitch = 0.29, 0.51
        span = len(nets) * pitch - 0.22
        if span > top - 0.1:
            raise RuntimeError(f"{name}: {len(nets)} drain tracks do not fit in {top} um fingers")
        tracks = {net: top / 2 - span / 2 + index * pitch for index, net in enumerate(nets)}
    for net, y in tracks.items():
        box = canvas.rect("metal2", Box(strips[0].cx - 0.2, y, strips[-1].cx + 0.2, y + height))
        macro.pins[net] = ("metal2", box)
    for strip, role in zip(strips, roles):
        if role != "s":
            y = tracks[role]
            pad = canvas.rect("metal1", Box(strip.cx - 0.105, y, strip.cx + 0.105, y + height))
            count = max(1, int((height - 0.1 + 0.22) // 0.41))
            y0 = pad.cy - (count * 0.19 + (count - 1) * 0.22) / 2
            for index in range(count):
                yy = snap(y0 + index * 0.41)
                canvas.rect("via1", Box(strip.cx - 0.095, yy, strip.cx + 0.095, yy + 0.19))

    # a dummy holds its gate on its source through a strap at its left end
    if dummy:
        strap_x = strips[0].x0 - 0.45
        canvas.rect("metal1", Box(strap_x, gate.y0, centres[0], gate.y1))
        canvas.rect("metal1", Box(strap_x, source.y0, strips[0].x1, source.y1))
        canvas.rect("metal1", Box(strap_x, gate.y0, strap_x + 0.26, source.y1))

    # tie strip above the source bar, on the source's net
    if tie:
        # the tap overhangs the strips by 0.07 um, so its buried layer lines up with the well
        length = snap(strips[-1].x1 - strips[0].x0 + 0.14)
        tap = kit.get("ptap1" if kind == "n" else "ntap1", w=max(length, 1.0), l=1.0)
        tie_y = bar_y + source_height + 0.3
        canvas.cell.add(gdstk.Reference(tap, (strips[0].x0 - 0.07, tie_y)))
        bridge = Box(strips[0].x0 + 0.3, bar_y, strips[-1].x1 - 0.3, tie_y + 0.5)
        if bridge.w < 0.3:
            bridge = Box(strips[0].x0, bar_y, strips[-1].x1, tie_y + 0.5)
        canvas.rect("metal1", bridge)
        macro.pins["tie"] = ("metal1", Box(strips[0].x0, tie_y, strips[-1].x1, tie_y + 1.0))
    if kind == "p":
        # The deck derives a buried layer from the well shrunk by 1 um. The well
        # overhangs the tap's own buried layer by 1.1 um, so the two merge with no notch.
        if tie:
            canvas.rect("nwell", Box(strips[0].x0 - 1.41, -0.31, strips[-1].x1 + 1.41, tie_y + 2.34))
        else:
            canvas.rect("nwell", Box(strips[0].x0 - 0.31, -0.31, strips[-1].x1 + 0.31, top + 0.31))
    macro.nets = nets
    return macro


def cap(kit, name, w, l):
    pcell = kit.get("cmim", w=w, l=l)
    macro = Macro(name)
    macro.canvas.cell.add(gdstk.Reference(pcell))
    macro.pins["top"] = ("topmetal1", kit.boxes(pcell, "topmetal1")[0])
    macro.pins["bottom"] = ("metal5", kit.boxes(pcell, "metal5")[0])
    return macro


def resistor(kit, name, w, l):
    pcell = kit.get("rppd", w=w, l=l)
    macro = Macro(name)
    macro.canvas.cell.add(gdstk.Reference(pcell))
    ends = sorted(kit.boxes(pcell, "metal1"), key=lambda b: b.y0)
    macro.pins["a"], macro.pins["b"] = ("metal1", ends[0]), ("metal1", ends[-1])
    return macro


def tap(kit, name, kind, length):
    pcell = kit.get("ptap1" if kind == "p" else "ntap1", w=length, l=1.0)
    macro = Macro(name)
    macro.canvas.cell.add(gdstk.Reference(pcell))
    macro.pins["m1"] = ("metal1", Box(0.25, 0.2, length - 0.25, 0.8))
    return macro


def roles(count, drain, source="s"):
    return [source if index % 2 == 0 else drain for index in range(count + 1)]


def interleave(counts):
    """Spread units of several devices evenly along a row, largest error first."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for position in range(total):
        name = max(counts, key=lambda n: (counts[n] * (position + 1) / total - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


# Wiring

def stack(canvas, x, y, low, high, size=0.4):
    low, high = sorted((low, high), key=METALS.index)
    if low != high:
        canvas.stack(Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), low, high)


def route(canvas, layer, x, y, moves, end=None, width=0.4):
    """Moves alternate as (layer, 'x' or 'y', value); a via stack joins each turn."""
    current = layer
    for metal, axis, value in moves:
        stack(canvas, x, y, current, metal, max(width, 0.4))
        if axis == "y":
            if value != y:
                canvas.vwire(metal, x, y, value, width)
            y = value
        else:
            if value != x:
                canvas.hwire(metal, x, value, y, width)
            x = value
        current = metal
    if end:
        stack(canvas, x, y, current, end, max(width, 0.4))
    return x, y


def ring(canvas, kit, box, name):
    """A ptap guard ring just outside a box, its corners joined on Metal1."""
    width = 1.0
    outer = box.grown(width + 0.4)
    pieces = [
        (outer.x0, outer.y0, outer.w, True), (outer.x0, outer.y1 - width, outer.w, True),
        (outer.x0, outer.y0 + width + 0.4, outer.h - 2 * width - 0.8, False),
        (outer.x1 - width, outer.y0 + width + 0.4, outer.h - 2 * width - 0.8, False),
    ]
    for index, (x, y, length, horizontal) in enumerate(pieces):
        piece = tap(kit, f"{name}_ring{index}", "p", snap(length))
        place(canvas, piece, at=(x, y), rotation=0 if horizontal else 90)
    for x in (outer.x0, outer.x1 - width):
        canvas.rect("metal1", Box(x + 0.1, outer.y0 + 0.2, x + width - 0.1, outer.y1 - 0.2))
    return outer


# Blocks

class Core:
    def __init__(self, devices):
        self.devices = {d.path: d for d in devices}
        self.kit = Kit()
        self.canvas = Canvas("kardis_core")
        self.ports = {}
        self.drawn = set()
        self.straps = {}
        self.labels = []

    def device(self, path, **nets):
        device = self.devices[path]
        for node, net in nets.items():
            if device.nets[node] != net:
                print(f"warning: {path} {node} is {device.nets[node]} in the netlist, drawn on {net}")
        self.drawn.add(path)
        return device

    def mos(self, path, drain=None, **options):
        device = self.devices[path]
        self.drawn.add(path)
        wf = snap(device.um("w") / device.ng)
        return mos(self.kit, path.replace(".", "_"), device.kind[-4], wf, device.um("l"),
                   roles(device.ng, drain or device.nets["d"]), **options)

    def dummy(self, path, name, tie=False):
        device = self.devices[path]
        wf = snap(device.um("w") / device.ng)
        return mos(self.kit, name, device.kind[-4], wf, device.um("l"), ["s", "s"], dummy=True, tie=tie)

    def cap(self, path):
        device = self.devices[path]
        self.drawn.add(path)
        return cap(self.kit, path.replace(".", "_"), device.um("w"), device.um("l"))

    def resistor(self, path):
        device = self.devices[path]
        self.drawn.add(path)
        return resistor(self.kit, path.replace(".", "_"), device.um("w"), device.um("l"))


def replica_row(core, canvas, path, x, y, mirror=False):
    """A one-finger replica between two dummies of its own size, on one tap."""
    left = place(canvas, core.dummy(path, path.replace(".", "_") + "_dl"), at=(x, y), mirror=mirror)
    middle = place(canvas, core.mos(path, tie=False), at=(left.bbox.x1 + 0.3, y), mirror=mirror)
    right = place(canvas, core.dummy(path, path.replace(".", "_") + "_dr"), at=(middle.bbox.x1 + 0.3, y),
                  mirror=mirror)

    # join the three sources, then one tap along the row beyond them
    source = left["s"].union(right["s"])
    canvas.rect("metal1", source)
    kind = core.devices[path].kind[-4]
    strip = tap(core.kit, path.replace(".", "_") + "_tap", "p" if kind == "n" else "n", snap(source.w))
    ty = source.y1 + 0.3 if not mirror else source.y0 - 1.3
    placed = place(canvas, strip, at=(source.x0, ty))
    canvas.rect("metal1", Box(source.x0 + 0.3, min(source.cy, placed["m1"].cy),
                              source.x1 - 0.3, max(source.cy, placed["m1"].cy)))
    left.pins["tie"] = middle.pins["tie"] = right.pins["tie"] = ("metal1", placed["m1"])
    return left, middle, right


def draw_main(core):
    """M1 at the core's lower left corner, its VG1 replica beside it, the cascode, Rd."""
    c = core.canvas
    core.device("main.xm1", d="x", g="gate", s="src")
    core.device("main.xm2", d="drain", g="vcas", s="x")
    core.device("bias.xmrg", d="vg1", g="vg1", s="vss")
    floor = 6.0

    # replica and dummies, then M1, then the cascode, all with gates up
    left, replica, right = replica_row(core, c, "bias.xmrg", 4.4, floor, mirror=True)
    m1 = place(c, core.mos("main.xm1", gate_height=0.5, source_height=0.8, tie=False),
               at=(right.bbox.x1 + 1.0, floor), mirror=True)
    gap = 4.0
    m2 = place(c, core.mos("main.xm2", gate_height=0.5, source_height=0.8, tie=False),
               at=(m1.bbox.x1 + gap, floor), mirror=True)

    # guard ring around the three, tied to the replica's ptap
    inner = left.bbox.union(m2.bbox).union(left["tie"].grown(0.3)).grown(0.5)
    outer = ring(c, core.kit, inner, "main")
    tie = left["tie"]
    c.rect("metal1", Box(tie.x0 + 0.3, outer.y0 + 0.2, tie.x0 + 1.3, tie.cy))
    core.ports["vss_main"] = ("metal1", Box(outer.x0, outer.y0, outer.x1, outer.y0 + 1.0))

    # replica diode, drain track up to its gate
    gate, track = replica["g"], replica["vg1"]
    c.vwire("metal2", gate.cx, track.cy, gate.cy, 0.3)
    stack(c, gate.cx, gate.cy, "metal1", "metal2")
    core.ports["vg1_replica"] = ("metal2", Box(gate.cx - 0.2, gate.cy - 0.2, gate.cx + 0.2, gate.cy + 0.2))

    # node X in the gap: M1's drain track over to the cascode's source bar
    xt, source = m1["x"], m2["s"]
    mid = snap((m1.bbox.x1 + m2.bbox.x0) / 2)
    c.rect("metal2", Box(xt.x1 - 0.5, xt.y0, mid + 0.3, xt.y1))
    c.rect("metal1", Box(mid - 0.3, source.y0, source.x0 + 0.5, source.y1))
    c.vwire("metal2", mid, xt.cy, source.cy, 0.6)
    stack(c, mid, source.cy, "metal1", "metal2", 0.6)
    core.ports["x"] = ("metal2", Box(mid - 0.3, xt.y1, mid + 0.3, xt.y1 + 0.6))

    # GATE in TopMetal1 along M1's gate bar and out to the left edge
    g1 = m1["g"]
    c.stack(g1, "metal1", "topmetal1")
    strap = c.rect("topmetal1", Box(0, g1.cy - 1.5, g1.x1, g1.cy + 1.5))
    c.pin("topmetal1", Box(0, strap.y0, 2.0, strap.y1), "GATE")
    core.ports["gate"] = ("topmetal1", strap)
    core.straps["gate"] = ("topmetal1", g1.cx, strap.h)

    # SRC in Metal5 from M1's source bar down to a TopMetal1 pin on the bottom edge
    s1 = m1["s"]
    c.stack(s1, "metal1", "metal5")
    c.rect("metal5", Box(s1.x0, 0, s1.x1, s1.y1))
    c.stack(Box(s1.x0, 0, s1.x1, 1.64), "metal5", "topmetal1")
    c.pin("topmetal1", Box(s1.x0, 0, s1.x1, 1.64), "SRC")
    core.straps["src"] = ("metal5", s1.cy, s1.w)

    # VCAS from the cascode's gate bar
    core.ports["vcas"] = ("metal1", m2["g"])

    # DRAIN: the cascode's track out past the ring, up to TopMetal1 and down to the bottom edge
    dt = m2["drain"]
    exit_x = outer.x1 + 1.5
    c.rect("metal2", Box(dt.x1 - 0.5, dt.y0, exit_x + 1.0, dt.y1))
    drain_box = Box(exit_x, dt.cy - 0.8, exit_x + 2.0, dt.cy + 0.8)
    c.stack(drain_box, "metal2", "topmetal1")
    strap_x = drain_box.cx
    drain = c.rect("topmetal1", Box(strap_x - 1.5, 0, strap_x + 1.5, dt.cy + 1.0))
    c.pin("topmetal1", Box(drain.x0, 0, drain.x1, 2.0), "DRAIN")
    core.ports["drain"] = ("topmetal1", drain)
    core.straps["drain"] = ("topmetal1", dt.cy, drain.w)

    # Rd beside the drain strap, its far end on VDD
    rd = place(c, core.resistor("main.xrd"), at=(drain.x1 + 2.0, dt.cy + 0.3))
    route(c, "metal1", rd["a"].cx, rd["a"].cy, [("metal2", "x", exit_x + 0.5)], width=0.6)
    core.ports["vdd_rd"] = ("metal1", rd["b"])
    core.device("main.xrd", a="drain", b="vdd")
    core.main_box = outer.union(rd.bbox)
    return core.main_box




def row(canvas, macros, x, top, gap=0.6, kind="n"):
    """Macros left to right, tops aligned so their ties line up, ties joined."""
    placed = []
    for macro in macros:
        box = macro.bbox()
        item = place(canvas, macro, at=(x, top - box.h))
        placed.append(item)
        x = item.bbox.x1 + gap
    ties = [item["tie"] for item in placed if "tie" in item.pins]
    if len(ties) > 1:
        canvas.rect("metal1", Box(ties[0].x0 + 0.3, ties[0].cy - 0.3, ties[-1].x1 - 0.3, ties[0].cy + 0.3))
    if kind == "p":
        well = placed[0].bbox.union(placed[-1].bbox)
        canvas.rect("nwell", Box(well.x0, well.y0 + 1.1 if False else min(i.bbox.y0 for i in placed) + 0.0,
                                 well.x1, well.y1))
    return placed


def pad_m5(canvas, box, side, length=3.0, width=2.0):
    """A Metal5 tab off a bottom plate, its far end a point for a via stack."""
    if side == "left":
        tab = Box(box.x0 - length, box.y0 + 1.0, box.x0 + 0.5, box.y0 + 1.0 + width)
        point = (tab.x0 + width / 2, tab.cy)
    elif side == "right":
        tab = Box(box.x1 - 0.5, box.y0 + 1.0, box.x1 + length, box.y0 + 1.0 + width)
        point = (tab.x1 - width / 2, tab.cy)
    elif side == "down":
        tab = Box(box.x0 + 1.0, box.y0 - length, box.x0 + 1.0 + width, box.y0 + 0.5)
        point = (tab.cx, tab.y0 + width / 2)
    else:
        tab = Box(box.x0 + 1.0, box.y1 - 0.5, box.x0 + 1.0 + width, box.y1 + length)
        point = (tab.cx, tab.y1 - width / 2)
    canvas.rect("metal5", tab)
    return point


def draw_match(core, caps):
    """C1 and the VG1 decoupling up the left edge, above the CDS input caps."""
    c = core.canvas
    core.device("match.xc1", top="rfin", bottom="mid")
    core.device("match.xcg", top="vg1", bottom="vss")
    c1 = place(c, core.cap("match.xc1"), at=(1.5, caps.y1 + 6.0))
    cg = place(c, core.cap("match.xcg"), at=(1.5, c1.bbox.y1 + 4.0))

    # RFIN and VG1 pins off the top plates
    top = c1["top"]
    c.pin("topmetal1", Box(0, top.cy - 3, top.x0 + 1.0, top.cy + 3), "RFIN")
    top = cg["top"]
    c.pin("topmetal1", Box(0, top.cy - 3, top.x0 + 1.0, top.cy + 3), "VG1")
    core.ports["vg1_cap"] = ("topmetal1", Box(top.x1 - 3, top.y0 + 3, top.x1 - 1, top.y0 + 5))

    # MID from C1's bottom plate down to a pin under the cap
    bottom = c1["bottom"]
    tab = c.rect("metal5", Box(0, bottom.y0 - 3.2, 6.0, bottom.y0 + 0.5))
    pin = Box(0, tab.y0, 6.0, tab.y0 + 2.0)
    c.stack(pin, "metal5", "topmetal1")
    c.pin("topmetal1", pin, "MID")

    # VSS from CG's bottom plate
    x, y = pad_m5(c, cg["bottom"], "right", 4.0)
    core.ports["vss_cg"] = ("metal5", Box(x - 1, y - 1, x + 1, y + 1))
    return c1.bbox.union(cg.bbox)


def draw_cds(core):
    """CDS: input caps over M1, stage 1 and the pair beside their replicas, loads and caps."""
    c = core.canvas
    main = core.main_box
    for path, nets in [("cds.xn1", dict(d="cds.s1", g="cds.n1g", s="vss")),
                       ("cds.xp1", dict(d="cds.s1", g="fbi", s="vdd")),
                       ("cds.xmn2", dict(d="x", g="cds.n2g", s="vss")),
                       ("cds.xmp2", dict(d="x", g="cds.p2g", s="vdd")),
                       ("bias.xmrn2", dict(d="vbn2", g="vbn2", s="vss")),
                       ("bias.xmrp2", dict(d="vbp2", g="vbp2", s="vdd")),
                       ("bias.xmpm", dict(d="vbn2", g="vbp2", s="vdd")),
                       ("bias.xmrn", dict(d="vbn1", g="vbn1", s="vss"))]:
        core.device(path, **nets)

    # input caps on the GATE strap, left column
    cc1 = place(c, core.cap("cds.xcc1"), at=(1.5, main.y1 + 3.5))
    cc1p = place(c, core.cap("cds.xcc1p"), at=(cc1.bbox.x1 + 3.0, main.y1 + 3.5))
    gate = core.ports["gate"][1]
    for plate in (cc1["top"], cc1p["top"]):
        x = min(plate.x0 + 3.0, gate.x1 - 3.0)
        c.rect("topmetal1", Box(x, gate.cy, x + 3.0, plate.y0 + 2.0))
    core.ports["n1g_cap"] = ("metal5", cc1["bottom"])
    core.ports["fbi_cap"] = ("metal5", cc1p["bottom"])
    caps = cc1.bbox.union(cc1p.bbox)

    # nMOS row: pair nMOS beside its replica, stage-1 nMOS beside its replica
    x0 = max(caps.x1, 1.5 + core.devices["match.xc1"].um("w") + 1.2) + 6.0
    y_n = main.y1 + 6.0
    n_items = [core.dummy("cds.xmn2", "cds_mn2_dl", tie=True), core.mos("bias.xmrn2"), core.mos("cds.xmn2"),
               core.dummy("cds.xmn2", "cds_mn2_dr", tie=True),
               core.mos("cds.xn1", source_height=0.6),
               core.dummy("bias.xmrn", "bias_mrn_dl", tie=True), core.mos("bias.xmrn"),
               core.dummy("bias.xmrn", "bias_mrn_dr", tie=True)]
    top_n = y_n + max(m.bbox().h for m in n_items)
    nrow = row(c, n_items, x0, top_n, gap=0.6, kind="n")
    _, mrn2, mn2, _, n1, _, mrn, _ = nrow

    # pMOS row above: replica, pair pMOS, mirror, then stage-1 pMOS
    p_items = [core.dummy("cds.xmp2", "cds_mp2_dl", tie=True), core.mos("bias.xmrp2"), core.mos("cds.xmp2"),
               core.mos("bias.xmpm"), core.dummy("cds.xmp2", "cds_mp2_dr", tie=True),
               core.mos("cds.xp1", source_height=0.6)]
    top_p = top_n + 4.0 + max(m.bbox().h for m in p_items)
    prow = row(c, p_items, x0, top_p, gap=0.6, kind="p")
    _, mrp2, mp2, mpm, _, p1 = prow

    # diodes: drain track to gate bar
    for item, net in ((mrn2, "vbn2"), (mrn, "vbn1"), (mrp2, "vbp2")):
        g, t = item["g"], item[net]
        c.vwire("metal2", g.cx, t.cy, g.cy, 0.3)
        stack(c, g.cx, g.cy, "metal1", "metal2")
    core.ports["vbn2_replica"] = ("metal1", mrn2["g"])
    core.ports["vbn1_replica"] = ("metal1", mrn["g"])
    core.ports["vbp2_replica"] = ("metal1", mrp2["g"])

    # MPM: gate on VBP2 beside the replica's, drain VBN2 down to MRN2
    a, b = mrp2["g"], mpm["g"]
    c.rect("metal1", Box(a.x0, a.y0, b.x1, a.y1))
    d_mpm, d_mrn2 = mpm["vbn2"], mrn2["vbn2"]
    route(c, "metal2", d_mpm.x1 - 0.2, d_mpm.cy, [("metal3", "y", d_mrn2.cy)], end="metal2")
    c.rect("metal2", Box(d_mrn2.x1 - 0.3, d_mrn2.cy - 0.2, d_mpm.x1, d_mrn2.cy + 0.2))

    # X: pair drains joined in Metal3, a port for the main path
    xn, xp = mn2["x"], mp2["x"]
    xx = snap(xn.cx)
    route(c, "metal2", xx, xn.cy, [("metal3", "y", xp.cy)], end="metal2")
    core.ports["x_pair"] = ("metal3", Box(xx - 0.2, xn.cy - 0.2, xx + 0.2, xn.cy + 0.2))

    # S1: stage-1 drains joined in Metal3 past the end of P1
    sn, sp = n1["cds.s1"], p1["cds.s1"]
    sx = snap(max(sn.x1, sp.x1) + 1.0)
    c.rect("metal2", Box(sn.x1 - 0.3, sn.y0, sx + 0.2, sn.y1))
    c.rect("metal2", Box(sp.x1 - 0.3, sp.y0, sx + 0.2, sp.y1))
    route(c, "metal2", sx, sn.cy, [("metal3", "y", sp.cy)], end="metal2")

    # loads and bias resistors above the pMOS row, RF laid flat
    y_r = max(i.bbox.y1 for i in prow) + 3.0
    rf = place(c, core.resistor("cds.xrf"), at=(x0, y_r), rotation=90)
    y_r2 = rf.bbox.y1 + 2.0
    r_items = []
    x = x0
    for path in ("cds.xrb1", "cds.xrbn2", "cds.xrbp2", "cds.xrl"):
        item = place(c, core.resistor(path), at=(x, y_r2))
        r_items.append(item)
        x = item.bbox.x1 + 3.0
    rb1, rbn2, rbp2, rl = r_items

    # caps on S1: the stage-1 load and the pair couplings share a TopMetal1 bar
    y_c = max(i.bbox.y1 for i in r_items) + 4.0
    cl = place(c, core.cap("cds.xcl"), at=(x0, y_c))
    cc2n = place(c, core.cap("cds.xcc2n"), at=(cl.bbox.x1 + 3.0, y_c))
    cc2p = place(c, core.cap("cds.xcc2p"), at=(cc2n.bbox.x1 + 3.0, y_c))
    bar = c.rect("topmetal1", Box(cl["top"].x0, cl["top"].y0, cc2p["top"].x1, cl["top"].y0 + 3.0))

    # S1 up to the cap bar, and to RF's first end
    s1x = sx
    route(c, "metal3", s1x, sp.cy, [("metal4", "y", y_r - 1.0)])
    route(c, "metal4", s1x, y_r - 1.0, [("metal3", "x", rf["a"].cx)])
    ra = rf["a"]
    route(c, "metal3", ra.cx, y_r - 1.0, [("metal3", "y", ra.cy)], end="metal1")
    drop = Box(cl["top"].x0 + 1.0, cl["top"].y0 + 0.5, cl["top"].x0 + 3.0, cl["top"].y0 + 2.5)
    core.ports["s1_bar"] = ("topmetal1", drop)
    core.labels.append(("metal3", s1x, sp.cy, "xcds.s1"))

    # the gates of N1 and the pair from their bias resistors
    route(c, "metal1", rb1["b"].cx, rb1["b"].cy, [("metal4", "y", rb1["b"].cy + 2.0)])
    core.ports["n1g_res"] = ("metal4", Box(rb1["b"].cx - 0.2, rb1["b"].cy + 1.8, rb1["b"].cx + 0.2,
                                           rb1["b"].cy + 2.2))
    core.ports["n1g_gate"] = ("metal1", n1["g"])
    core.ports["n2g_gate"] = ("metal1", mn2["g"])
    core.ports["p2g_gate"] = ("metal1", mp2["g"])
    core.ports["fbi_gate"] = ("metal1", p1["g"])
    core.ports["n2g_res"] = ("metal1", rbn2["b"])
    core.ports["p2g_res"] = ("metal1", rbp2["b"])
    core.ports["vbn2_res"] = ("metal1", rbn2["a"])
    core.ports["vbp2_res"] = ("metal1", rbp2["a"])
    core.ports["vbn1_res"] = ("metal1", rb1["a"])
    core.ports["fbo_res"] = ("metal1", rf["b"])
    core.ports["n2g_cap"] = ("metal5", cc2n["bottom"])
    core.ports["p2g_cap"] = ("metal5", cc2p["bottom"])
    core.ports["tank_cap"] = ("metal5", cl["bottom"])
    core.ports["tank_res"] = ("metal1", rl["a"])
    core.ports["vss_rl"] = ("metal1", rl["b"])
    core.ports["vss_cds"] = ("metal1", nrow[0]["tie"])
    core.ports["vdd_cds"] = ("metal1", prow[0]["tie"])
    core.cds_box = Box(x0, y_n, max(cc2p.bbox.x1, max(i.bbox.x1 for i in nrow + prow)), cl.bbox.y1)
    return caps, bar


def draw_buffer(core):
    """Follower and sink right of the main path, coupling caps above, RFOUT on the right edge."""
    c = core.canvas
    core.device("buf.xmf", d="vdd", g="buf.fg", s="buf.fs")
    core.device("buf.xms", d="buf.fs", g="vbf", s="vss")
    core.device("bias.xmrs", d="vbf", g="vbf", s="vss")
    x0 = core.cds_box.x1 + 6.0

    # sink and its replica on one row, the follower above with its drain on VDD
    sink = core.mos("buf.xms", source_height=0.8)
    items = [sink, core.dummy("bias.xmrs", "bias_mrs_dl", tie=True), core.mos("bias.xmrs"),
             core.dummy("bias.xmrs", "bias_mrs_dr", tie=True)]
    top = 4.0 + max(m.bbox().h for m in items)
    ms, _, mrs, right = row(c, items, x0, top, gap=0.6)
    ms = ms
    sink_end = right.bbox.x1
    follower = mos(core.kit, "buf_xmf", "n", snap(core.devices["buf.xmf"].um("w") / core.devices["buf.xmf"].ng),
                   core.devices["buf.xmf"].um("l"), roles(core.devices["buf.xmf"].ng, "vdd", "fs"), tie=False,
                   source_height=0.8)
    mf = place(c, follower, at=(x0, ms.bbox.y1 + 3.0))
    core.drawn.add("buf.xmf")

    # follower source FS to the sink drain
    fs_sink, fs_mf = ms["buf.fs"], mf["s"]
    fx = snap(fs_sink.x0 + 0.5)
    route(c, "metal2", fx, fs_sink.cy, [("metal3", "y", fs_mf.cy)], end="metal1")
    core.labels.append(("metal3", fx, (fs_sink.cy + fs_mf.cy) / 2, "xbuf.fs"))

    # replica diode
    g, t = mrs["g"], mrs["vbf"]
    c.vwire("metal2", g.cx, t.cy, g.cy, 0.3)
    stack(c, g.cx, g.cy, "metal1", "metal2")
    route(c, "metal1", ms["g"].x1 - 0.2, ms["g"].cy, [("metal2", "x", g.cx), ("metal2", "y", g.cy)])

    # caps above: CIN from DRAIN, COUT to RFOUT
    cin = place(c, core.cap("buf.xcin"), at=(x0, mf.bbox.y1 + 4.0))
    cout = place(c, core.cap("buf.xcout"), at=(max(cin.bbox.x1, mf.bbox.x1, sink_end) + 4.0, 1.5))
    rfg = place(c, core.resistor("buf.xrfg"), at=(cin.bbox.x1 + 2.0 if False else x0 + 0.0, cin.bbox.y1 + 3.0))

    # FS to COUT's top plate through a stack beside the follower
    sx, sy = snap(mf.bbox.x1 + 1.5), fs_mf.cy
    c.rect("metal1", Box(fs_mf.x1 - 0.3, fs_mf.y0, sx + 0.5, fs_mf.y1))
    c.stack(Box(sx - 0.3, sy - 0.3, sx + 0.3, sy + 0.3), "metal1", "topmetal1")
    top = cout["top"]
    c.rect("topmetal1", Box(sx - 0.95, sy - 0.95, top.x0 + 2.0, sy + 0.95))

    # RFOUT from COUT's bottom plate to the right edge
    bottom = cout["bottom"]
    tab = c.rect("metal5", Box(bottom.x1 - 0.5, bottom.cy - 3.0, bottom.x1 + 3.0, bottom.cy + 3.0))
    pin = Box(tab.x1 - 2.0, tab.y0, tab.x1, tab.y1)
    c.stack(pin, "metal5", "topmetal1")
    c.pin("topmetal1", pin, "RFOUT")
    core.right_edge = pin.x1

    # FG: CIN's bottom plate to the follower's gate and to RFG
    core.ports["fg_cap"] = ("metal5", cin["bottom"])
    core.ports["fg_gate"] = ("metal1", mf["g"])
    core.ports["fg_res"] = ("metal1", rfg["a"])
    core.ports["vdd_rfg"] = ("metal1", rfg["b"])
    core.ports["drain_cap"] = ("topmetal1", cin["top"])
    core.ports["vdd_mf"] = ("metal2", mf["vdd"])
    core.ports["vbf_replica"] = ("metal1", g)
    core.ports["vss_buf"] = ("metal1", ms["tie"])
    core.buffer_box = ms.bbox.union(cin.bbox).union(cout.bbox).union(rfg.bbox)


def mirror_array(core, name, kind, paths, gate_net):
    """Devices of one gate and source interleaved unit by unit, a dummy unit at each end."""
    devices = [core.devices[path] for path in paths]
    for device in devices:
        if device.nets["g"] != gate_net:
            print(f"warning: {device.path} gate is {device.nets['g']}, drawn on {gate_net}")
        if device.ng % 2:
            raise RuntimeError(f"{device.path}: an odd finger count ({device.ng}) cannot share a mirror row")
        core.drawn.add(device.path)
    widths = {snap(d.um("w") / d.ng) for d in devices}
    lengths = {d.um("l") for d in devices}
    if len(widths) > 1 or len(lengths) > 1:
        raise RuntimeError(f"{name}: mirrored devices differ in finger width or length")
    order = interleave({d.nets["d"]: d.ng // 2 for d in devices})
    strips = ["s", "s"]
    for net in order:
        strips += [net, "s"]
    strips += ["s"]
    return mos(core.kit, name, kind, widths.pop(), lengths.pop(), strips, source_height=0.6)


def draw_bias(core):
    """Mirrors, switches, resistors and decoupling in a band along the top."""
    c = core.canvas
    y0 = max(core.cds_box.y1, core.buffer_box.y1, core.match_box.y1) + 5.0
    x0 = 2.0

    # nMOS mirror from iref with the trim legs, then the pMOS mirror above
    narray = mirror_array(core, "bias_nmirror", "n",
                          ["bias.xmb0", "bias.xmbp", "bias.xmt0", "bias.xmt1", "bias.xmt2"], "ibias")
    nm = place(c, narray, at=(x0, y0))
    parray = mirror_array(core, "bias_pmirror", "p",
                          ["bias.xmpb", "bias.xmpg", "bias.xmpn", "bias.xmpf"], "bias.vpb")
    pm = place(c, parray, at=(x0, nm.bbox.y1 + 4.0))

    # diodes of both mirrors
    for item, net in ((nm, "ibias"), (pm, "bias.vpb")):
        g, t = item["g"], item[net]
        x = snap(g.x0 + 0.6)
        c.rect("metal2", Box(x - 0.15, t.y0, x + 0.15, g.cy))
        stack(c, x, g.cy, "metal1", "metal2")

    # trim switches on the tail of each leg
    switches = []
    x = nm.bbox.x1 + 4.0
    for path in ("bias.xms0", "bias.xms1", "bias.xms2"):
        item = place(c, core.mos(path, tie=False), at=(x, y0))
        switches.append(item)
        x = item.bbox.x1 + 2.0
    strip = tap(core.kit, "bias_switch_tap", "p", snap(switches[-1].bbox.x1 - switches[0].bbox.x0))
    st = place(c, strip, at=(switches[0].bbox.x0, switches[0].bbox.y1 + 0.6))

    # resistors laid flat above the mirrors
    y = pm.bbox.y1 + 3.0
    rs = {}
    for path in ("bias.xrup", "bias.xrdn", "bias.xrc"):
        rs[path] = place(c, core.resistor(path), at=(x0, y), rotation=90)
        y = rs[path].bbox.y1 + 2.0

    # decoupling caps in a row on top
    caps = {}
    x = x0
    for path in ("bias.xcvc", "bias.xcn1", "bias.xcn2", "bias.xcp2", "bias.xcf"):
        caps[path] = place(c, core.cap(path), at=(x, y + 2.0))
        x = caps[path].bbox.x1 + 3.0
    core.bias = dict(nm=nm, pm=pm, switches=switches, tap=st, rs=rs, caps=caps)
    core.bias_box = nm.bbox.union(pm.bbox).union(caps["bias.xcf"].bbox).union(switches[-1].bbox)


def write(core):
    BUILD.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("kardis", unit=1e-6, precision=1e-9)
    library.add(core.canvas.cell, *core.canvas.cell.dependencies(True))
    library.write_gds(str(GDS))


def main():
    devices = netlist.read()
    core = Core(devices)
    draw_main(core)
    caps, bar = draw_cds(core)
    core.match_box = draw_match(core, caps)
    draw_buffer(core)
    draw_bias(core)
    for layer, x, y, text in core.labels:
        core.canvas.label(layer, x, y, text)
    write(core)
    left = sorted(set(core.devices) - core.drawn)
    (x0, y0), (x1, y1) = core.canvas.cell.bounding_box()
    print(f"kardis_core: {len(core.drawn)} of {len(core.devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if left:
        print("not drawn: " + " ".join(left))


if __name__ == "__main__":
    main()
