# Model fit and Verilog-A model tests

import cmath
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kardis import decks
from kardis.fitbench import AGREEMENT, BenchError, check
from kardis.iip3 import iip3_two_levels
from kardis.model import Cubic, FitError, Paths, branch, fit, lag_pole, pole_response, taylor
from kardis.raw import read_raw

from helpers import CASES

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "kardis.osdi"


def cubic_iip3_dbm(a1, a3):
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / 100 / 1e-3)


# polynomial fit

def sweep(function, span=0.5, points=81):
    volts = np.linspace(-span, span, points)
    return volts, function(volts)


@pytest.mark.parametrize("c1, c2, c3", [(2e-3, 1e-3, -1.5e-3), (-5.0, 2.0, 4.0), (0.03, -0.05, 0.045)])
def test_taylor_recovers_known_cubic(c1, c2, c3):
    volts, values = sweep(lambda v: 0.3 + c1 * v + c2 * v ** 2 + c3 * v ** 3 + 0.2 * c3 * v ** 5)
    found = taylor(volts, values)
    print(f"known {c1:g} {c2:g} {c3:g}, found {found.c1:.6g} {found.c2:.6g} {found.c3:.6g}")
    assert found.c1 == pytest.approx(c1, rel=1e-6)
    assert found.c2 == pytest.approx(c2, rel=1e-6)
    assert found.c3 == pytest.approx(c3, rel=1e-6)


@pytest.mark.parametrize("case, volts, values, message", [
    ("NaN point", np.linspace(-1, 1, 41), np.where(np.arange(41) == 7, np.nan, 1.0), "NaN"),
    ("too few points", np.linspace(-1, 1, 6), np.linspace(0, 1, 6), "cannot fit"),
    ("falling sweep", np.linspace(1, -1, 41), np.linspace(0, 1, 41), "straddle|rise"),
    ("one-sided sweep", np.linspace(0.1, 1, 41), np.linspace(0, 1, 41), "straddle"),
    ("lengths differ", np.linspace(-1, 1, 41), np.linspace(0, 1, 40), "matching"),
    ("text", ["a"] * 41, ["b"] * 41, "not numbers"),
    ("flat", np.linspace(-1, 1, 41), np.ones(41), "flat"),
    ("step", np.linspace(-1, 1, 41), np.where(np.linspace(-1, 1, 41) > 0.3, 1.0, 0.0), "leaves"),
])
def test_taylor_refuses_garbled_sweep(case, volts, values, message):
    with pytest.raises(FitError, match=message) as refusal:
        taylor(volts, values)
    print(f"{case}: {refusal.value}")


def test_compose_matches_swept_cascade():
    stage = Cubic(-5.0, -1.8, 4.2)
    pair = Cubic(2.1e-3, 1.0e-3, -1.6e-3)
    composed = pair.compose(stage, 0.9)
    volts, values = sweep(lambda u: sum(c * (0.9 * (stage.c1 * u + stage.c2 * u ** 2 + stage.c3 * u ** 3)) ** k
                                        for k, c in ((1, pair.c1), (2, pair.c2), (3, pair.c3))), span=0.05)
    found = taylor(volts, values)
    print(f"composed {composed}, swept {found}")
    for got, want in zip((found.c1, found.c2, found.c3), (composed.c1, composed.c2, composed.c3)):
        assert got == pytest.approx(want, rel=1e-4)
    assert composed.c3 > 0, "an inverting stage turns the pair's compressive cubic over"


# branches and the whole fit

def test_lag_pole():
    assert lag_pole(-math.pi / 4, 7.5e9) == pytest.approx(7.5e9)
    assert cmath.phase(pole_response(lag_pole(-0.3, 7.5e9), 7.5e9)) == pytest.approx(-0.3)
    with pytest.raises(FitError, match="no first-order lag"):
        lag_pole(0.2)


def test_branch_keeps_phasors():
    first, cubic = 0.03 * cmath.exp(-0.2j), -0.02 * cmath.exp(-0.5j)
    model = branch(first, 0.0, cubic, 0.0)
    response = pole_response(model.pole_hz)
    assert 0.75 * model.a3 * abs(response) ** 2 * response == pytest.approx(cubic, rel=1e-9)
    assert abs(model.a1 * response) == pytest.approx(abs(first), rel=1e-9)
    assert model.a1 > 0 and model.a3 < 0


