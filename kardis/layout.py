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


def mos(kit, name, kind, wf, l, roles, gate_height=0.3, source_height=0.4, tie=True, dummy=False, first=None,
        tracks=None):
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
    nets = list(tracks) if tracks else [first] if first else []
    for role in roles:
        if role != "s" and role not in nets:
            nets.append(role)
    # A drain track crosses every source strip, so it is kept narrow to hold down
    # the drain-source overlap capacitance.
    if len(nets) == 1:
        height = max(0.29, min(top - 0.3, 0.6))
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

            # Stretch the pad of a short finger, whose strip alone is under Metal1's
            # 0.09 um2, to 0.18 um from the gate's contact pad and from the source bar.
            if strip.w * strip.h < 0.1 and len(nets) == 1:
                canvas.rect("metal1", Box(strip.cx - 0.105, -0.03, strip.cx + 0.105, top + 0.08))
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


def nudge(x, blocked, gap, low, high):
    """The point nearest x within low and high that lies at least gap from every blocked point."""
    for step in range(int((high - low) / 0.1) + 2):
        for candidate in (snap(x + 0.1 * step), snap(x - 0.1 * step)):
            if low <= candidate <= high and all(abs(candidate - b) >= gap for b in blocked):
                return candidate
    return None


def spread(low, high, count, blocked, gap, pitch=2.5):
    """Up to count points spread from low to high, each clear of the blocked points."""
    points = []
    for index in range(count):
        target = low + (high - low) * index / max(1, count - 1)
        found = nudge(target, blocked + points, max(gap, pitch) if points else gap, low, high)
        if found is not None and all(abs(found - b) >= gap for b in blocked):
            points.append(found)
    return sorted(points)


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
    core.x_track = xt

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
    core.src_x1 = s1.x1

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




def row(canvas, macros, x, top, gap=0.6, kind="n", gaps=None):
    """Macros left to right, tops aligned so their ties line up, ties joined."""
    placed = []
    for index, macro in enumerate(macros):
        box = macro.bbox()
        item = place(canvas, macro, at=(x, top - box.h))
        placed.append(item)
        x = item.bbox.x1 + (gaps or {}).get(index, gap)
    ties = [item["tie"] for item in placed if "tie" in item.pins]
    if len(ties) > 1:
        canvas.rect("metal1", Box(ties[0].x0 + 0.3, ties[0].cy - 0.3, ties[-1].x1 - 0.3, ties[0].cy + 0.3))
    if kind == "p":
        well = placed[0].bbox.union(placed[-1].bbox)
        canvas.rect("nwell", Box(well.x0, min(i.bbox.y0 for i in placed), well.x1, well.y1))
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
    core.match_top = cg["top"]
    return c1.bbox.union(cg.bbox)


def tap_track(canvas, track, x, up="metal3"):
    """A via from a Metal2 track no taller than the track, then a stack up."""
    canvas.rect("via2", Box(x - 0.095, track.cy - 0.095, x + 0.095, track.cy + 0.095))
    canvas.rect("metal3", Box(x - 0.2, track.cy - 0.2, x + 0.2, track.cy + 0.2))
    if up != "metal3":
        stack(canvas, x, track.cy, "metal3", up)
    return x, track.cy


