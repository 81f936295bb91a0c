# Transistor sizes from the gm/ID tables

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from kardis.tables import LIMITS, TABLES, ROOT, TableError, read_corners, read_table, table_path

SIZES = ROOT / "design" / "sizes.inc"

UM = 1e-6
MA = 1e-3


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    l: float
    current: float
    gm_id: float
    vds: float
    finger_max: float
    reason: str
    mirrored: bool = False


@dataclass(frozen=True)
class Array:
    block: str
    name: str
    device: str
    units: int = 0
    fingers: bool = False


@dataclass(frozen=True)
class Copy:
    name: str
    of: str
    current: float
    reason: str


# Design intent
# Device(name, type n or p, L, drain current at tt, gm/ID at tt, VDS, largest finger width, reason,
# mirrored). A mirrored device copies a one-finger replica that carries iref, so its finger count
# is its current over iref.
# Copy(name, device it mirrors, drain current at tt, reason) keeps L and finger width and
# scales the finger count by the current ratio, so the ratio is exact.

DESIGN = [
    Device("m1", "n", 0.13 * UM, 10 * MA, 6.6, 0.5, 3 * UM, "main path, just above its gm3 zero for fT and a compressive a3", True),
    Device("m2", "n", 0.13 * UM, 10 * MA, 9.5, 0.6, 4 * UM, "cascode at low VGS, so X leaves M1 and the pair 100 mV over VDSAT at the two-tone peak"),
    Device("n1", "n", 0.13 * UM, 1 * MA, 6.5, 0.5, 2 * UM, "CDS stage 1 nMOS, at M1's density from its replica", True),
    Device("p1", "p", 0.13 * UM, 1 * MA, 5.6, 0.7, 4 * UM, "CDS stage 1 pMOS, gate held by Rf"),
    Device("mn2", "n", 0.13 * UM, 0.3 * MA, 4.87, 0.5, 0.35 * UM, "CDS pair nMOS, deep in strong inversion for its abs(gm3)/gm, on the same side of its gm3 zero as M1"),
    Device("mp2", "p", 0.13 * UM, 0.47 * MA, 3.19, 0.6, 0.61 * UM, "CDS pair pMOS, deep in strong inversion for its abs(gm3)/gm, on the same side of its gm3 zero as M1"),
    Device("mf", "n", 0.13 * UM, 6 * MA, 7.5, 0.9, 4 * UM, "output follower, source returned through Lo, mirrored from its replica", True),
    Device("mb", "n", 1 * UM, 0.1 * MA, 14, 0.5, 3 * UM, "iref reference diode, long for mirror accuracy"),
    Device("pb", "p", 1 * UM, 0.025 * MA, 12, 0.6, 6 * UM, "pMOS reference at a quarter of iref"),
    Copy("mbp", "mb", 0.025 * MA, "nMOS leg that feeds the pMOS reference"),
    Copy("pbf", "pb", 0.1 * MA, "pMOS feeds of the one-finger replicas, four times the reference"),
    Copy("mt0", "mb", 0.0125 * MA, "trim leg of code 1"),
    Copy("mt1", "mb", 0.025 * MA, "trim leg of code 2"),
    Copy("mt2", "mb", 0.075 * MA, "trim leg of code 4, which sets the pair's current at the nominal code"),
]

