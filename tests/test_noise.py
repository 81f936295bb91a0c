# Noise figure tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from kardis.datasheet import noise_curve
from kardis.datasheet_inputs import SheetError
from kardis.raw import RawFileError

from helpers import poison, run_deck, shorten

BENCHES = Path(__file__).resolve().parent.parent / "benches"
LOSS_DB = 6.0
FREQUENCY = np.linspace(6e9, 9e9, 4)
TEMPERATURES = {"cold": -40.0, "hot": 85.0}


def pad_nf_db(celsius):
    loss = 10 ** (LOSS_DB / 10)
    return 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)


def pad_curve(path):
    frequency, nf = noise_curve(path)
    if len(frequency) != len(FREQUENCY) or not np.allclose(frequency, FREQUENCY, rtol=1e-12, atol=0):
        raise ValueError(f"{path}: {len(frequency)} points, not the four from 6 to 9 GHz")
    return nf


@pytest.fixture(scope="module")
def pad_raws(tmp_path_factory):
    raws = {}
    for name in TEMPERATURES:
        folder = tmp_path_factory.mktemp(f"pad_noise_{name}")
        run_deck(f"pad_noise_{name}.sp", folder, "pad_noise.raw")
        raws[name] = folder / "pad_noise.raw"
    return raws


# the bench's own formula

def test_bench_takes_shared_formula():
    bench = (BENCHES / "noise.sp").read_text()
    shared = (BENCHES / "noise_figure.inc").read_text()
    control = bench[bench.index(".control"):bench.index(".endc")]
    assert re.search(r"^\.include noise_figure\.inc$", control, re.MULTILINE), "noise.sp does not include the formula"
    assert not re.search(r"^let nf\s*=", bench, re.MULTILINE), "noise.sp computes nf itself"
    assert re.search(r"^RS src rfin 50 noisy=0$", bench, re.MULTILINE), "the source resistor of noise.sp makes noise"
    assert len(re.findall(r"^let nf\s*=", shared, re.MULTILINE)) == 1
    print("noise.sp takes nf from noise_figure.inc with a noiseless source")


# matched 6 dB pad at its physical temperature

@pytest.mark.parametrize("name", TEMPERATURES)
def test_pad_at_temperature(pad_raws, name):
    nf = pad_curve(pad_raws[name])
    expected = pad_nf_db(TEMPERATURES[name])
    print(f"pad at {TEMPERATURES[name]:g} C: NF from {nf.min():.4f} to {nf.max():.4f} dB, expected {expected:.4f} dB")
    np.testing.assert_allclose(nf, expected, rtol=0, atol=0.05)


def test_pad_follows_temperature(pad_raws):
    cold, hot = (pad_curve(pad_raws[name]) for name in TEMPERATURES)
    expected = pad_nf_db(TEMPERATURES["hot"]) - pad_nf_db(TEMPERATURES["cold"])
    print(f"NF rises by {hot.mean() - cold.mean():.4f} dB from -40 to 85 C, expected {expected:.4f} dB")
    assert expected > 1.0
    assert hot.mean() - cold.mean() == pytest.approx(expected, abs=0.05)


# damaged raw files

DAMAGE = [
    ("cut inside the values", lambda data: data[:-12], RawFileError, "truncated"),
    ("two points left", lambda data: shorten(data, 0, 2), ValueError, "2 points"),
    ("NaN at 8 GHz", lambda data: poison(data, 0, 2, 1), SheetError, "NaN"),
    ("garbled flags", lambda data: data.replace(b"Flags: real", b"Flags: rea1", 1), RawFileError, "garbled flags"),
    ("no nf vector", lambda data: data.replace(b"\t1\tnf\t", b"\t1\tnx\t", 1), SheetError, "no nf curve"),
]


@pytest.mark.parametrize("name, change, error, message", DAMAGE, ids=[row[0] for row in DAMAGE])
def test_refuses_damaged_raw(pad_raws, tmp_path, name, change, error, message):
    data = pad_raws["hot"].read_bytes()
    damaged = change(data)
    assert damaged != data, f"{name} left the file unchanged"
    path = tmp_path / "damaged.raw"
    path.write_bytes(damaged)
    with pytest.raises(error, match=message) as refusal:
        pad_curve(path)
    print(f"{name}: {str(refusal.value).splitlines()[0]}")


def test_refuses_missing_raw(tmp_path):
    with pytest.raises(RawFileError, match="no such"):
        pad_curve(tmp_path / "absent.raw")
    print("missing raw file refused")
