# Gain of the -30 dBm tone at 7.5 GHz
import os
import sys

from kardis.iip3 import dbm
from kardis.raw import read_raw
from kardis.spectrum import tone_amplitudes

WINDOW = (2e-9, 6e-9)
PIN_DBM = -30.0

try:
    (plot,) = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.raw"))
    (tone,) = tone_amplitudes(*plot.trace("v(rfout)"), *WINDOW, [7.5e9])
except Exception as error:
    sys.exit(f"function: {error}")

print(f"pout_dbm = {dbm(tone):.3f}")
print(f"gain_db = {dbm(tone) - PIN_DBM:.3f}")
