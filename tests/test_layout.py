# Netlist reader and strap model tests

import math
from pathlib import Path

import pytest

from kardis import netlist

CASES = Path(__file__).parent / "cases"


def test_netlist_flattens_and_evaluates():
    print("reading a two-level netlist")
    devices = {d.path: d for d in netlist.read("top", CASES / "netlist_two_levels.sp")}
    assert sorted(devices) == ["l1.xm1", "l1.xr1", "l2.xm1", "l2.xr1", "xc1", "xm9"]
    first = devices["l1.xm1"]
    assert first.nets == {"d": "mid", "g": "a", "s": "vss", "b": "vss"}
    assert first.um("w") == pytest.approx(2.0)
    assert devices["l2.xm1"].nets["g"] == "mid"
    assert devices["xc1"].nets == {"top": "a", "bottom": "b"}
    pmos = devices["xm9"]
    assert pmos.um("w") == pytest.approx(8.0)
    assert pmos.ng == 4
    assert pmos.nets["s"] == "vss"


def test_netlist_merges_an_array_of_units():
    print("reading an array of three one-finger units as one device")
    devices = {d.path: d for d in netlist.read("top", CASES / "netlist_units.sp")}
    assert sorted(devices) == ["m4.xu1", "m4.xu2", "xm1", "xm2", "xm3"]
    fingers = devices["xm3"]
    assert fingers.kind == "sg13_lv_pmos" and fingers.ng == 4 and fingers.um("w") == pytest.approx(8.0)
    array = devices["xm1"]
    assert array.kind == "sg13_lv_nmos" and array.ng == 3
    assert array.um("w") == pytest.approx(6.0)
    assert array.nets == {"d": "out", "g": "in", "s": "vss", "b": "vss"}
    mixed = {d.path: d for d in netlist.read("mixed_top", CASES / "netlist_units.sp")}
    assert sorted(mixed) == ["m2.xu1", "m2.xu2"], "units of two widths stay separate devices"


def test_netlist_refuses_what_it_cannot_draw(tmp_path):
    print("checking a missing file, an unknown device and an unknown parameter")
    with pytest.raises(netlist.NetlistError):
        netlist.read("top", tmp_path / "missing.sp")
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.subckt top A B\nXQ1 A B 0 npn13G2\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read("top", deck)
    deck.write_text("* bad\n.subckt top A B\nXR1 A B 0 rppd w={w_x} l=1u\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read("top", deck)


def test_strap_model_known_bar():
    from kardis import layout
    print("a 1 mm TopMetal1 bar, 10 um wide")
    table = layout.conductors(CASES / "straps_conductors.itf")
    assert table["TopMetal1"] == (0.018, 2.0)
    inductance, resistance = layout.strap_model("topmetal1", 1000.0, 10.0, table)
    # Rosa: 2e-7 * 1e-3 * (ln(2000 / 12) + 0.5 + 0.2235 * 12 / 1000)
    expected = 2e-10 * (math.log(2000 / 12) + 0.5 + 0.2235 * 12 / 1000)
    assert inductance == pytest.approx(expected, rel=1e-3)
    assert inductance == pytest.approx(1.124e-9, rel=0.01)
    assert resistance == pytest.approx(1.8, rel=1e-6)
    longer, _ = layout.strap_model("topmetal1", 2000.0, 10.0, table)
    assert 2.0 < longer / inductance < 2.4


def test_strap_model_needs_its_layer_data(tmp_path):
    from kardis import layout
    print("a missing layer file and an empty strap")
    with pytest.raises(RuntimeError):
        layout.conductors(tmp_path / "missing.itf")
    table = layout.conductors(CASES / "straps_conductors.itf")
    with pytest.raises(ValueError):
        layout.strap_model("metal5", 0.0, 5.0, table)
    with pytest.raises(KeyError):
        layout.strap_model("topmetal2", 10.0, 5.0, table)


def test_drops_keep_clear_of_crossing_lines():
    from kardis import layout
    print("spreading four drops along a tie crossed by five lanes")
    lanes = [50.0, 50.8, 51.6, 52.4, 53.2]
    drops = layout.spread(10.0, 90.0, 4, lanes, 1.0)
    assert len(drops) == 4
    assert all(abs(drop - lane) >= 1.0 for drop in drops for lane in lanes)
    assert all(b - a >= 2.5 for a, b in zip(drops, drops[1:]))
    assert drops[0] == pytest.approx(10.0) and drops[-1] == pytest.approx(90.0)
    print("a drop that lands on a lane moves to the nearest clear point")
    assert layout.nudge(51.0, lanes, 1.0, 40.0, 60.0) == pytest.approx(49.0)
    print("a tie that lies wholly under the lanes takes no drop")
    assert layout.nudge(51.0, lanes, 1.0, 50.0, 53.0) is None
    assert layout.spread(50.0, 53.0, 3, lanes, 1.0) == []
