# Model IIP3 across the band at one corner
import os
import sys
import time
from pathlib import Path

from kardis.fitbench import Run, check, report
from kardis.sweep import CENTRES, WINDOW, check_grid, figure_names, tones

start = time.time()
try:
    check_grid()
    run = Run(Path(os.environ.get("SIGNOFF_DIR", ".")))
    run.fit()
    report(run)
    check(run)
except Exception as error:
    sys.exit(f"sweep_iip3: {error}")

# Every centre is run even after one fails, so that the log shows them all, and the bench
# then exits non-zero.
failed = []
for centre in CENTRES:
    iip3_name, slope_name = figure_names(centre)
    try:
        iip3, slope = run.model_two_tone(tones(centre), window=WINDOW, name=f"model_twotone_{centre}mhz")
    except Exception as error:
        print(f"model two-tone at {centre / 1000:.2f} GHz failed: {error}", flush=True)
        failed.append(f"{centre / 1000:.2f} GHz")
        continue
    print(f"{iip3_name} = {iip3:.3f}")
    print(f"{slope_name} = {slope:.3f}", flush=True)

if failed:
    sys.exit(f"sweep_iip3: no IIP3 at {', '.join(failed)}")
print(f"sweep bench took {time.time() - start:.0f} s")
