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
    "nwell": (31, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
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
        size, space, margin = {"topvia1": (0.42, 0.42, 0.42)}.get(layer, (0.19, 0.29, 0.05))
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
            least = 1.64 if metal == "topmetal1" else (0.62 if metal == "metal5" and high == 5 else 0.39)
            pad = Box(box.cx - max(box.w, least) / 2, box.cy - max(box.h, least) / 2,
                      box.cx + max(box.w, least) / 2, box.cy + max(box.h, least) / 2)
            self.rect(metal, pad)
        for index in range(low, high):
            inner = box
            if VIAS[index] == "topvia1":
                inner = Box(box.cx - max(box.w, 1.64) / 2 + 0.0, box.cy - max(box.h, 1.64) / 2,
                            box.cx + max(box.w, 1.64) / 2, box.cy + max(box.h, 1.64) / 2)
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
    gate = canvas.rect("metal1", Box(centres[0] - 0.13, -0.26, centres[-1] + 0.13,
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

    def dummy(self, path, name):
        device = self.devices[path]
        wf = snap(device.um("w") / device.ng)
        return mos(self.kit, name, device.kind[-4], wf, device.um("l"), ["s", "s"], dummy=True, tie=False)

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


def write(core):
    BUILD.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("kardis", unit=1e-6, precision=1e-9)
    library.add(core.canvas.cell, *core.canvas.cell.dependencies(True))
    library.write_gds(str(GDS))


def main():
    devices = netlist.read()
    core = Core(devices)
    draw_main(core)
    write(core)
    left = sorted(set(core.devices) - core.drawn)
    (x0, y0), (x1, y1) = core.canvas.cell.bounding_box()
    print(f"kardis_core: {len(core.drawn)} of {len(core.devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if left:
        print("not drawn: " + " ".join(left))


if __name__ == "__main__":
    main()
