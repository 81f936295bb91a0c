# KARDIS datasheet

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kardis import decks
from kardis.crossings import corner_terms
from kardis.datasheet_inputs import (STATISTIC, SheetError, blocker_curves, check_item, close,
                                     corners_of, desense_level, figure_beside, find_row, mean_and_sigma,
                                     mismatch_samples, number, printed, read_band, read_blocker, read_crossings,
                                     read_modes, read_pending,
                                     read_report, read_sweep, read_text, read_trim, spec_rows, stale_inputs)
from kardis.raw import RawFileError, read_raw
from kardis.sweep import BAND_DISTANCE_DB
from kardis.sparam import TouchstoneError, band_figures, read_touchstone
from kardis.tables import TableError, osdi_lines

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "kardis.limits.toml"

# S-parameter figures of the sparam bench, by the row that judges them
SPARAM_ROWS = {"s21": "s21_min_db", "s11": "s11_max_db", "k": "k_min", "delta": "delta_max"}
SPOT_GHZ = (6.0, 7.5, 9.0)

# what each pin does, for every pin of kardis and kardis_core
PINS = {
    "RFIN": "RF input, 50 ohm, through C1",
    "RFOUT": "RF output, 50 ohm, from the follower through Cout",
    "IBIAS": "bench current iref, sunk into the reference diode",
    "TRIM2": "CDS trim code, most significant bit",
    "TRIM1": "CDS trim code",
    "TRIM0": "CDS trim code, least significant bit",
    "VDD": "supply",
    "VSS": "ground",
    "MID": "node between C1, L1 and Lg",
    "VG1": "cold end of L1, the decoupled gate bias of M1",
    "GATE": "gate of M1 and input of the CDS path, to Lg",
    "SRC": "source of M1, to Ls",
    "DRAIN": "cascode drain, to Ld, Rd and the buffer",
    "FBO": "stage-1 bias loop output, joined to FBI in kardis",
    "FBI": "stage-1 bias loop input, joined to FBO in kardis",
    "TANK": "stage-1 load, to the tank coil Lt",
    "FS": "follower source, to the coil Lo that returns it to VSS",
}

# supply branches of each part, and its design budget at tt in mW
PARTS = (
    ("main path (M1 and M2, through Ld and Rd)", ("xdut.xld", "xdut.xcore.xmain"), 6.0),
    ("CDS stage 1", ("xdut.xcore.xcds.xp1",), 1.8),
    ("CDS pair", ("xdut.xcore.xcds.xmp2",), 0.4),
    ("bias network (iref included)", ("xdut.xcore.xbias", "iref"), 0.4),
    ("buffer", ("xdut.xcore.xbuf",), 8.4),
)
DESIGN_BUDGET_MW = 15.0
FIRST_CUT_MW = 22.5
PROBED = ("kardis", "kardis_core", "kardis_cds")
PROBE = re.compile(r"^i\(v\.(?P<path>[\w.]+)\.vprobe_(?P<name>\w+)\)$")