# Every sized transistor of the core is an array of one-finger units, because the drawn
# core holds one instance a finger. Array(block, instance, device, units, fingers) lands in
# design/units_BLOCK.inc as subcircuit BLOCK_INSTANCE, one for each instance so that a
# mismatch run can keep it alone; units defaults to the device's finger count. A unit is
# an instance of its own, because the kit draws dL and dW per instance whatever its area
# and the drawn fingers average their draws. The long mirrors are one instance of ng
# fingers instead (fingers=True): 2 nm of dL is 0.2 % at 1 um, they carry no RF, and a
# two-tone of the whole circuit runs a fifth faster without their 165 instances.
ARRAYS = [
    Array("main", "m1", "m1"), Array("main", "m2", "m2"),
    Array("cds", "n1", "n1"), Array("cds", "p1", "p1"), Array("cds", "mn2", "mn2"), Array("cds", "mp2", "mp2"),
    Array("bias", "mb0", "mb", fingers=True), Array("bias", "mbp", "mbp", fingers=True),
    Array("bias", "mpb", "pb", fingers=True), Array("bias", "mpg", "pbf", fingers=True),
    Array("bias", "mpf", "pbf", fingers=True),
    Array("bias", "mrg", "m1", 1), Array("bias", "mrf", "mf", 1),
    Array("bias", "mt0", "mt0", fingers=True), Array("bias", "mt1", "mt1", fingers=True),
    Array("bias", "mt2", "mt2", fingers=True),
    Array("bias", "mrp2", "mp2", 1), Array("bias", "mpm", "mp2", 1), Array("bias", "mrn2", "mn2", 1),
    Array("buffer", "mf", "mf"),
]

# Each finger owns half of the 0.38 um diffusion strip on either side of its gate,
# as the kit's PCell draws it and the extraction reports it.
DIFFUSION = 0.19 * UM

# The CDS path cancels the gm3 of m1 only while every device below sits on
# the same side of its gm3 zero as m1.
GM3_REFERENCE = "m1"
GM3_MATCHED = ("n1", "p1", "mn2", "mp2")

# Draw fingers on a 10 nm grid and no narrower than 0.3 um, because the kit's
# PCells draw broken devices for other finger widths.
GRID = 10e-9
FINGER_MIN = 30
RATIO_DENOMINATOR = 100

# bench current that each one-finger replica in kardis_bias carries
IREF = 0.1 * MA


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sized:
    name: str
    type: str
    l: float
    vds: float
    current: float
    fingers: int
    finger_width: int
    reason: str
    copy_of: str = ""

    @property
    def width(self):
        return self.fingers * self.finger_width * GRID

    @property
    def density(self):
        return self.current / self.width


@dataclass(frozen=True)
class Point:
    vgs: float
    id_per_w: float
    gm_id: float
    ft: float
    gm3_per_w: float


# Table curves

def load_tables(folder, corners):
    return {(kind, corner.name): read_table(table_path(folder, kind, corner.name))
            for corner in corners for kind in ("n", "p")}


def curve(table, length, vds):
    lengths = np.unique(table["l"])
    match = lengths[np.isclose(lengths, length, rtol=1e-6, atol=0)]
    if len(match) != 1:
        raise SizingError(f"L {length / UM:g} um is not in the table, which has "
                          f"{', '.join(f'{value / UM:g}' for value in lengths)} um")
    rows = np.isclose(table["l"], match[0], rtol=1e-6, atol=0)
    voltages = np.unique(table["vds"][rows])
    if not voltages[0] - 1e-9 <= vds <= voltages[-1] + 1e-9:
        raise SizingError(f"VDS {vds:g} V is outside the table, which spans {voltages[0]:g} to {voltages[-1]:g} V")

    def at(value):
        selected = rows & np.isclose(table["vds"], value, rtol=0, atol=1e-9)
        order = np.argsort(table["vgs"][selected])
        return {column: values[selected][order] for column, values in table.items()}

    # interpolate linearly between the two nearest VDS sweeps
    upper = min(int(np.searchsorted(voltages, vds - 1e-9)), len(voltages) - 1)
    high = at(voltages[upper])
    if math.isclose(voltages[upper], vds, abs_tol=1e-9) or upper == 0:
        return high
    low = at(voltages[upper - 1])
    if not np.allclose(low["vgs"], high["vgs"]):
        raise SizingError(f"VGS grids differ between VDS {voltages[upper - 1]:g} and {voltages[upper]:g} V")
    weight = (vds - voltages[upper - 1]) / (voltages[upper] - voltages[upper - 1])
    return {column: (1 - weight) * low[column] + weight * high[column] for column in high}


def above_peak(sweep):
    # Keep the sweep from the gm/ID peak up, where ID/W rises and gm/ID falls
    # with VGS. Leakage makes the part below the peak ambiguous.
    start = int(np.argmax(sweep["gm_id"]))
    return {column: values[start:] for column, values in sweep.items()}


