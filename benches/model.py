# Model fit from block runs, and the two-tones of the model and the transistors
import os
import sys
import time
from pathlib import Path

from kardis.fitbench import GAIN_POINTS, Run, check, report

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
    model_gain = run.model_gain()
    transistor_gain = run.transistor_gain()
except Exception as error:
    sys.exit(f"model: {error}")

for frequency, model_db, transistor_db in zip(GAIN_POINTS, model_gain, transistor_gain):
    print(f"gain at {frequency / 1e9:g} GHz: model {model_db:.3f} dB, S21 of the transistors {transistor_db:.3f} dB, "
          f"model minus S21 {model_db - transistor_db:+.3f} dB")
print(f"model_gain_error_db = {max(abs(m - t) for m, t in zip(model_gain, transistor_gain)):.3f}")
print(f"transistor two-tone: whole circuit at -25 dBm a tone, core from the {run.whole_source}")
print(f"iip3_transistor_dbm = {transistor:.3f}")
print(f"iip3_transistor_drain_dbm = {run.transistor_drain:.3f}")
print(f"model minus the port: {model - transistor:+.3f} dB; the port minus DRAIN: {transistor - run.transistor_drain:+.3f} dB")
print(f"iip3_error_db = {abs(model - transistor):.3f}")
print(f"model bench took {time.time() - start:.0f} s")