OP_BODY = """RS rfin 0 50
RL rfout 0 50
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
op
write op.raw
.endc"""


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    """A path as the reader would type it: from the top of the clone where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def git_commit(root=ROOT):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise SheetError(f"git cannot name the commit of {root}: {result.stderr.strip()}")
    return result.stdout.strip()


# Design

def readme_parts(path):
    text = read_text(path, "the README")
    match = re.search(r"\A# KARDIS\n+(?P<intro>.+?)\n+```\n(?P<diagram>.+?)\n```", text, re.DOTALL)
    if not match:
        raise SheetError(f"{path}: no opening paragraph and block diagram under the title")
    return " ".join(match["intro"].split()), match["diagram"]


def subckt_pins(path, name):
    text = read_text(path, f"the netlist of {name}")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SheetError(f"{path}: no .subckt {name}")
    return [word.upper() for word in match.group(1).split() if "=" not in word]


def locked_corners(path=LIMITS):
    try:
        with Path(path).open("rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: cannot be read ({error})") from None
    if not corners:
        raise SheetError(f"{path}: names no corner")
    return corners


# Supply probes and operating point

def probe_supply(text, cells=PROBED):
    """Give each VDD connection of the named subcircuits its own zero-volt source."""
    lines = []
    cell = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower() if words[1].lower() in cells else None
        elif head == ".ends":
            cell = None
        elif cell and words and not head.startswith("*"):
            if head.startswith("+"):
                raise SheetError(f"continued line in {cell}, which the supply probes cannot split: {line.strip()}")
            if "vdd" in (word.lower() for word in words):
                if not head.startswith("x"):
                    raise SheetError(f"{cell}: {words[0]} joins VDD and is no subcircuit instance")
                end = next((index for index, word in enumerate(words) if "=" in word), len(words))
                nodes = words[1:end - 1]
                node = f"vdd_{head}"
                words = [words[0]] + [node if word.lower() == "vdd" else word for word in nodes] + words[end - 1:]
                lines.append(f"Vprobe_{head} VDD {node} 0")
                line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def header_param(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", read_text(path, "the run's header"), re.MULTILINE)
    if not match:
        raise SheetError(f"{path}: sets no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise SheetError(f"{path}: {name} = {match.group(1)} is not a number") from None


@dataclass
class OperatingPoint:
    vdd: float
    total: float
    iref: float
    trim: float
    parts: list
    levels: dict


def operating_point(run, work, top_pins, core_pins):
    """DC operating point of the whole circuit on the schematic at tt, with every supply branch probed.

    The header and the block netlists come from the run's model bench at tt, so the operating point
    sees the same kit corner and the same schematics as the run.
    """
    source = run / "spec" / "model" / "tt"
    header, netlist = source / "header.spice", source / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise SheetError(f"{path}: missing, so the operating point has no header or netlist of the run")
    iref = header_param(header, "iref")
    trim = header_param(header, "trim")

    # build the deck through the bench helpers
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "KARDIS_MISMATCH_ONLY")}
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(header), str(netlist)
    os.environ.pop("KARDIS_MISMATCH_ONLY", None)
    try:
        text = decks.deck("KARDIS operating point at tt, schematic, supply probed", OP_BODY, schematic=True)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    text = probe_supply(text)

    # run ngspice in its own folder
    folder = work / "op"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(osdi_lines()) + "\n")
    except TableError as error:
        raise SheetError(str(error)) from None
    log = decks.run(text, folder, "op", timeout=600)
    if re.search(r"transient op|source stepping failed", log, re.IGNORECASE):
        raise SheetError(f"{folder}/op.log: the operating point did not converge directly, see the log")
    try:
        (plot,) = [plot for plot in read_raw(folder / "op.raw") if plot.name.lower().startswith("operating point")]
    except ValueError:
        raise SheetError(f"{folder}/op.raw: no single operating point") from None

    def value(name):
        try:
            return float(np.real(plot[name][0]))
        except KeyError as error:
            raise SheetError(f"{folder}/op.raw: {error.args[0]}") from None

    vdd = value("v(vdd)")
    total = -value("i(vdd)")

    # check that each inner probe carries the sum of those below it
    probes = {}
    for name in plot.variables:
        match = PROBE.match(name.lower())
        if match:
            probes[f"{match['path']}.{match['name']}"] = value(name)
    if not probes:
        raise SheetError(f"{folder}/op.raw: holds no supply probe")
    leaves = {}
    for path, current in probes.items():
        children = [other for other in probes if other.startswith(path + ".") and "." not in other[len(path) + 1:]]
        if children:
            summed = sum(probes[child] for child in children)
            if abs(summed - current) > 1e-9 + 1e-6 * abs(current):
                raise SheetError(f"{path} draws {current * 1e3:.4f} mA and the branches inside it "
                                 f"{summed * 1e3:.4f} mA")
        else:
            leaves[path] = current
    top = sum(current for path, current in probes.items() if path.count(".") == 1)
    leaves["iref"] = total - top
    if abs(leaves["iref"] - iref) > 1e-3 * iref:
        raise SheetError(f"the supply draws {(total - top) * 1e6:.2f} uA outside the circuit, "
                         f"where iref is {iref * 1e6:g} uA")

    # put every branch in exactly one part
    parts = []
    claimed = set()
    for name, branches, budget in PARTS:
        missing = [branch for branch in branches if branch not in leaves]
        if missing:
            raise SheetError(f"no supply branch {', '.join(missing)} in the operating point, for the {name}")
        claimed.update(branches)
        parts.append((name, sum(leaves[branch] for branch in branches), budget))
    unclaimed = sorted(set(leaves) - claimed)
    if unclaimed:
        raise SheetError(f"supply branches {', '.join(unclaimed)} belong to no part of the power table")

    # read the DC level of each pin
    levels = {}
    for pin in dict.fromkeys(top_pins + core_pins):
        node = pin.lower() if pin in top_pins else decks.CORE_PINS[pin.lower()].format(dut="xdut")
        levels[pin] = 0.0 if node in ("0", "vss") else value(f"v({node})")
    say(f"operating point: {vdd * total * 1e3:.2f} mW from {vdd:g} V, {len(leaves)} supply branches")
    return OperatingPoint(vdd, total, iref, trim, parts, levels)


# Curves of the run

def sparameters(spec, corners, rows):
    curves = {}
    for corner in corners:
        path = spec / "sparam" / corner / "kardis.s2p"
        try:
            data = read_touchstone(path)
            figures = band_figures(data)
        except TouchstoneError as error:
            raise SheetError(str(error)) from None

        # check the file against the figures that the run judged
        for key, figure in SPARAM_ROWS.items():
            judged = dict(find_row(rows, key, spec).at(corner))
            if corner not in judged or abs(judged[corner] - figures[figure]) > 1e-3:
                raise SheetError(f"{path}: gives {figure} {figures[figure]:.4f}, where values.csv holds "
                                 f"{judged.get(corner, 'nothing')} at {corner}")
        curves[corner] = data
    return curves


def spot(data, ghz, what):
    index = np.flatnonzero(np.isclose(data.frequency, ghz * 1e9, rtol=0, atol=1e3))
    if len(index) != 1:
        raise SheetError(f"the sparam bench's file has no point at {ghz:g} GHz for {what}")
    return index[0]


# Only the bench's own nf is read, so the formula stays in benches/noise_figure.inc.
def noise_curve(path):
    for plot in read_raw(path):
        if "nf" in [name.lower() for name in plot.variables]:
            frequency, nf = np.real(plot.scale), np.real(plot["nf"])
            if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(nf))):
                raise SheetError(f"{path}: the nf curve holds a NaN or an infinity")
            return frequency, nf
    raise SheetError(f"{path}: holds no nf curve")


def noise(spec, corners, row):
    figures = {}
    curves = {}
    for corner in corners:
        folder = spec / "noise" / corner
        if not folder.is_dir():
            raise SheetError(f"{folder}: missing, so the noise bench did not run at {corner}")
        figures[corner] = printed(folder / "run.log", ["nf_max_db", "nf_mid_db"], "the noise bench")
        judged = dict(row.at(corner))
        if corner not in judged or not close(judged[corner], figures[corner]["nf_max_db"]):
            raise SheetError(f"{folder}/run.log: nf_max_db {figures[corner]['nf_max_db']} is not the value of "
                             f"values.csv at {corner}")
        raws = sorted(folder.glob("*.raw"))
        if raws:
            try:
                frequency, nf = noise_curve(raws[0])
            except RawFileError as error:
                raise SheetError(str(error)) from None
            band = (frequency >= 6e9) & (frequency <= 9e9)
            if not band.any() or not close(float(nf[band].max()), figures[corner]["nf_max_db"]):
                raise SheetError(f"{raws[0]}: the curve does not reach the printed nf_max_db at {corner}")
            curves[corner] = frequency, nf
    if curves and len(curves) != len(corners):
        raise SheetError(f"the noise bench kept a curve at {', '.join(curves)} only")
    return figures, curves


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_sparam(curves, s21_limit, s11_limit, title, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for corner, data in curves.items():
        left.plot(data.frequency / 1e9, data.s21_db, label=corner, linewidth=1.2)
        right.plot(data.frequency / 1e9, data.s11_db, label=corner, linewidth=1.2)
    for axes, label, limit in ((left, "S21 (dB)", s21_limit), (right, "S11 (dB)", s11_limit)):
        axes.axvspan(6, 9, color="0.92")
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.set_xlim(1, 20)
        axes.grid(True, alpha=0.3)
    left.legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_noise(curves, limit, title, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, (frequency, nf) in curves.items():
        axes.plot(frequency / 1e9, nf, label=corner, linewidth=1.2)
    axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_mismatch(samples, mean, sigma, limit, title, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.hist(samples, bins=12, color="0.6", edgecolor="black")
    axes.axvline(mean, color="tab:blue", label=f"mean {mean:.2f} dBm")
    axes.axvline(mean - 3 * sigma, color="tab:orange", label=f"mean - 3 sigma {mean - 3 * sigma:.2f} dBm")
    axes.axvline(limit, color="black", linestyle="--", label=f"limit {limit:g} dBm")
    axes.set_xlabel("IIP3 (dBm)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# reStructuredText

def escape(text):
    return re.sub(r"([\\`*|_])", r"\\\1", str(text))


def literal(text):
    text = str(text)
    if "``" in text or not text.strip():
        raise SheetError(f"'{text}' cannot be set as a literal")
    return f"``{text}``"


def fmt(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def joined(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def counted(count, one, many):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine")
    word = words[count] if count < len(words) else str(count)
    return f"{word.capitalize()} {one if count == 1 else many}"


def signed(value):
    return f"{value:+.3g}"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        cells = [str(cell) for cell in row]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def figure_block(path, base, caption):
    return [f".. figure:: {os.path.relpath(path, base)}", "   :width: 640px", "", f"   {caption}", ""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def spec_cell(row, corner):
    """Value of a row at a corner with its margin, or a spread over the samples."""
    found = row.at(corner)
    if not found:
        return ""
    if len(found) == 1 and found[0][0] == corner:
        value = found[0][1]
        return f"{fmt(value)} ({signed(row.limit.margin(value))})"
    statistic = STATISTIC.match(row.worst_where)
    if statistic:
        name = {"3sigma": "mean - 3 sigma"}.get(statistic["statistic"], statistic["statistic"])
        return f"{fmt(row.worst)} ({signed(row.margin)}), {name} of {statistic['count']} samples"
    numbers = [value for _, value in found]
    return f"{fmt(min(numbers))} to {fmt(max(numbers))} over {len(numbers)} samples ({signed(row.margin)})"


def spec_table(title, rows, corners):
    body = []
    for row in rows:
        limit = f"{row.limit.text} {row.unit}".strip()
        body.append([f"{escape(row.about)} (``{row.key}``)", escape(limit)]
                    + [spec_cell(row, corner) for corner in corners] + [escape(row.status)])
    return list_table(title, ["Row", "Limit"] + corners + ["Status"], body,
                      widths=[34, 12] + [12] * len(corners) + [12])


VERDICTS = {
    "PASS": "signed off",
    "OPEN": "open, which means that every row it failed is on the list of open items",
    "FAIL": "failed",
}


@dataclass
class Sheet:
    run: Path
    commit: str
    command: str
    intro: str
    diagram: str
    top_pins: list
    core_pins: list
    corners: list
    locked: list
    rows: list
    report: dict
    core_rows: list
    core_report: dict
    sparam: dict
    noise_figures: dict
    noise_curves: dict
    crossings: list
    crossing_terms: dict
    samples: list
    mismatch_row: object
    sweep: object
    band: object
    blocker: object
    modes: object
    trim: object
    op: object
    pending: list
    area: float
    sides: tuple
    layout_picture: Path
    drc: tuple
    lvs: tuple
    pictures: dict
    drawn: list


def design_section(sheet):
    lines = [f".. generated by {sheet.command} at commit {sheet.commit}, do not edit", ""]
    lines += heading("KARDIS datasheet", "=")
    lines += paragraph(escape(sheet.intro))
    lines += ["::", ""] + [f"   {line}".rstrip() for line in sheet.diagram.splitlines()] + [""]
    lines += paragraph("Parts marked with an asterisk are coils outside the drawn core. The core, ``kardis_core``, "
                       "holds the five blocks, and the top cell ``kardis`` adds the coils to it.")

    # pins
    vdd = {corner["vdd"] for corner in sheet.locked}
    lines += heading("Pins")
    lines += paragraph(
        f"You supply KARDIS from one rail of {sheet.op.vdd:g} V ({min(vdd):g} to {max(vdd):g} V over the corners), "
        f"feed the bench current of {sheet.op.iref * 1e6:g} uA into IBIAS and set the CDS trim code on TRIM2 to "
        f"TRIM0. Code {sheet.op.trim:g} is nominal, and code 0 turns the CDS pair off. The DC levels are those of "
        "the operating point of the schematic at tt, with the bench current and the nominal code, that "
        "``make datasheet`` runs in ``build/datasheet/op``.")
    lines += paragraph(
        "Every figure on this sheet holds with VDD and VSS ideal at the pins of ``kardis``, as every bench drives "
        "them. The core holds no supply decoupling of its own, and the coils Ls, L1, Lt and Lo return to VSS and "
        "Ld to VDD, so the figures depend on those pins. You must decouple the supply to VSS and join VSS to the "
        "RF ground of the source and the load, close to the core.")
    body = []
    for pin in dict.fromkeys(sheet.top_pins + sheet.core_pins):
        cell = "kardis, kardis_core" if pin in sheet.top_pins else "kardis_core"
        body.append([pin, cell, escape(PINS[pin]), f"{sheet.op.levels[pin]:.3f}"])
    lines += list_table("Pins and their DC levels at tt, schematic, operating point of make datasheet",
                        ["Pin", "Cell", "Function", "DC level (V)"], body, widths=[12, 22, 52, 14])

    # corners
    lines += heading("Corners")
    lines += paragraph("Every row is judged at the four locked corners, each with the bench current and the "
                       "nominal trim code. The slow corners take the worst-case passives and the fast corner the "
                       "best-case ones.")
    body = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical")] for corner in sheet.locked]
    return lines + list_table("Corners of signoff/kardis.limits.toml",
                              ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], body)


def spec_section(sheet, run_kardis):
    lines = heading("Specification")
    lines += paragraph(
        f"The table gives every row of the specification at each corner, from {run_kardis}. Every figure was "
        "simulated on the extracted core, except where the status says \"on the schematic\". Each cell holds "
        "the value and, in parentheses, its margin to the limit, which is negative where the row is missed. "
        "A blank cell is a corner at which the row is not judged. Stretch rows are goals beyond the "
        "specification, so a missed stretch row does not fail the run. "
        f"The run's verdict is {VERDICTS.get(sheet.report['verdict'], sheet.report['verdict'])}.")
    return lines + spec_table("Specification rows, signoff run signoff/kardis.toml", sheet.rows, sheet.corners)


def small_signal_section(sheet, base, run_kardis):
    lines = heading("Small-signal response")
    lines += paragraph(f"S21 and S11 come from the Touchstone files that the sparam bench of {run_kardis} "
                       "wrote for the extracted core at each corner (``spec/sparam/<corner>/kardis.s2p``).")
    lines += figure_block(sheet.pictures["sparam"], base,
                          f"S21 and S11 from 1 to 20 GHz, extracted core, {run_kardis}. The band from 6 to 9 GHz "
                          "is shaded, and the dashed lines are the limits.")
    body = []
    for corner, data in sheet.sparam.items():
        indices = [spot(data, ghz, corner) for ghz in SPOT_GHZ]
        body.append([corner] + [f"{data.s21_db[index]:.2f}" for index in indices]
                    + [f"{data.s11_db[index]:.2f}" for index in indices])
    header = (["Corner"] + [f"S21 at {ghz:g} GHz (dB)" for ghz in SPOT_GHZ]
              + [f"S11 at {ghz:g} GHz (dB)" for ghz in SPOT_GHZ])
    lines += list_table("S21 and S11 at the band edges and centre, extracted core, signoff run signoff/kardis.toml",
                        header, body)

    # noise
    lines += heading("Noise figure")
    nf = find_row(sheet.rows, "nf", sheet.run)
    if sheet.noise_curves:
        lines += paragraph(f"The noise figure comes from the raw files that the noise bench of {run_kardis} kept "
                           "for the extracted core at each corner, with the source resistor at 290 K.")
        lines += figure_block(sheet.pictures["noise"], base,
                              f"NF from 6 to 9 GHz, extracted core, {run_kardis}. The dashed line is the limit.")
    else:
        peaks = [corner for corner, figures in sheet.noise_figures.items()
                 if close(figures["nf_mid_db"], figures["nf_max_db"])]
        peak = ""
        if peaks:
            where = "every corner" if len(peaks) == len(sheet.noise_figures) else joined(peaks)
            peak = f" At {where} the highest NF falls at 7.5 GHz."
        lines += paragraph(f"The noise bench of {run_kardis} keeps no curve. It prints the highest NF from 6 to "
                           "9 GHz and the NF at 7.5 GHz, the middle of its sweep, so the table gives these two "
                           "figures of the extracted core at each corner, with the source resistor at 290 K."
                           + peak)
    lines += paragraph(crossing_noise_sentence(sheet.crossings, sheet.crossing_terms))
    body = [[corner, f"{figures['nf_mid_db']:.2f}", f"{figures['nf_max_db']:.2f}",
             signed(nf.limit.margin(figures["nf_max_db"]))] for corner, figures in sheet.noise_figures.items()]
    return lines + list_table(
        f"Noise figure, extracted core, signoff run signoff/kardis.toml (limit {nf.limit.text} dB)",
        ["Corner", "NF at 7.5 GHz (dB)", "NF, highest from 6 to 9 GHz (dB)", "Margin (dB)"], body)


def crossing_noise_sentence(crossings, terms):
    # the nf row at the crossings beyond the four corners, in words, from the page that make crossings wrote
    found = [row for row in crossings if row["bench"] == "noise"]
    if not found:
        raise SheetError("the crossings page holds no run of the noise bench")
    judged = [row for row in found if row["row"] == "nf"]
    failed = [row["corner"] for row in found if row["verdict"] == "failed"]
    missed = [row for row in judged if row["verdict"] == "missed"]
    met = [row for row in judged if row["verdict"] == "met"]

    def value(row):
        return number(row["value"].split()[0], f"the crossings page, row nf at {row['corner']}")

    def figure(row):
        unit = row["value"].split()[1:]
        return f"{value(row):.2f}" + (f" {unit[0]}" if unit else "")

    if not judged and not failed:
        raise SheetError("the crossings page holds no nf row and no failed run of the noise bench")

    head = ("At the crossings that ``make crossings`` runs on the extracted core beyond the four corners "
            "(``doc/crossings.rst``), ")
    words = []
    if missed:
        words.append(f"NF misses its row ({missed[0]['limit']} dB) at "
                     + joined([f"{row['corner']} ({terms.get(row['corner'], 'corner not described')}) with "
                               f"{figure(row)}" for row in missed]))
    if met:
        highest = max(met, key=value)
        others = "crossing" if len(met) == 1 else counted(len(met), "crossing", "crossings").lower()
        words.append(f"it meets the row at the other {others}, with "
                     f"{figure(highest)} at most ({highest['corner']})" if missed else
                     f"NF meets the row at every crossing, with {figure(highest)} at most ({highest['corner']})")
    if failed:
        words.append(f"the noise bench's run failed at {joined(failed)}, so no NF is recorded there")
    return head + "; ".join(words) + "."


def linearity_section(sheet, base, run_kardis):
    lines = heading("Linearity")
    iip3 = find_row(sheet.rows, "iip3", sheet.run)
    sweep = sheet.sweep
    corners = list(dict.fromkeys(row["corner"] for row in sweep.rows))
    frequencies = sorted({row["frequency_ghz"] for row in sweep.rows})
    table = {(row["corner"], row["frequency_ghz"]): row for row in sweep.rows}
    lowest = {corner: min((row for row in sweep.rows if row["corner"] == corner), key=lambda row: row["iip3_dbm"])
              for corner in corners}
    misses = [row for row in sweep.rows if not row["meets_limit"]]
    summary = joined(f"{row['iip3_dbm']:.2f} dBm at {corner} ({row['frequency_ghz']:g} GHz)"
                     for corner, row in lowest.items())
    lines += paragraph(
        f"IIP3 across the band comes from {literal(sweep.run)} ({literal(shown(sweep.path))}), which steps the two "
        f"tones from {frequencies[0]:g} to {frequencies[-1]:g} GHz. The lowest value at each corner is {summary}, "
        f"against {iip3.limit.text} dBm. "
        + (f"{counted(len(misses), 'point', 'points')} of {len(sweep.rows)} miss the limit, marked in the table."
           if misses else "Every point meets the limit."))
    lines += figure_block(sheet.pictures["sweep_iip3"], base, f"IIP3 against frequency, from {literal(sweep.run)}.")
    body = [[f"{frequency:g}"] + [f"{table[(corner, frequency)]['iip3_dbm']:.2f}"
                                  + ("" if table[(corner, frequency)]["meets_limit"] else " (missed)")
                                  for corner in corners] for frequency in frequencies]
    lines += list_table(f"IIP3 (dBm) against frequency, {escape(sweep.run)}", ["Frequency (GHz)"] + corners, body)

    # the model held to the transistors' band points
    band = sheet.band
    far = [row for row in band.rows if not row["model_within_1p5_db"]]
    worst = max(band.rows, key=lambda row: abs(row["model_minus_transistors_db"]))
    lines += paragraph(
        f"The same run takes two-tones of the extracted core at three points of the band, at the nominal code and at "
        f"code 0 ({literal(shown(band.path))}), and sets the model's IIP3 at the same corner and tones beside them. "
        f"The model lies within {BAND_DISTANCE_DB:g} dB of "
        f"{counted(len(band.rows) - len(far), 'point', 'points')} of {len(band.rows)}; the largest distance is "
        f"{worst['model_minus_transistors_db']:+.2f} dB, at {worst['frequency_ghz']:g} GHz at {worst['corner']}."
        + (" It is beyond that at " + joined(f"{row['frequency_ghz']:g} GHz at {row['corner']}" for row in far)
           + ", a listed miss in signoff/pending." if far else ""))
    body = [[row["corner"], f"{row['frequency_ghz']:g}", f"{row['iip3_dbm']:.2f}", f"{row['iip3_code0_dbm']:.2f}",
             f"{row['model_iip3_dbm']:.2f}", f"{row['model_minus_transistors_db']:+.2f}"
             + ("" if row["model_within_1p5_db"] else " (beyond)")] for row in band.rows]
    lines += list_table(f"IIP3 at the band points, extracted core and model, {escape(band.run)}",
                        ["Corner", "Frequency (GHz)", "Transistors (dBm)", "Transistors at code 0 (dBm)",
                         "Model (dBm)", "Model minus transistors (dB)"], body)

    # blocker
    blocker = sheet.blocker
    curves = blocker_curves(blocker)
    sentences = []
    for frequency, points in curves.items():
        crossing = desense_level([point["blocker_dbm"] for point in points], [point["desense_db"] for point in points])
        sentences.append(f"With the blocker at {frequency:g} GHz, the wanted tone shows {crossing.sentence()}.")
    lines += heading("Blocker", "~")
    lines += paragraph(
        f"The blocker curve comes from {literal(blocker.run)} ({literal(shown(blocker.path))}). Desensitisation is "
        "the gain with a small blocker minus the gain at each blocker level, and the 1 dB level is found by "
        "linear interpolation between the two levels around it. " + " ".join(sentences)
        + f" One run of the transistors stands beside the model: {blocker.note.split('; ', 1)[-1]}.")
    lines += figure_block(sheet.pictures["blocker"], base, f"Blocker desensitisation, from {literal(blocker.run)}.")
    body = [[f"{point['blocker_ghz']:g}", fmt(point["blocker_dbm"]), f"{point['gain_db']:.2f}",
             f"{point['desense_db']:.3f}"] for points in curves.values() for point in points]
    lines += list_table(f"Blocker curve, {escape(blocker.run)}",
                        ["Blocker (GHz)", "Blocker (dBm)", "Gain (dB)", "Desensitisation (dB)"], body)

    # mismatch
    row = sheet.mismatch_row
    mean = statistics.mean(sheet.samples)
    sigma = statistics.stdev(sheet.samples)
    lines += heading("Mismatch", "~")
    lines += paragraph(
        f"The mismatch row runs {len(sheet.samples)} seeded samples at tt in {run_kardis}, on the schematic, "
        "and feeds each sample's block runs into the model. The samples' IIP3 values are read from their folders "
        f"(``spec/mismatch/tt_sample_<n>/command.log``). Their mean is {mean:.2f} dBm and their standard deviation "
        f"{sigma:.2f} dB, so the mean minus 3 sigma is {mean - 3 * sigma:.2f} dBm against {row.limit.text} dBm.")
    return lines + figure_block(sheet.pictures["mismatch"], base,
                                f"IIP3 of the {len(sheet.samples)} mismatch samples at tt, schematic, {run_kardis}.")


def power_section(sheet):
    op = sheet.op
    power = find_row(sheet.rows, "power", sheet.run)
    total_mw = op.vdd * op.total * 1e3
    planned = sum(budget for _, _, budget in PARTS)
    parts = sorted(op.parts, key=lambda part: part[2] - op.vdd * part[1] * 1e3)
    over = [f"the {name.split(' (')[0]} ({op.vdd * current * 1e3:.1f} against {budget:g} mW)"
            for name, current, budget in parts if op.vdd * current * 1e3 > budget]
    under = [name.split(" (")[0] for name, current, budget in op.parts if op.vdd * current * 1e3 <= budget]
    lines = heading("Power")
    lines += paragraph(
        f"The design budgets {DESIGN_BUDGET_MW:g} mW at tt. Its split by part adds up to {planned:g} mW, because "
        f"the CDS first stage needs its current for gain and phase, and the first transistor circuit drew "
        f"{FIRST_CUT_MW:g} mW on the schematic. The drawn core takes {fmt(power.worst)} mW at tt, "
        f"{power.worst - DESIGN_BUDGET_MW:.1f} mW over the design budget and {power.margin:.1f} mW inside its "
        f"limit ({power.limit.text} mW). "
        + (f"{counted(len(over), 'part exceeds', 'parts exceed')} their budget: {joined(over)}. "
           if over else "Every part keeps its budget. ")
        + (f"The {joined(under)} stay within theirs." if under else ""))
    body = [[escape(name), f"{current * 1e3:.3f}", f"{op.vdd * current * 1e3:.2f}", f"{budget:g}"]
            for name, current, budget in op.parts]
    body.append(["sum of the parts", f"{op.total * 1e3:.3f}", f"{total_mw:.2f}", f"{planned:g}"])
    body.append(["supply power, the power row", "", fmt(power.worst), f"{DESIGN_BUDGET_MW:g}"])
    return lines + list_table(
        "Supply power at tt by part. The split comes from the DC operating point of the schematic at tt that "
        "make datasheet runs, with each supply branch probed. The power row's figure is the total of the "
        "extracted core's idle transient, from the power bench of signoff run signoff/kardis.toml, and its "
        "budget is the design budget.",
        ["Part", "Current (mA)", "Power (mW)", "Budget (mW)"], body, widths=[46, 18, 18, 18])


def modes_section(sheet, base):
    modes = sheet.modes
    lines = heading("CDS-off mode and trim codes")
    gains = []
    for corner in sheet.corners:
        for source in dict.fromkeys(row["source"] for row in modes.rows):
            pair = {row["mode"]: row for row in modes.rows if row["corner"] == corner and row["source"] == source}
            if len(pair) == 2:
                gains.append(f"{pair['nominal']['iip3_dbm'] - pair['cds_off']['iip3_dbm']:.2f} dB at {corner} "
                             f"({escape(source)})")
    lines += paragraph(
        f"Code 0 turns the CDS pair off, and code 4 is nominal. The modes come from {literal(modes.run)} "
        f"({literal(shown(modes.path))}). "
        + (f"The CDS path at code 4 raises IIP3 over code 0 by {joined(gains)}." if gains
           else "No source holds both modes at one corner, so the table gives no IIP3 gain of the CDS path."))
    body = [[row["mode"], row["code"], row["corner"], escape(row["source"]), f"{row['s21_db']:.2f}",
             f"{row['s11_db']:.2f}", f"{row['nf_db']:.2f}", f"{row['iip3_dbm']:.2f}", f"{row['power_mw']:.1f}"]
            for row in modes.rows]
    lines += list_table(f"Modes, {escape(modes.run)}",
                        ["Mode", "Code", "Corner", "Source", "S21 (dB)", "S11 (dB)", "NF (dB)", "IIP3 (dBm)",
                         "Power (mW)"], body)

    # trim codes
    trim = sheet.trim
    sources = list(dict.fromkeys(row["source"] for row in trim.rows))
    found = {(row["code"], row["source"]): row for row in trim.rows}
    lines += paragraph(f"The trim codes come from {literal(trim.run)} ({literal(shown(trim.path))}). A blank cell is "
                       "a code that the run did not simulate on that source.")
    lines += figure_block(sheet.pictures["trim"], base, f"IIP3 and NF against the trim code, from {literal(trim.run)}.")
    body = []
    for code in sorted({row["code"] for row in trim.rows}):
        cells = [str(code)]
        for source in sources:
            row = found.get((code, source))
            cells += [f"{row['iip3_dbm']:.2f}", f"{row['nf_db']:.2f}"] if row else ["", ""]
        body.append(cells)
    header = ["Code"] + [item for source in sources
                         for item in (f"IIP3, {escape(source)} (dBm)", f"NF, {escape(source)} (dB)")]
    return lines + list_table(f"Trim codes, {escape(trim.run)}", header, body)


def layout_section(sheet, base, run_core):
    (drc_status, drc_text), (lvs_status, lvs_text) = sheet.drc, sheet.lvs
    width, height = sheet.sides
    lines = heading("Layout")
    lines += figure_block(sheet.layout_picture, base,
                          "The core, drawn by ``make picture`` from the GDS of ``make layout``.")
    lines += paragraph(
        f"The core measures {width:.1f} by {height:.1f} um, {sheet.area:.0f} um2. The area is the figure "
        f"``kardis_core.area_um2`` of {run_core}, and the sides are the bounding box of the GDS that the run "
        f"checked (``cells/kardis_core/flat.gds``). The same run gives DRC {drc_status} "
        f"({escape(drc_text)}) and LVS {lvs_status} ({escape(lvs_text)}), and its verdict is "
        f"{VERDICTS.get(sheet.core_report['verdict'], sheet.core_report['verdict'])}. The core's own row "
        "checks its idle current with the coils.")
    lines += spec_table("Rows of signoff run signoff/kardis_core.toml, extracted core", sheet.core_rows, sheet.corners)

    # open items
    lines += heading("Open items")
    lines += paragraph("The missed rows and the parts still to come are listed in ``signoff/pending``, each with "
                       "its reason, and signoff prints the list with every run.")
    return lines + list_table("Open items of signoff/pending", ["Item", "Reason"],
                              [[literal(key), escape(reason)] for key, reason in sheet.pending], widths=[25, 75])


def render(sheet, base):
    run_kardis = f"``signoff run signoff/kardis.toml`` ({literal(shown(sheet.run / 'kardis'))})"
    run_core = f"``signoff run signoff/kardis_core.toml`` ({literal(shown(sheet.run / 'kardis_core'))})"
    lines = design_section(sheet)
    lines += spec_section(sheet, run_kardis)
    lines += small_signal_section(sheet, base, run_kardis)
    lines += linearity_section(sheet, base, run_kardis)
    lines += power_section(sheet)
    lines += modes_section(sheet, base)
    lines += layout_section(sheet, base, run_core)
    return "\n".join(lines).rstrip() + "\n"


# Collection

def collect(options, work, commit):
    run = options.run
    for name in ("kardis", "kardis_core"):
        if not (run / name).is_dir():
            raise SheetError(f"{run / name}: no run folder, so signoff run signoff/{name}.toml has not been made there")

    # reports and specification rows
    say(f"reading {shown(run / 'kardis')} and {shown(run / 'kardis_core')}")
    report = read_report(run / "kardis", "kardis")
    core_report = read_report(run / "kardis_core", "kardis_core")
    for name, found in (("kardis", report), ("kardis_core", core_report)):
        stale = stale_inputs(found, ROOT)
        if stale:
            raise SheetError(f"{run / name} was made from other inputs than {ROOT}: {', '.join(stale)}; "
                             "run make check again")
    spec = run / "kardis" / "spec"
    rows = spec_rows(spec)
    core_rows = spec_rows(run / "kardis_core" / "spec")
    corners = corners_of(rows)
    locked = locked_corners()
    if sorted(corner["name"] for corner in locked) != sorted(corners):
        raise SheetError(f"the run's corners {', '.join(corners)} are not those of {LIMITS}")
    say(f"{len(rows)} rows of the specification at {', '.join(corners)}, verdict {report['verdict']}")

    # design
    intro, diagram = readme_parts(ROOT / "README.md")
    top_pins = subckt_pins(ROOT / "design" / "kardis.sp", "kardis")
    core_pins = subckt_pins(ROOT / "design" / "kardis_core.sp", "kardis_core")
    unknown = [pin for pin in top_pins + core_pins if pin not in PINS]
    if unknown:
        raise SheetError(f"pins {', '.join(unknown)} have no description in kardis/datasheet.py")

    # curves of the run
    say("reading the S-parameters and noise figures")
    sparam = sparameters(spec, corners, rows)
    noise_figures, noise_curves = noise(spec, corners, find_row(rows, "nf", spec))
    if not noise_curves:
        say("the noise bench keeps no curve, so the datasheet gives its printed figures at each corner")

    crossings = read_crossings(options.crossings)
    crossing_terms = corner_terms()

    # mismatch samples
    mismatch_row = find_row(rows, "iip3_mismatch", spec)
    statistic = STATISTIC.match(mismatch_row.worst_where)
    if not statistic or statistic["statistic"] != "3sigma":
        raise SheetError(f"{spec}: the mismatch row is judged at '{mismatch_row.worst_where}', not on 3 sigma")
    samples = mismatch_samples(spec / "mismatch", statistic["corner"], int(statistic["count"]))
    mean, sigma = mean_and_sigma(samples)
    if not close(mean - 3 * sigma, mismatch_row.worst):
        raise SheetError(f"{spec}/mismatch: the samples give {mean - 3 * sigma:.4f} dBm for the mean minus 3 sigma, "
                         f"where values.csv holds {mismatch_row.worst}")
    say(f"{len(samples)} mismatch samples, mean {mean:.3f} dBm, sigma {sigma:.3f} dB")

    # recorded runs
    say("reading the recorded runs")
    sweep = read_sweep(options.sweep_iip3, find_row(rows, "iip3", spec).limit)
    band = read_band(options.band_iip3)
    blocker = read_blocker(options.blocker)
    modes = read_modes(options.modes, corners)
    trim = read_trim(options.trim)
    pictures = {"sweep_iip3": figure_beside(sweep), "blocker": figure_beside(blocker), "trim": figure_beside(trim)}

    # layout
    layout_picture = DOC / "kardis_core.png"
    if not layout_picture.is_file():
        raise SheetError(f"{layout_picture}: the picture of the core is missing, make picture draws it")
    area = core_report["figures"].get("kardis_core.area_um2")
    if not isinstance(area, (int, float)):
        raise SheetError(f"{run / 'kardis_core'}/report.json: no figure kardis_core.area_um2")
    sides = gds_sides(run / "kardis_core" / "cells" / "kardis_core" / "flat.gds")
    drc = check_item(core_report, "drc", run / "kardis_core")
    lvs = check_item(core_report, "lvs", run / "kardis_core")
    if not close(sides[0] * sides[1], area, 5e-3):
        raise SheetError(f"the GDS measures {sides[0]:g} by {sides[1]:g} um, which is not the area {area:g} um2")

    # operating point
    say("running the operating point of the schematic at tt")
    op = operating_point(run / "kardis", work, top_pins, core_pins)
    power = find_row(rows, "power", spec)
    if not close(op.vdd * op.total * 1e3, power.worst, 0.02):
        raise SheetError(f"the operating point draws {op.vdd * op.total * 1e3:.2f} mW, more than 2 % from the "
                         f"power row's {power.worst} mW, so its split cannot be trusted")

    # plots, drawn into the work folder until the sheet is whole
    title = f"signoff run signoff/kardis.toml, drawn by make datasheet at commit {commit}"
    pictures["sparam"] = work / "datasheet_sparam.png"
    plot_sparam(sparam, find_row(rows, "s21", spec).limit.low, find_row(rows, "s11", spec).limit.high,
                f"S21 and S11, extracted core at four corners\n{title}", pictures["sparam"])
    if noise_curves:
        pictures["noise"] = work / "datasheet_noise.png"
        plot_noise(noise_curves, find_row(rows, "nf", spec).limit.high,
                   f"NF, extracted core at four corners\n{title}", pictures["noise"])
    pictures["mismatch"] = work / "datasheet_mismatch.png"
    plot_mismatch(samples, mean, sigma, mismatch_row.limit.low,
                  f"IIP3 of {len(samples)} mismatch samples at tt, schematic\n{title}", pictures["mismatch"])
    drawn = [key for key, path in pictures.items() if path.parent == work]
    say(f"drew {', '.join(pictures[key].name for key in drawn)}")

    command = (f"make datasheet (python3 -m kardis.datasheet --run {shown(run)} "
               f"--sweep-iip3 {shown(options.sweep_iip3)} --band-iip3 {shown(options.band_iip3)} "
               f"--blocker {shown(options.blocker)} "
               f"--modes {shown(options.modes)} --trim {shown(options.trim)} "
               f"--crossings {shown(options.crossings)})")
    return Sheet(run, commit, command, intro, diagram, top_pins, core_pins, corners, locked, rows, report,
                 core_rows, core_report, sparam, noise_figures, noise_curves, crossings, crossing_terms, samples, mismatch_row, sweep, band, blocker,
                 modes, trim, op, read_pending(ROOT / "signoff" / "pending"), area, sides, layout_picture, drc, lvs,
                 pictures, drawn)


def gds_sides(path):
    import gdstk
    if not path.is_file():
        raise SheetError(f"{path}: the GDS of the run is missing")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise SheetError(f"{path}: gdstk cannot read it ({error})") from None
    tops = library.top_level()
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise SheetError(f"{path}: {len(tops)} top cells, where one with shapes belongs")
    (left, bottom), (right, top) = tops[0].bounding_box()
    return right - left, top - bottom


# HTML

def docutils_command():
    check = subprocess.run([sys.executable, "-m", "docutils", "--version"], capture_output=True, text=True)
    if check.returncode == 0:
        return [sys.executable, "-m", "docutils"], "python3 -m docutils"
    for name in ("rst2html", "rst2html.py"):
        found = shutil.which(name)
        if found and subprocess.run([found, "--version"], capture_output=True).returncode == 0:
            return [found], name
    return None, "neither python3 -m docutils nor rst2html runs on this machine"


def write_html(sheet, work, html):
    command, name = docutils_command()
    if command is None:
        say(f"skipped {html}: {name}")
        return
    source = work / "datasheet.rst"
    source.write_text(render(sheet, html.parent.resolve()))
    html.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command + ["--halt=warning", str(source), str(html)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SheetError(f"{name} stopped on {source}: {(result.stderr or result.stdout).strip()[-600:]}")
    say(f"wrote {shown(html)} with {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kardis.datasheet",
                                     description="Write doc/datasheet.rst from the last signoff runs and the "
                                                 "recorded runs.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the runs kardis and kardis_core")
    parser.add_argument("--sweep-iip3", type=Path, default=DOC / "sweep_iip3.csv")
    parser.add_argument("--blocker", type=Path, default=DOC / "blocker.csv")
    parser.add_argument("--band-iip3", type=Path, default=DOC / "band_iip3.csv")
    parser.add_argument("--modes", type=Path, default=DOC / "modes.csv")
    parser.add_argument("--trim", type=Path, default=DOC / "trim.csv")
    parser.add_argument("--crossings", type=Path, default=DOC / "crossings.rst")
    parser.add_argument("--out", type=Path, default=DOC / "datasheet.rst")
    parser.add_argument("--html", type=Path, default=ROOT / "build" / "datasheet.html")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet")
    options = parser.parse_args(argv)

    start = time.time()
    try:
        work = options.work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        sheet = collect(options, work, git_commit())

        # move the plots beside the sheet once every part is found
        out = options.out.resolve()
        out.parent.mkdir(parents=True, exist_ok=True)
        for key in sheet.drawn:
            path = sheet.pictures[key]
            sheet.pictures[key] = out.parent / path.name
            shutil.copyfile(path, sheet.pictures[key])
        out.write_text(render(sheet, out.parent))
        say(f"wrote {shown(out)} and {', '.join(sheet.pictures[key].name for key in sheet.drawn)}")
        write_html(sheet, work, options.html.resolve())
    except (SheetError, decks.DeckError, RawFileError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    say(f"done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
