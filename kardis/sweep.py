# Model IIP3 across the band

import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kardis.iip3 import LEVELS, SLOPE_LIMITS
from kardis.spectrum import SpectrumError, tone_bin

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "sweeps" / "kardis_sweeps.toml"
LIMITS = ROOT / "signoff" / "kardis.limits.toml"
TABLE = ROOT / "doc" / "sweep_iip3.csv"
BAND_TABLE = ROOT / "doc" / "band_iip3.csv"
PICTURE = ROOT / "doc" / "sweep_iip3.png"
BENCH = "sweep_iip3"
BAND_BENCH = "band"
LOGS = {BENCH: "command.log", BAND_BENCH: "post.log"}

# band points of the transistors' two-tones on the extracted core, in MHz
BAND_CENTRES = (6300, 7500, 8900)

# centre frequencies in MHz, each with its tones OFFSET either side: every 0.25 GHz, and the
# band points, where the model is held to the transistors
CENTRES = tuple(sorted(set(range(6000, 9001, 250)) | set(BAND_CENTRES)))
# the model's largest distance from the transistors' band points
BAND_DISTANCE_DB = 1.5
OFFSET = 100
WINDOW = (3e-9, 23e-9)

# signoff sim runs at once, one ngspice thread each
JOBS = 4

SHOWN = re.compile(r"(\w+)=(\S+?)(?: and \d+ more)?")
PRINTED = re.compile(r"(\w+) = (\S+)")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    centre: int
    iip3_dbm: float
    slope: float


@dataclass(frozen=True)
class BandPoint:
    corner: str
    centre: int
    iip3_dbm: float
    slope: float
    iip3_off_dbm: float
    iip3_drain_dbm: float


# frequency grid

def tones(centre):
    return ((centre - OFFSET) * 1e6, (centre + OFFSET) * 1e6)


def products(centre):
    low, high = tones(centre)
    return (2 * low - high, 2 * high - low)


def check_grid(centres=CENTRES, window=WINDOW):
    """Fail unless every tone and IM3 product of every centre lands on a bin of the window."""
    if not centres:
        raise SweepError("the sweep has no centre frequency")
    for centre in centres:
        for frequency in tones(centre) + products(centre):
            try:
                tone_bin(frequency, *window)
            except SpectrumError as error:
                raise SweepError(f"centre {centre / 1000:.2f} GHz: {error}") from None


def figure_names(centre):
    return f"iip3_{centre}mhz_dbm", f"im3_slope_{centre}mhz"


# signoff runs and their printed figures

def simulate(config, bench, corner, out):
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--corner", corner, "--out", out]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("signoff is not on PATH") from None
    return run.stdout + run.stderr, run.returncode


def summary(bench, corner, text, returncode=0):
    """The figures that signoff's summary line shows for one bench at one corner.

    signoff cuts a long line short with 'and N more', so the figures themselves are read from
    the bench's own log, and the summary only has to agree with it.
    """
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if returncode != 0:
        raise SweepError(f"{bench} at {corner} exited with {returncode}:\n{text[-1500:]}")
    if not lines:
        raise SweepError(f"{bench} at {corner} printed no figures:\n{text[-1500:]}")
    values = {}
    for line in lines:
        for part in line.split(", "):
            match = SHOWN.fullmatch(part.strip())
            try:
                value = float(match[2])
            except (TypeError, ValueError):
                raise SweepError(f"{bench} at {corner}: cannot read '{part.strip()[:120]}'") from None
            values[match[1]] = value
    return values


def logged(text, where="the bench's log"):
    """The figures that a bench printed as 'name = number', one a line."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SweepError(f"{where}: cannot read '{line.strip()[:120]}'") from None
        if not math.isfinite(value):
            raise SweepError(f"{where}: {match[1]} is {value}")
        if match[1] in values:
            raise SweepError(f"{where}: {match[1]} is printed twice")
        values[match[1]] = value
    return values


def figures(bench, corner, text, returncode, log):
    """The figures of one bench at one corner, from its log, checked against signoff's summary."""
    shown = summary(bench, corner, text, returncode)
    try:
        values = logged(Path(log).read_text(), str(log))
    except OSError as error:
        raise SweepError(f"{bench} at {corner}: {log} cannot be read ({error.strerror})") from None
    for name, value in shown.items():
        if name not in values:
            raise SweepError(f"{bench} at {corner}: {name} is in signoff's summary and not in {log}")
        if not math.isclose(value, values[name], rel_tol=1e-4, abs_tol=1e-9):
            raise SweepError(f"{bench} at {corner}: {name} is {value:g} in signoff's summary and {values[name]:g} in {log}")
    return values


def run_bench(config, bench, corner, log="command.log"):
    """One signoff sim of a bench at a corner in its own run folder, and its figures.

    A command bench prints its figures into command.log, a deck's post script into post.log.
    """
    out = f"build/signoff/{bench}.{corner}"
    text, returncode = simulate(config, bench, corner, out)
    return figures(bench, corner, text, returncode, ROOT / out / "spec" / bench / corner / log)


