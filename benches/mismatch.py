# One mismatch sample: block runs into the model, beside the transistors' two-tone
import os
import sys
import time
from pathlib import Path

from kardis.fitbench import Run, check, report

start = time.time()
if "KARDIS_MISMATCH_ONLY" in os.environ:
    print(f"mismatch kept on {os.environ['KARDIS_MISMATCH_ONLY']} alone, every other kit device drawn without")
try:
    run = Run(Path(os.environ.get("SIGNOFF_DIR", ".")), schematic_whole=True)
    run.fit()
    report(run)
    check(run)
    model, slope = run.model_two_tone()
    transistor = run.transistor_two_tone()
except Exception as error:
    sys.exit(f"mismatch: {error}")

print(f"sample seed {os.environ.get('SIGNOFF_SEED', 'none')}: the model's two-tone gives iip3_dbm, "
      "cancelled_ratio is the CDS branch's in-band a3 over the main branch's")
print(f"iip3_dbm = {model:.3f}")
print(f"im3_slope_model = {slope:.3f}")
print(f"transistor two-tone: whole circuit at -25 dBm a tone, core from the {run.whole_source}")
print(f"iip3_transistor_dbm = {transistor:.3f}")
print(f"iip3_transistor_drain_dbm = {run.transistor_drain:.3f}")
print(f"model_error_db = {abs(model - transistor):.3f}")
print(f"sample took {time.time() - start:.0f} s")
