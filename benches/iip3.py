# IIP3, IM3 slope and follower headroom from the two-tone runs
import os
import re
import sys

import numpy as np

from kardis.iip3 import iip3_two_levels
from kardis.raw import read_raw

WINDOW = (3e-9, 8e-9)

folder = os.environ.get("SIGNOFF_DIR", ".")


def sink_vdsat():
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            match = re.match(r"\s*sink_vdsat_v\s*=\s*([-+0-9.eE]+)", line)
            if match:
                return float(match.group(1))
    raise ValueError("run.log holds no sink_vdsat_v")


try:
    low, high = read_raw(os.path.join(folder, "iip3.raw"))
    iip3, slope = iip3_two_levels(low.trace("v(rfout)"), high.trace("v(rfout)"), *WINDOW)

    # headroom of the follower source over the sink's VDSAT at the -25 dBm trough
    time, source = high.trace("v(xdut.xcore.xbuf.fs)")
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    headroom = np.min(source[inside]) - sink_vdsat()
except Exception as error:
    sys.exit(f"iip3: {error}")

print(f"iip3_dbm = {iip3:.3f}")
print(f"im3_slope = {slope:.3f}")
print(f"buffer_headroom_mv = {1000 * headroom:.1f}")
