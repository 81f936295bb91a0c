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
from kardis.model import (Band, Branch, Cubic, Fit, FitError, Paths, PolePair, TwoTone, fit, fit_pole_pair,
                          product_unit, shape_error_db, stage1_gains, taylor, turned_pole)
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


# pole pairs and the whole fit

def test_pole_pair_is_a_tank():
    pair = PolePair(7e9, 3.0)
    assert complex(pair.response(7e9)) == pytest.approx(1.0)
    assert cmath.phase(complex(pair.response(6e9))) > 0 > cmath.phase(complex(pair.response(8e9)))
    ratio = 8e9 / 7e9
    assert abs(complex(pair.response(8e9))) == pytest.approx(1 / math.sqrt(1 + 9 * (ratio - 1 / ratio) ** 2))
    assert abs(complex(pair.response(1e3))) < 1e-5, "a tank passes nothing at DC"


BAND = np.linspace(6e9, 9e9, 31)


@pytest.mark.parametrize("weight", [1.0, 0.0])
def test_fit_pole_pair_recovers_a_tank(weight):
    known = PolePair(6.7e9, 2.7)
    phasors = 2.5 * cmath.exp(0.7j) * known.response(BAND)
    found = fit_pole_pair(BAND, phasors, "known", phase_weight=weight)
    print(f"known {known}, found {found}")
    assert found.hz == pytest.approx(known.hz, rel=1e-5)
    assert found.q == pytest.approx(known.q, rel=1e-4)
    assert shape_error_db(found, BAND, phasors) < 1e-3


def test_fit_pole_pair_refuses_a_zero():
    phasors = PolePair(7e9, 2.0).response(BAND)
    phasors[4] = 0
    with pytest.raises(FitError, match="zero"):
        fit_pole_pair(BAND, phasors, "broken")


def test_turned_pole_sets_the_relative_phase():
    ahead, pair, tones = PolePair(5e9, 2.0), PolePair(7.5e9, 3.0), (7.4e9, 7.6e9)
    for side in (0, 1):
        target = math.radians(40)
        turned = turned_pole(pair, ahead, tones, side, target)
        unit = product_unit(lambda f: ahead.response(f) * turned.response(f), tones, side) / product_unit(
            ahead.response, tones, side)
        error = (cmath.phase(unit) - target + math.pi / 2) % math.pi - math.pi / 2
        print(f"side {side}: pole moved to {turned.hz / 1e9:.4f} GHz, phase error {math.degrees(error):.2e} deg")
        assert abs(error) < 1e-4 and turned.q == pair.q


def known_model():
    return Fit(gin=1.2, main=Branch(0.15, 0.4, -2.5, PolePair(5e9, 2.0)),
               cds=Branch(-0.02, 0.04, 1.8, PolePair(7.4e9, 3.2)), rt=60.0, output=PolePair(8.3e9, 2.6),
               tones=(7.4e9, 7.6e9), side=0, stage1_dc_gain=5.0, stage1_ac_gain=5.0, stage1_lag_deg=0.0,
               main_first=1.0, main_scale=1.0, cds_first=1.0, cds_scale=1.0, cds_turn=0.0, shape_error_db={})


def circuit_of(model, turn=cmath.exp(0.4j)):
    """Band phasors and two-tones of a circuit that is the model, seen behind a common phase turn."""
    tones = model.tones
    gate = 0.8 * cmath.exp(-1.0j) * model.main.pole.response(BAND)
    pair_in = gate * 6.0 * cmath.exp(2.0j) * model.cds.pole.response(BAND)
    band = Band(frequency=BAND, gate=gate, pair_in=pair_in, gain=turn * model.fundamental(BAND))
    centre = int(np.argmin(np.abs(BAND - 7.5e9)))

    def two_tone(cds):
        products = [turn * (main + (other if cds else 0)) for main, other in model.products(tones)]
        return TwoTone(tones, tuple(turn * complex(model.fundamental(f, cds)) for f in tones), tuple(products))

    paths = Paths(gate=model.gin * cmath.exp(-0.3j), vgs=0.9 * gate[centre], stage1_in=complex(1.5), s1=complex(-7.5),
                  pair_in=pair_in[centre], z_x=model.rt * complex(model.output.response(7.5e9)) * cmath.exp(0.2j))
    return paths, band, two_tone(False), two_tone(True)


