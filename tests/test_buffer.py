# Buffer margin tests

import math

import numpy as np
import pytest

from kardis.buffer import BufferError, im3_margin_db
from kardis.spectrum import SpectrumError

T0, T1 = 3e-9, 8e-9
F1, F2 = 7.4e9, 7.6e9
TIME = np.linspace(0, 8e-9, 16001)


def trace(tone, im3):
    value = tone * (np.cos(2 * math.pi * F1 * TIME) + np.cos(2 * math.pi * F2 * TIME))
    value += im3 * (np.cos(2 * math.pi * (2 * F1 - F2) * TIME) + np.cos(2 * math.pi * (2 * F2 - F1) * TIME))
    return TIME, value


def test_margin_of_known_levels():
    print("margin: core IM3 1e-4 at DRAIN, gain 0.5, buffer IM3 5e-6 at RFOUT")
    margin = im3_margin_db(trace(0.1, 1e-4), trace(0.1, 0), trace(0.05, 5e-6), T0, T1)
    assert margin == pytest.approx(20.0, abs=0.05)


def test_block_level_scales_as_cube():
    print("margin: block driven 6 dB under DRAIN, so its IM3 counts 18 dB more")
    margin = im3_margin_db(trace(0.1, 1e-4), trace(0.05, 0), trace(0.025, 5e-6 / 8), T0, T1)
    assert margin == pytest.approx(20.0, abs=0.05)


def test_buffer_worse_than_core_is_negative():
    print("margin: buffer IM3 ten times the core's")
    margin = im3_margin_db(trace(0.1, 1e-5), trace(0.1, 0), trace(0.05, 5e-5), T0, T1)
    assert margin == pytest.approx(-20.0, abs=0.05)


def test_missing_tone_fails():
    print("margin: block output without tones")
    with pytest.raises(BufferError):
        im3_margin_db(trace(0.1, 1e-4), trace(0.1, 0), trace(0, 5e-6), T0, T1)


def test_dirty_drive_fails():
    print("margin: block drive with IM3 of its own")
    with pytest.raises(BufferError):
        im3_margin_db(trace(0.1, 1e-4), trace(0.1, 1e-3), trace(0.05, 5e-6), T0, T1)


def test_short_trace_fails():
    print("margin: DRAIN trace ends before the window")
    time, value = trace(0.1, 1e-4)
    with pytest.raises(SpectrumError):
        im3_margin_db((time[:8000], value[:8000]), trace(0.1, 0), trace(0.05, 5e-6), T0, T1)
