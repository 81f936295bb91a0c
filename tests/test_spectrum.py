# Tone amplitude and FFT floor tests

import math

import numpy as np
import pytest

from kardis.iip3 import WINDOW, dbm
from kardis.raw import RawFileError, read_raw
from kardis.spectrum import SpectrumError, relative_db, resample, tone_amplitudes

from helpers import CASES, poison, run_deck, shorten

T0, T1 = WINDOW



def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2e-12, 0.5e-12, int(stop / 0.2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-12], stop)


def db_error(measured, expected):
    return abs(20 * math.log10(abs(measured) / expected))


# synthetic tones on an uneven time grid

def test_on_bin_tones_read_exactly():
    time = uneven_time(8e-9)
    value = 0.2 + 0.1 * np.cos(2 * math.pi * 7.5e9 * time + 0.7) + 0.01 * np.sin(2 * math.pi * 15e9 * time)
    dc, tone, harmonic = tone_amplitudes(time, value, 4e-9, 8e-9, [0, 7.5e9, 15e9])
    print(f"7.5 GHz in 4 ns: {abs(tone):.6f} at {np.angle(tone):.4f} rad")
    assert db_error(tone, 0.1) < 0.01
    assert np.angle(tone) == pytest.approx(0.7, abs=1e-3)
    assert db_error(dc, 0.2) < 0.01 and abs(dc.imag) < 1e-9
    assert db_error(harmonic, 0.01) < 0.01
    assert np.angle(harmonic) == pytest.approx(-math.pi / 2, abs=1e-3)
    assert relative_db(time, value, 4e-9, 8e-9, 15e9, 7.5e9) == pytest.approx(-20, abs=0.01)


def test_off_bin_tone_is_refused():
    time = uneven_time(8e-9)
    value = 0.1 * np.cos(2 * math.pi * 7.5e9 * time)
    with pytest.raises(SpectrumError, match="37.500000 periods"):
        tone_amplitudes(time, value, T0, T1, [7.5e9])

    # the nearest bins of 37.5 periods would read about 3.9 dB low
    _, samples = resample(time, value, T0, T1)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    low = [20 * math.log10(spectrum[index] / 0.1) for index in (37, 38)]
    print(f"off-bin read of 7.5 GHz in 5 ns: {low[0]:.2f} and {low[1]:.2f} dB")
    assert all(abs(level - 20 * math.log10(2 / math.pi)) < 0.15 for level in low)


def test_window_edges_are_kept():
    time = uneven_time(8e-9)
    value = np.where(time < 4e-9, 0.05, 0.1) * np.sin(2 * math.pi * 7.5e9 * time)
    early = tone_amplitudes(time, value, 0, 4e-9, [7.5e9])[0]
    late = tone_amplitudes(time, value, 4e-9, 8e-9, [7.5e9])[0]
    print(f"before 4 ns {abs(early):.5f}, after {abs(late):.5f}")
    assert db_error(early, 0.05) < 0.01 and db_error(late, 0.1) < 0.01


@pytest.mark.parametrize("case, message", [
    ("swapped window", "empty"),
    ("window past the trace", "outside the trace"),
    ("tone above half the rate", "half the resampling rate"),
    ("negative tone", "no tone"),
    ("coarse trace", "samples a period"),
    ("NaN sample", "NaN"),
    ("time standing still", "must rise"),
    ("reference bin empty", "reference bin"),
])
def test_refuses(case, message):
    time = uneven_time(8e-9)
    value = 0.1 * np.cos(2 * math.pi * 7.5e9 * time)
    t0, t1, frequencies = 4e-9, 8e-9, [7.5e9]
    if case == "swapped window":
        t0, t1 = t1, t0
    elif case == "window past the trace":
        t1 = 9.2e-9
    elif case == "tone above half the rate":
        frequencies = [1e13]
    elif case == "negative tone":
        frequencies = [-7.5e9]
    elif case == "coarse trace":
        time = np.linspace(0, 8e-9, 401)
        value = 0.1 * np.cos(2 * math.pi * 7.5e9 * time)
    elif case == "NaN sample":
        value[len(value) * 3 // 4] = math.nan
    elif case == "time standing still":
        time[len(time) // 2] = time[len(time) // 2 - 1]
    elif case == "reference bin empty":
        value = np.zeros_like(time)

    print("refused:", case)
    with pytest.raises(SpectrumError, match=message):
        if case == "reference bin empty":
            relative_db(time, value, t0, t1, 15e9, 7.5e9)
        else:
            tone_amplitudes(time, value, t0, t1, frequencies)


# FFT floor of a linear circuit with the bench settings

@pytest.fixture(scope="module")
def attenuator_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator_twotone")
    run_deck("attenuator_twotone.sp", folder, "attenuator_twotone.raw")
    return folder / "attenuator_twotone.raw"


def floor_db(path):
    time, value = read_raw(path)[0].trace("v(out)")
    return [relative_db(time, value, T0, T1, im3, tone) for im3, tone in ((7.2e9, 7.4e9), (7.8e9, 7.6e9))]


def test_include_holds_bench_settings():
    lines = (CASES.parent.parent / "benches" / "twotone.inc").read_text().splitlines()
    assert lines[0].startswith("*")
    assert ".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9" in lines
    assert ".tran 0.5p 7n 0 0.5p" in lines
    assert ".include ../../benches/twotone.inc" in (CASES / "attenuator_twotone.sp").read_text()


def test_attenuator_levels(attenuator_raw):
    plot = read_raw(attenuator_raw)[0]
    inputs = tone_amplitudes(*plot.trace("v(in)"), T0, T1, [7.4e9, 7.6e9])
    outputs = tone_amplitudes(*plot.trace("v(out)"), T0, T1, [7.4e9, 7.6e9])
    print("input", [f"{dbm(level):.3f}" for level in inputs],
          "output", [f"{dbm(level):.3f}" for level in outputs], "dBm")
    assert all(dbm(level) == pytest.approx(-25, abs=0.01) for level in inputs)
    assert all(dbm(level) == pytest.approx(-31, abs=0.01) for level in outputs)


def test_attenuator_floor(attenuator_raw):
    floor = floor_db(attenuator_raw)
    print(f"IM3 bins under the tones: {floor[0]:.1f} and {floor[1]:.1f} dB")
    assert all(level <= -100 for level in floor)


# damaged raw files


@pytest.mark.parametrize("case, error, message", [
    ("cut inside the data", RawFileError, "truncated"),
    ("run stopped at 6 ns", SpectrumError, "outside the trace"),
    ("NaN in the window", SpectrumError, "NaN"),
    ("garbled header", RawFileError, "garbled"),
])
def test_floor_refuses_damaged_raw(attenuator_raw, tmp_path, case, error, message):
    data = attenuator_raw.read_bytes()
    damaged = {
        "cut inside the data": lambda: data[:-1000],
        "run stopped at 6 ns": lambda: shorten(data, 0, 12000),
        "NaN in the window": lambda: poison(data, 0, 10000, 1),
        "garbled header": lambda: data.replace(b"No. Variables: 3", b"No. Variables: three"),
    }[case]()
    assert damaged != data
    path = tmp_path / "damaged.raw"
    path.write_bytes(damaged)
    with pytest.raises(error, match=message) as refusal:
        floor_db(path)
    print(f"{case}: {refusal.value}")
