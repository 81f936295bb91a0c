# IM3 products split into the main path's, the CDS path's and the buffer's terms
import math
import os
import sys

import numpy as np

from kardis.buffer import im3_shares, phasors
from kardis.iip3 import WINDOW
from kardis.raw import read_raw

LEVELS = (-35, -30, -25)
SIDES = ("lower", "upper")
EDGES = (6300, 8900)


def tones(centre_mhz):
    return (centre_mhz - 100) * 1e6, (centre_mhz + 100) * 1e6


def im3(plot, node, centre_mhz=7500):
    return phasors(*plot.trace(node), *WINDOW, *tones(centre_mhz))[1]


# angle away from antiphase, so 0 deg means the added term cancels exactly
def offset_deg(ratio):
    return math.degrees(math.remainder(np.angle(ratio) - math.pi, 2 * math.pi))


def added(on, off, node, centre_mhz=7500):
    on_im3, off_im3 = im3(on, node, centre_mhz), im3(off, node, centre_mhz)
    return (on_im3 - off_im3) / off_im3, np.abs(on_im3 / off_im3)


def figures(plots):
    on = dict(zip(LEVELS, plots[0:3]))
    off = dict(zip(LEVELS, plots[3:6]))
    rows = []

    # what the CDS path adds over the code-0 term, and what is left
    for node, label in (("v(rfout)", "port"), ("v(drain)", "drain")):
        ratio, residual = added(on[-25], off[-25], node)
        for side, value, left in zip(SIDES, ratio, residual):
            rows += [(f"{label}_add_{side}", abs(value)), (f"{label}_add_{side}_offset_deg", offset_deg(value)),
                     (f"{label}_residual_{side}", left)]

    # buffer's own term over the core's carried one
    for code, plot in (("on", on[-25]), ("off", off[-25])):
        carried, own = im3_shares(plot.trace("v(drain)"), plot.trace("v(rfout)"), *WINDOW)
        for side, value in zip(SIDES, own / carried):
            rows += [(f"buffer_over_core_{code}_{side}", abs(value)),
                     (f"buffer_over_core_{code}_{side}_deg", math.degrees(np.angle(value)))]

    # fifth-order share at -25 dBm from the -35 dBm run, checked on the -30 dBm run
    step = 10 ** ((LEVELS[2] - LEVELS[0]) / 20)
    middle = 10 ** ((LEVELS[1] - LEVELS[0]) / 20)
    for code, runs in (("on", on), ("off", off)):
        low, mid, high = (im3(runs[level], "v(rfout)") for level in LEVELS)
        fifth = (high - step ** 3 * low) / (step ** 5 - step ** 3)
        third = low - fifth
        predicted = third * middle ** 3 + fifth * middle ** 5
        for side, share, check in zip(SIDES, np.abs(fifth * step ** 5 / high), np.abs(predicted / mid)):
            rows += [(f"fifth_share_{code}_{side}", share), (f"fifth_check_{code}_{side}", check)]

    # the band's edges
    for index, centre in enumerate(EDGES):
        edge_on, edge_off = plots[6 + 2 * index], plots[7 + 2 * index]
        ratio, residual = added(edge_on, edge_off, "v(rfout)", centre)
        for side, value, left in zip(SIDES, ratio, residual):
            rows += [(f"port_add_{side}_{centre}mhz", abs(value)),
                     (f"port_add_{side}_{centre}mhz_offset_deg", offset_deg(value)),
                     (f"port_residual_{side}_{centre}mhz", left)]
    return rows


try:
    plots = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "split.raw"))
    if len(plots) != 6 + 2 * len(EDGES):
        raise ValueError(f"split.raw holds {len(plots)} plots, not {6 + 2 * len(EDGES)}")
    rows = figures(plots)
except Exception as error:
    sys.exit(f"split: {error}")

for name, value in rows:
    if not math.isfinite(value):
        sys.exit(f"split: {name} is not finite")
    print(f"{name} = {value:.4f}")
