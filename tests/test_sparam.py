# S-parameter figure tests


import numpy as np
import pytest
import skrf

from kardis.sparam import TouchstoneError, band_figures, read_touchstone, rollett
from kardis.worst import WorstCaseError

from helpers import run_deck




@pytest.fixture(scope="module")
def attenuator_s2p(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator_sp")
    run_deck("attenuator_sp.sp", folder, "attenuator_sp.s2p")
    return folder / "attenuator_sp.s2p"


# matched 6 dB attenuator from ngspice

def test_attenuator_k_and_delta(attenuator_s2p):
    sparameters = read_touchstone(attenuator_s2p)
    np.testing.assert_allclose(sparameters.frequency, np.linspace(1e9, 20e9, 39), rtol=1e-12)

    # S11 = S22 = 0 and S21 = S12 = g give K = (1 + g**4) / (2 g**2) and |delta| = g**2
    gain = 10 ** (-6 / 20)
    k = (1 + gain ** 4) / (2 * gain ** 2)
    delta = gain ** 2
    print(f"K {sparameters.k[0]:.6f} (closed form {k:.6f}), |delta| {sparameters.delta[0]:.6f} ({delta:.6f})")
    np.testing.assert_allclose(sparameters.k, k, rtol=1e-5)
    np.testing.assert_allclose(sparameters.delta, delta, rtol=1e-5)
    np.testing.assert_allclose(sparameters.s21_db, -6.0, atol=1e-4)
    assert np.all(sparameters.s11_db < -100)

    figures = band_figures(sparameters)
    print(figures)
    assert figures["k_min"] == pytest.approx(k, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-5)
    assert figures["s21_min_db"] == pytest.approx(-6.0, abs=1e-4)
    assert figures["s11_max_db"] < -100


def test_rollett_matches_scikit_rf():
    rng = np.random.default_rng(5)
    s = 0.5 * (rng.normal(size=(50, 2, 2)) + 1j * rng.normal(size=(50, 2, 2)))
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, 51), unit="GHz"), s=s, z0=50)
    k, delta = rollett(s)
    np.testing.assert_allclose(k, network.stability, rtol=1e-12)
    np.testing.assert_allclose(delta, np.abs(np.linalg.det(s)), rtol=1e-12)
    print(f"K from {k.min():.3f} to {k.max():.3f} agrees with scikit-rf")


# band picks on a network whose worst points lie just outside the bands

def designed_network():
    frequency = np.arange(1, 43) * 0.5e9
    s21_db = np.full(len(frequency), 15.0)
    s11_db = np.full(len(frequency), -20.0)
    s22 = np.full(len(frequency), 0.1)
    product = np.full(len(frequency), 0.1)
    at = {round(value / 0.5e9): index for index, value in enumerate(frequency)}

    # S21 and S11 near the 6 and 9 GHz edges
    s21_db[at[11]], s21_db[at[12]], s21_db[at[18]], s21_db[at[19]] = 4.0, 10.0, 11.0, 3.0
    s11_db[at[11]], s11_db[at[12]], s11_db[at[18]], s11_db[at[19]] = -3.0, -12.0, -9.0, -2.0

    # S22 worst inside the band at 6.5 GHz, larger just outside it
    s22[at[11]], s22[at[13]] = 0.5, 0.3

    # K from a large S22 near 1 GHz, |delta| from |S12 S21| near 20 GHz
    s22[at[1]], s22[at[2]] = 0.99, 0.95
    product[at[40]], product[at[41]] = 0.3, 0.5

    s21 = 10 ** (s21_db / 20)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (s11_db / 20)
    s[:, 1, 0] = s21
    s[:, 0, 1] = product / s21
    s[:, 1, 1] = s22
    return frequency, s


def write_network(folder, name, frequency, s):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    network.write_touchstone(name, dir=str(folder))
    return folder / f"{name}.s2p"


