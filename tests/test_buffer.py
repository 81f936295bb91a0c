# Buffer margin tests

import cmath
import math

import numpy as np
import pytest

from kardis.buffer import BufferError, im3_margin_db, im3_shares
from kardis.spectrum import SpectrumError

T0, T1 = 3e-9, 8e-9
F1, F2 = 7.4e9, 7.6e9
TIME = np.linspace(0, 8e-9, 16001)
FREQUENCIES = (F1, F2, 2 * F1 - F2, 2 * F2 - F1)


def trace(levels):
    value = np.zeros_like(TIME)
    for frequency, level in zip(FREQUENCIES, levels):
        value += abs(level) * np.cos(2 * math.pi * frequency * TIME + cmath.phase(level))
    return TIME, value


def through_buffer(drain, gain, own):
    return [gain * level for level in drain[:2]] + [gain * drain[2] + own[0], gain * drain[3] + own[1]]


DRAIN = [0.1, 0.1, 1e-4, 1e-4]


def test_margin_of_known_levels():
    print("margin: core IM3 1e-4 at DRAIN, gain 0.5, buffer IM3 5e-6 in phase")
    side, margin = im3_margin_db(trace(DRAIN), trace(through_buffer(DRAIN, 0.5, [5e-6, 5e-6])), T0, T1)
    assert margin == pytest.approx(20.0, abs=0.05)
    assert side in ("lower", "upper")


def test_buffer_term_in_quadrature():
    print("margin: buffer IM3 at 90 degrees to the carried core's, gain with a phase")
    gain = 0.6 * cmath.exp(-0.7j)
    own = [1j * 3e-5 * gain / abs(gain)] * 2
    carried, found = im3_shares(trace(DRAIN), trace(through_buffer(DRAIN, gain, own)), T0, T1)

    # the window starts at T0, so compare magnitudes and the angle between the two terms
    assert np.allclose(np.abs(found), 3e-5, rtol=1e-3)
    assert np.allclose(np.abs(carried), 0.6e-4, rtol=1e-3)
    assert np.allclose(np.angle(found / carried), math.pi / 2, atol=1e-3)


def test_buffer_worse_than_core_is_negative():
    print("margin: buffer IM3 ten times the core's, on the lower side only")
    drain = [0.1, 0.1, 1e-5, 1e-5]
    side, margin = im3_margin_db(trace(drain), trace(through_buffer(drain, 0.5, [5e-5, 0])), T0, T1)
    assert side == "lower"
    assert margin == pytest.approx(-20.0, abs=0.05)


def test_upper_side_named():
    print("margin: the upper product sets the intercept")
    side, margin = im3_margin_db(trace(DRAIN), trace(through_buffer(DRAIN, 0.5, [0, 2e-4])), T0, T1)
    assert side == "upper"
    assert margin == pytest.approx(20 * math.log10(0.5e-4 / 2e-4), abs=0.05)


def test_missing_tone_fails():
    print("margin: port without tones")
    with pytest.raises(BufferError):
        im3_margin_db(trace(DRAIN), trace([0, 0, 1e-5, 1e-5]), T0, T1)


def test_short_trace_fails():
    print("margin: DRAIN trace ends before the window")
    time, value = trace(DRAIN)
    with pytest.raises(SpectrumError):
        im3_margin_db((time[:8000], value[:8000]), trace(through_buffer(DRAIN, 0.5, [5e-6, 5e-6])), T0, T1)