STAGE = Cubic(0.025, 0.0, -0.01)
MAIN = Cubic(0.04, 0.1, -0.4)
PAIR = Cubic(2e-3, 1e-3, -2e-4)


def test_fit_of_a_circuit_that_is_the_model():
    model = known_model()
    paths, band, code0, nominal = circuit_of(model)
    found = fit(MAIN, STAGE, PAIR, 200.0, paths, band, code0, nominal)
    print(f"known {model.main}, {model.cds}, {model.output}")
    print(f"found {found.main}, {found.cds}, {found.output}, side {found.side}")
    for got, want in ((found.main.pole, model.main.pole), (found.cds.pole, model.cds.pole), (found.output, model.output)):
        assert got.hz == pytest.approx(want.hz, rel=1e-4) and got.q == pytest.approx(want.q, rel=1e-3)
    assert found.gin * found.rt * found.main.a1 == pytest.approx(model.gin * model.rt * model.main.a1, rel=1e-4)
    assert found.cds.a1 / found.main.a1 == pytest.approx(model.cds.a1 / model.main.a1, rel=1e-4)
    assert found.iip3_dbm() == pytest.approx(model.iip3_dbm(), abs=1e-3)
    assert found.iip3_dbm(cds=False) == pytest.approx(model.iip3_dbm(cds=False), abs=1e-3)
    assert abs(found.cds_turn) < 1e-3
    assert found.main.a3 < 0 < found.cds.a3, "the signs of the circuit's cubics"
    for frequency in (6e9, 6.3e9, 8.9e9, 9e9):
        assert abs(complex(found.fundamental(frequency))) == pytest.approx(abs(complex(model.fundamental(frequency))),
                                                                           rel=1e-4)


def test_fit_reads_the_worse_side():
    # the circuit's CDS part on the side of 2 f2 - f1 is turned 20 degrees from what the model
    # can hold there: the fit moves the CDS pole pair so that the worse side stands exact
    model = known_model()
    paths, band, code0, nominal = circuit_of(model)
    products = list(nominal.products)
    products[1] = code0.products[1] + (products[1] - code0.products[1]) * cmath.exp(0.35j)
    nominal = TwoTone(nominal.tones, nominal.fundamental, tuple(products))
    found = fit(MAIN, STAGE, PAIR, 200.0, paths, band, code0, nominal)
    worse = max(range(2), key=lambda side: abs(nominal.products[side]))
    fundamental = np.mean(np.abs(nominal.fundamental))
    wanted = 10 * math.log10(fundamental / abs(nominal.products[worse]) / 100 / 1e-3)
    print(f"worse side {worse}, fit {found.iip3_dbm():.3f} dBm against {wanted:.3f} dBm, CDS pole moved "
          f"{100 * found.cds_turn:+.2f} %")
    assert found.side == worse
    main, other = found.products()[worse]
    assert abs(main + other) == pytest.approx(abs(nominal.products[worse]), rel=1e-3)
    assert found.cds_turn != 0


