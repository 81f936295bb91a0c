# IIP3 at the port at three points of the band, at the corner's code and at code 0
import os
import sys

from kardis.iip3 import LEVELS, WINDOW, iip3_two_levels, intercept, two_tone_powers
from kardis.raw import read_raw

CENTRES = (6300, 7500, 8900)
OFFSET = 100


def tones(centre):
    return (centre - OFFSET) * 1e6, (centre + OFFSET) * 1e6


try:
    plots = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "band.raw"))
    if len(plots) != 4 * len(CENTRES):
        raise ValueError(f"band.raw holds {len(plots)} plots, not {4 * len(CENTRES)}")
except Exception as error:
    sys.exit(f"band: {error}")

# Print every point that can be measured, and fail if any is missing.
failures = []
for index, centre in enumerate(CENTRES):
    f1, f2 = tones(centre)
    on_low, on_high, off_low, off_high = plots[4 * index:4 * index + 4]
    try:
        on, on_slope = iip3_two_levels(on_low.trace("v(rfout)"), on_high.trace("v(rfout)"), *WINDOW, f1=f1, f2=f2)
        off, off_slope = iip3_two_levels(off_low.trace("v(rfout)"), off_high.trace("v(rfout)"), *WINDOW, f1=f1, f2=f2)
        drain_tones, drain_im3 = two_tone_powers(*on_high.trace("v(drain)"), *WINDOW, f1, f2)
        drain = intercept(LEVELS[1], drain_tones, drain_im3)
    except Exception as error:
        failures.append(f"{centre / 1000:.1f} GHz: {error}")
        continue
    print(f"iip3_{centre}mhz_dbm = {on:.3f}")
    print(f"im3_slope_{centre}mhz = {on_slope:.3f}")
    print(f"iip3_off_{centre}mhz_dbm = {off:.3f}")
    print(f"im3_slope_off_{centre}mhz = {off_slope:.3f}")
    print(f"iip3_drain_{centre}mhz_dbm = {drain:.3f}", flush=True)
if failures:
    sys.exit("band: " + "; ".join(failures))