def interpolate(sweep, index, fraction):
    values = {column: sweep[column][index] + fraction * (sweep[column][index + 1] - sweep[column][index])
              for column in ("vgs", "gm_id", "ft", "gm3_per_w")}
    low, high = sweep["id_per_w"][index], sweep["id_per_w"][index + 1]
    values["id_per_w"] = low * (high / low) ** fraction
    return Point(values["vgs"], values["id_per_w"], values["gm_id"], values["ft"], values["gm3_per_w"])


def point_at_gm_id(sweep, target):
    branch = above_peak(sweep)
    gm_id = branch["gm_id"]
    if target >= gm_id[0]:
        raise SizingError(f"gm/ID {target:g} is above the peak of {gm_id[0]:.1f}")
    below = np.nonzero(gm_id <= target)[0]
    if len(below) == 0:
        raise SizingError(f"gm/ID {target:g} is below the lowest of {gm_id[-1]:.2f} in the table")
    index = int(below[0]) - 1
    fraction = (gm_id[index] - target) / (gm_id[index] - gm_id[index + 1])
    return interpolate(branch, index, fraction)


def point_at_density(sweep, density):
    branch = above_peak(sweep)
    current = branch["id_per_w"]
    if np.any(np.diff(current) <= 0):
        raise SizingError("ID/W does not rise with VGS above the gm/ID peak")
    if not current[0] <= density <= current[-1]:
        raise SizingError(f"ID/W {density:.3g} A/m is outside {current[0]:.3g} to {current[-1]:.3g} A/m "
                          "above the gm/ID peak")
    index = min(int(np.searchsorted(current, density)) - 1, len(current) - 2)
    index = max(index, 0)
    fraction = math.log(density / current[index]) / math.log(current[index + 1] / current[index])
    return interpolate(branch, index, fraction)


# Sizing

def check_design(design):
    names = [entry.name for entry in design]
    doubles = sorted({name for name in names if names.count(name) > 1})
    if doubles:
        raise SizingError(f"devices named twice: {', '.join(doubles)}")
    devices = {entry.name: entry for entry in design if isinstance(entry, Device)}
    for entry in design:
        if isinstance(entry, Copy):
            if entry.of not in devices:
                raise SizingError(f"{entry.name} copies {entry.of}, which is no Device in the list")
            continue
        if entry.type not in ("n", "p"):
            raise SizingError(f"{entry.name}: type '{entry.type}' is neither n nor p")
        if entry.current <= 0 or entry.gm_id <= 0:
            raise SizingError(f"{entry.name}: current and gm/ID must be positive")
        grid = entry.finger_max / GRID
        if abs(grid - round(grid)) > 1e-6 or round(grid) < FINGER_MIN:
            raise SizingError(f"{entry.name}: largest finger width {entry.finger_max / UM:g} um is no "
                              "multiple of 10 nm of at least 0.3 um")


def ratio(copy, device):
    value = copy.current / device.current
    exact = Fraction(value).limit_denominator(RATIO_DENOMINATOR)
    if not math.isclose(exact, value, rel_tol=1e-9):
        raise SizingError(f"{copy.name}: current ratio {value:.9g} to {device.name} is no fraction "
                          f"with a denominator up to {RATIO_DENOMINATOR}")
    return exact


def mirror_fingers(device):
    fingers = device.current / IREF
    if not math.isclose(fingers, round(fingers), rel_tol=1e-9) or round(fingers) < 1:
        raise SizingError(f"{device.name}: {device.current / MA:g} mA is no whole multiple of the "
                          f"{IREF / MA:g} mA that its one-finger replica carries")
    return round(fingers)