def test_fit_holds_both_products():
    # the two-tones come from a CDS tank of q 4.5 while the band's phasors show 3.2, so the two
    # products part as the circuit's do; a fit of the worse side alone leaves the other one off
    model = known_model()
    sharper = Fit(**{**model.__dict__, "cds": Branch(-0.02, 0.04, 1.8, PolePair(7.4e9, 4.5))})
    paths, band, code0, nominal = circuit_of(model)
    _, _, _, nominal = circuit_of(sharper)
    found = fit(MAIN, STAGE, PAIR, 200.0, paths, band, code0, nominal)
    for side in range(2):
        main, other = found.products()[side]
        print(f"side {side}: model {abs(main + other):.4g}, circuit {abs(nominal.products[side]):.4g}")
        assert abs(main + other) == pytest.approx(abs(nominal.products[side]), rel=0.02)
    assert found.cds.pole.q == pytest.approx(4.5, rel=0.05)


def test_stage1_check_reads_the_stage_driven_alone():
    # the whole circuit's S1 holds 20 % more than the stage makes, fed from the main path;
    # the check is made against the stage's own transfer, and the circuit's is kept beside it
    fed = Paths(gate=complex(2), vgs=complex(1), stage1_in=complex(1.8), s1=complex(-10.8), pair_in=complex(-8.1),
                z_x=complex(100))
    _, own, _, circuit = stage1_gains(STAGE, 200.0, fed, complex(-5.0))
    assert own == pytest.approx(5.0) and circuit == pytest.approx(6.0)
    # a capacitive load: the own gain is taken back through the load's phase, not its own lag
    _, loaded, _, _ = stage1_gains(STAGE, 200.0 * cmath.exp(-0.5j), fed, -5.0 * cmath.exp(-0.7j))
    assert loaded == pytest.approx(5.0 / math.cos(0.5))
    assert stage1_gains(STAGE, 200.0, fed, None)[1] == pytest.approx(6.0)
    with pytest.raises(FitError):
        stage1_gains(STAGE, 200.0, fed, complex(0.0))
    with pytest.raises(FitError, match="load"):
        stage1_gains(STAGE, -200.0, fed, None)


def test_fit_refuses_missing_phasor():
    model = known_model()
    paths, band, code0, nominal = circuit_of(model)
    broken = Paths(**{**paths.__dict__, "z_x": 0j})
    with pytest.raises(FitError, match="z_x"):
        fit(MAIN, STAGE, PAIR, 200.0, broken, band, code0, nominal)
    moved = TwoTone((7.3e9, 7.7e9), code0.fundamental, code0.products)
    with pytest.raises(FitError, match="same tones"):
        fit(MAIN, STAGE, PAIR, 200.0, paths, band, moved, nominal)
    silent = TwoTone(code0.tones, code0.fundamental, (0j, code0.products[1]))
    with pytest.raises(FitError, match="code-0"):
        fit(MAIN, STAGE, PAIR, 200.0, paths, band, silent, nominal)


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


def test_model_follows_its_pole_pairs(tmp_path):
    # the Verilog-A model's AC gain is the fit's small-signal phasor at each frequency
    model = known_model()
    parameters = " ".join(f"{key}={value:.9g}" for key, value in model.parameters().items())
    (tmp_path / "tanks.sp").write_text(f"""* Behavioural model with three pole pairs
VS src 0 dc 0 ac 1
RS src in 50
RL out 0 50
NLNA in out known
.model known kardis {parameters}
.control
set num_threads=1
op
ac lin 7 6e9 9e9
write tanks.raw v(out)
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{MODEL}'\n")
    assert MODEL.is_file(), f"{MODEL} is missing, so make model has not run"
    result = subprocess.run(["ngspice", "-b", "tanks.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    (plot,) = read_raw(tmp_path / "tanks.raw")
    for frequency, value in zip(plot.scale.real, plot["v(out)"]):
        wanted = complex(model.fundamental(frequency)) * 0.5
        print(f"{frequency / 1e9:.1f} GHz: model {abs(value):.5f} at {math.degrees(cmath.phase(value)):.2f} deg, "
              f"fit {abs(wanted):.5f} at {math.degrees(cmath.phase(wanted)):.2f} deg")
        assert complex(value) == pytest.approx(wanted, rel=1e-6)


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
