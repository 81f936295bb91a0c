# IIP3 at the port and at DRAIN, the buffer's IM3 margin and its headroom
import os
import re
import sys

import numpy as np

from kardis.buffer import im3_margin_db
from kardis.iip3 import LEVELS, iip3_two_levels, intercept, two_tone_powers
from kardis.raw import read_raw

WINDOW = (3e-9, 8e-9)

folder = os.environ.get("SIGNOFF_DIR", ".")


def logged(name):
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            match = re.match(rf"\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return float(match.group(1))
    raise ValueError(f"run.log holds no {name}")


def port(low, high):
    iip3, slope = iip3_two_levels(low.trace("v(rfout)"), high.trace("v(rfout)"), *WINDOW)
    return [("iip3_dbm", f"{iip3:.3f}"), ("im3_slope", f"{slope:.3f}")]


# Extrapolate DRAIN's intercept from -25 dBm and print its slope beside it,
# because the core's cancelled IM3 often grows faster than 3 dB per dB, and
# a refusal here would leave the port's row without a figure.
def drain(low, high):
    _, im3_low = two_tone_powers(*low.trace("v(drain)"), *WINDOW)
    tones, im3_high = two_tone_powers(*high.trace("v(drain)"), *WINDOW)
    side = int(np.argmax(im3_high))
    slope = (im3_high[side] - im3_low[side]) / (LEVELS[1] - LEVELS[0])
    iip3 = intercept(LEVELS[1], tones, im3_high)
    return [("iip3_drain_dbm", f"{iip3:.3f}"), ("im3_drain_slope", f"{slope:.3f}")]


def margin(low, high):
    value = im3_margin_db(high.trace("v(drain)"), high.trace("v(drainb)"), high.trace("v(rfoutb)"), *WINDOW)
    return [("buffer_im3_margin_db", f"{value:.2f}")]


# follower source at the -25 dBm trough over the sink's VDSAT
def headroom(low, high):
    time, source = high.trace("v(follower_source)")
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    value = np.min(source[inside]) - logged("sink_vdsat_v")
    return [("buffer_headroom_mv", f"{1000 * value:.1f}")]


try:
    low, high = read_raw(os.path.join(folder, "iip3.raw"))
except Exception as error:
    sys.exit(f"iip3: {error}")

# Print every figure that can be measured, so that a refused port intercept
# still leaves the buffer's figures, and fail if any is missing.
failures = []
for figures in (port, drain, margin, headroom):
    try:
        for name, value in figures(low, high):
            print(f"{name} = {value}", flush=True)
    except Exception as error:
        failures.append(f"{figures.__name__}: {error}")
if failures:
    sys.exit("iip3: " + "; ".join(failures))
