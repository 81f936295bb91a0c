# Device tables for gm/ID sizing

import argparse
import csv
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import savgol_filter

from kardis.ngspice import NgspiceError, run_batch
from kardis.raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "kardis.limits.toml"
TABLES = ROOT / "build" / "tables"

DEVICES = {"nmos": ("sg13_lv_nmos", 1), "pmos": ("sg13_lv_pmos", -1)}
TYPES = {"n": "nmos", "p": "pmos"}
PROCESSES = ("tt", "ss", "ff")
LENGTHS = (0.13e-6, 0.26e-6, 0.5e-6, 1e-6)
VDS_VALUES = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
VGS_MAX = 1.2
VGS_STEP = 0.005
FINGERS = 10
FINGER_WIDTH = 1e-6
JOBS = 4
RUN_LIMIT = 120

# gm3_per_w is the full third derivative d3ID/dVGS3 per width, not divided by 6.
# Every pMOS quantity is a magnitude, so both types share one sign convention.
COLUMNS = ("l", "vds", "vgs", "id_per_w", "gm_id", "ft", "gm3_per_w", "cgg_per_w")
UNITS = ("m", "V", "V", "A/m", "1/V", "Hz", "A/V^3/m", "F/m")

# Fit a cubic over 7 points (30 mV) for the third derivative. The swept data
# is clean to well below 1e-6 of ID, so a wider window only shifts the gm3 zero.
SMOOTH_POINTS = 7
SMOOTH_ORDER = 3


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None

    corners = []
    for entry in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise TableError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise TableError(f"{path}: corner {entry['name']} has unknown process '{entry['process']}'")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise TableError(f"{path}: no [[corner]] tables")
    if "tt" not in [corner.name for corner in corners]:
        raise TableError(f"{path}: no corner named tt")
    return corners


def table_path(folder, device, corner):
    return Path(folder) / f"{TYPES.get(device, device)}_{corner}.csv"


# Kit files

def kit_paths():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    library = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (library, spiceinit):
        if not path.is_file():
            raise TableError(f"{path}: kit file missing, check PDK_ROOT")
    return kit, library, spiceinit


def osdi_lines():
    kit, _, spiceinit = kit_paths()
    lines = []
    for line in spiceinit.read_text().splitlines():
        if not line.strip().lower().startswith("osdi"):
            continue

        # expand the kit's variables here, so the run does not depend on $PDK
        match = re.fullmatch(r"\s*osdi\s+'?([^']+)'?\s*", line, re.IGNORECASE)
        if not match:
            raise TableError(f"{spiceinit}: unparsed osdi line '{line}'")
        path = Path(match.group(1).replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent)))
        if not path.is_file():
            raise TableError(f"{path}: OSDI model missing")
        lines.append(f"osdi '{path}'")
    if not lines:
        raise TableError(f"{spiceinit}: no osdi lines")
    return lines


# Sweep deck

def deck(device, corner, lengths, vds_values):
    subcircuit, polarity = DEVICES[device]
    _, library, _ = kit_paths()
    lines = [
        f"* KARDIS {subcircuit} sweep at {corner.name}",
        f".lib {library} mos_{corner.process}",
        f".temp {corner.temp:g}",
        "",
        "* Tighten reltol, because at its default of 1e-3 the third derivative of ID is noise.",
        "* Keep abstol at 1e-14, because at 1e-15 the pMOS operating point no longer converges.",
        ".options reltol=1e-6 abstol=1e-14 vntol=1e-9",
        "",
        "vg g 0 0",
        "vd d 0 0",
    ]
    probes = []
    names = []
    for index, length in enumerate(lengths):
        lines.append(f"vm{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 {subcircuit} w={FINGERS * FINGER_WIDTH:.4g} "
                     f"l={length:.4g} ng={FINGERS}")
        probes += [f"@n.xm{index}.n{subcircuit}[{name}]" for name in ("gm", "cgg", "cgsol", "cgdol")]
        names += [f"i(vm{index})", f"gm{index}", f"cgg{index}"]

    # Add the overlap capacitances cgsol and cgdol to cgg, because the PSP cgg
    # holds the intrinsic part only. The sum matches the Cgg of an AC run.
    lets = []
    for index in range(len(lengths)):
        node = f"@n.xm{index}.n{subcircuit}"
        lets.append(f"let gm{index} = {node}[gm]")
        lets.append(f"let cgg{index} = {node}[cgg] + {node}[cgsol] + {node}[cgdol]")

    vds_list = " ".join(f"{polarity * value:g}" for value in vds_values)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set appendwrite",
        f"save v(g) v(d) {' '.join(f'i(vm{index})' for index in range(len(lengths)))} {' '.join(probes)}",
        f"foreach vds {vds_list}",
        "  alter vd dc = $vds",
        f"  dc vg 0 {polarity * VGS_MAX:g} {polarity * VGS_STEP:g}",
        *[f"  {line}" for line in lets],
        f"  write sweep.raw v(g) v(d) {' '.join(names)}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Derivatives

