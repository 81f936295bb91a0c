# Sizing and gm3 sign rule tests

import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest
from scipy.special import expit

from kardis import sizing, tables
from kardis.sizing import MA, UM, Array, Copy, Device

CORNERS = Path(__file__).parent / "cases" / "corners.toml"

# Every device of the gm3 rule sits at gm/ID 9 or more, below the synthetic
# gm3 zero near gm/ID 7.9, so the rule holds on the consistent tables.
DESIGN = [
    Device("m1", "n", 0.13 * UM, 5 * MA, 11, 0.5, 2 * UM, "reference of the gm3 rule"),
    Device("n1", "n", 0.13 * UM, 1.5 * MA, 9, 0.6, 2 * UM, "CDS path nMOS"),
    Device("p1", "p", 0.13 * UM, 0.85 * MA, 9, 0.6, 2 * UM, "CDS path pMOS"),
    Copy("pl", "p1", 0.65 * MA, "mirror of p1"),
    Device("mn2", "n", 0.13 * UM, 0.3 * MA, 9.5, 0.5, 1 * UM, "small nMOS"),
    Device("mp2", "p", 0.13 * UM, 0.3 * MA, 9.5, 0.6, 1 * UM, "small pMOS"),
    Device("ms", "n", 0.26 * UM, 7 * MA, 8, 0.4, 2 * UM, "long device"),
]


# Synthetic tables

def synthetic_table(drive, threshold, slope, temp):
    # Take ID/W = K ln^2(1 + exp(x)), x = (VGS - VT) / (2 n UT), whose third
    # derivative is zero at x = 3.097 whatever K, VT and n are.
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    scale = 1 / (2 * slope * thermal)
    vgs = np.arange(241) * 0.005
    rows = []
    for length in (0.13e-6, 0.26e-6):
        for vds in (0.3, 0.6, 0.9):
            gain = drive * (0.13e-6 / length) * (1 + 0.1 * vds)
            x = scale * (vgs - threshold)
            log = np.logaddexp(0, x)
            sigma = expit(x)
            current = gain * log**2
            gm = gain * scale * 2 * log * sigma
            gm3 = gain * scale**3 * (6 * sigma**2 * (1 - sigma) + 2 * log * sigma * (1 - sigma) * (1 - 2 * sigma))
            capacitance = np.full_like(vgs, 1e-9 * length / 0.13e-6)
            rows.append(np.column_stack([np.full_like(vgs, length), np.full_like(vgs, vds), vgs, current,
                                         gm / current, gm / (2 * math.pi * capacitance), gm3, capacitance]))
    return np.vstack(rows)


def write_tables(folder, weak_pmos_corner=None):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in tables.read_corners(CORNERS):
        for kind, threshold in (("n", 0.45), ("p", 0.42)):
            drive = 5.0 if kind == "n" else 2.0
            if kind == "p" and corner.name == weak_pmos_corner:
                drive *= 0.6
            rows = synthetic_table(drive, threshold, 1.5, corner.temp)
            tables.write_table(tables.table_path(folder, kind, corner.name), rows, f"synthetic {kind} {corner.name}")
    return folder


ARRAYS = [Array("main", "m1", "m1"), Array("bias", "mr", "m1", 1), Array("cds", "pl", "pl"),
          Array("cds", "ms", "ms"), Array("bias", "mlong", "pl", fingers=True)]


def run(folder, out, design=DESIGN, arrays=ARRAYS):
    return sizing.main(["--tables", str(folder), "--limits", str(CORNERS), "--out", str(out)],
                       design=design, arrays=arrays)


def test_synthetic_gm3_zero():
    vgs = np.arange(241) * 0.005
    rows = synthetic_table(50.0, 0.45, 1.5, 27)[:241]
    gm3 = rows[:, 6]
    fitted = tables.third_derivative(vgs, rows[:, 3])
    assert np.allclose(fitted[5:-5], gm3[5:-5], rtol=0.02, atol=1e-3 * np.max(abs(gm3)))
    zero = vgs[np.nonzero(np.diff(np.sign(gm3)))[0][0]]
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert zero == pytest.approx(0.45 + 3.097 * 2 * 1.5 * thermal, abs=0.006)


# Sizes

def test_sizes_follow_the_grid_and_the_copy_ratio(tmp_path):
    corners = tables.read_corners(CORNERS)
    loaded = sizing.load_tables(write_tables(tmp_path), corners)
    sized = {device.name: device for device in sizing.size(DESIGN, loaded)}

    for entry in DESIGN:
        device = sized[entry.name]
        assert device.finger_width >= 30
        if isinstance(entry, Device):
            assert device.finger_width * sizing.GRID <= entry.finger_max + 1e-12
            point = sizing.operating_point(device, loaded[(device.type, "tt")])
            print(f"{device.name}: {device.fingers} x {device.finger_width * 10} nm, gm/ID {point.gm_id:.2f}")
            assert point.gm_id == pytest.approx(entry.gm_id, abs=0.1)

    assert Fraction(sized["pl"].fingers, sized["p1"].fingers) == Fraction(13, 17)
    assert sized["pl"].finger_width == sized["p1"].finger_width
    assert sized["pl"].l == sized["p1"].l


def test_vds_between_sweeps_is_interpolated(tmp_path):
    table = tables.read_table(tables.table_path(write_tables(tmp_path), "n", "tt"))
    low = sizing.curve(table, 0.13e-6, 0.3)
    high = sizing.curve(table, 0.13e-6, 0.6)
    middle = sizing.curve(table, 0.13e-6, 0.4)
    assert np.allclose(middle["id_per_w"], low["id_per_w"] + (high["id_per_w"] - low["id_per_w"]) / 3)
    with pytest.raises(sizing.SizingError, match="outside the table"):
        sizing.curve(table, 0.13e-6, 1.0)
    with pytest.raises(sizing.SizingError, match="not in the table"):
        sizing.curve(table, 0.5e-6, 0.6)