def sweep_points(corner, values, centres=CENTRES):
    points = []
    for centre in centres:
        iip3_name, slope_name = figure_names(centre)
        missing = [name for name in (iip3_name, slope_name) if name not in values]
        if missing:
            raise SweepError(f"{BENCH} at {corner} printed no {' or '.join(missing)}")
        slope = values[slope_name]
        low, high = SLOPE_LIMITS
        if not low <= slope <= high:
            raise SweepError(f"{BENCH} at {corner}, {centre / 1000:.2f} GHz: IM3 slope {slope:g} is outside {low} to {high}")
        points.append(Point(corner, centre, values[iip3_name], slope))
    return points


def band_points(corner, values, centres=BAND_CENTRES):
    points = []
    for centre in centres:
        names = (f"iip3_{centre}mhz_dbm", f"im3_slope_{centre}mhz", f"iip3_off_{centre}mhz_dbm",
                 f"im3_slope_off_{centre}mhz", f"iip3_drain_{centre}mhz_dbm")
        missing = [name for name in names if name not in values]
        if missing:
            raise SweepError(f"{BAND_BENCH} at {corner} printed no {' or '.join(missing)}")
        low, high = SLOPE_LIMITS
        for name in (names[1], names[3]):
            if not low <= values[name] <= high:
                raise SweepError(f"{BAND_BENCH} at {corner}: {name} {values[name]:g} is outside {low} to {high}")
        points.append(BandPoint(corner, centre, values[names[0]], values[names[1]], values[names[2]], values[names[4]]))
    return points


def iip3_limit(limits=LIMITS):
    with Path(limits).open("rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "iip3"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise SweepError(f"{limits} holds no single iip3 row with a min")
    return float(rows[0]["min"])


def locked_corners(limits=LIMITS):
    with Path(limits).open("rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise SweepError(f"{limits} names no corner")
    return corners


def commit(root=ROOT):
    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("git is not on PATH, so the results cannot name their commit") from None
    if run.returncode != 0 or not run.stdout.strip():
        raise SweepError(f"git rev-parse failed: {run.stderr.strip()}")

    # warn where the commit does not hold the code that runs
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                              "kardis", "benches", "model", "design", "sweeps", "signoff"],
                             cwd=root, capture_output=True, text=True).stdout.strip()
    if changed:
        print(f"warning: uncommitted changes that commit {run.stdout.strip()} does not hold:\n{changed}", flush=True)
    return run.stdout.strip()


# results

def header(revision):
    low, high = LEVELS
    return (f"# generated by make sweep-iip3 (kardis/sweep.py) at commit {revision}: the model's two-tone IIP3, "
            f"parameters fitted at each corner, tones at f -/+ {OFFSET / 1000:g} GHz, {low:g} and {high:g} dBm a tone, "
            f"{(WINDOW[1] - WINDOW[0]) * 1e9:g} ns window")


