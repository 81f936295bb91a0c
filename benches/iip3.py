# IIP3 at the port and at DRAIN, and the buffer's share of the port's IM3
import os
import re
import sys

import numpy as np

from kardis.buffer import im3_margin_db
from kardis.iip3 import LEVELS, WINDOW, iip3_two_levels, intercept, product_intercepts, two_tone_powers
from kardis.raw import read_raw


folder = os.environ.get("SIGNOFF_DIR", ".")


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


# each IM3 product on its own at -25 dBm, since the two part once the paths cancel
def products(low, high):
    figures = []
    for node, label in (("v(rfout)", ""), ("v(drain)", "_drain")):
        tones, im3 = two_tone_powers(*high.trace(node), *WINDOW)
        for side, level, value in zip(("lower", "upper"), im3, product_intercepts(LEVELS[1], tones, im3)):
            figures.append((f"im3{label}_{side}_dbm", f"{level:.3f}"))
            figures.append((f"iip3{label}_{side}_dbm", f"{value:.3f}"))
    return figures


def logged(name):
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            match = re.match(rf"\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return float(match.group(1))
    raise ValueError(f"run.log holds no {name}")


# fall of VDS under its DC value at -25 dBm, over the window
def swing(low, high):
    figures = []
    for device in ("m1", "mn2"):
        time, vds = high.trace(f"{device}_vds")
        inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
        value = logged(f"{device}_dc_vds_v") - np.min(vds[inside])
        figures.append((f"{device}_swing_mv", f"{1000 * value:.1f}"))
    return figures


def margin(low, high):
    side, value = im3_margin_db(high.trace("v(drain)"), high.trace("v(rfout)"), *WINDOW)
    print(f"buffer margin at -25 dBm: the core's IM3 carried to the port over the buffer's own, "
          f"{side} product, the one that sets the port's intercept", flush=True)
    return [("buffer_im3_margin_db", f"{value:.2f}")]


try:
    low, high = read_raw(os.path.join(folder, "iip3.raw"))
except Exception as error:
    sys.exit(f"iip3: {error}")

# Print every figure that can be measured, so that a refused port intercept
# still leaves the others, and fail if any is missing.
failures = []
for figures in (port, drain, products, margin, swing):
    try:
        for name, value in figures(low, high):
            print(f"{name} = {value}", flush=True)
    except Exception as error:
        failures.append(f"{figures.__name__}: {error}")
if failures:
    sys.exit("iip3: " + "; ".join(failures))
