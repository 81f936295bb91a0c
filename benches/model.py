# Model fit from block runs, and the two-tones of the model and the transistors
import os
import sys
import time
from pathlib import Path

from kardis.fitbench import Run, check, report

start = time.time()
try:
    run = Run(Path(os.environ.get("SIGNOFF_DIR", ".")))
    run.fit()
    report(run)
    check(run)
    model, slope = run.model_two_tone()
    print(f"iip3_model_dbm = {model:.3f}")
    print(f"im3_slope_model = {slope:.3f}")
    transistor = run.transistor_two_tone()
except Exception as error:
    sys.exit(f"model: {error}")

print(f"transistor two-tone: whole circuit at -25 dBm a tone, core from the {run.whole_source}")
print(f"iip3_transistor_dbm = {transistor:.3f}")
print(f"iip3_transistor_drain_dbm = {run.transistor_drain:.3f}")
print(f"iip3_error_db = {abs(model - transistor):.3f}")
print(f"model bench took {time.time() - start:.0f} s")
