# Two-tone intercept tests

import math

import numpy as np
import pytest

from kardis.iip3 import WINDOW, IIP3Error, amplitude, dbm, iip3_two_levels, im3_slope, intercept, two_tone_powers
from kardis.raw import RawFileError, read_raw
from kardis.spectrum import SpectrumError, tone_amplitudes

from helpers import poison, run_deck, shorten

T0, T1 = WINDOW
F1, F2 = 7.4e9, 7.6e9
LEVELS = (-30.0, -25.0)



def uneven_time(stop, seed):
    steps = np.random.default_rng(seed).uniform(0.2e-12, 0.5e-12, int(stop / 0.2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-12], stop)


# Powers here are those of a peak amplitude A across 50 ohm, A**2 / 100 ohm. A tone of available
# power P from 50 ohm therefore has amplitude sqrt(100 ohm * P) at a matched input.
def input_amplitude(pin_dbm):
    return math.sqrt(100 * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_iip3_dbm(a1, a3):
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / 100 / 1e-3)


def two_tone(pin_dbm, shape, seed):
    time = uneven_time(8e-9, seed)
    peak = input_amplitude(pin_dbm)
    x = peak * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    return time, shape(time, x, peak)


def traces(shape):
    return [two_tone(level, shape, seed) for level, seed in zip(LEVELS, (11, 12))]


# conventions

def test_power_convention():
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm(-0.1j) == pytest.approx(-10.0, abs=1e-12)
    assert dbm(0.0) == -math.inf
    assert amplitude(10.0) == pytest.approx(1.0, rel=1e-12)
    assert amplitude(-25.0) == pytest.approx(input_amplitude(-25.0), rel=1e-12)


def test_intercept_takes_worse_side_and_mean_fundamental():
    for fundamental in ([-13.0, -15.0], [-15.0, -13.0]):
        for im3 in ([-63.0, -60.0], [-60.0, -63.0]):
            assert intercept(-25.0, fundamental, im3) == pytest.approx(-2.0, abs=1e-12)


@pytest.mark.parametrize("rise, accepted", [
    (13.75, True), (15.0, True), (16.25, True), (13.25, False), (16.75, False), (10.0, False), (25.0, False),
])
def test_slope_limits(rise, accepted):
    if accepted:
        assert im3_slope(-30.0, -90.0, -25.0, -90.0 + rise) == pytest.approx(rise / 5, abs=1e-12)
    else:
        with pytest.raises(IIP3Error, match="outside 2.7 to 3.3"):
            im3_slope(-30.0, -90.0, -25.0, -90.0 + rise)


def test_slope_needs_rising_levels():
    with pytest.raises(IIP3Error, match="must rise"):
        im3_slope(-25.0, -75.0, -30.0, -90.0)


def test_refuses_tone_pair():
    time, value = two_tone(-25.0, lambda time, x, peak: x, 3)
    with pytest.raises(IIP3Error, match="two-tone"):
        two_tone_powers(time, value, T0, T1, F2, F1)


# synthetic cubic through the whole chain

@pytest.mark.parametrize("a1, a3", [(4.0, -4 / 3 * 4.0 / 0.1), (10.0, -2.0), (2.0, 10.0)])
def test_cubic_intercept(a1, a3):
    low, high = traces(lambda time, x, peak: a1 * x + a3 * x ** 3)
    iip3, slope = iip3_two_levels(low, high, T0, T1, *LEVELS, F1, F2)
    expected = cubic_iip3_dbm(a1, a3)
    print(f"a1 {a1:g}, a3 {a3:g}: IIP3 {iip3:.3f} dBm, expected {expected:.3f} dBm, slope {slope:.3f}")
    assert iip3 == pytest.approx(expected, abs=0.2)
    assert slope == pytest.approx(3.0, abs=0.02)