def real_paths(**changes):
    values = dict(gate=2.0, vgs=1.0, stage1_in=1.8, s1=-9.0, pair_in=-8.1, z_x=100.0, z_d=50.0)
    values.update(changes)
    return Paths(**{key: complex(value) for key, value in values.items()})


def test_fit_of_known_circuit():
    # M1 alone: the pair has no current, stage 1 has a gain of 5 into 200 ohm
    main = Cubic(0.04, 0.0, -0.4)
    stage1 = Cubic(0.025, 0.0, 0.0)
    pair = Cubic(1e-9, 0.0, 0.0)
    result = fit(main, stage1, pair, 200.0, real_paths())
    a1 = 0.04 * 0.5 * 2 * 100
    a3 = 0.75 * -0.4 * 0.5 ** 3 * 0.5 * 2 ** 3 * 100
    print(f"IIP3 of the fit {result.iip3_dbm():.3f} dBm, by hand {10 * math.log10(abs(a1 / a3) / 100 / 1e-3):.3f} dBm")
    assert result.iip3_dbm() == pytest.approx(10 * math.log10(abs(a1 / a3) / 100 / 1e-3), abs=0.01)
    assert result.stage1_dc_gain == pytest.approx(5.0)
    assert result.stage1_ac_gain == pytest.approx(5.0)
    assert result.stage1_circuit_gain == pytest.approx(5.0)


def test_stage1_check_reads_the_stage_driven_alone():
    # the whole circuit's S1 holds 20 % more than the stage makes, fed from the main path;
    # the check is made against the stage's own transfer, and the circuit's is kept beside it
    main = Cubic(0.04, 0.0, -0.4)
    stage1 = Cubic(0.025, 0.0, 0.0)
    pair = Cubic(1e-9, 0.0, 0.0)
    paths = real_paths()
    fed = real_paths(s1=paths.s1 * 1.2)
    result = fit(main, stage1, pair, 200.0, fed, stage1_own=complex(-5.0))
    # a capacitive load: the own gain is taken back through the load's phase, not its own lag
    loaded = fit(main, stage1, pair, 200.0 * cmath.exp(-0.5j), fed, stage1_own=-5.0 * cmath.exp(-0.7j))
    assert loaded.stage1_ac_gain == pytest.approx(5.0 / math.cos(0.5))
    assert result.stage1_ac_gain == pytest.approx(5.0)
    assert result.stage1_circuit_gain == pytest.approx(6.0)
    assert result.stage1_error == pytest.approx(0.0)
    assert fit(main, stage1, pair, 200.0, fed).stage1_error == pytest.approx(5.0 / 6.0 - 1)
    with pytest.raises(FitError):
        fit(main, stage1, pair, 200.0, fed, stage1_own=complex(0.0))


def test_fit_cancels_with_opposite_cubic():
    main = Cubic(0.04, 0.0, -0.4)
    stage1 = Cubic(0.025, 0.0, 0.0)
    pair = Cubic(2e-3, 0.0, -2e-4)
    result = fit(main, stage1, pair, 200.0, real_paths())
    print(f"cancelled ratio {result.cancelled_ratio:.3f}, residual {result.residual_ratio:.3f}")
    assert result.cancelled_ratio == pytest.approx(0.75 * 2e-4 * 4.5 ** 3 * 0.9 ** 3 / 0.01875, rel=1e-6)
    assert result.residual_ratio == pytest.approx(1 - result.cancelled_ratio, rel=1e-6)
    swapped = fit(main, stage1, Cubic(2e-3, 0.0, 2e-4), 200.0, real_paths())
    assert swapped.residual_ratio > 1, "a pair with the other sign adds to M1's cubic"


