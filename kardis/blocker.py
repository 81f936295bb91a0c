# Model desensitisation by a blocker

import argparse
import csv
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kardis import decks
from kardis.fitbench import lasting
from kardis.iip3 import dbm
from kardis.spectrum import SpectrumError, tone_amplitudes, tone_bin
from kardis.sweep import CONFIG, ROOT, SweepError, commit, run_bench

TABLE = ROOT / "doc" / "blocker.csv"
PICTURE = ROOT / "doc" / "blocker.png"
BENCH = "blocker"
CORNER = "tt"

WANTED = 7500
WANTED_DBM = -60.0
BLOCKERS = (6000, 9000)
LEVELS = tuple(range(-40, -9))
DESENSE_DB = 1.0

# 20 ns holds whole periods of 7.5, 6.0 and 9.0 GHz (150, 120 and 180)
WINDOW = (3e-9, 23e-9)

# the smallest blocker must leave the gain within this of the wanted tone alone
SMALL_DB = 0.05

# The transistors are checked at one point: the blocker at CHECKED and the model's 1 dB level.
# Their run settles for 2 ns and reads a 4 ns window, which holds whole periods of 7.5 and
# 6.0 GHz (30 and 24); their desensitisation must lie within CHECK_DB of the model's 1 dB.
CHECKED = 6000
TRANSISTOR_WINDOW = (2e-9, 6e-9)
CHECK_DB = 1.0


class BlockerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    blocker: int
    level: int
    gain_db: float
    desense_db: float


# grid and figure names

def check_window(window=WINDOW):
    for frequency in (WANTED,) + BLOCKERS:
        try:
            tone_bin(frequency * 1e6, *window)
        except SpectrumError as error:
            raise BlockerError(f"{frequency / 1000:.1f} GHz: {error}") from None


def level_name(level):
    return f"m{-level}" if level < 0 else f"p{level}"


def figure_name(blocker, level):
    return f"gain_{blocker}mhz_{level_name(level)}dbm_db"


ALONE = "gain_alone_db"


# deck and measurement

def drive(blocker, level, present):
    """The wanted tone and the blocker in series behind 50 ohm, the blocker on while present is 1,
    and the 50 ohm load."""
    return f""".param wanted={WANTED_DBM:g} blocker={level:.6g} present={present}
.param vwanted={{2*sqrt(2*50*1e-3*pow(10,wanted/10))}}
.param vblocker={{present*2*sqrt(2*50*1e-3*pow(10,blocker/10))}}
VS1 gen_mid 0 dc 0 sin(0 {{vwanted}} {WANTED / 1000:g}e9)
VS2 gen gen_mid dc 0 sin(0 {{vblocker}} {blocker / 1000:g}e9)
RS gen rfin 50
RL rfout 0 50
"""


def deck_body(card, blocker, levels=LEVELS, window=WINDOW, name="blocker"):
    """Deck of the model under a wanted tone, first alone and then with the blocker at each level."""
    settings = lasting(decks.source_text("benches/twotone.inc"), window[1])
    steps = " ".join(f"{level:g}" for level in levels)
    return f"""{settings}
{drive(blocker, levels[0], 1)}{card}.control
set num_threads=1
set appendwrite
alterparam present=0
reset
run
write {name}.raw v(rfout)
alterparam present=1
foreach level {steps}
  alterparam blocker=$level
  reset
  run
  write {name}.raw v(rfout)
end
.endc"""


def transistor_body(level, blocker=CHECKED, window=TRANSISTOR_WINDOW, name="blocker_transistors"):
    """Deck body of the whole circuit under the wanted tone, alone and then with the blocker at level."""
    settings = lasting(decks.source_text("benches/twotone.inc"), window[1])
    return f"""{settings}
{drive(blocker, level, 0)}XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
set appendwrite
save v(rfout)
run
write {name}.raw v(rfout)
alterparam present=1
reset
save v(rfout)
run
write {name}.raw v(rfout)
.endc"""


def gain_db(time, value, window=WINDOW):
    """Gain of the wanted tone from its bin at the 50 ohm port, against its available power."""
    (level,) = tone_amplitudes(time, value, *window, [WANTED * 1e6])
    return dbm(level) - WANTED_DBM


# results