def size(design, tables):
    check_design(design)
    devices = {entry.name: entry for entry in design if isinstance(entry, Device)}
    copies = [entry for entry in design if isinstance(entry, Copy)]
    sized = {}
    for entry in devices.values():
        try:
            sweep = curve(tables[(entry.type, "tt")], entry.l, entry.vds)
            point = point_at_gm_id(sweep, entry.gm_id)
        except SizingError as error:
            raise SizingError(f"{entry.name}: {error}") from None
        width = entry.current / point.id_per_w

        # round the finger count up so that every copy gets whole fingers
        if entry.mirrored:
            fingers = mirror_fingers(entry)
        else:
            fingers = max(1, math.ceil(width / entry.finger_max - 1e-9))
            step = math.lcm(1, *[ratio(copy, entry).denominator for copy in copies if copy.of == entry.name])
            fingers = step * math.ceil(fingers / step)
        finger_width = round(width / fingers / GRID)
        if finger_width * GRID > entry.finger_max * (1 + 1e-9):
            raise SizingError(f"{entry.name}: {fingers} fingers of {finger_width * GRID / UM:.2f} um are "
                              f"wider than its largest finger of {entry.finger_max / UM:g} um")
        if finger_width < FINGER_MIN:
            raise SizingError(f"{entry.name}: {fingers} fingers of {finger_width * GRID / UM:.2f} um are "
                              "narrower than 0.3 um, lower the gm/ID or raise the current")
        sized[entry.name] = Sized(entry.name, entry.type, entry.l, entry.vds, entry.current, fingers,
                                  finger_width, entry.reason)

    for copy in copies:
        device = sized[copy.of]
        fingers = device.fingers * ratio(copy, devices[copy.of])
        sized[copy.name] = Sized(copy.name, device.type, device.l, device.vds, copy.current, int(fingers),
                                 device.finger_width, copy.reason, copy_of=copy.of)
    return [sized[entry.name] for entry in design]


def operating_point(device, table):
    try:
        return point_at_density(curve(table, device.l, device.vds), device.density)
    except SizingError as error:
        raise SizingError(f"{device.name}: {error}") from None


# gm3 sign rule

def check_gm3(sized, tables, corners, reference=GM3_REFERENCE, matched=GM3_MATCHED):
    devices = {device.name: device for device in sized}
    missing = [name for name in (reference, *matched) if name not in devices]
    if missing:
        raise SizingError(f"gm3 rule names devices missing from the design: {', '.join(missing)}")

    rows = []
    failures = []
    for corner in corners:
        signs = {}
        for name in (reference, *matched):
            device = devices[name]
            point = operating_point(device, tables[(device.type, corner.name)])
            sign = int(np.sign(point.gm3_per_w))
            signs[name] = sign
            rows.append((name, corner.name, point, sign))
        if signs[reference] == 0:
            failures.append(f"{reference} at {corner.name} sits exactly on its gm3 zero, so no side is decided")
            continue
        for name in matched:
            if signs[name] != signs[reference]:
                failures.append(f"{name} at {corner.name} sits on the other side of its gm3 zero from "
                                f"{reference} (gm3 {sign_text(signs[name])}, {reference} {sign_text(signs[reference])})")
    return rows, failures


def sign_text(sign):
    return {1: "positive", -1: "negative", 0: "zero"}[sign]


def gm3_table(rows):
    lines = [f"{'device':<8}{'corner':<10}{'VGS/V':>7}{'gm/ID':>8}{'gm3/W (A/V^3/m)':>18}  sign"]
    for name, corner, point, sign in rows:
        lines.append(f"{name:<8}{corner:<10}{point.vgs:>7.3f}{point.gm_id:>8.2f}{point.gm3_per_w:>18.3e}  "
                     f"{'+' if sign > 0 else '-' if sign < 0 else '0'}")
    return "\n".join(lines)


# Include file

def spice_length(value):
    return f"{value / UM:.2f}".rstrip("0").rstrip(".") + "u"


