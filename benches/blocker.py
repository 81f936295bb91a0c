# Model desensitisation by a blocker at one corner
import math
import os
import sys
import time
from pathlib import Path

from kardis import decks
from kardis.blocker import ALONE, BLOCKERS, LEVELS, WANTED, check_window, deck_body, figure_name, gain_db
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
    for blocker in BLOCKERS:
        name = f"blocker_{blocker}mhz"
        body = deck_body(run.model_card(), blocker, name=name)
        title = f"KARDIS model under a blocker at {blocker / 1000:g} GHz, wanted tone at {WANTED / 1000:g} GHz"
        decks.run(decks.deck(title, body, with_circuit=False), run.folder, name)
        plots = read_raw(run.folder / f"{name}.raw")
        if len(plots) != len(LEVELS) + 1:
            raise BenchError(f"{name}.raw holds {len(plots)} plots, not {len(LEVELS) + 1}")
        alone.append(gain_db(*plots[0].trace("v(rfout)")))
        for level, plot in zip(LEVELS, plots[1:]):
            print(f"{figure_name(blocker, level)} = {gain_db(*plot.trace('v(rfout)')):.3f}", flush=True)
except Exception as error:
    sys.exit(f"blocker: {error}")

# both decks run the wanted tone alone first, and must agree on it
if max(alone) - min(alone) > 1e-3:
    sys.exit(f"blocker: the wanted tone alone gives {min(alone):.4f} to {max(alone):.4f} dB in the two decks")
print(f"{ALONE} = {alone[0]:.3f}")
print(f"blocker bench took {time.time() - start:.0f} s")
