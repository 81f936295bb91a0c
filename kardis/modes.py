# CDS-off mode and trim codes

import argparse
import csv
import io
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("modes/kardis_modes.toml")
SIGNOFF = Path("signoff/kardis.toml")
LIMITS = Path("signoff/kardis.limits.toml")
MODES_TABLE = Path("doc/modes.csv")
TRIM_TABLE = Path("doc/trim.csv")
TRIM_PLOT = Path("doc/trim.png")

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold")
NOMINAL = 4
MODE_BENCHES = ("sparam", "noise", "iip3", "power")
MODEL_CODES = range(1, 8)
TRANSISTOR_CODES = (3, 5)
MOST_JOBS = 3

MODES_FIELDS = ["mode", "code", "corner", "source", "s21_db", "s11_db", "nf_db", "iip3_dbm", "power_mw"]
TRIM_FIELDS = ["code", "source", "iip3_dbm", "nf_db"]

# figure of each column, as BENCH.NAME
MODE_FIGURES = {
    "s21_db": "sparam.s21_min_db",
    "s11_db": "sparam.s11_max_db",
    "nf_db": "noise.nf_max_db",
    "iip3_dbm": "iip3.iip3_dbm",
    "power_mw": "power.power_mw",
}
MODEL_FIGURES = {"iip3_dbm": "model.iip3_model_dbm", "nf_db": "model.nf_model_db"}
TRANSISTOR_FIGURES = {"iip3_dbm": "iip3.iip3_dbm", "nf_db": "noise.nf_mid_db"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER}|none)$")


class ModesError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    kind: str
    code: int
    corner: str
    config: Path
    benches: tuple

    @property
    def out(self):
        return f"build/signoff/modes.{self.kind}.{self.corner}"

    def command(self):
        return ["signoff", "sim", str(self.config), *self.benches, "--corner", self.corner, "-j", "1",
                "--out", self.out]


@dataclass
class Outcome:
    job: Job
    figures: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)

    def figure(self, name):
        """(value, None), or (None, why the figure is missing)."""
        bench, _, figure = name.partition(".")
        if bench in self.faults:
            return None, self.faults[bench]
        value = self.figures.get(bench, {}).get(figure)
        if value is None:
            return None, f"{bench} printed no {figure}"
        return value, None


# configuration

def corner_table(path):
    with (ROOT / path).open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}


def code_corner(base, code):
    return f"{base}_code{code}"


def check_corners(config=CONFIG, limits=LIMITS):
    """Fail unless every corner of the modes differs from its locked corner in the trim code alone."""
    locked = corner_table(limits)
    extra = corner_table(config)
    wanted = [(base, 0) for base in LOCKED] + [("tt", code) for code in MODEL_CODES]
    for base, code in wanted:
        name = code_corner(base, code)
        if base not in locked:
            raise ModesError(f"{limits} has no corner {base}")
        if name not in extra:
            raise ModesError(f"{config} has no corner {name}")
        mine = dict(extra[name], name=base, params=dict(extra[name].get("params", {})))
        if mine["params"].get("trim") != code:
            raise ModesError(f"{name} sets trim = {mine['params'].get('trim')}, not {code}")
        mine["params"]["trim"] = locked[base]["params"]["trim"]
        if mine != locked[base]:
            raise ModesError(f"{name} differs from the locked corner {base} in more than its trim code")


# The iip3 runs take longest, so the jobs holding them start first and the model runs fill in.
def jobs():
    found = [Job("cds_off", 0, code_corner(base, 0), CONFIG, MODE_BENCHES) for base in LOCKED]
    found += [Job("nominal", NOMINAL, base, SIGNOFF, MODE_BENCHES) for base in LOCKED]
    found += [Job("trim", code, code_corner("tt", code), CONFIG, ("iip3", "noise")) for code in TRANSISTOR_CODES]
    found += [Job("model", code, code_corner("tt", code), CONFIG, ("model",)) for code in MODEL_CODES]
    return found


# printed figures

def reason(text):
    """The bench's own words from a fault line, without signoff's wrapping and log pointer."""
    text = re.sub(r"; see \S+$", "", text.strip())
    text = re.sub(r"^.*?exited with -?\d+: ", "", text)
    return text


