# CDS benefit: IIP3 at the corner's code minus IIP3 at code 0, at the port and at DRAIN
import os
import sys

from kardis.iip3 import LEVELS, WINDOW, iip3_two_levels, intercept, product_intercepts, two_tone_powers
from kardis.raw import read_raw



def drain_intercept(plot):
    tones, im3 = two_tone_powers(*plot.trace("v(drain)"), *WINDOW)
    return intercept(LEVELS[1], tones, im3)


# benefit on each IM3 product at -25 dBm, lower (2 f1 - f2) and upper (2 f2 - f1)
def product_gains(on_plot, off_plot, node):
    gains = []
    for plot in (on_plot, off_plot):
        tones, im3 = two_tone_powers(*plot.trace(node), *WINDOW)
        gains.append(product_intercepts(LEVELS[1], tones, im3))
    return [on - off for on, off in zip(*gains)]


try:
    plots = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cds.raw"))
    if len(plots) != 4:
        raise ValueError(f"cds.raw holds {len(plots)} plots, not 4")
    traces = [plot.trace("v(rfout)") for plot in plots]
    on, on_slope = iip3_two_levels(traces[0], traces[1], *WINDOW)
    off, off_slope = iip3_two_levels(traces[2], traces[3], *WINDOW)

    # DRAIN from the -25 dBm runs alone, as the iip3 bench takes it
    drain_on, drain_off = drain_intercept(plots[1]), drain_intercept(plots[3])
    lower, upper = product_gains(plots[1], plots[3], "v(rfout)")
    drain_lower, drain_upper = product_gains(plots[1], plots[3], "v(drain)")
except Exception as error:
    sys.exit(f"cds: {error}")

print(f"iip3_on_dbm = {on:.3f}")
print(f"iip3_off_dbm = {off:.3f}")
print(f"im3_slope_off = {off_slope:.3f}")
print(f"iip3_gain_lower_db = {lower:.3f}")
print(f"iip3_gain_upper_db = {upper:.3f}")
print(f"iip3_gain_drain_lower_db = {drain_lower:.3f}")
print(f"iip3_gain_drain_upper_db = {drain_upper:.3f}")
print(f"iip3_gain_drain_db = {drain_on - drain_off:.3f}")
print(f"iip3_gain_db = {on - off:.3f}")