def write_csv(path, first_line, columns, rows):
    with Path(path).open("w", newline="") as handle:
        handle.write(first_line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def write_table(path, points, revision, limit):
    rows = [[point.corner, f"{point.centre / 1000:.2f}", f"{point.iip3_dbm:.3f}",
             "yes" if point.iip3_dbm >= limit else "no"] for point in points]
    write_csv(path, header(revision), ["corner", "frequency_ghz", "iip3_dbm", "meets_limit"], rows)


def band_header(revision):
    low, high = LEVELS
    return (f"# generated by make sweep-iip3 (kardis/sweep.py) at commit {revision}: two-tone IIP3 of the extracted "
            f"core at the port, signoff sim sweeps/kardis_sweeps.toml band, tones at f -/+ {OFFSET / 1000:g} GHz, "
            f"{low:g} and {high:g} dBm a tone, 5 ns window, at the corner's trim code and at code 0; beside each, the "
            f"model's IIP3 at the same corner and tones (signoff sim sweeps/kardis_sweeps.toml sweep_iip3) and its "
            f"distance from the transistors'")


def model_at(points, corner, centre):
    """The model's point at this corner and centre."""
    found = [point for point in points if point.corner == corner and point.centre == centre]
    if len(found) != 1:
        raise SweepError(f"the model's sweep holds {len(found)} points at {corner}, {centre / 1000:.2f} GHz, not 1")
    return found[0]


def write_band_table(path, points, revision, limit, model=()):
    rows = []
    for point in points:
        modelled = model_at(model, point.corner, point.centre).iip3_dbm
        distance = modelled - point.iip3_dbm
        rows.append([point.corner, f"{point.centre / 1000:.2f}", f"{point.iip3_dbm:.3f}", f"{point.slope:.3f}",
                     f"{point.iip3_off_dbm:.3f}", f"{point.iip3_drain_dbm:.3f}", "yes" if point.iip3_dbm >= limit else "no",
                     "yes" if point.iip3_dbm >= point.iip3_off_dbm else "no", f"{modelled:.3f}", f"{distance:+.3f}",
                     "yes" if abs(distance) <= BAND_DISTANCE_DB else "no"])
    write_csv(path, band_header(revision), ["corner", "frequency_ghz", "iip3_dbm", "im3_slope", "iip3_code0_dbm",
                                            "iip3_drain_dbm", "meets_limit", "cds_no_worse", "model_iip3_dbm",
                                            "model_minus_transistors_db", "model_within_1p5_db"], rows)


def draw(path, points, revision, limit, band=()):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for corner in dict.fromkeys(point.corner for point in points):
        mine = [point for point in points if point.corner == corner]
        line, = axes.plot([point.centre / 1000 for point in mine], [point.iip3_dbm for point in mine], marker="o",
                          markersize=4, label=f"model, {corner}")
        drawn = [point for point in band if point.corner == corner]
        if drawn:
            axes.plot([point.centre / 1000 for point in drawn], [point.iip3_dbm for point in drawn], linestyle="none",
                      marker="s", markersize=7, color=line.get_color(), label=f"extracted core, {corner}")
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} dBm")
    axes.set_xlabel("centre frequency (GHz), tones 0.1 GHz either side")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title(f"IIP3 across the band: the model fitted at each corner, and the extracted core's band points\n"
                   f"make sweep-iip3 at commit {revision}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kardis.sweep",
                                     description="Sweep the model's IIP3 from 6 to 9 GHz at the locked corners.")
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--jobs", default=JOBS, type=int, choices=range(1, 5), help="signoff sim runs at once")
    parser.add_argument("--table", default=TABLE, type=Path)
    parser.add_argument("--band-table", default=BAND_TABLE, type=Path)
    parser.add_argument("--picture", default=PICTURE, type=Path)
    options = parser.parse_args(argv)

    start = time.time()
    try:
        check_grid()
        print(f"sweep: {len(CENTRES)} centres from {CENTRES[0] / 1000:.2f} to {CENTRES[-1] / 1000:.2f} GHz, "
              f"tones and IM3 products on bins of the {(WINDOW[1] - WINDOW[0]) * 1e9:g} ns window", flush=True)
        limit = iip3_limit()
        corners = locked_corners()
        revision = commit()

        # one signoff sim a bench and corner, each in its own run folder
        def run_corner(job):
            bench, corner = job
            print(f"sweep: {bench} at {corner} started", flush=True)
            began = time.time()
            try:
                return bench, corner, run_bench(options.config, bench, corner, LOGS[bench])
            finally:
                print(f"sweep: {bench} at {corner} finished in {time.time() - began:.0f} s", flush=True)

        points = []
        band = []
        jobs = [(bench, corner) for bench in (BAND_BENCH, BENCH) for corner in corners]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for bench, corner, values in pool.map(run_corner, jobs):
                if bench == BAND_BENCH:
                    found = band_points(corner, values)
                    for point in found:
                        verdict = "meets" if point.iip3_dbm >= limit else "misses"
                        print(f"sweep:   extracted core {corner} {point.centre / 1000:.2f} GHz: {point.iip3_dbm:.3f} dBm "
                              f"({point.iip3_off_dbm:.3f} at code 0), {verdict} {limit:g} dBm", flush=True)
                    band += found
                    continue
                found = sweep_points(corner, values)
                for point in found:
                    verdict = "meets" if point.iip3_dbm >= limit else "misses"
                    print(f"sweep:   {corner} {point.centre / 1000:.2f} GHz: {point.iip3_dbm:.3f} dBm, "
                          f"slope {point.slope:.3f}, {verdict} {limit:g} dBm", flush=True)
                points += found
    except (SweepError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    try:
        distances = [(point, model_at(points, point.corner, point.centre).iip3_dbm - point.iip3_dbm) for point in band]
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for point, distance in distances:
        verdict = "within" if abs(distance) <= BAND_DISTANCE_DB else "beyond"
        print(f"sweep:   model minus extracted core at {point.corner} {point.centre / 1000:.2f} GHz: {distance:+.3f} dB, "
              f"{verdict} {BAND_DISTANCE_DB:g} dB", flush=True)
    write_table(options.table, points, revision, limit)
    write_band_table(options.band_table, band, revision, limit, points)
    draw(options.picture, points, revision, limit, band)
    missed = sum(point.iip3_dbm < limit for point in points)
    band_missed = sum(point.iip3_dbm < limit for point in band)
    worse = sum(point.iip3_dbm < point.iip3_off_dbm for point in band)
    print(f"sweep: wrote {options.table}, {options.band_table} and {options.picture}", flush=True)
    print(f"sweep: model, {len(points) - missed} points meet {limit:g} dBm and {missed} miss it", flush=True)
    print(f"sweep: extracted core, {len(band) - band_missed} band points meet {limit:g} dBm and {band_missed} miss it, "
          f"the CDS path worse than code 0 at {worse}, in {time.time() - start:.0f} s", flush=True)
    far = [point for point, distance in distances if abs(distance) > BAND_DISTANCE_DB]
    print(f"sweep: the model is within {BAND_DISTANCE_DB:g} dB of {len(distances) - len(far)} band points and beyond it "
          f"at {len(far)}" + (": " + ", ".join(f"{p.corner} {p.centre / 1000:.2f} GHz" for p in far) if far else ""),
          flush=True)
    return 1 if far else 0


if __name__ == "__main__":
    sys.exit(main())