def parse(job, text):
    """Read the summary line 'BENCH CORNER: name=value, ...' of each bench of the job."""
    outcome = Outcome(job)
    for bench in job.benches:
        label = f"{bench} {job.corner}: "
        lines = [line.strip()[len(label):] for line in text.splitlines() if line.strip().startswith(label)]
        if not lines:
            outcome.faults[bench] = f"signoff printed no line for {bench} at {job.corner}"
            continue
        words = lines[-1].split(", ")
        matches = [FIGURE.match(word) for word in words]
        if not all(matches):
            outcome.faults[bench] = reason(lines[-1])
            continue
        outcome.figures[bench] = {match[1]: float(match[2]) for match in matches if match[2] != "none"}
        if not outcome.figures[bench]:
            outcome.faults[bench] = f"{bench} printed no figure"
    return outcome


# tables

def number(value):
    return f"{value:.5g}"


def mode_rows(outcomes):
    """Rows of the mode table and the reasons of the missing figures."""
    rows, missing = [], []
    order = {"cds_off": 0, "nominal": 1}
    chosen = [outcome for outcome in outcomes if outcome.job.kind in order]
    chosen.sort(key=lambda outcome: (LOCKED.index(outcome.job.corner.removesuffix("_code0")), order[outcome.job.kind]))
    for outcome in chosen:
        job = outcome.job
        base = job.corner.removesuffix("_code0")
        row = {"mode": job.kind, "code": job.code, "corner": base, "source": "extracted core"}
        for column, name in MODE_FIGURES.items():
            value, why = outcome.figure(name)
            row[column] = number(value) if why is None else f"failed: {why}"
            if why is not None:
                missing.append(f"{job.kind} at {base}, {column}: {why}")
        rows.append(row)
    return rows, missing


def trim_rows(outcomes):
    """Rows of the trim table, the refused codes and the reasons of the missing figures."""
    rows, refused, missing = [], [], []
    for outcome in outcomes:
        job = outcome.job
        if job.kind == "model":
            row = {"code": job.code, "source": "model"}
            # only a reason that the model bench gave itself counts as a refused fit
            if outcome.faults.get("model", "").startswith("model: "):
                why = outcome.faults["model"]
                row.update(iip3_dbm=f"refused: {why}", nf_db=f"refused: {why}")
                refused.append(f"code {job.code}: {why}")
                rows.append(row)
                continue
            figures = MODEL_FIGURES
        elif job.kind == "trim" or (job.kind in ("cds_off", "nominal") and job.corner in ("tt", code_corner("tt", 0))):
            row = {"code": job.code, "source": "extracted core"}
            figures = TRANSISTOR_FIGURES
        else:
            continue
        for column, name in figures.items():
            value, why = outcome.figure(name)
            row[column] = number(value) if why is None else f"failed: {why}"
            if why is not None:
                missing.append(f"code {job.code} on the {row['source']}, {column}: {why}")
        rows.append(row)
    rows.sort(key=lambda row: (row["code"], row["source"] != "model"))
    return rows, refused, missing


def render(header, fields, rows):
    stream = io.StringIO()
    stream.write(f"# {header}\n")
    writer = csv.DictWriter(stream, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return stream.getvalue()


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    panels = (("iip3_dbm", "IIP3 (dBm)"), ("nf_db", "NF at 7.5 GHz (dB)"))
    styles = {"model": dict(marker="o", linestyle="-", color="tab:blue", label="model (fit)"),
              "extracted core": dict(marker="s", linestyle="none", color="tab:red", label="extracted core")}
    for axis, (column, label) in zip(axes, panels):
        for source, style in styles.items():
            points = [(row["code"], float(row[column])) for row in rows
                      if row["source"] == source and re.fullmatch(NUMBER, str(row[column]))]
            if points:
                axis.plot(*zip(*points), **style)
        refused = [row["code"] for row in rows if str(row[column]).startswith("refused")]
        for code in refused:
            axis.axvline(code, color="grey", linestyle=":", linewidth=1)
            axis.annotate("fit refused", (code, 0.02), xycoords=("data", "axes fraction"), rotation=90,
                          fontsize=8, color="grey", ha="right")
        axis.set_xlabel("trim code")
        axis.set_ylabel(label)
        axis.set_xticks(range(0, 8))
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise ModesError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT).returncode != 0
    return head.stdout.strip() + ("-dirty" if dirty else "")