def third_derivative(vgs, current):
    step = np.diff(vgs)
    if len(vgs) < SMOOTH_POINTS or not np.allclose(step, step[0], rtol=1e-6, atol=1e-12):
        raise TableError("third derivative needs a uniform VGS grid of at least "
                         f"{SMOOTH_POINTS} points")
    return savgol_filter(current, SMOOTH_POINTS, SMOOTH_ORDER, deriv=3, delta=step[0])


# Raw data to table rows

def table_rows(device, raw, lengths, vds_values):
    _, polarity = DEVICES[device]
    width = FINGERS * FINGER_WIDTH
    plots = read_raw(raw)
    if len(plots) != len(vds_values):
        raise TableError(f"{raw}: {len(plots)} sweeps where {len(vds_values)} belong")

    points = round(VGS_MAX / VGS_STEP) + 1
    rows = []
    for plot, vds in zip(plots, vds_values):
        vgs = polarity * plot["v(g)"] + 0.0
        drain = polarity * plot["v(d)"]
        if len(vgs) != points or not np.allclose(drain, vds, atol=1e-9):
            raise TableError(f"{raw}: sweep at VDS {vds} V has {len(vgs)} points at VDS "
                             f"{drain.min():g} to {drain.max():g} V")
        for index, length in enumerate(lengths):
            current = polarity * plot[f"i(vm{index})"]
            gm = plot[f"gm{index}"]
            cgg = plot[f"cgg{index}"]
            block = np.column_stack([
                np.full(points, length), np.full(points, vds), vgs,
                current / width, gm / current, gm / (2 * math.pi * cgg),
                third_derivative(vgs, current / width), cgg / width])
            if not np.all(np.isfinite(block)):
                raise TableError(f"{raw}: values that are not finite at L {length:g} m, VDS {vds} V")
            rows.append(block)
    return np.vstack(rows)


def write_table(path, rows, title):
    path = Path(path)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by make tables (kardis/tables.py), do not edit: {title}\n")
        handle.write("# units: " + ", ".join(f"{column} {unit}" for column, unit in zip(COLUMNS, UNITS)) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.9g}" for value in row])


def read_table(path):
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise TableError(f"{path}: no such table, run make tables") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or any(column not in header for column in COLUMNS):
        raise TableError(f"{path}: header lacks one of {', '.join(COLUMNS)}")

    values = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(header):
            raise TableError(f"{path}: row {number} has {len(row)} fields where {len(header)} belong")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise TableError(f"{path}: unparsed row {number}") from None
    if not values:
        raise TableError(f"{path}: no rows")
    data = np.array(values)
    return {column: data[:, header.index(column)] for column in header}


# Sweep runs

def sweep(device, corner, folder, lengths=LENGTHS, vds_values=VDS_VALUES):
    folder = Path(folder)
    run = folder / f"{device}_{corner.name}"
    run.mkdir(parents=True, exist_ok=True)
    raw = run / "sweep.raw"
    raw.unlink(missing_ok=True)
    (run / ".spiceinit").write_text("\n".join(osdi_lines()) + "\n")
    (run / "sweep.cir").write_text(deck(device, corner, lengths, vds_values))

    # run ngspice in its own folder
    try:
        log = run_batch("sweep.cir", run, RUN_LIMIT, "ngspice.log")
    except NgspiceError as error:
        raise TableError(str(error)) from None
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "unknown model" in line.lower()]
    if errors:
        raise TableError(f"{run}: ngspice reported '{errors[0].strip()}', see ngspice.log")

    # convert to a table
    try:
        rows = table_rows(device, raw, lengths, vds_values)
    except (RawFileError, KeyError) as error:
        raise TableError(f"{run}: {error}") from None
    path = table_path(folder, device, corner.name)
    write_table(path, rows, f"{DEVICES[device][0]} at {corner.name} "
                f"(mos_{corner.process}, {corner.temp:g} C)")
    return path, len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kardis.tables",
                                     description="Sweep the sg13_lv MOS devices and write gm/ID tables.")
    parser.add_argument("--limits", default=LIMITS, type=Path)
    parser.add_argument("--out", default=TABLES, type=Path)
    options = parser.parse_args(argv)

    start = time.monotonic()
    try:
        corners = read_corners(options.limits)
        osdi_lines()
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for corner in corners for device in DEVICES]
    print(f"tables: {len(jobs)} sweeps, {JOBS} at a time, into {options.out}", flush=True)

    def job(device, corner):
        begun = time.monotonic()
        try:
            path, rows = sweep(device, corner, options.out)
        except TableError as error:
            print(f"tables: {device} {corner.name} failed: {error}", flush=True)
            return error
        print(f"tables: {device} {corner.name} done, {rows} rows in {time.monotonic() - begun:.1f} s "
              f"-> {path.name}", flush=True)
        return None

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        failures = [error for error in pool.map(lambda pair: job(*pair), jobs) if error]

    if failures:
        print(f"tables: {len(failures)} of {len(jobs)} sweeps failed", file=sys.stderr)
        return 1
    print(f"tables: {len(jobs)} tables written in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