def test_band_edges(tmp_path):
    frequency, s = designed_network()
    sparameters = read_touchstone(write_network(tmp_path, "designed", frequency, s))
    figures = band_figures(sparameters)
    k, delta = rollett(s)
    index = {round(value / 0.5e9): position for position, value in enumerate(frequency)}
    print(figures)

    # the worst in-band points sit on the edges, worse ones just outside
    assert figures["s21_min_db"] == pytest.approx(10.0, abs=1e-9)
    assert figures["s21_ripple_db"] == pytest.approx(15.0 - 10.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-9.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-9)
    assert figures["k_min"] == pytest.approx(k[index[2]], rel=1e-9)
    assert figures["delta_max"] == pytest.approx(delta[index[40]], rel=1e-9)
    assert k[index[1]] < k[index[2]] < np.delete(k, [index[1], index[2]]).min()
    assert delta[index[41]] > delta[index[40]] > np.delete(delta, [index[40], index[41]]).max()


def test_band_must_hold_points(tmp_path):
    frequency, s = designed_network()
    sparameters = read_touchstone(write_network(tmp_path, "designed", frequency, s))
    with pytest.raises(WorstCaseError, match="no point"):
        band_figures(sparameters, gain_band=(6.1e9, 6.4e9))
    with pytest.raises(TouchstoneError, match="empty"):
        band_figures(sparameters, gain_band=(9e9, 6e9))
    with pytest.raises(TouchstoneError, match="does not cover"):
        band_figures(sparameters, stability_band=(1e9, 22e9))

    # a file that holds no point in the gain band
    outside = (frequency < 6e9) | (frequency > 9e9)
    sparameters = read_touchstone(write_network(tmp_path, "gap", frequency[outside], s[outside]))
    with pytest.raises(WorstCaseError, match="no point"):
        band_figures(sparameters)
    print("bands without points refused")


# damaged Touchstone files

def change_row(text, frequency, change):
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines):
        if line.split() and line.split()[0] == frequency:
            lines[number] = change(line)
            return "".join(lines)
    raise AssertionError(f"no row at {frequency}")


DAMAGE = [
    ("cut inside a row", lambda text: text[:text.index(" 1.950000e+10") + 40], TouchstoneError, "truncated"),
    ("cut after a row", lambda text: text[:text.index(" 1.550000e+10")], TouchstoneError, "does not cover"),
    ("garbled number", lambda text: change_row(text, "7.000000e+09", lambda line: line.replace("e-01", "e-0I", 1)),
     TouchstoneError, "garbled line"),
    ("missing number", lambda text: change_row(text, "7.000000e+09", lambda line: line.rstrip()[:-14] + "\n"),
     TouchstoneError, "8 numbers"),
    ("NaN", lambda text: change_row(text, "7.000000e+09", lambda line: line.replace("5.011872e-01", "nan", 1)),
     TouchstoneError, "NaN"),
    ("rows swapped", lambda text: text.replace(" 7.000000e+09", " 7.600000e+09", 1), TouchstoneError, "does not rise"),
    ("no option line", lambda text: text.replace("# Hz S RI R 50\n", ""), TouchstoneError, "option lines"),
    ("other reference", lambda text: text.replace("# Hz S RI R 50", "# Hz S RI R 75"), TouchstoneError, "reference"),
    ("bad option line", lambda text: text.replace("# Hz S RI R 50", "# Hz S XY R 50"), TouchstoneError, "scikit-rf"),
]


@pytest.mark.parametrize("name, change, error, message", DAMAGE, ids=[row[0] for row in DAMAGE])
def test_refuses_damaged_touchstone(attenuator_s2p, tmp_path, name, change, error, message):
    text = attenuator_s2p.read_text()
    damaged = change(text)
    assert damaged != text, f"{name} left the file unchanged"
    path = tmp_path / "damaged.s2p"
    path.write_text(damaged)
    with pytest.raises(error, match=message) as refusal:
        band_figures(read_touchstone(path))
    print(f"{name}: {refusal.value}")


def test_refuses_missing_touchstone(tmp_path):
    with pytest.raises(TouchstoneError, match="no such"):
        read_touchstone(tmp_path / "absent.s2p")