def test_fit_takes_in_band_scales():
    main = Cubic(0.04, 0.0, -0.4)
    stage1 = Cubic(0.025, 0.0, 0.0)
    pair = Cubic(2e-3, 0.0, -2e-4)
    plain = fit(main, stage1, pair, 200.0, real_paths())

    # a main cubic twice the DC one and turned over, a CDS cubic of 0.3 per cubed volt at GATE
    wanted = -2 * plain.main_im3
    cds = 0.3 * cmath.exp(-0.4j)
    gain = 1.1 * (plain.main_a1 + plain.cds_a1)
    scaled = fit(main, stage1, pair, 200.0, real_paths(), wanted, gain, cds)
    print(f"main scale {scaled.main_scale:.3f}, a1 scale {scaled.main_first:.3f}, CDS scale {scaled.cds_scale:.3f}")
    assert scaled.main_im3 == pytest.approx(wanted, rel=1e-9)
    assert scaled.main_scale == pytest.approx(-2.0, rel=1e-9)
    assert scaled.cds_im3 == pytest.approx(cds * 2 * 100 * 2 ** 2, rel=1e-9)
    assert abs(scaled.main_a1 + scaled.cds_a1) == pytest.approx(abs(gain), rel=1e-9)
    with pytest.raises(FitError, match="main path"):
        fit(main, stage1, pair, 200.0, real_paths(), 0.0)


def test_fit_refuses_missing_phasor():
    with pytest.raises(FitError, match="z_d"):
        fit(Cubic(0.04, 0, -0.4), Cubic(0.025, 0, 0), Cubic(1e-3, 0, 0), 200.0, real_paths(z_d=0))
    with pytest.raises(FitError, match="load"):
        fit(Cubic(0.04, 0, -0.4), Cubic(0.025, 0, 0), Cubic(1e-3, 0, 0), -200.0, real_paths())


class Checked:
    def __init__(self, error):
        self.result = type("Result", (), {"stage1_error": error, "stage1_dc_gain": 5.0 * (1 + error),
                                          "stage1_ac_gain": 5.0})()


@pytest.mark.parametrize("error, passes", [(0.0, True), (0.099, True), (-0.099, True), (0.11, False),
                                           (-0.11, False), (1.0, False), (math.nan, False)])
def test_stage1_agreement(error, passes):
    if passes:
        check(Checked(error))
    else:
        with pytest.raises(BenchError, match="divided out"):
            check(Checked(error))
    assert AGREEMENT == 0.10


def test_decks_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(decks.DeckError, match="SIGNOFF_HEADER"):
        decks.circuit()


# the Verilog-A model in ngspice

def run_model_deck(deck, folder):
    assert MODEL.is_file(), f"{MODEL} is missing, so make model has not run"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{MODEL}'\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    print(f"ran {deck} in {folder}")
    return result.stdout


@pytest.fixture(scope="module")
def model_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_cubic")
    run_model_deck("model_cubic.sp", folder)
    return folder / "model_cubic.raw"


def test_model_noise_figure(tmp_path):
    output = run_model_deck("model_noise.sp", tmp_path)
    figures = [line.split("=")[1] for line in output.splitlines() if line.startswith("nf_db =")]
    assert len(figures) == 1, output[-2000:]
    print(f"model noise figure {float(figures[0]):.3f} dB, set to 5 dB")
    assert float(figures[0]) == pytest.approx(5.0, abs=0.05)


def test_model_two_tone(model_raw):
    low, high = read_raw(model_raw)
    iip3, slope = iip3_two_levels(low.trace("v(out)"), high.trace("v(out)"), 3e-9, 8e-9)
    expected = cubic_iip3_dbm(2 * 0.04, 8 * -0.4)
    print(f"model IIP3 {iip3:.3f} dBm, expected {expected:.3f} dBm, slope {slope:.3f}")
    assert iip3 == pytest.approx(expected, abs=0.2)
    assert slope == pytest.approx(3.0, abs=0.02)

    # gain: gin 2 times a1 0.04 times rt 100 into the matched port
    time, output = low.trace("v(out)")
    _, source = low.trace("v(in)")
    inside = time > 3e-9
    assert np.ptp(output[inside]) / np.ptp(source[inside]) == pytest.approx(8.0, rel=0.05)


# mismatch switch and the reach of the block benches