def points_of(values, blockers=BLOCKERS, levels=LEVELS):
    """Gain and desensitisation at every blocker and level, from the printed figures."""
    if ALONE not in values:
        raise BlockerError(f"{BENCH} printed no {ALONE}")
    alone = values[ALONE]
    points = []
    for blocker in blockers:
        missing = [figure_name(blocker, level) for level in levels if figure_name(blocker, level) not in values]
        if missing:
            raise BlockerError(f"{BENCH} printed no {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
        gains = [values[figure_name(blocker, level)] for level in levels]
        if abs(gains[0] - alone) > SMALL_DB:
            raise BlockerError(
                f"a blocker at {blocker / 1000:.1f} GHz and {levels[0]} dBm moves the gain by {alone - gains[0]:.3f} dB, "
                f"more than {SMALL_DB} dB, so it gives no small-blocker reference")
        points += [Point(blocker, level, gain, gains[0] - gain) for level, gain in zip(levels, gains)]
    return alone, points


def desense_level(levels, desense, limit=DESENSE_DB):
    """Blocker level at which the desensitisation first reaches limit, linearly interpolated, or None."""
    if len(levels) != len(desense) or len(levels) < 2:
        raise BlockerError("levels and desensitisations must be matching lists of two or more")
    if desense[0] >= limit:
        return float(levels[0])
    for index in range(1, len(levels)):
        if desense[index] >= limit:
            low, high = desense[index - 1], desense[index]
            return levels[index - 1] + (limit - low) / (high - low) * (levels[index] - levels[index - 1])
    return None


def reached(level, levels=LEVELS):
    return f"not reached by {levels[-1]} dBm" if level is None else f"at {level:.1f} dBm"


def describe(blocker, level, levels=LEVELS):
    return f"{reached(level, levels)} ({blocker / 1000:.1f} GHz)"


@dataclass(frozen=True)
class Check:
    level: float
    gain_alone_db: float
    desense_db: float

    @property
    def holds(self):
        return abs(self.desense_db - DESENSE_DB) <= CHECK_DB

    def describe(self):
        return (f"the extracted core under the blocker at {CHECKED / 1000:.1f} GHz and {self.level:.2f} dBm, the model's "
                f"{DESENSE_DB:g} dB point, desensitises by {self.desense_db:.3f} dB, "
                f"{'within' if self.holds else 'beyond'} {CHECK_DB:g} dB of it")


def check_of(values):
    """The transistors' run at the model's 1 dB point, from the printed figures."""
    names = (f"model_desense_level_{CHECKED}mhz_dbm", "transistor_gain_alone_db", f"transistor_desense_{CHECKED}mhz_db")
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockerError(f"{BENCH} printed no {', '.join(missing)}")
    return Check(*(values[name] for name in names))


def header(revision, levels_found, check=None):
    found = " and ".join(describe(blocker, level) for blocker, level in levels_found.items())
    blockers = " and ".join(f"{blocker / 1000:.1f}" for blocker in BLOCKERS)
    text = (f"# generated by make blocker (kardis/blocker.py) at commit {revision}: the model fitted at {CORNER}, "
            f"wanted tone {WANTED / 1000:g} GHz at {WANTED_DBM:g} dBm, blockers at {blockers} GHz from {LEVELS[0]} to "
            f"{LEVELS[-1]} dBm in 1 dB steps, gain from the wanted tone's bin over a "
            f"{(WINDOW[1] - WINDOW[0]) * 1e9:g} ns window, 1 dB desensitisation {found}")
    if check is not None:
        text += f"; {check.describe()} ({(TRANSISTOR_WINDOW[1] - TRANSISTOR_WINDOW[0]) * 1e9:g} ns window)"
    return text


def write_table(path, points, revision, levels_found, check=None):
    with Path(path).open("w", newline="") as handle:
        handle.write(header(revision, levels_found, check) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["blocker_ghz", "blocker_dbm", "gain_db", "desense_db"])
        for point in points:
            writer.writerow([f"{point.blocker / 1000:.1f}", f"{point.level:.1f}", f"{point.gain_db:.3f}",
                             f"{point.desense_db:.3f}"])


def draw(path, points, revision, levels_found, check=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for blocker, level in levels_found.items():
        mine = [point for point in points if point.blocker == blocker]
        line, = axes.plot([point.level for point in mine], [point.gain_db for point in mine], marker="o",
                          markersize=3, label=f"blocker at {blocker / 1000:.1f} GHz, 1 dB desensitisation {reached(level)}")
        axes.axhline(mine[0].gain_db - DESENSE_DB, color=line.get_color(), linestyle=":", linewidth=1)
        if level is not None:
            axes.axvline(level, color=line.get_color(), linestyle="--", linewidth=1)
    if check is not None:
        alone = [point for point in points if point.blocker == CHECKED][0].gain_db
        axes.plot([check.level], [alone - check.desense_db], linestyle="none", marker="s", markersize=8, color="black",
                  label=f"extracted core at {CHECKED / 1000:.1f} GHz, {check.desense_db:.2f} dB desensitisation")
    axes.set_xlabel("blocker level (dBm)")
    axes.set_ylabel(f"gain of the wanted tone at {WANTED / 1000:g} GHz (dB)")
    axes.set_title(f"Model desensitisation at {CORNER}, wanted tone {WANTED_DBM:g} dBm\n"
                   f"make blocker at commit {revision}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kardis.blocker",
                                     description="Run the model fitted at tt under a blocker at 6 and 9 GHz.")
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--table", default=TABLE, type=Path)
    parser.add_argument("--picture", default=PICTURE, type=Path)
    options = parser.parse_args(argv)

    start = time.time()
    try:
        check_window()
        print(f"blocker: wanted tone and blockers on bins of the {(WINDOW[1] - WINDOW[0]) * 1e9:g} ns window", flush=True)
        revision = commit()
        print(f"blocker: signoff sim {BENCH} at {CORNER} started", flush=True)
        try:
            values = run_bench(options.config, BENCH, CORNER)
        finally:
            print(f"blocker: finished in {time.time() - start:.0f} s", flush=True)
        alone, points = points_of(values)
        check = check_of(values)
    except (BlockerError, SweepError, OSError) as error:
        print(f"blocker: {error}", file=sys.stderr)
        return 1

    print(f"blocker: gain of the wanted tone alone {alone:.3f} dB", flush=True)
    levels_found = {}
    for blocker in BLOCKERS:
        mine = [point for point in points if point.blocker == blocker]
        level = desense_level([point.level for point in mine], [point.desense_db for point in mine])
        levels_found[blocker] = level
        worst = max(mine, key=lambda point: point.desense_db)
        print(f"blocker: {blocker / 1000:.1f} GHz, 1 dB desensitisation {describe(blocker, level)}, "
              f"largest {worst.desense_db:.3f} dB at {worst.level} dBm", flush=True)

    print(f"blocker: {check.describe()}", flush=True)
    write_table(options.table, points, revision, levels_found, check)
    draw(options.picture, points, revision, levels_found, check)
    print(f"blocker: wrote {options.table} and {options.picture} in {time.time() - start:.0f} s", flush=True)
    return 0 if check.holds else 1


if __name__ == "__main__":
    sys.exit(main())
