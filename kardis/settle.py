# Settling time of a supply current

import numpy as np


class SettleError(ValueError):
    pass


def settle_time(time, current, start, band=0.01, final_span=0.5e-6):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise SettleError("the trace is empty or its vectors differ in length")
    if not np.all(np.isfinite(current)):
        raise SettleError("the trace holds a NaN or an infinite value")
    if time[-1] - final_span <= start:
        raise SettleError("the run ends before the final span starts")

    # final value from the last span of the run
    final = np.mean(current[time >= time[-1] - final_span])
    if final == 0:
        raise SettleError("the current settles at zero")

    # last sample outside the band after the start
    outside = np.nonzero((time > start) & (np.abs(current - final) > band * abs(final)))[0]
    if not outside.size:
        return 0.0, final
    if time[outside[-1]] >= time[-1] - final_span:
        raise SettleError("the current is still moving at the end of the run")
    return time[outside[-1]] - start, final