# runs

def simulate(job):
    start = time.time()
    run = subprocess.run(job.command(), cwd=ROOT, capture_output=True, text=True)
    return job, run.stdout + run.stderr, time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kardis.modes",
                                     description="Characterise the CDS-off mode and the trim codes.")
    parser.add_argument("--jobs", default=MOST_JOBS, type=int, help=f"signoff sim runs at once, at most {MOST_JOBS}")
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= MOST_JOBS:
        print(f"modes: --jobs must be 1 to {MOST_JOBS}", file=sys.stderr)
        return 1

    try:
        check_corners()
        revision = commit()
    except (ModesError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

    # one signoff sim a job, each in its own run folder
    planned = jobs()
    print(f"modes: {len(planned)} runs, {options.jobs} at once, at commit {revision}", flush=True)
    start = time.time()
    outcomes = {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for done in as_completed([pool.submit(simulate, job) for job in planned]):
            job, text, seconds = done.result()
            outcome = parse(job, text)
            outcomes[job] = outcome
            print(f"modes: {' '.join(job.benches)} at {job.corner} ({job.config}), {seconds:.0f} s", flush=True)
            for bench, figures in outcome.figures.items():
                shown = ", ".join(f"{name} {value:.5g}" for name, value in figures.items()
                                  if name in ("s21_min_db", "s11_max_db", "nf_max_db", "nf_mid_db", "iip3_dbm",
                                              "power_mw", "iip3_model_dbm", "nf_model_db", "iip3_transistor_dbm"))
                print(f"modes:   {bench}: {shown}", flush=True)
            for bench, why in outcome.faults.items():
                print(f"modes:   {bench} gave no figure: {why}", flush=True)

    # tables and plot
    outcomes = [outcomes[job] for job in planned]
    mode_table, mode_missing = mode_rows(outcomes)
    trim_table, refused, trim_missing = trim_rows(outcomes)
    code0 = ", ".join(code_corner(base, 0) for base in LOCKED)
    mode_header = (f"generated by make modes (kardis/modes.py) at commit {revision}: one "
                   f"signoff sim CONFIG {' '.join(MODE_BENCHES)} --corner C a mode and corner, "
                   f"code 0 from {CONFIG} at {code0}, code 4 from {SIGNOFF} at {', '.join(LOCKED)}, "
                   "all on the extracted core; s21_db lowest and s11_db highest from 6 to 9 GHz, "
                   "nf_db highest from 6 to 9 GHz")
    trim_header = (f"generated by make modes (kardis/modes.py) at commit {revision}: model rows from "
                   f"signoff sim {CONFIG} model --corner tt_codeN (iip3_model_dbm and nf_model_db of the fit), "
                   f"extracted core rows from signoff sim CONFIG iip3 noise at tt_code3 and tt_code5 and from "
                   f"the mode runs at tt_code0 and tt (iip3_dbm and nf_mid_db); nf_db at 7.5 GHz")
    try:
        (ROOT / MODES_TABLE).write_text(render(mode_header, MODES_FIELDS, mode_table))
        (ROOT / TRIM_TABLE).write_text(render(trim_header, TRIM_FIELDS, trim_table))
        plot(trim_table, ROOT / TRIM_PLOT, f"KARDIS trim codes at tt, make modes at commit {revision} "
                                           "(model fit and extracted core)")
    except OSError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    print(f"modes: wrote {MODES_TABLE}, {TRIM_TABLE} and {TRIM_PLOT} in {time.time() - start:.0f} s", flush=True)

    for line in refused:
        print(f"modes: model fit refused at {line}", flush=True)
    missing = mode_missing + trim_missing
    for line in missing:
        print(f"modes: missing {line}", file=sys.stderr)
    if missing:
        print(f"modes: {len(missing)} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
