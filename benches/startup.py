# Settling time of the supply current after the ramp
import os
import sys

import numpy as np

from kardis.raw import read_raw

RAMP_END = 100e-9
FINAL_SPAN = 0.5e-6
BAND = 0.01

try:
    (plot,) = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw"))
    time, current = plot.trace("i(vdd)")
    final = np.mean(current[time >= time[-1] - FINAL_SPAN])
    if final == 0:
        raise ValueError("the supply current settles at zero")

    # last sample outside the band, after the ramp
    outside = np.nonzero((time > RAMP_END) & (np.abs(current - final) > BAND * abs(final)))[0]
    if outside.size and time[outside[-1]] >= time[-1] - FINAL_SPAN:
        raise ValueError("the supply current is still moving at the end of the run")
except Exception as error:
    sys.exit(f"startup: {error}")

settle = time[outside[-1]] - RAMP_END if outside.size else 0.0
print(f"idd_final_ma = {-1000 * final:.3f}")
print(f"settle_us = {1e6 * settle:.4f}")