def test_mismatch_only_keeps_named_devices():
    cells = (CASES / "mismatch_cells.spice").read_text()
    kept = decks.mismatch_only(cells, ["pair_cell/XMN", "bias_cell/XC"])
    lines = {line.split()[0]: line for line in kept.splitlines() if line and line[0] == "X"}
    print("\n".join(lines.values()))
    assert not lines["XMN"].endswith("mm_ok=0")
    assert not lines["XC"].endswith("mm_ok=0")
    for name in ("XMP", "XR", "XMR"):
        assert lines[name].endswith("mm_ok=0")
    assert not lines["XP"].endswith("mm_ok=0"), "the wire load has no mismatch to switch"


def test_mismatch_only_keeps_a_named_array():
    cells = (CASES / "mismatch_cells.spice").read_text()
    kept = decks.mismatch_only(cells, ["pair_cell/XMA"])
    units = {}
    cell = None
    for line in kept.splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
        elif line.startswith("XU"):
            units.setdefault(cell, []).append(line)
    assert all(not line.endswith("mm_ok=0") for line in units["pair_unit_a"])
    assert all(line.endswith("mm_ok=0") for line in units["pair_unit_b"]), "another array keeps no draw"


def test_mismatch_only_finds_no_device_in_a_plain_line():
    cells = (CASES / "mismatch_cells.spice").read_text()
    with pytest.raises(decks.DeckError, match="pair_cell/xp"):
        decks.mismatch_only(cells, ["pair_cell/XP"])


def test_mismatch_only_refuses_unknown_device():
    cells = (CASES / "mismatch_cells.spice").read_text()
    with pytest.raises(decks.DeckError, match="pair_cell/xmq"):
        decks.mismatch_only(cells, ["pair_cell/XMQ"])


def test_inner_nets_need_schematic():
    from kardis.fitbench import check_inner_nets
    schematic = (".subckt kardis_cds GATE X\nXN1 S1 N1G VSS VSS sg13_lv_nmos\nXMN2 X N2G VSS VSS sg13_lv_nmos\n"
                 "XMP2 X P2G VDD VDD sg13_lv_pmos\n.ends kardis_cds\n.subckt kardis_core RFIN\nXCDS GATE X kardis_cds\n.ends\n")
    check_inner_nets(schematic)
    with pytest.raises(BenchError, match="no subcircuit kardis_cds"):
        check_inner_nets(".subckt kardis_core RFIN\nM1 a b c d nmos\n.ends\n")
    with pytest.raises(BenchError, match="no net N2G"):
        check_inner_nets(schematic.replace("N2G", "NET7"))


def test_schematic_circuit_drops_drawn_core(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt kardis_cds A\nR1 A 0 1\n.ends\n.subckt kardis_core RFIN GATE FBO\n* drawn\n"
                       "Cw0 xcds_s1 GATE 1e-15\nCw1 net_3_4 x 2e-15\nCw2 FBO FBO 3e-15\n.ends kardis_core\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    drawn = decks.circuit()
    assert "* drawn" in drawn and drawn.count(".subckt kardis_core") == 1
    schematic = decks.circuit(schematic=True)
    assert "* drawn" not in schematic and schematic.lower().count(".subckt kardis_core") == 1
    assert ".subckt kardis_cds" in schematic
    # the drawn core's wiring lands on the schematic's nets, unlabelled nets on ground
    assert "xdut.xcore.xcds.s1 xdut.gate 1e-15" in schematic
    assert " 0 xdut.xcore.x 2e-15" in schematic
    assert "3e-15" not in schematic


def test_extracted_node_names():
    assert decks.extracted_node("xcds_s1", "xdut") == "xdut.xcore.xcds.s1"
    assert decks.extracted_node("xbuf_fs", "xdut") == "xdut.xcore.xbuf.fs"
    assert decks.extracted_node("vbn2", "xdut") == "xdut.xcore.vbn2"
    assert decks.extracted_node("FBI", "xdut") == "xdut.fb"
    assert decks.extracted_node("VSS", "xdut") == "0"
    assert decks.extracted_node("RFOUT", "xdut") == "rfout"
    assert decks.extracted_node("net_62_91_150_18", "xdut") == "0"


def test_drawn_core_without_wiring_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt kardis_core RFIN\n* drawn\n.ends kardis_core\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(decks.DeckError, match="no wiring capacitor"):
        decks.circuit(schematic=True)
