# Model desensitisation by a blocker at one corner
import math
import os
import sys
import time
from pathlib import Path

from kardis import decks
from kardis.blocker import (ALONE, BLOCKERS, CHECKED, DESENSE_DB, LEVELS, TRANSISTOR_WINDOW, WANTED, Check,
                            check_window, deck_body, desense_level, figure_name, gain_db, transistor_body)
from kardis.fitbench import BenchError, Run, check, report
from kardis.raw import read_raw

start = time.time()
try:
    check_window()
    run = Run(Path(os.environ.get("SIGNOFF_DIR", ".")))
    run.fit()
    report(run)
    check(run)
    print(f"circuit's AC gain at {WANTED / 1000:g} GHz from the fit: {20 * math.log10(abs(run.gain)):.3f} dB", flush=True)

    # one deck a blocker frequency: the wanted tone alone, then each blocker level
    alone = []
    gains = {}
    for blocker in BLOCKERS:
        name = f"blocker_{blocker}mhz"
        body = deck_body(run.model_card(), blocker, name=name)
        title = f"KARDIS model under a blocker at {blocker / 1000:g} GHz, wanted tone at {WANTED / 1000:g} GHz"
        decks.run(decks.deck(title, body, with_circuit=False), run.folder, name)
        plots = read_raw(run.folder / f"{name}.raw")
        if len(plots) != len(LEVELS) + 1:
            raise BenchError(f"{name}.raw holds {len(plots)} plots, not {len(LEVELS) + 1}")
        alone.append(gain_db(*plots[0].trace("v(rfout)")))
        gains[blocker] = [gain_db(*plot.trace("v(rfout)")) for plot in plots[1:]]
        for level, gain in zip(LEVELS, gains[blocker]):
            print(f"{figure_name(blocker, level)} = {gain:.3f}", flush=True)

    # the transistors at the model's 1 dB level of the checked blocker
    level = desense_level(list(LEVELS), [gains[CHECKED][0] - gain for gain in gains[CHECKED]])
    if level is None:
        raise BenchError(f"the model reaches no {DESENSE_DB:g} dB desensitisation at {CHECKED / 1000:g} GHz "
                         f"by {LEVELS[-1]} dBm, so the transistors have no level to be checked at")
    name = "blocker_transistors"
    title = (f"KARDIS whole circuit under a blocker at {CHECKED / 1000:g} GHz and {level:.2f} dBm, wanted tone at "
             f"{WANTED / 1000:g} GHz")
    decks.run(decks.deck(title, transistor_body(level), schematic=False), run.folder, name)
    plots = read_raw(run.folder / f"{name}.raw")
    if len(plots) != 2:
        raise BenchError(f"{name}.raw holds {len(plots)} plots, not 2")
    by_itself, blocked = (gain_db(*plot.trace("v(rfout)"), window=TRANSISTOR_WINDOW) for plot in plots)
except Exception as error:
    sys.exit(f"blocker: {error}")

check = Check(level, by_itself, by_itself - blocked)
print(f"transistors, core from signoff's netlist: the wanted tone alone {by_itself:.3f} dB, beside the blocker at "
      f"{CHECKED / 1000:g} GHz and {level:.2f} dBm (the model's {DESENSE_DB:g} dB point) {blocked:.3f} dB")
print(f"model_desense_level_{CHECKED}mhz_dbm = {level:.3f}")
print(f"transistor_gain_alone_db = {by_itself:.3f}")
print(f"transistor_desense_{CHECKED}mhz_db = {check.desense_db:.3f}")
print(f"desense_distance_db = {abs(check.desense_db - DESENSE_DB):.3f}")
print(check.describe())

# both decks run the wanted tone alone first, and must agree on it
if max(alone) - min(alone) > 1e-3:
    sys.exit(f"blocker: the wanted tone alone gives {min(alone):.4f} to {max(alone):.4f} dB in the two decks")
print(f"{ALONE} = {alone[0]:.3f}")
print(f"blocker bench took {time.time() - start:.0f} s")