def draw_cds(core):
    """CDS: input caps over M1, the pair beside its replicas, stage 1, loads and caps."""
    c = core.canvas
    main = core.main_box
    for path, nets in [("cds.xn1", dict(d="cds.s1", g="cds.n1g", s="vss")),
                       ("cds.xp1", dict(d="cds.s1", g="fbi", s="vdd")),
                       ("cds.xmn2", dict(d="x", g="cds.n2g", s="vss")),
                       ("cds.xmp2", dict(d="x", g="cds.p2g", s="vdd")),
                       ("bias.xmrn2", dict(d="vbn2", g="vbn2", s="vss")),
                       ("bias.xmrp2", dict(d="vbp2", g="vbp2", s="vdd")),
                       ("bias.xmpm", dict(d="vbn2", g="vbp2", s="vdd")),
                       ("cds.xrb1", dict(a="vg1", b="cds.n1g"))]:
        core.device(path, **nets)

    # input caps on the GATE strap, left column
    cc1 = place(c, core.cap("cds.xcc1"), at=(1.5, main.y1 + 3.5))
    cc1p = place(c, core.cap("cds.xcc1p"), at=(cc1.bbox.x1 + 3.0, main.y1 + 3.5))
    # A small M1 leaves the GATE strap short of CC1P, so the strap runs on under its tab.
    gate = core.ports["gate"][1]
    for plate in (cc1["top"], cc1p["top"]):
        x = snap(plate.x0 + 3.0)
        if x + 3.0 > gate.x1:
            if x + 3.0 > core.ports["drain"][1].x0 - 3.0:
                raise RuntimeError("the GATE strap cannot reach CC1P without nearing the DRAIN strap")
            c.rect("topmetal1", Box(gate.x1 - 1.0, gate.y0, x + 3.0, gate.y1))
        c.rect("topmetal1", Box(x, gate.cy, x + 3.0, plate.y0 + 2.0))
    caps = cc1.bbox.union(cc1p.bbox)

    # a channel of vertical Metal3 lines between the left column and the CDS rows
    west = max(caps.x1, 1.5 + core.devices["match.xc1"].um("w") + 1.2) + 0.8
    lanes = {net: snap(west + 0.8 * index) for index, net in
             enumerate(["vg1", "vbp2", "vbn2", "fbo", "fbi", "vcas"])}
    core.lanes = lanes

    # FBO and FBI pins side by side east of the main path, then the TANK strap beside them
    fbo_x, fbi_x = snap(main.x1 + 1.5), snap(main.x1 + 2.3)
    tank_min = snap(fbi_x + 1.0)

    # The TANK strap drops straight from CL's plate, so the rows move east when a wider
    # main path would leave it too little plate to land on.
    cl_macro = core.cap("cds.xcl")
    plate_x1 = cl_macro.pins["bottom"][1].x1 - cl_macro.bbox().x0
    x0 = snap(max(lanes["vcas"] + 2.0, tank_min + 5.5 - plate_x1))

    # pMOS row over the nMOS row in columns, each nMOS under its pMOS twin with their gates lined up
    y_n = main.y1 + 7.0
    n_height = max(core.mos(p).bbox().h for p in ("bias.xmrn2", "cds.xmn2", "cds.xn1"))
    top_n = y_n + n_height
    columns = [(core.dummy("cds.xmp2", "cds_mp2_dl", tie=True), core.dummy("cds.xmn2", "cds_mn2_dl", tie=True)),
               (core.mos("bias.xmrp2"), core.mos("bias.xmrn2")),
               (core.mos("cds.xmp2"), core.mos("cds.xmn2")),
               (core.mos("bias.xmpm"), core.dummy("cds.xmn2", "cds_mn2_dr", tie=True)),
               (core.dummy("cds.xmp2", "cds_mp2_dr", tie=True), None)]
    p1_macro = core.mos("cds.xp1", source_height=0.6)
    top_p = top_n + 4.0 + max([p.bbox().h for p, _ in columns] + [p1_macro.bbox().h])
    prow, placed = [], []
    x = x0
    for p_macro, n_macro in columns:
        pairs = [(p_macro, top_p)] + ([(n_macro, top_n)] if n_macro else [])
        offset = max(m.pins["g"][1].cx - m.bbox().x0 for m, _ in pairs)
        items = [place(c, m, at=(snap(x + offset - (m.pins["g"][1].cx - m.bbox().x0)), top - m.bbox().h))
                 for m, top in pairs]
        prow.append(items[0])
        placed += items[1:]
        x = max(item.bbox.x1 for item in items) + 0.6
    _, mrp2, mp2, mpm, p_dummy = prow

    # stage-1 nMOS east of the columns, P1 over it
    placed += row(c, [core.mos("cds.xn1", source_height=0.6)], snap(p_dummy.bbox.x1 + 2.0), top_n)
    nrow = placed
    ties = [item["tie"] for item in nrow]
    c.rect("metal1", Box(ties[0].x0 + 0.3, ties[0].cy - 0.3, ties[-1].x1 - 0.3, ties[0].cy + 0.3))
    _, mrn2, mn2, dummy_n, n1 = nrow
    p1 = place(c, p1_macro, at=(snap(p_dummy.bbox.x1 + 4.0), top_p - p1_macro.bbox().h))
    prow.append(p1)
    ties = [item["tie"] for item in prow]
    c.rect("metal1", Box(ties[0].x0 + 0.3, ties[0].cy - 0.3, ties[-1].x1 - 0.3, ties[0].cy + 0.3))
    c.rect("nwell", Box(prow[0].bbox.x0, min(i.bbox.y0 for i in prow), p1.bbox.x1, top_p))

    # diodes: drain track to gate bar
    for item, net in ((mrn2, "vbn2"), (mrp2, "vbp2")):
        g, t = item["g"], item[net]
        c.vwire("metal2", g.cx, t.cy, g.cy, 0.3)
        stack(c, g.cx, g.cy, "metal1", "metal2")

    # gate bars of MP2 and MPM stretched west, so their stacks clear the drain strips
    stubs = {}
    for item in (mp2, mpm):
        g = item["g"]
        c.rect("metal1", Box(g.x0 - 1.3, g.y0, g.x1, g.y1))
        stubs[item] = Box(g.x0 - 1.3, g.y0, g.x0 - 0.7, g.y1)

    # X: the pair drains joined in Metal2, then out past the dummy to a Metal3 drop
    xn, xp = mn2["x"], mp2["x"]
    xx = snap(min(xn.x1, xp.x1) - 0.2)
    c.vwire("metal2", xx, xn.cy, xp.cy, 0.3)
    x_drop = snap(dummy_n.bbox.x1 + 1.0)
    c.rect("metal2", Box(xn.x0, xn.cy - 0.145, x_drop + 0.2, xn.cy + 0.145))
    core.x_drop = (x_drop, xn.cy)
    tap_track(c, Box(x_drop - 0.2, xn.cy - 0.145, x_drop + 0.2, xn.cy + 0.145), x_drop)

    # S1: stage-1 drains joined in Metal3 past the end of P1
    sn, sp = n1["cds.s1"], p1["cds.s1"]
    sx = snap(max(sn.x1, sp.x1) + 1.0)
    c.rect("metal2", Box(sn.x1 - 0.3, sn.y0, sx + 0.2, sn.y1))
    c.rect("metal2", Box(sp.x1 - 0.3, sp.y0, sx + 0.2, sp.y1))
    route(c, "metal2", sx, sn.cy, [("metal3", "y", sp.cy)], end="metal2")

    # loads and bias resistors above the pMOS row, RF laid flat
    rows_top = max(i.bbox.y1 for i in prow)
    y_r = rows_top + 4.5
    rf = place(c, core.resistor("cds.xrf"), at=(x0, y_r), rotation=90)
    y_r2 = rf.bbox.y1 + 2.0
    # the bias resistors sit east of the rows, so their drops to the gates pass no other lines
    tank_x = snap(sx + 1.5)
    macros = [core.resistor(path) for path in ("cds.xrb1", "cds.xrbn2", "cds.xrbp2")]
    turned = Transform(rotation=180)

    # step the group east until no drop lands on RF's S1 end
    def drops(start):
        found = []
        for macro in macros:
            box = turned.box(macro.bbox())
            found.append(start + turned.box(macro.pins["b"][1]).cx - box.x0)
            start += box.w + 1.0
        return found

    x = snap(tank_x + 7.0)
    while any(abs(drop - rf["a"].cx) < 1.2 for drop in drops(x)):
        x = snap(x + 0.2)
    r_items = []
    for macro in macros:
        item = place(c, macro, at=(x, y_r2), rotation=180)
        r_items.append(item)
        x = item.bbox.x1 + 1.0
    rl = place(c, core.resistor("cds.xrl"), at=(x + 1.0, y_r2))
    rb1, rbn2, rbp2 = r_items

    # caps on S1: the stage-1 load and the pair couplings share a TopMetal1 bar
    y_c = max(i.bbox.y1 for i in r_items + [rl]) + 6.0
    cc2n_macro = core.cap("cds.xcc2n")
    rise_x = cl_macro.bbox().w + 3.0 + cc2n_macro.bbox().w + 1.5
    # CL moves east with longer rows, so that the TANK strap still lands on its plate and
    # the S1 rise beside CC2N stays east of the resistors.
    cl_x = snap(max(x0, tank_x + 5.5 - plate_x1, rl.bbox.x1 + 1.5 - rise_x))
    cl = place(c, cl_macro, at=(cl_x, y_c))
    cc2n = place(c, cc2n_macro, at=(cl.bbox.x1 + 3.0, y_c))
    cc2p = place(c, core.cap("cds.xcc2p"), at=(cc2n.bbox.x1 + 3.0, y_c))
    c.rect("topmetal1", Box(cl["top"].x0, cl["top"].y0, cc2p["top"].x1, cl["top"].y0 + 3.0))

    # S1 on Metal4 over the rows to RF's first end, and up to the cap bar between CL and CC2N
    y_s1 = rows_top + 1.2
    gap_x = snap(cc2n.bbox.x1 + 1.5)
    route(c, "metal3", sx, sp.cy, [("metal3", "y", y_s1), ("metal4", "x", gap_x)])
    c.hwire("metal4", min(sx, rf["a"].cx, gap_x), max(sx, rf["a"].cx, gap_x), y_s1, 0.4)
    route(c, "metal4", rf["a"].cx, y_s1, [("metal3", "y", rf["a"].cy)], end="metal1")
    route(c, "metal4", gap_x, y_s1, [("metal3", "y", cl["top"].y0 + 1.5)], end="topmetal1")
    core.labels.append(("metal3", sx, (sn.cy + sp.cy) / 2, "xcds.s1"))

    # gate lines under the resistors on Metal4, each dropping in Metal3 to its gate
    y_p2g = snap(y_r - 1.2)
    end, target = rbp2["b"], stubs[mp2]
    route(c, "metal1", end.cx, end.cy, [("metal3", "y", y_p2g), ("metal4", "x", snap(target.cx)),
                                         ("metal3", "y", target.cy)], end="metal1")
    y_n1g = snap(min(i.bbox.y0 for i in nrow) - 0.8)
    end, target = rbn2["b"], mn2["g"]
    route(c, "metal1", end.cx, end.cy, [("metal3", "y", y_n1g - 0.8), ("metal4", "x", snap(target.cx)),
                                         ("metal3", "y", target.cy)], end="metal1")
    core.labels.append(("metal4", snap((end.cx + target.cx) / 2), y_n1g - 0.8, "xcds.n2g"))

    # N1G: RB1 down in Metal3 to a Metal4 line under the rows, from CC1's plate to N1's gate
    end = rb1["b"]
    route(c, "metal1", end.cx, end.cy, [("metal3", "y", y_n1g)], end="metal4")
    plate = cc1["bottom"]
    route(c, "metal5", plate.x1 - 0.3, y_n1g, [("metal4", "x", snap(n1["g"].cx)), ("metal3", "y", n1["g"].cy)],
          end="metal1")
    c.hwire("metal4", snap(n1["g"].cx), end.cx, y_n1g, 0.4)

    # CC2N and CC2P plates down to the gate lines of their resistors
    for cap_item, resistor, y in ((cc2n, rbn2, y_c - 1.4), (cc2p, rbp2, y_c - 2.2)):
        plate = cap_item["bottom"]
        px = snap(plate.x0 + 1.5)
        c.rect("metal5", Box(px - 1.0, y - 0.5, px + 1.0, plate.y0 + 0.5))
        route(c, "metal5", px, y, [("metal4", "x", snap(resistor["b"].cx + 0.8)),
                                   ("metal3", "y", resistor["b"].cy)], end="metal1")
        c.rect("metal1", Box(resistor["b"].cx - 0.2, resistor["b"].y0, resistor["b"].cx + 1.0, resistor["b"].y1))

    # FBI: P1's gate on Metal4 west to CC1P's plate, over the FBI lane
    y_fbi = snap(p1["g"].cy)
    route(c, "metal1", snap(p1["g"].cx), y_fbi, [("metal4", "x", cc1p["bottom"].x1 - 0.3)], end="metal5")
    route(c, "metal4", lanes["fbi"], y_fbi, [("metal3", "y", main.y1 + 3.2), ("metal4", "x", fbi_x),
                                             ("metal3", "y", 0.2)])
    c.pin("metal3", Box(fbi_x - 0.2, 0, fbi_x + 0.2, 1.0), "FBI")

    # FBO: RF's far end west to its lane and down to the bottom edge
    end = rf["b"]
    route(c, "metal1", end.cx, end.cy, [("metal4", "x", lanes["fbo"]), ("metal3", "y", main.y1 + 0.8),
                                         ("metal4", "x", fbo_x), ("metal3", "y", 0.2)])
    c.pin("metal3", Box(fbo_x - 0.2, 0, fbo_x + 0.2, 1.0), "FBO")

    # TANK: CL's plate down a wide Metal5 strap to a pin on the bottom edge, RL beside it
    plate = cl["bottom"]
    tx0 = snap(max(min(tank_x, plate.x1 - 5.5), tank_min))
    tank = c.rect("metal5", Box(tx0, 0, tx0 + 5.0, plate.y0 + 1.0))
    c.stack(Box(tank.x0, 0, tank.x1, 1.64), "metal5", "topmetal1")
    c.pin("topmetal1", Box(tank.x0, 0, tank.x1, 1.64), "TANK")
    core.straps["tank"] = ("metal5", plate.y0 - 0.0, tank.w)
    end = rl["a"]
    route(c, "metal1", end.cx, end.cy, [("metal4", "x", tank.cx)], end="metal5")

    # bias lines: Metal4 from the lanes to the resistor tops and replicas, RB1's from the VG1 lane
    y_b = {"vg1": snap(rb1["a"].cy + 1.0), "vbn2": snap(rb1["a"].cy + 1.8), "vbp2": snap(rb1["a"].cy + 2.6)}
    for net, resistor in (("vg1", rb1), ("vbn2", rbn2), ("vbp2", rbp2)):
        end = resistor["a"]
        c.rect("metal1", Box(end.cx - 0.15, end.cy, end.cx + 0.15, y_b[net]))
        reach = end.cx
        if net == "vbn2":
            reach = max(reach, snap(mpm["vbn2"].x1 - 0.2))
        if net == "vbp2":
            reach = max(reach, snap(mrp2["vbp2"].x1 - 0.2), snap(stubs[mpm].cx))
        c.hwire("metal4", lanes[net], reach, y_b[net], 0.4)
        stack(c, end.cx, y_b[net], "metal1", "metal4")
        stack(c, lanes[net], y_b[net], "metal3", "metal4")
    # replicas: MPM's drain up in Metal3, the VBN2 replica west to its lane in Metal2
    x, y = tap_track(c, mpm["vbn2"], snap(mpm["vbn2"].x1 - 0.2))
    route(c, "metal3", x, y, [("metal3", "y", y_b["vbn2"])], end="metal4")
    t = mrn2["vbn2"]
    c.rect("metal2", Box(lanes["vbn2"] - 0.2, t.y0, t.x1, t.y1))
    tap_track(c, Box(lanes["vbn2"] - 0.2, t.y0, lanes["vbn2"] + 0.2, t.y1), lanes["vbn2"])
    core.lane_bottom = {"vbn2": t.cy, "vbp2": y_b["vbp2"]}
    x, y = tap_track(c, mrp2["vbp2"], snap(mrp2["vbp2"].x1 - 0.2))
    route(c, "metal3", x, y, [("metal3", "y", y_b["vbp2"])], end="metal4")
    stub = stubs[mpm]
    route(c, "metal1", snap(stub.cx), stub.cy, [("metal3", "y", y_b["vbp2"])], end="metal4")

    # the Rf divider laid flat over the caps, its FBO end on the FBO lane
    core.device("cds.xrdv", a="fbo", b="vss")
    rdv = place(c, core.resistor("cds.xrdv"), at=(x0 + 2.0, cl.bbox.y1 + 2.0), rotation=270)
    near, far = sorted((rdv["a"], rdv["b"]), key=lambda b: b.cx)
    if near is not rdv["a"]:
        raise RuntimeError("cds.xrdv: its FBO end is not the west one")
    end = rf["b"]
    c.vwire("metal3", lanes["fbo"], end.cy, near.cy, 0.4)
    route(c, "metal1", near.cx, near.cy, [("metal4", "x", lanes["fbo"])], end="metal3")
    core.ports["vss_rdv"] = ("metal1", far)

    core.ports["vss_rl"] = ("metal1", rl["b"])
    core.ports["vss_cds"] = ("metal1", n1["tie"])
    core.ports["vdd_cds"] = ("metal1", prow[0]["tie"])
    core.ports["vdd_cds_p1"] = ("metal1", p1["tie"])
    core.cds_box = Box(x0, y_n, max(i.bbox.x1 for i in nrow + prow + r_items + [rl, cc2p]), rdv.bbox.y1)
    return caps, None


