# Settling time tests

import numpy as np
import pytest

from kardis.settle import SettleError, settle_time


def ramp_and_decay(tau, stop=5e-6, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-9, 2e-9, size=int(stop / 1e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    current = -18e-3 * (1 + 0.5 * np.exp(-np.maximum(time - 100e-9, 0) / tau))
    current[time < 100e-9] = -18e-3 * time[time < 100e-9] / 100e-9
    return time, current


def test_known_settling():
    # an overshoot of 50 % decaying with tau enters the 1 % band after tau ln 50
    for tau in (50e-9, 400e-9):
        time, current = ramp_and_decay(tau)
        settle, final = settle_time(time, current, 100e-9)
        print(f"tau {tau * 1e9:.0f} ns: settle {settle * 1e9:.1f} ns, expected {tau * np.log(50) * 1e9:.1f} ns")
        assert settle == pytest.approx(tau * np.log(50), abs=3e-9)
        assert final == pytest.approx(-18e-3, rel=1e-4)


def test_settled_from_the_start():
    time = np.linspace(0, 2e-6, 2001)
    settle, _ = settle_time(time, np.full_like(time, 5e-3), 100e-9)
    assert settle == 0.0


@pytest.mark.parametrize("case, message", [
    ("still moving", "still moving"),
    ("settles at zero", "zero"),
    ("NaN", "NaN"),
    ("too short", "before the final span"),
    ("lengths differ", "differ"),
])
def test_refuses(case, message):
    time, current = ramp_and_decay(50e-9)
    if case == "still moving":
        current = current * (1 + time / 5e-6)
    elif case == "settles at zero":
        current = np.zeros_like(time)
    elif case == "NaN":
        current[100] = np.nan
    elif case == "too short":
        keep = time < 0.4e-6
        time, current = time[keep], current[keep]
    elif case == "lengths differ":
        current = current[:-1]
    print("refused:", case)
    with pytest.raises(SettleError, match=message):
        settle_time(time, current, 100e-9)