def render(sized, tables):
    lines = [
        "* generated by make size (kardis/sizing.py) from the gm/ID tables, do not edit",
        "* w is the total width over ng fingers. Operating points are at tt.",
    ]
    for device in sized:
        point = operating_point(device, tables[(device.type, "tt")])
        origin = f", copy of {device.copy_of}" if device.copy_of else ""
        lines += [
            "",
            f"* {device.name}, {device.type}MOS{origin}: {device.reason}",
            f"* {device.current / MA:g} mA at VDS {device.vds:g} V, {device.fingers} fingers of "
            f"{device.finger_width * GRID / UM:.2f} um, VGS {point.vgs:.3f} V, gm/ID {point.gm_id:.2f}, "
            f"fT {point.ft / 1e9:.1f} GHz",
            f".param w_{device.name}={spice_length(device.width)} ng_{device.name}={device.fingers} "
            f"l_{device.name}={spice_length(device.l)}",
        ]
    return "\n".join(lines) + "\n"


def render_units(sized, arrays, block):
    devices = {device.name: device for device in sized}
    lines = [
        "* generated by make size (kardis/sizing.py) from the gm/ID tables, do not edit",
        f"* Transistors of kardis_{block} as arrays of one-finger units, one instance a finger as",
        "* the drawn core holds them, so that each unit takes its own mismatch draw.",
        "* Each line is the one that the extraction writes for a drawn finger. Its diffusion",
        "* is given and pre_layout=0 leaves out the kit's estimate of wiring, because every",
        "* deck lays the drawn core's wiring on these nets.",
    ]
    for array in arrays:
        if array.block != block:
            continue
        if array.device not in devices:
            raise SizingError(f"array {array.block}_{array.name} is of {array.device}, which is not sized")
        device = devices[array.device]
        units = array.units or device.fingers
        width = device.finger_width * GRID
        kind = f"sg13_lv_{device.type}mos"

        def instance(fingers):
            # diffusion and perimeter add up over the fingers, as the extraction gives them
            area = f"{fingers * width * DIFFUSION / UM ** 2:.6g}p"
            perimeter = spice_length(fingers * (width + 2 * DIFFUSION))
            return (f"d g s b {kind} w={spice_length(fingers * width)} l={spice_length(device.l)} ng={fingers} "
                    f"as={area} ad={area} ps={perimeter} pd={perimeter} pre_layout=0")

        lines += ["", f"* {units} x {width / UM:.2f} um of {device.name}" + (", one instance" if array.fingers else ""),
                  f".subckt {block}_{array.name} d g s b"]
        if array.fingers:
            lines.append(f"XU1 {instance(units)}")
        else:
            lines += [f"XU{index} {instance(1)}" for index in range(1, units + 1)]
        lines.append(f".ends {block}_{array.name}")
    return "\n".join(lines) + "\n"


def main(argv=None, design=DESIGN, arrays=ARRAYS):
    parser = argparse.ArgumentParser(prog="python3 -m kardis.sizing",
                                     description="Size the transistors from the gm/ID tables.")
    parser.add_argument("--tables", default=TABLES, type=Path)
    parser.add_argument("--limits", default=LIMITS, type=Path)
    parser.add_argument("--out", default=SIZES, type=Path)
    options = parser.parse_args(argv)

    try:
        corners = read_corners(options.limits)
        tables = load_tables(options.tables, corners)
        print(f"sizing: {len(design)} devices from the tables in {options.tables}", flush=True)
        sized = size(design, tables)
        for device in sized:
            print(f"sizing: {device.name:<4} {device.fingers:>4} x {device.finger_width * GRID / UM:.2f} um, "
                  f"W {device.width / UM:.2f} um, L {device.l / UM:g} um", flush=True)
        text = render(sized, tables)
        blocks = sorted({array.block for array in arrays})
        units = {block: render_units(sized, arrays, block) for block in blocks}

        print(f"sizing: gm3 sign of {', '.join(GM3_MATCHED)} against {GM3_REFERENCE} "
              f"at {len(corners)} corners", flush=True)
        rows, failures = check_gm3(sized, tables, corners)
    except (SizingError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(gm3_table(rows), flush=True)

    if failures:
        for failure in failures:
            print(f"sizing: {failure}", file=sys.stderr)
        print(f"sizing: gm3 sign rule failed, {options.out} not written", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"sizing: gm3 sign rule holds, wrote {options.out}", flush=True)
    for block, content in units.items():
        path = options.out.parent / f"units_{block}.inc"
        path.write_text(content)
        print(f"sizing: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
