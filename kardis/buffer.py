# Buffer's own IM3 against the core's

import math

import numpy as np

from kardis.iip3 import TONES
from kardis.spectrum import tone_amplitudes


# smallest tone taken as present, far under the benches' tens of mV
TONE_FLOOR = 1e-6


class BufferError(ValueError):
    pass


def tones_and_im3(time, value, t0, t1, f1=TONES[0], f2=TONES[1]):
    levels = np.abs(tone_amplitudes(time, value, t0, t1, [f1, f2, 2 * f1 - f2, 2 * f2 - f1]))
    return levels[:2], levels[2:]


def im3_margin_db(drain, block_drive, block_out, t0, t1, f1=TONES[0], f2=TONES[1]):
    """Return how far the buffer's own IM3 at RFOUT lies under the core's, in dB.

    drain is DRAIN's trace in the whole circuit, block_drive and block_out the
    input and output of the buffer alone, driven with two clean tones.
    """
    core_tones, core_im3 = tones_and_im3(*drain, t0, t1, f1, f2)
    drive_tones, drive_im3 = tones_and_im3(*block_drive, t0, t1, f1, f2)
    out_tones, out_im3 = tones_and_im3(*block_out, t0, t1, f1, f2)
    if min(core_tones.min(), drive_tones.min(), out_tones.min()) < TONE_FLOOR:
        raise BufferError("a tone is missing from DRAIN, the block drive or the block output")
    if np.any(drive_im3 > 1e-3 * drive_tones.min()):
        raise BufferError("the block drive carries IM3 of its own, so it is no clean two-tone")

    # linear gain of the buffer, from the block run
    gain = out_tones / drive_tones

    # Scale the block's IM3 to DRAIN's tone levels, since the block was driven
    # from the -30 dBm run and IM3 at 2 f1 - f2 grows as A1 squared times A2.
    a1, a2 = core_tones / drive_tones
    own = out_im3 * np.array([a1 * a1 * a2, a2 * a2 * a1])

    # carry the core's IM3 to RFOUT at the buffer's gain, interpolated to the IM3 bins
    core = core_im3 * np.array([gain[0] + (gain[0] - gain[1]), gain[1] + (gain[1] - gain[0])])
    if np.any(own <= 0):
        return math.inf
    return float(np.min(20 * np.log10(core / own)))