def test_bad_design_entries_fail(tmp_path):
    corners = tables.read_corners(CORNERS)
    loaded = sizing.load_tables(write_tables(tmp_path), corners)
    cases = [
        ([Device("m1", "n", 0.13 * UM, 5 * MA, 40, 0.5, 2 * UM, "")], "above the peak"),
        ([Device("m1", "n", 0.13 * UM, 5 * MA, 11, 0.5, 2.005 * UM, "")], "multiple of 10 nm"),
        ([Device("m1", "n", 0.13 * UM, 1e-3 * MA, 11, 0.5, 2 * UM, "")], "narrower than 0.3 um"),
        ([Copy("pl", "p1", 0.65 * MA, "")], "no Device"),
        ([Device("m1", "n", 0.13 * UM, 5.05 * MA, 11, 0.5, 9 * UM, "", True)], "no whole multiple"),
        ([Device("m1", "n", 0.13 * UM, 0.2 * MA, 11, 0.5, 2 * UM, "", True)], "wider than its largest finger"),
    ]
    for design, message in cases:
        with pytest.raises(sizing.SizingError, match=message):
            sizing.size(design, loaded)


def test_mirrored_device_takes_its_current_over_iref(tmp_path):
    corners = tables.read_corners(CORNERS)
    loaded = sizing.load_tables(write_tables(tmp_path), corners)
    (device,) = sizing.size([Device("m1", "n", 0.13 * UM, 5 * MA, 11, 0.5, 9 * UM, "", True)], loaded)
    print(f"mirrored m1: {device.fingers} fingers of {device.finger_width * 10} nm")
    assert device.fingers == 50


# gm3 sign rule and the include file

def test_rule_passes_on_consistent_tables(tmp_path, capsys):
    out = tmp_path / "sizes.inc"
    assert run(write_tables(tmp_path / "tables"), out) == 0
    printed = capsys.readouterr().out
    assert printed.count("\n") > 4 * 5
    text = out.read_text().splitlines()
    assert "generated by make size (kardis/sizing.py)" in text[0] and "do not edit" in text[0]
    params = [line for line in text if line.startswith(".param")]
    assert len(params) == len(DESIGN)
    for line in params:
        fields = dict(field.split("=") for field in line.split()[1:])
        name = next(key[2:] for key in fields if key.startswith("w_"))
        width = float(fields[f"w_{name}"].rstrip("u"))
        fingers = int(fields[f"ng_{name}"])
        assert round(width / fingers * 100) == pytest.approx(width / fingers * 100, abs=1e-6)


def test_rule_fails_when_the_pair_crosses_its_zero(tmp_path, capsys):
    out = tmp_path / "sizes.inc"
    assert run(write_tables(tmp_path / "tables", weak_pmos_corner="ss_hot"), out) == 1
    errors = capsys.readouterr().err
    print(errors)
    assert "p1 at ss_hot sits on the other side of its gm3 zero from m1" in errors
    assert "at tt" not in errors and "at ss_cold" not in errors and "at ff_cold" not in errors
    assert not out.exists()


def test_missing_tables_fail(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "sizes.inc") == 1
    assert "no such table" in capsys.readouterr().err


def test_arrays_hold_one_finger_units(tmp_path):
    out = tmp_path / "sizes.inc"
    assert run(write_tables(tmp_path / "tables"), out) == 0
    params = {}
    for line in out.read_text().splitlines():
        if line.startswith(".param"):
            params.update(field.split("=") for field in line.split()[1:])
    main = (tmp_path / "units_main.inc").read_text().splitlines()
    assert "generated by make size" in main[0]
    units = [line for line in main if line.startswith("XU")]
    print(f"{len(units)} units of m1, {params['ng_m1']} fingers in sizes.inc")
    assert len(units) == int(params["ng_m1"])
    width = float(params["w_m1"].rstrip("u")) / int(params["ng_m1"])
    for line in units:
        fields = dict(field.split("=") for field in line.split()[6:])
        assert line.split()[1:6] == ["d", "g", "s", "b", "sg13_lv_nmos"]
        assert float(fields["w"].rstrip("u")) == pytest.approx(width)
        assert fields["ng"] == "1" and fields["pre_layout"] == "0"
        assert float(fields["as"].rstrip("p")) == pytest.approx(width * 0.19)
    bias = (tmp_path / "units_bias.inc").read_text()
    assert bias.count("\nXU") == 2 and ".subckt bias_mr d g s b" in bias
    cds = (tmp_path / "units_cds.inc").read_text()
    assert "sg13_lv_pmos" in cds and ".ends cds_pl" in cds
    sink = cds[cds.index(".subckt cds_ms"):cds.index(".ends cds_ms")].splitlines()[1:]
    assert len(sink) == int(params["ng_ms"]), "every unit is an instance of its own"
    assert not any(" m=" in line for line in sink)
    long = bias[bias.index(".subckt bias_mlong"):bias.index(".ends bias_mlong")].splitlines()[1:]
    fields = dict(field.split("=") for field in long[0].split()[6:])
    print(long[0])
    assert len(long) == 1 and fields["ng"] == params["ng_pl"], "a fingers array is one instance of ng fingers"
    assert float(fields["w"].rstrip("u")) == pytest.approx(float(params["w_pl"].rstrip("u")))


def test_array_of_an_unsized_device_fails(tmp_path, capsys):
    out = tmp_path / "sizes.inc"
    assert run(write_tables(tmp_path / "tables"), out, arrays=[Array("main", "mq", "mq")]) == 1
    assert "mq" in capsys.readouterr().err