def test_cubic_intercept_from_stronger_side():
    a1, a3 = 4.0, -4 / 3 * 4.0 / 0.1

    # Double the product at 2 f2 - f1 and cancel half of the one at 2 f1 - f2 at -25 dBm. The
    # cancelling term grows with the fifth power, so only the upper side keeps a slope of 3.
    def shape(time, x, peak):
        cancel = 0.5 * (peak / input_amplitude(LEVELS[1])) ** 2
        upper = 0.75 * a3 * peak ** 3 * np.cos(2 * math.pi * (2 * F2 - F1) * time)
        lower = -cancel * 0.75 * a3 * peak ** 3 * np.cos(2 * math.pi * (2 * F1 - F2) * time)
        return a1 * x + a3 * x ** 3 + upper + lower

    iip3, slope = iip3_two_levels(*traces(shape), T0, T1)
    expected = cubic_iip3_dbm(a1, a3) - 10 * math.log10(2)
    print(f"upper side 6 dB up, lower side half cancelled: IIP3 {iip3:.3f} dBm, expected {expected:.3f} dBm")
    assert iip3 == pytest.approx(expected, abs=0.2)
    assert slope == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("name, shape, grows", [
    ("second-order odd", lambda time, x, peak: 4.0 * x - 2.0 * x * np.abs(x), "2.0"),
    ("fifth-order", lambda time, x, peak: 4.0 * x - 2000.0 * x ** 5, "5.0"),
])
def test_refuses_slope_not_near_three(name, shape, grows):
    with pytest.raises(IIP3Error, match=f"IM3 grows {grows}") as refusal:
        iip3_two_levels(*traces(shape), T0, T1)
    print(f"{name}: {refusal.value}")


# ideal cubic in ngspice with the bench settings

@pytest.fixture(scope="module")
def cubic_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic_twotone")
    run_deck("cubic_twotone.sp", folder, "cubic_twotone.raw")
    return folder / "cubic_twotone.raw"


def measure(path):
    low, high = read_raw(path)
    return iip3_two_levels(low.trace("v(out)"), high.trace("v(out)"), T0, T1)


def test_ngspice_cubic(cubic_raw):
    plots = read_raw(cubic_raw)
    assert len(plots) == 2
    for plot, level in zip(plots, LEVELS):
        inputs = tone_amplitudes(*plot.trace("v(in)"), T0, T1, [F1, F2])
        assert all(dbm(tone) == pytest.approx(level, abs=0.01) for tone in inputs)

    iip3, slope = measure(cubic_raw)
    expected = cubic_iip3_dbm(4.0, -4 / 3 * 4.0 / 0.1)
    print(f"ngspice cubic: IIP3 {iip3:.3f} dBm, expected {expected:.3f} dBm, slope {slope:.3f}")
    assert iip3 == pytest.approx(expected, abs=0.2)
    assert slope == pytest.approx(3.0, abs=0.02)


# damaged raw files


@pytest.mark.parametrize("case, error, message", [
    ("cut inside the second plot", RawFileError, "plot 2 .*truncated"),
    ("second run stopped at 6 ns", SpectrumError, "outside the trace"),
    ("NaN in the second window", SpectrumError, "NaN"),
    ("garbled flags", RawFileError, "garbled flags"),
])
def test_refuses_damaged_raw(cubic_raw, tmp_path, case, error, message):
    data = cubic_raw.read_bytes()
    damaged = {
        "cut inside the second plot": lambda: data[:-5000],
        "second run stopped at 6 ns": lambda: shorten(data, 1, 12000),
        "NaN in the second window": lambda: poison(data, 1, 10000, 1),
        "garbled flags": lambda: data.replace(b"Flags: real", b"Flags: rea1", 1),
    }[case]()
    assert damaged != data
    path = tmp_path / "damaged.raw"
    path.write_bytes(damaged)
    with pytest.raises(error, match=message) as refusal:
        measure(path)
    print(f"{case}: {refusal.value}")