def draw_buffer(core):
    """Follower on the bottom edge beside its replica, CIN and RFG above, COUT to the east."""
    c = core.canvas
    core.device("buf.xmf", d="vdd", g="buf.fg", s="fs")
    core.device("buf.xrfg", a="buf.fg", b="vbf")
    core.device("bias.xmrf", d="vbf", g="vbf", s="bias.vrf")
    core.device("bias.xrrf", a="bias.vrf", b="vss")
    vdd = core.vdd_x = snap(core.cds_box.x1 + 1.2)
    lane = snap(core.cds_box.x1 + 3.0)
    x_vss = snap(vdd + 4.2)
    floor = 2.0
    flip = Transform(mirror=True)

    # RRF laid flat under the replica row, its VSS end on the west
    rrf = core.resistor("bias.xrrf")
    turned = Transform(rotation=90)
    west, box = turned.box(rrf.pins["b"][1]), turned.box(rrf.bbox())
    rrf = place(c, rrf, dx=x_vss - west.x0, dy=floor - box.y1, rotation=90)

    # replica between two dummies over RRF's VRF end, then the follower, all with gates up
    follower = core.mos("buf.xmf", source_height=0.8, tie=False)
    replica = core.mos("bias.xmrf", tie=False)
    # The replica's source bar starts over RRF's VRF end, so that a wider replica grows east
    # and its west dummy stays clear of the VSS riser.
    dy = floor - flip.box(follower.pins["s"][1]).y0
    source = flip.box(replica.pins["s"][1])
    middle = place(c, replica, dx=rrf["a"].cx - min(source.cx, source.x0 + 0.6), dy=dy, mirror=True)
    left = core.dummy("bias.xmrf", "bias_mrf_dl")
    left = place(c, left, dx=middle.bbox.x0 - 0.3 - flip.box(left.bbox()).x1, dy=dy, mirror=True)
    right = core.dummy("bias.xmrf", "bias_mrf_dr")
    right = place(c, right, dx=middle.bbox.x1 + 0.3 - flip.box(right.bbox()).x0, dy=dy, mirror=True)
    mf = place(c, follower, dx=right.bbox.x1 + 1.0 - flip.box(follower.bbox()).x0, dy=dy, mirror=True)

    # one ptap along the row above the gates, tied to the dummies and down to RRF's VSS end
    gate = mf["g"]
    strip = tap(core.kit, "buf_tap", "p", snap(mf.bbox.x1 - x_vss + 0.55))
    strip = place(c, strip, at=(x_vss - 0.55, gate.y1 + 0.55))
    tie = strip["m1"]
    for dummy in (left, right):
        g = dummy["g"]
        c.rect("metal1", Box(g.x0, g.y0, g.x1, tie.y0 + 0.1))
    end = rrf["b"]
    c.rect("metal1", Box(end.x0 - 0.3, end.y0, end.x0 + 0.3, tie.y0 + 0.1))
    core.ports["vss_buf"] = ("metal1", Box(end.x0 - 0.3, end.y0, end.x0 + 0.3, end.y1))

    # VRF: the replica's source straight down to RRF
    end, bar = rrf["a"], middle["s"]
    c.rect("metal1", Box(end.x0, end.y0, end.x1, bar.y1))
    core.labels.append(("metal1", end.cx, (end.y1 + bar.y0) / 2, "xbias.vrf"))

    # replica diode, and VBF from the lane over the tap to its gate
    g, t = middle["g"], middle["vbf"]
    c.vwire("metal2", g.cx, t.cy, g.cy, 0.3)
    stack(c, g.cx, g.cy, "metal1", "metal2")
    y_vbf = snap(tie.y1 + 1.2)
    core.vbf_entry = (lane, y_vbf)
    route(c, "metal4", lane, y_vbf, [("metal4", "x", snap(g.cx)), ("metal3", "y", g.cy)], end="metal1")

    # drain track up to Metal3 and Metal4 bars over the channel, which take VDD west
    track = mf["vdd"]
    c.stack(track, "metal2", "metal4")
    band = Box(track.x0, mf["s"].y1 + 0.3, track.x1, gate.cy - 0.5)
    c.rect("metal3", band)
    c.rect("metal4", band)
    core.ports["vdd_mf"] = ("metal4", band)

    # FS: the source bar up to TopMetal1 and straight down to a pin on the bottom edge
    bar = mf["s"]
    c.stack(bar, "metal1", "topmetal1")
    fs = c.rect("topmetal1", Box(bar.x0, 0, bar.x1, bar.cy + 0.82))
    c.pin("topmetal1", Box(fs.x0, 0, fs.x1, 1.64), "FS")
    core.straps["fs"] = ("topmetal1", bar.cy, bar.w)
    core.labels.append(("topmetal1", fs.cx, fs.y1 - 0.5, "xbuf.fs"))

    # CIN over the follower, RFG above it
    cin = place(c, core.cap("buf.xcin"), at=(mf.bbox.x0, strip.bbox.y1 + 0.6))
    rfg = place(c, core.resistor("buf.xrfg"), at=(cin.bbox.x0 + 2.0, cin.bbox.y1 + 3.0))

    # COUT east of the follower and of CIN, its top plate joined along the bottom edge
    cout = place(c, core.cap("buf.xcout"), at=(max(mf.bbox.x1, cin.bbox.x1, rfg.bbox.x1) + 2.0, 0))
    top = cout["top"]
    c.rect("topmetal1", Box(fs.x1 - 2.0, 0, top.x0 + 2.0, fs.y1))

    # RFOUT from COUT's bottom plate to the right edge
    bottom = cout["bottom"]
    tab = c.rect("metal5", Box(bottom.x1 - 0.5, bottom.cy - 3.0, bottom.x1 + 4.0, bottom.cy + 3.0))
    pin = Box(tab.x1 - 2.0, tab.y0, tab.x1, tab.y1)
    c.stack(pin, "metal5", "topmetal1")
    c.pin("topmetal1", pin, "RFOUT")

    # CIN's bottom plate down to a Metal5 bar on the gate, where the two overlap
    plate = cin["bottom"]
    c.rect("metal5", Box(gate.x0, gate.cy - 0.31, gate.x1, gate.cy + 0.31))
    count = max(1, int(gate.w // 4.0))
    for index in range(count + 1):
        stack(c, snap(gate.x0 + 0.3 + (gate.w - 0.6) * index / count), gate.cy, "metal1", "metal5")
    west, east = max(plate.x0, gate.x0) + 1.0, min(plate.x1, gate.x1) - 1.0
    if east < west:
        raise RuntimeError("CIN's bottom plate does not overlap the follower's gate bar")
    for x in sorted({snap(min(max(x, west), east)) for x in (west + 1.0, (west + east) / 2, east - 1.0)}):
        c.rect("metal5", Box(x - 1.0, gate.cy, x + 1.0, plate.y0 + 0.5))
    core.labels.append(("metal5", plate.cx, (gate.cy + plate.y0) / 2, "xbuf.fg"))
    core.ports["drain_cap"] = ("topmetal1", cin["top"])

    # RFG's FG end down onto the plate and its VBF end west to the lane
    end = rfg["a"]
    stack(c, end.cx, end.cy, "metal1", "metal5")
    c.rect("metal5", Box(end.cx - 1.0, plate.y1 - 1.0, end.cx + 1.0, end.cy + 0.31))
    end = rfg["b"]
    stack(c, lane, end.cy, "metal3", "metal4")
    route(c, "metal4", lane, end.cy, [("metal4", "x", end.cx)], end="metal1")

    core.buffer_box = rrf.bbox.union(mf.bbox).union(cin.bbox).union(cout.bbox).union(rfg.bbox).union(pin)


def mirror_array(core, name, kind, paths, gate_net):
    """Devices of one gate and source interleaved unit by unit, a dummy unit at each end."""
    devices = [core.devices[path] for path in paths]
    for device in devices:
        if device.nets["g"] != gate_net:
            print(f"warning: {device.path} gate is {device.nets['g']}, drawn on {gate_net}")
        core.drawn.add(device.path)
    widths = {snap(d.um("w") / d.ng) for d in devices}
    lengths = {d.um("l") for d in devices}
    if len(widths) > 1 or len(lengths) > 1:
        raise RuntimeError(f"{name}: mirrored devices differ in finger width or length")
    # Fingers pair up on shared drain strips. A device with an odd count puts its
    # last finger at one end of the row, on a drain strip of its own. A row has two
    # ends, so further odd fingers go in pairs into short rows of their own east of it.
    odd = [d.nets["d"] for d in devices if d.ng % 2]
    order = interleave({d.nets["d"]: d.ng // 2 for d in devices if d.ng // 2})
    strips = [odd[0], "s"] if odd else ["s"]
    for net in order:
        strips += [net, "s"]
    if len(odd) > 1:
        strips += [odd[1]]
    wf, l = widths.pop(), lengths.pop()
    extra = odd[2:]
    nets = [gate_net]
    for net in strips + extra:
        if net != "s" and net not in nets:
            nets.append(net)
    main = mos(core.kit, name, kind, wf, l, strips, source_height=0.6, tracks=nets)
    if not extra:
        return main

    # short rows keep the main row's track order, so that every track runs straight through
    parts = [main]
    for index in range(0, len(extra), 2):
        pair = extra[index:index + 2]
        roles = [pair[0], "s"] + pair[1:]
        parts.append(mos(core.kit, f"{name}_odd{index // 2}", kind, wf, l, roles, source_height=0.6,
                         tracks=main.nets))
    macro = Macro(name + "_rows")
    x = 0.0
    placed = []
    for part in parts:
        item = place(macro.canvas, part, dx=x - part.bbox().x0)
        placed.append(item)
        x = item.bbox.x1 + 0.6

    # gates, sources, ties and tracks joined across the gaps
    for pin in ["g", "s", "tie"] + main.nets:
        boxes = [item[pin] for item in placed]
        layer = placed[0].pins[pin][0]
        if pin == "tie":
            macro.canvas.rect("metal1", Box(boxes[0].x0 + 0.3, boxes[0].cy - 0.3, boxes[-1].x1 - 0.3,
                                            boxes[0].cy + 0.3))
        else:
            macro.canvas.rect(layer, Box(boxes[0].x1 - 0.3, boxes[0].y0, boxes[-1].x0 + 0.3, boxes[0].y1))
        macro.pins[pin] = (layer, Box(boxes[0].x0, boxes[0].y0, boxes[-1].x1, boxes[0].y1))
    if kind == "p":
        well = placed[0].bbox.union(placed[-1].bbox)
        macro.canvas.rect("nwell", Box(well.x0, min(i.bbox.y0 for i in placed), well.x1,
                                       max(i.bbox.y1 for i in placed)))
    macro.nets = main.nets
    return macro


def series_block(core, canvas, chains, x, y, pitch=1.4):
    """Resistor segments laid flat one over another, each chain joined end to end in Metal1."""
    ends = {}
    placed = []
    for paths, side in chains:
        # a turn of 90 puts the a end east, so alternate turns bring each joint to one side
        items = []
        for index, path in enumerate(paths):
            east = (index % 2 == 0) == (side == "east")
            item = place(canvas, core.resistor(path), at=(x, y + len(placed) * pitch),
                         rotation=90 if east else 270)
            items.append(item)
            placed.append(item)

        # joints between the segments, on the nets that the netlist gives them
        for index in range(1, len(paths)):
            core.device(paths[index], a=core.devices[paths[index - 1]].nets["b"])
            low, high = items[index - 1]["b"], items[index]["a"]
            if abs(low.cx - high.cx) > 0.01:
                raise RuntimeError(f"{paths[index]}: its a end does not meet the segment below")
            canvas.rect("metal1", Box(low.x0, low.y0, low.x1, high.y1))
        ends[core.devices[paths[0]].nets["a"]] = items[0]["a"]
        ends[core.devices[paths[-1]].nets["b"]] = items[-1]["b"]
    bbox = placed[0].bbox
    for item in placed[1:]:
        bbox = bbox.union(item.bbox)
    return ends, bbox


def plate_tab(canvas, plate, x, down, layer):
    """A tab below a plate, on the plate's own layer, ending in a stack."""
    y = snap(plate.y0 - down)
    if layer == "topmetal1":
        canvas.rect("topmetal1", Box(x - 0.95, y - 0.95, x + 0.95, plate.y0 + 2.0))
    else:
        canvas.rect("metal5", Box(x - 0.5, y - 0.5, x + 0.5, plate.y0 + 0.5))
    return x, y


def draw_bias(core):
    """Mirrors, switches, resistors and decoupling in a band along the top."""
    c = core.canvas
    lanes = core.lanes
    y0 = max(core.cds_box.y1, core.buffer_box.y1, core.match_box.y1) + 8.0
    x0 = 2.0

    # nMOS mirror from iref with the trim legs, then the pMOS mirror above
    narray = mirror_array(core, "bias_nmirror", "n",
                          ["bias.xmb0", "bias.xmbp", "bias.xmt0", "bias.xmt1", "bias.xmt2"], "ibias")
    top = y0 + narray.bbox().h
    _, nm, _ = row(c, [core.dummy("bias.xmb0", "bias_nmirror_dl", tie=True), narray,
                       core.dummy("bias.xmb0", "bias_nmirror_dr", tie=True)], x0, top, gap=0.6)
    parray = mirror_array(core, "bias_pmirror", "p",
                          ["bias.xmpb", "bias.xmpg", "bias.xmpf"], "bias.vpb")
    top = nm.bbox.y1 + 4.0 + parray.bbox().h
    _, pm, _ = row(c, [core.dummy("bias.xmpb", "bias_pmirror_dl", tie=True), parray,
                       core.dummy("bias.xmpb", "bias_pmirror_dr", tie=True)], x0, top, gap=0.6, kind="p")

    # diodes of both mirrors, their tracks nearest the gate
    for item, net in ((nm, "ibias"), (pm, "bias.vpb")):
        g, t = item["g"], item[net]
        x = snap(g.x0 + 0.6)
        c.rect("metal2", Box(x - 0.15, t.y0, x + 0.15, g.cy))
        stack(c, x, g.cy, "metal1", "metal2")

    # IBIAS in from the left edge; VPB from the nMOS track up to the pMOS gates
    g = nm["g"]
    route(c, "metal1", snap(g.x0 + 1.6), g.cy, [("metal3", "x", 0.2)])
    c.pin("metal3", Box(0, g.cy - 0.2, 1.0, g.cy + 0.2), "IBIAS")
    vpb_x = snap(pm["g"].x0 + 0.6 + 0.9)
    x, y = tap_track(c, nm["bias.vpb"], vpb_x)
    route(c, "metal3", x, y, [("metal3", "y", pm["g"].cy)], end="metal1")
    verticals = [vpb_x]

    # trim switches on the tail of each leg, drains joined in Metal2
    switches = []
    x = nm.bbox.x1 + 4.0
    for path in ("bias.xms0", "bias.xms1", "bias.xms2"):
        item = place(c, core.mos(path, tie=False), at=(x, y0))
        switches.append(item)
        x = item.bbox.x1 + 2.0
    strip = tap(core.kit, "bias_switch_tap", "p", snap(switches[-1].bbox.x1 - switches[0].bbox.x0))
    st = place(c, strip, at=(switches[0].bbox.x0, switches[0].bbox.y1 + 0.6))
    c.rect("metal1", Box(nm["tie"].x1 - 1.0, st["m1"].y0, st["m1"].x0 + 0.5, nm["tie"].y1))
    first, last = switches[0]["vbp2"], switches[-1]["vbp2"]
    c.rect("metal2", Box(first.x0, first.cy - 0.2, last.x1 + 1.5, first.cy + 0.2))
    vbp2_x = snap(last.x1 + 1.2)

    # tails: each leg's track out past the mirror, up and over to its switch's source
    x_out = snap(nm.bbox.x1 + 0.6)
    for index, (path, net) in enumerate((("bias.xms2", "bias.t2d"), ("bias.xms1", "bias.t1d"),
                                          ("bias.xms0", "bias.t0d"))):
        track = nm[net]
        xt = snap(x_out + 0.8 * index)
        c.rect("metal2", Box(track.x1 - 0.5, track.y0, xt + 0.2, track.y1))
        xs, ys = tap_track(c, Box(xt - 0.2, track.y0, xt + 0.2, track.y1), xt)
        y_over = snap(st["m1"].y1 + 2.4 - 0.8 * index)
        switch = switches[2 - index]
        source = switch["s"]
        route(c, "metal3", xs, ys, [("metal3", "y", y_over), ("metal4", "x", snap(source.x0 + 0.25)),
                                     ("metal3", "y", source.cy)], end="metal1")
        verticals += [xt, snap(source.x0 + 0.25), snap(switch["g"].x1 - 0.2)]

    # bias lines on Metal4 above the pMOS mirror
    y_line = {net: snap(pm.bbox.y1 + 0.8 + 0.8 * index) for index, net in
              enumerate(["vbp2", "vbn2", "vcas"])}
    core.lane_top = dict(y_line)

    # lanes tap the pMOS mirror's outputs, the tracks running on past a short row
    track = pm["vg1"]
    if lanes["vg1"] > track.x1 - 0.3:
        track = c.rect("metal2", Box(track.x1 - 0.5, track.y0, lanes["vg1"] + 0.3, track.y1))
    tap_track(c, track, lanes["vg1"])
    core.lane_top["vg1"] = pm["vg1"].cy

    # pull-up and pull-down segments in one block above the lines, RC beside it
    # Four segments bring both ends of a chain to one side. The pull-up's ends lie east and
    # the pull-down's west, so each side carries only two Metal3 lines.
    y = snap(y_line["vcas"] + 1.5)
    ends, block = series_block(core, c, [(["bias.xrup1", "bias.xrup2", "bias.xrup3", "bias.xrup4"], "east"),
                                         (["bias.xrdn1", "bias.xrdn2", "bias.xrdn3", "bias.xrdn4"], "west")],
                               x0, y)
    rc = place(c, core.resistor("bias.xrc"), at=(block.x1 + 6.0, y), rotation=90)

    # resistor ends onto the lines
    for end, net in ((ends["vbp2"], "vbp2"), (ends["vbn2"], "vbn2"), (rc["a"], "vcas")):
        route(c, "metal1", end.cx, end.cy, [("metal3", "y", y_line[net])], end="metal4")
    c.hwire("metal4", lanes["vbp2"], max(vbp2_x, ends["vbp2"].cx), y_line["vbp2"], 0.4)
    route(c, "metal2", vbp2_x, first.cy, [("metal3", "y", y_line["vbp2"])], end="metal4")
    c.hwire("metal4", ends["vbn2"].cx, lanes["vbn2"], y_line["vbn2"], 0.4)
    c.hwire("metal4", lanes["vcas"], rc["a"].cx, y_line["vcas"], 0.4)
    verticals += [ends["vbp2"].cx, ends["vbn2"].cx, rc["a"].cx, rc["b"].cx, vbp2_x]

    # the pull-up's VDD end steps east off the VBP2 drop before it falls to the pMOS tie
    end = ends["vdd"]
    vdd_x = nudge(snap(end.cx + 1.0), verticals, 1.0, snap(end.cx + 0.8), snap(rc["b"].cx - 1.0))
    if vdd_x is None:
        raise RuntimeError("the pull-up's VDD end finds no drop between the block and RC")
    c.rect("metal1", Box(end.x0, end.y0, vdd_x + 0.2, end.y1))
    verticals.append(vdd_x)

    # decoupling caps in a row on top, top plates down to the lines
    caps = {}
    x = x0
    y_caps = snap(block.y1 + 7.0)
    for path in ("bias.xcvc", "bias.xcn2", "bias.xcp2", "bias.xcf"):
        caps[path] = place(c, core.cap(path), at=(x, y_caps))
        x = caps[path].bbox.x1 + 3.0
    # A tab's drop keeps out of the lane channel, which moves with C1's width.
    channel = (min(lanes.values()) - 1.0, max(lanes.values()) + 1.0)
    for path, net in (("bias.xcvc", "vcas"), ("bias.xcn2", "vbn2"), ("bias.xcp2", "vbp2")):
        top = caps[path]["top"]
        tx = top.x0 + 8.0
        if channel[0] < tx < channel[1]:
            tx = channel[0] if channel[0] >= top.x0 + 1.0 else channel[1]
        tx, ty = plate_tab(c, top, snap(tx), 3.6, "topmetal1")
        verticals.append(tx)
        stack(c, tx, ty, "metal3", "topmetal1")
        route(c, "metal3", tx, ty, [("metal3", "y", y_line[net])], end="metal4")
        c.hwire("metal4", min(tx, lanes[net]), max(tx, lanes[net]), y_line[net], 0.4)
    top = caps["bias.xcf"]["top"]
    cf_x, cf_y = plate_tab(c, top, snap(top.x0 + 8.0), 3.6, "topmetal1")
    stack(c, cf_x, cf_y, "metal3", "topmetal1")

    # VBF from the pMOS mirror's output near its east end, clear of the other drops, with the CF cap
    track = pm["vbf"]
    verticals += list(lanes.values())
    x = nudge(snap(track.x1 - 2.0), verticals, 1.0, track.x0 + 0.5, track.x1 - 0.5)
    if x is None:
        raise RuntimeError("VBF finds no rise from the pMOS mirror clear of the other drops")
    x, y = tap_track(c, track, x)
    verticals.append(x)
    y_vbf = snap(y_line["vcas"] + 0.8)
    route(c, "metal3", x, y, [("metal3", "y", y_vbf), ("metal4", "x", cf_x), ("metal3", "y", cf_y)])
    core.vbf_start = (x, y)

    # The trim gates turn east just under the switches, above the VBF line, so that
    # their drops never meet the VBF lane wherever a longer mirror row puts them.
    y_top = caps["bias.xcf"].bbox.y1
    core.trims = []
    for index, (path, item) in enumerate(zip(("bias.xms0", "bias.xms1", "bias.xms2"), switches)):
        gate = item["g"]
        gx = snap(gate.x1 - 0.2)
        y = snap(nm.bbox.y0 - 0.8 - 0.8 * index)
        route(c, "metal1", gx, gate.cy, [("metal3", "y", y)], end="metal4")
        core.trims.append((core.devices[path].nets["g"].upper(), gx, y))

    core.bias = dict(nm=nm, pm=pm, switches=switches, tap=st, ends=ends, vdd_x=vdd_x, rc=rc, caps=caps,
                     y_top=y_top, y_caps=y_caps, verticals=verticals)
    core.bias_box = nm.bbox.union(pm.bbox).union(caps["bias.xcf"].bbox).union(switches[-1].bbox)


def connect(core):
    """Nets between the blocks: the lanes, X, VG1, VCAS, VBF and DRAIN."""
    c = core.canvas
    lanes = core.lanes

    # lanes from the bias band down to the CDS rows
    for net in ("vbn2", "vbp2"):
        c.vwire("metal3", lanes[net], core.lane_top[net], core.lane_bottom[net], 0.4)

    # VG1: lane down past the main path, west to the replica, and to CG's plate
    y_vg1 = snap(core.main_box.y1 + 1.6)
    c.vwire("metal3", lanes["vg1"], core.lane_top["vg1"], y_vg1, 0.4)
    stack(c, lanes["vg1"], y_vg1, "metal3", "metal4")
    replica = core.ports["vg1_replica"][1]
    route(c, "metal4", lanes["vg1"], y_vg1, [("metal4", "x", replica.cx), ("metal3", "y", replica.cy)],
          end="metal2")
    plate = core.ports["vg1_cap"][1]
    cg = core.match_top
    x = snap(core.match_box.x1 + 1.5)
    y = snap(cg.y0 + 20.0)
    c.rect("topmetal1", Box(cg.x1 - 2.0, y - 1.5, x + 0.95, y + 1.5))
    stack(c, x, y, "metal4", "topmetal1")
    c.hwire("metal4", x, lanes["vg1"], y, 0.4)
    stack(c, lanes["vg1"], y, "metal3", "metal4")

    # X: from the gap of the main path up and over to the pair's drop
    # The rise moves along M1's drain track within the gap, clear of the VG1 and FBO lanes
    # that come down beside it, because both M1's width and C1's move them.
    xport = core.ports["x"][1]
    xd, yd = core.x_drop
    y_x = snap(y_vg1 + 0.8)
    steps = sorted((snap(0.1 * step) for step in range(-12, 13)), key=abs)
    clear = [d for d in steps if all(abs(xport.cx + d - lanes[net]) >= 0.8 for net in ("vg1", "fbo"))]
    if not clear:
        raise RuntimeError("X finds no rise in the main path's gap clear of the VG1 and FBO lanes")
    rise = snap(xport.cx + clear[0])
    track = core.x_track
    c.rect("metal2", Box(min(rise, xport.cx) - 0.3, track.y0, max(rise, xport.cx) + 0.3, track.y1))
    route(c, "metal2", rise, track.cy, [("metal3", "y", y_x), ("metal4", "x", xd), ("metal3", "y", yd)])
    core.labels.append(("metal4", (rise + xd) / 2, y_x, "x"))

    # VCAS: lane down to the cascode's gate bar, stepping west of X's drop where the two would meet
    gate = core.ports["vcas"][1]
    y_vcas = snap(core.main_box.y1 + 4.0)
    vx = snap(gate.x1 - 0.4)
    if abs(vx - xd) < 1.0:
        vx = snap(xd - 1.0)
    if vx < gate.x0 + 0.3:
        raise RuntimeError("VCAS finds no room on the cascode's gate bar beside the X drop")
    c.vwire("metal3", lanes["vcas"], core.lane_top["vcas"], y_vcas, 0.4)
    route(c, "metal3", lanes["vcas"], y_vcas, [("metal4", "x", vx), ("metal3", "y", gate.cy)], end="metal1")
    for net in ("vbp2", "vbn2", "vcas"):
        stack(c, lanes[net], core.lane_top[net], "metal3", "metal4")

    # VBF: down the gap east of the CDS block, past RFG's end, to the replica's gate
    x, y = core.vbf_start
    y_b = snap(core.bias["nm"].bbox.y0 - 3.2)
    ex, ey = core.vbf_entry
    route(c, "metal3", x, y, [("metal3", "y", y_b), ("metal4", "x", ex), ("metal3", "y", ey)], end="metal4")

    # DRAIN: the TopMetal1 strap up past Rd and over to CIN's top plate
    drain, plate = core.ports["drain"][1], core.ports["drain_cap"][1]
    y = snap(core.ports["vdd_rd"][1].cy + 4.3)
    c.rect("topmetal1", Box(drain.x0, drain.y1 - 1.0, drain.x1, y + 1.5))
    c.rect("topmetal1", Box(drain.x0, y - 1.5, plate.x0 + 3.0, y + 1.5))
    c.rect("topmetal1", Box(plate.x0 + 0.5, y - 1.5, plate.x0 + 3.0, plate.y0 + 2.0))


def power(core):
    """VSS and VDD on TopMetal2, dropped onto each block's ties and supply ends."""
    c = core.canvas
    bias = core.bias

    def drop(box, x=None, y=None, low="metal1"):
        x = snap(box.cx if x is None else x)
        y = snap(box.cy if y is None else y)
        c.stack(Box(x - 0.3, y - 0.3, x + 0.3, y + 0.3), low, "topmetal2")
        return x, y

    # VSS spine in the lane gap, from the main path's ring to the caps' band
    spine = snap(core.lanes["fbo"] - 0.4)
    band_y = snap(bias["y_caps"] - 3.2)
    ring = core.ports["vss_main"][1]
    c.rect("topmetal2", Box(spine - 1.0, ring.cy - 1.0, spine + 1.0, band_y + 1.0))
    c.rect("topmetal2", Box(ring.x0, ring.cy - 1.0, spine, ring.cy + 1.0))
    for x in (ring.x0 + 1.0, min(core.src_x1 + 4.0, ring.x1 - 2.0)):
        drop(ring, x=x)

    # VSS pin under the ring's second drop, clear of the SRC pin whatever M1's width
    foot = snap(min(core.src_x1 + 4.0, ring.x1 - 2.0))
    c.rect("topmetal2", Box(foot - 1.0, 0, foot + 1.0, ring.cy + 1.0))
    c.pin("topmetal2", Box(foot - 1.0, 0, foot + 1.0, 2.0), "VSS")

    # VSS along the bottom to the buffer's column, up it to the Rf divider, and onto the CDS rows and RL
    # The divider's far end takes VSS from the buffer's column when it lies east of the VDD
    # spine, and from the west spine when long rows leave it west of the VDD spine.
    end = core.ports["vss_buf"][1]
    far = core.ports["vss_rdv"][1]
    c.rect("topmetal2", Box(spine, ring.cy - 1.0, end.cx + 1.0, ring.cy + 1.0))
    drop(end)
    if far.cx > core.vdd_x + 3.5:
        c.rect("topmetal2", Box(end.cx - 1.0, end.cy - 1.0, end.cx + 1.0, far.cy + 1.0))
        c.rect("topmetal2", Box(end.cx - 1.0, far.cy - 1.0, far.cx + 1.0, far.cy + 1.0))
    elif far.cx < core.vdd_x - 3.5:
        c.rect("topmetal2", Box(spine, far.cy - 1.0, far.cx + 1.0, far.cy + 1.0))
    else:
        raise RuntimeError("the Rf divider's VSS end lies under the VDD spine")
    drop(far)
    tie = core.ports["vss_cds"][1]
    c.rect("topmetal2", Box(spine, tie.cy - 1.0, tie.cx + 1.0, tie.cy + 1.0))
    drop(tie)
    end = core.ports["vss_rl"][1]
    c.rect("topmetal2", Box(spine, end.cy - 1.0, end.cx + 1.0, end.cy + 1.0))
    drop(end)
    tab = core.ports["vss_cg"][1]
    c.rect("metal5", Box(tab.x0, tab.y0, spine + 0.5, tab.y1))
    drop(tab, x=spine, low="metal5")

    # VSS across the nMOS mirror's tie and the caps' band
    # Each drop is a full stack, so it keeps clear of the Metal3 lines that cross the row.
    tie = bias["nm"]["tie"]
    east = min(tie.x1, core.cds_box.x1 - 3.0)
    c.rect("topmetal2", Box(tie.x0, tie.cy - 1.0, east, tie.cy + 1.0))
    margin = min(8.0, (east - tie.x0) / 4)
    for x in spread(tie.x0 + margin, east - margin, 4, bias["verticals"], 1.0):
        drop(tie, x=x)
    c.rect("topmetal2", Box(bias["caps"]["bias.xcvc"].bbox.x0, band_y - 1.0, bias["caps"]["bias.xcf"].bbox.x1,
                            band_y + 1.0))
    for path in ("bias.xcvc", "bias.xcn2", "bias.xcf"):
        plate = bias["caps"][path]["bottom"]
        x, y = plate_tab(c, plate, snap(plate.x0 + 14.0), plate.y0 - band_y, "metal5")
        drop(Box(x, y, x, y), low="metal5")
    end = bias["ends"]["vss"]
    route(c, "metal1", end.cx, end.cy, [("metal3", "y", band_y)])
    drop(Box(end.cx, band_y, end.cx, band_y), low="metal3")

    # VDD spine east of the CDS block, from Rd to the top edge
    vdd = core.vdd_x
    rd = core.ports["vdd_rd"][1]
    top = bias["y_top"]
    c.rect("topmetal2", Box(vdd - 1.0, rd.cy - 1.0, vdd + 1.0, top))
    c.pin("topmetal2", Box(vdd - 1.0, top - 2.0, vdd + 1.0, top), "VDD")
    c.rect("topmetal2", Box(rd.cx - 1.0, rd.cy - 1.0, vdd, rd.cy + 1.0))
    drop(rd)

    # VDD onto the CDS pMOS row
    tie = core.ports["vdd_cds"][1]
    p_tie = core.ports["vdd_cds_p1"][1]
    c.rect("topmetal2", Box(p_tie.cx - 1.0, p_tie.cy - 1.0, vdd, p_tie.cy + 1.0))
    drop(p_tie)

    # The follower's drain comes west on Metal3 and Metal4 and up to the spine's foot,
    # because TopMetal1 pads over its channel would crowd the FS strap under it.
    band = core.ports["vdd_mf"][1]
    for layer in ("metal3", "metal4"):
        c.rect(layer, Box(vdd - 1.0, band.y0, band.x0 + 0.5, band.y1))
        c.rect(layer, Box(vdd - 1.0, band.y0, vdd + 1.0, rd.cy + 1.0))
    c.stack(Box(vdd - 1.0, rd.cy - 1.0, vdd + 1.0, rd.cy + 1.0), "metal3", "topmetal2")

    # VDD onto the pMOS mirror's tie, RC, the pull-up and CP2's bottom plate
    # The tie runs on east to RC's VDD end, and the drops stay east of the VSS spine.
    tie = bias["pm"]["tie"]
    end = bias["rc"]["b"]
    reach = max(tie.x1, snap(end.cx + 0.2))
    route(c, "metal1", end.cx, end.cy, [("metal3", "y", tie.cy)], end="metal1")
    route(c, "metal1", bias["vdd_x"], bias["ends"]["vdd"].cy, [("metal3", "y", tie.cy)], end="metal1")
    c.rect("metal1", Box(tie.x1 - 1.0, tie.y0, reach, tie.y1))
    low = max(spine + 4.0, tie.x0 + 1.0, reach - 38.0)
    plate = bias["caps"]["bias.xcp2"]["bottom"]
    drops = spread(low, reach - 3.0, 3, bias["verticals"] + [snap(plate.x0 + 14.0)], 1.0)
    if not drops:
        raise RuntimeError("VDD finds no drop onto the pMOS mirror's tie east of the VSS spine")
    c.rect("topmetal2", Box(drops[0] - 1.0, tie.cy - 1.0, vdd, tie.cy + 1.0))
    for x in drops:
        drop(tie, x=x)
    plate = bias["caps"]["bias.xcp2"]["bottom"]
    x, y = plate_tab(c, plate, snap(plate.x0 + 14.0), 3.0, "metal5")
    stack(c, x, y, "metal3", "metal5")
    route(c, "metal3", x, y, [("metal3", "y", tie.cy)], end="metal1")


# RF straps

ITF_NAMES = {"metal5": "Metal5", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}
MU0 = 4e-7 * math.pi


def conductors(path=ITF):
    """Sheet resistance (ohm/sq) and thickness (um) of each conductor in the kit's ITF file."""
    if not path.is_file():
        raise RuntimeError(f"missing the kit's layer data {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.replace("{", " ").replace("}", " ").split()
        if len(words) > 2 and words[0] == "CONDUCTOR":
            fields = dict(word.split("=") for word in words[2:] if "=" in word)
            if "RPSQ" in fields and "THICKNESS" in fields:
                found[words[1]] = (float(fields["RPSQ"]), float(fields["THICKNESS"]))
    return found


def strap_model(layer, length, width, table):
    """Series L (H) and R (ohm) of a straight strap."""
    if length <= 0 or width <= 0:
        raise ValueError(f"strap of {length} x {width} um")
    rpsq, thickness = table[ITF_NAMES[layer]]
    resistance = rpsq * length / width
    # Rosa's formula for a straight bar of rectangular section (as given in Grover,
    # Inductance Calculations): L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]
    l, w, t = length * 1e-6, width * 1e-6, thickness * 1e-6
    inductance = MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)
    return inductance, resistance


def write_straps(core, path=STRAPS):
    table = conductors()
    lines = ["* generated by make layout (kardis/layout.py), do not edit",
             "* Series L and R of the RF straps inside the core, from their drawn length, width and",
             "* layer. The extraction is capacitance only, so kardis.sp adds these to the coils.",
             ".subckt strap a b l=1p r=1m", "Lstrap a mid {l}", "Rstrap mid b {r}", ".ends strap"]
    for name in ("gate", "src", "drain", "tank", "fs"):
        layer, length, width = core.straps[name]
        inductance, resistance = strap_model(layer, length, width, table)
        print(f"strap {name}: {layer}, {length:.1f} x {width:.1f} um, L = {inductance * 1e12:.1f} pH, "
              f"R = {resistance * 1e3:.1f} mohm")
        lines.append(f".param l_strap_{name}={inductance:.4g} r_strap_{name}={resistance:.4g}")
    path.write_text("\n".join(lines) + "\n")


def check_pins(core):
    """Every pin box must touch the core's outline."""
    (x0, y0), (x1, y1) = core.canvas.cell.bounding_box()
    labels = {(round(l.origin[0], 3), round(l.origin[1], 3)): l.text for l in core.canvas.cell.labels}
    inside = []
    for polygon in core.canvas.cell.polygons:
        if polygon.datatype != 2:
            continue
        (a, b), (c, d) = polygon.bounding_box()
        if min(abs(a - x0), abs(c - x1), abs(b - y0), abs(d - y1)) > 1e-3:
            inside.append(labels.get((round((a + c) / 2, 3), round((b + d) / 2, 3)), "?"))
    if inside:
        raise RuntimeError("pins off the core's edge: " + " ".join(sorted(inside)))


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
    connect(core)
    power(core)
    edge = core.canvas.cell.bounding_box()[1][0]
    for net, x, y in core.trims:
        core.canvas.hwire("metal4", x, edge - 0.2, y, 0.4)
        core.canvas.pin("metal4", Box(edge - 1.0, y - 0.2, edge, y + 0.2), net)
    for layer, x, y, text in core.labels:
        core.canvas.label(layer, x, y, text)
    check_pins(core)
    write(core)
    write_straps(core)
    left = sorted(set(core.devices) - core.drawn)
    (x0, y0), (x1, y1) = core.canvas.cell.bounding_box()
    print(f"kardis_core: {len(core.drawn)} of {len(core.devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if left:
        print("not drawn: " + " ".join(left))


if __name__ == "__main__":
    main()
