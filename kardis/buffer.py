# Buffer's own IM3 against the core's, from the whole circuit

import math

import numpy as np

from kardis.iip3 import TONES
from kardis.spectrum import tone_amplitudes

# smallest tone taken as present, far under the benches' tens of mV
TONE_FLOOR = 1e-6
SIDES = ("lower", "upper")


class BufferError(ValueError):
    pass


def phasors(time, value, t0, t1, f1=TONES[0], f2=TONES[1]):
    levels = tone_amplitudes(time, value, t0, t1, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    return levels[:2], levels[2:]


def im3_shares(drain, port, t0, t1, f1=TONES[0], f2=TONES[1]):
    """Split the port's IM3 into the core's, carried by the buffer, and the buffer's own.

    drain and port are the traces of DRAIN and RFOUT in one two-tone run. The buffer's
    linear transfer is read from the tones and extrapolated to the IM3 bins, 0.2 GHz
    beyond them, and the buffer's own IM3 is what the port holds beyond the carried
    core's. Returns the carried and the own IM3 phasors at 2 f1 - f2 and 2 f2 - f1.
    """
    drain_tones, drain_im3 = phasors(*drain, t0, t1, f1, f2)
    port_tones, port_im3 = phasors(*port, t0, t1, f1, f2)
    if min(np.abs(drain_tones).min(), np.abs(port_tones).min()) < TONE_FLOOR:
        raise BufferError("a tone is missing from DRAIN or from the port")

    gain = port_tones / drain_tones
    at_im3 = np.array([2 * gain[0] - gain[1], 2 * gain[1] - gain[0]])
    carried = at_im3 * drain_im3
    return carried, port_im3 - carried


def im3_margin_db(drain, port, t0, t1, f1=TONES[0], f2=TONES[1]):
    """Return the side that sets the port's intercept and how far the buffer's own IM3 lies
    under the core's there, in dB (negative where the buffer's is the larger)."""
    carried, own = im3_shares(drain, port, t0, t1, f1, f2)
    _, port_im3 = phasors(*port, t0, t1, f1, f2)
    side = int(np.argmax(np.abs(port_im3)))
    if abs(own[side]) == 0:
        return SIDES[side], math.inf
    if abs(carried[side]) == 0:
        return SIDES[side], -math.inf
    return SIDES[side], 20 * math.log10(abs(carried[side]) / abs(own[side]))
