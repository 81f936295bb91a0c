# Loop probe tests

import re
import subprocess

import numpy as np
import pytest

from helpers import CASES


def analytic_loop(frequency, gain1):
    omega = 2j * np.pi * frequency
    stage_a = gain1 * 1e3 / (1 + omega * 1e3 * 10e-12)
    feedback = 10e3 + 1 / (omega * 10e-15)
    stage_b = 1e-3 / (1 / 1e3 + omega * 1e-12 + 1 / feedback)
    divider = (1 / (omega * 10e-15)) / feedback
    return stage_a * stage_b * divider


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)}


def run_known(folder, gain1):
    deck = (CASES / "loop_known.sp").read_text().replace(".param gain1=10m", f".param gain1={gain1}")
    deck = deck.replace("../../benches/", str(CASES.parent.parent / "benches") + "/")
    (folder / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    print(f"ran the known loop with gain1 = {gain1}")
    return result.stdout + result.stderr


def test_known_loop_gain_and_margin(tmp_path):
    found = figures(run_known(tmp_path, "10m"))
    frequency = np.logspace(3, 11, 200001)
    loop = analytic_loop(frequency, 10e-3)
    crossing = np.nonzero(np.abs(loop) < 1)[0][0]
    margin = 180 + np.degrees(np.unwrap(np.angle(loop)))[crossing]
    print(f"probe: DC gain {found['dc_loop_gain']:.4f}, crossover {found['crossover_mhz']:.2f} MHz, "
          f"margin {found['phase_margin_deg']:.2f} deg; analytic {frequency[crossing] / 1e6:.2f} MHz, {margin:.2f} deg")
    assert found["dc_loop_gain"] == pytest.approx(abs(loop[0]), rel=1e-3)
    assert found["crossover_mhz"] == pytest.approx(frequency[crossing] / 1e6, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_without_crossover_gives_no_margin(tmp_path):
    text = run_known(tmp_path, "0.5m")
    found = figures(text)
    print(f"loop gain under 1: {found}")
    assert found["dc_loop_gain"] == pytest.approx(0.5, rel=1e-3)
    assert "phase_margin_deg" not in found
    assert re.search(r"error", text, flags=re.IGNORECASE)
