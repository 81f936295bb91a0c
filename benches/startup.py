# Settling time of the supply current after the ramp
import os
import sys

from kardis.raw import read_raw
from kardis.settle import settle_time

RAMP_END = 100e-9

try:
    (plot,) = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw"))
    settle, final = settle_time(*plot.trace("i(vdd)"), RAMP_END)
except Exception as error:
    sys.exit(f"startup: {error}")

print(f"idd_final_ma = {-1000 * final:.3f}")
print(f"settle_us = {1e6 * settle:.4f}")
