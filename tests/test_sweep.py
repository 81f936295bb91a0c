# Band sweep tests

import csv
import math
import shutil
from pathlib import Path

import pytest

from kardis import decks
from kardis.fitbench import BenchError, Run, lasting, retuned, stepped
from kardis.spectrum import tone_bin
from kardis.sweep import (BAND_CENTRES, CENTRES, WINDOW, BandPoint, Point, SweepError, band_points, check_grid, draw,
                          figure_names, figures, header, iip3_limit, locked_corners, products, summary, sweep_points,
                          tones, write_band_table, write_table)

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "kardis.osdi"


def bench_log(skip=(), **changed):
    lines = ["running paths.sp", "main path: kardis_main at its pins, 81 points over +-0.095 V",
             "nf_model_db = 4.265", "iip3_fit_dbm = -2.326"]
    for centre in CENTRES:
        iip3_name, slope_name = figure_names(centre)
        if centre not in skip:
            lines += [f"{iip3_name} = {changed.get(iip3_name, -2 - centre / 1e5):.3f}",
                      f"{slope_name} = {changed.get(slope_name, 3.0002):.3f}"]
    return "\n".join(lines) + "\n"


def shown(log, corner="tt", count=10):
    """signoff's summary line of a bench log, cut short after count figures."""
    parts = [line.replace(" = ", "=") for line in log.splitlines() if " = " in line]
    line = ", ".join(parts[:count]) + (f" and {len(parts) - count} more" if len(parts) > count else "")
    return f"sweep_iip3 {corner}: {line}\nNot a sign-off. Schematic of kardis_main; runs in build/signoff/x\n"


def read(tmp_path, log, text=None, code=0):
    path = tmp_path / "command.log"
    path.write_text(log)
    return figures("sweep_iip3", "tt", shown(log) if text is None else text, code, path)


# frequency grid and window

def test_grid_covers_the_band_in_quarter_steps():
    quarters = [centre for centre in CENTRES if centre % 250 == 0]
    assert len(quarters) == 13 and CENTRES[0] == 6000 and CENTRES[-1] == 9000
    assert all(high - low == 250 for low, high in zip(quarters, quarters[1:]))
    assert set(BAND_CENTRES) <= set(CENTRES), "the model runs at every band point of the transistors"
    assert len(CENTRES) == 15
    assert tones(7500) == (7.4e9, 7.6e9)
    assert products(6000) == (5.7e9, 6.3e9)
    print(f"{len(CENTRES)} centres, tones at {tones(CENTRES[0])} to {tones(CENTRES[-1])} Hz")


def test_every_tone_and_product_lands_on_a_bin():
    assert WINDOW[1] - WINDOW[0] == pytest.approx(20e-9)
    check_grid()
    for centre in CENTRES:
        bins = [tone_bin(frequency, *WINDOW) for frequency in tones(centre) + products(centre)]
        assert bins == [round(frequency * 20e-9) for frequency in tones(centre) + products(centre)]
    print(f"bins at 6 GHz {[tone_bin(f, *WINDOW) for f in tones(6000) + products(6000)]}")


@pytest.mark.parametrize("window", [(3e-9, 8e-9), (3e-9, 23.01e-9), (3e-9, 13e-9 + 1e-12)])
def test_window_of_partial_periods_is_refused(window):
    with pytest.raises(SweepError, match="whole periods"):
        check_grid(window=window)
    print(f"window {window} refused")


def test_empty_grid_is_refused():
    with pytest.raises(SweepError, match="no centre"):
        check_grid(centres=())


# printed figures

def test_printed_figures_are_read(tmp_path):
    values = read(tmp_path, bench_log())
    points = sweep_points("tt", values)
    assert len(points) == len(CENTRES) == 15
    assert points[0] == Point("tt", 6000, pytest.approx(-2.06), pytest.approx(3.0))
    print(f"read {len(values)} figures, first point {points[0]}")


def test_summary_cut_short_is_read():
    values = summary("sweep_iip3", "tt", shown(bench_log(), count=4))
    assert list(values) == ["nf_model_db", "iip3_fit_dbm", "iip3_6000mhz_dbm", "im3_slope_6000mhz"]
    assert values["im3_slope_6000mhz"] == 3.0


def test_each_corner_reads_its_own_line():
    text = shown(bench_log(), "tt") + shown(bench_log(iip3_6000mhz_dbm=-5.5), "ss_hot")
    assert summary("sweep_iip3", "ss_hot", text)["iip3_6000mhz_dbm"] == -5.5
    assert summary("sweep_iip3", "tt", text)["iip3_6000mhz_dbm"] == pytest.approx(-2.06)


def test_missing_centre_fails(tmp_path):
    values = read(tmp_path, bench_log(skip=(8250,)))
    with pytest.raises(SweepError, match="iip3_8250mhz_dbm"):
        sweep_points("tt", values)


@pytest.mark.parametrize("case, text, code, message", [
    ("failed bench", "sweep_iip3 tt: the command of bench sweep_iip3 exited with 1: sweep_iip3: no IIP3\n", 1, "exited with 1"),
    ("failed run with figures", shown(bench_log()), 1, "exited with 1"),
    ("message instead of figures", "sweep_iip3 tt: the command of bench sweep_iip3 timed out\n", 0, "cannot read"),
    ("garbled value", shown(bench_log()).replace("=-2.060", "=-2.0.6"), 0, "cannot read"),
    ("silent", "Not a sign-off.\n", 0, "no figures"),
    ("other corner", shown(bench_log(), "ss_cold"), 0, "no figures"),
])
def test_unreadable_summary_fails(case, text, code, message):
    with pytest.raises(SweepError, match=message):
        summary("sweep_iip3", "tt", text, code)
    print(f"{case}: refused")


@pytest.mark.parametrize("case, log, message", [
    ("garbled value", bench_log().replace("= -2.060", "= -2.0.6"), "cannot read"),
    ("nan", bench_log().replace("= -2.060", "= nan"), "is nan"),
    ("printed twice", bench_log() + "iip3_9000mhz_dbm = -2.000\n", "twice"),
])
def test_unreadable_log_fails(tmp_path, case, log, message):
    with pytest.raises(SweepError, match=message):
        read(tmp_path, log, text=shown(bench_log()))
    print(f"{case}: refused")


def test_log_must_agree_with_the_summary(tmp_path):
    with pytest.raises(SweepError, match="-2.06 in signoff's summary and -2.5"):
        read(tmp_path, bench_log(iip3_6000mhz_dbm=-2.5), text=shown(bench_log()))
    with pytest.raises(SweepError, match="not in"):
        read(tmp_path, bench_log(skip=(6000,)), text=shown(bench_log()))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SweepError, match="cannot be read"):
        figures("sweep_iip3", "tt", shown(bench_log()), 0, tmp_path / "command.log")


def test_slope_outside_limits_fails(tmp_path):
    values = read(tmp_path, bench_log(im3_slope_7000mhz=2.4))
    with pytest.raises(SweepError, match="7.00 GHz: IM3 slope 2.4"):
        sweep_points("tt", values)


def test_limit_and_corners_come_from_the_locked_file():
    assert iip3_limit() == -5.0
    assert locked_corners() == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_limit_row_without_min_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "iip3"\nfigure = "iip3.iip3_dbm"\nmax = 3\n')
    with pytest.raises(SweepError, match="no single iip3 row"):
        iip3_limit(limits)


# results

def test_table_keeps_every_point(tmp_path):
    points = [Point("tt", 6000, -3.12, 3.0), Point("tt", 6250, -5.0, 3.0), Point("ss_cold", 9000, -5.0004, 2.99)]
    path = tmp_path / "sweep.csv"
    write_table(path, points, "abc1234", -5.0)
    lines = path.read_text().splitlines()
    assert lines[0] == ("# generated by make sweep-iip3 (kardis/sweep.py) at commit abc1234: the model's two-tone "
                        "IIP3, parameters fitted at each corner, tones at f -/+ 0.1 GHz, -30 and -25 dBm a tone, "
                        "20 ns window")
    assert lines[0] == header("abc1234")
    rows = list(csv.reader(lines[1:]))
    assert rows == [["corner", "frequency_ghz", "iip3_dbm", "meets_limit"], ["tt", "6.00", "-3.120", "yes"],
                    ["tt", "6.25", "-5.000", "yes"], ["ss_cold", "9.00", "-5.000", "no"]]
    print("\n".join(lines))


def band_values(**changed):
    values = {}
    for centre in BAND_CENTRES:
        values.update({f"iip3_{centre}mhz_dbm": -1 + centre / 1e4, f"im3_slope_{centre}mhz": 3.01,
                       f"iip3_off_{centre}mhz_dbm": -2 + centre / 1e4, f"im3_slope_off_{centre}mhz": 2.98,
                       f"iip3_drain_{centre}mhz_dbm": centre / 1e4})
    values.update(changed)
    return values


def test_band_points_are_read():
    points = band_points("ss_cold", band_values())
    print(points)
    assert [point.centre for point in points] == [6300, 7500, 8900]
    assert points[0] == BandPoint("ss_cold", 6300, -0.37, 3.01, -1.37, 0.63)


def test_band_point_missing_fails():
    values = band_values()
    del values["iip3_off_7500mhz_dbm"]
    with pytest.raises(SweepError, match="iip3_off_7500mhz_dbm"):
        band_points("tt", values)


def test_band_slope_outside_limits_fails():
    with pytest.raises(SweepError, match="im3_slope_off_8900mhz 3.6"):
        band_points("tt", band_values(im3_slope_off_8900mhz=3.6))


def test_band_table_judges_limit_and_code_zero(tmp_path):
    points = [BandPoint("tt", 6300, -4.99, 3.0, -5.5, 1.0), BandPoint("tt", 7500, -5.01, 3.0, -4.0, 1.0)]
    model = [Point("tt", 6300, -3.50, 3.0), Point("tt", 7500, -6.52, 3.0)]
    path = tmp_path / "band.csv"
    write_band_table(path, points, "abc1234", -5.0, model)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by make sweep-iip3 (kardis/sweep.py) at commit abc1234")
    rows = list(csv.reader(lines[1:]))
    print("\n".join(lines))
    assert rows[1][6:8] == ["yes", "yes"] and rows[2][6:8] == ["no", "no"]
    assert rows[1][8:] == ["-3.500", "+1.490", "yes"] and rows[2][8:] == ["-6.520", "-1.510", "no"]
    with pytest.raises(SweepError, match="0 points at tt, 7.50 GHz"):
        write_band_table(path, points, "abc1234", -5.0, model[:1])


def test_picture_is_small(tmp_path):
    from matplotlib import image
    points = [Point(corner, centre, -2 - centre / 1e4, 3.0) for corner in ("tt", "ss_cold") for centre in CENTRES]
    path = tmp_path / "sweep.png"
    draw(path, points, "abc1234", -5.0)
    height, width = image.imread(path).shape[:2]
    print(f"picture {width} x {height} px")
    assert (width, height) == (800, 500)


# deck of the model two-tone at other tones and windows

def test_usual_two_tone_deck_is_unchanged():
    settings = decks.source_text("benches/twotone.inc")
    drive = decks.source_text("benches/twotone_source.inc")
    assert lasting(settings, 7e-9) == settings
    assert retuned(drive, (7.4e9, 7.6e9)) == drive


def test_two_tone_deck_moves_its_tones_and_stop():
    settings = lasting(decks.source_text("benches/twotone.inc"), WINDOW[1])
    drive = retuned(decks.source_text("benches/twotone_source.inc"), tones(6250))
    assert ".tran 0.5p 23n 0 0.5p" in settings
    assert "sin(0 {vtone} 6.15e9)" in drive and "sin(0 {vtone} 6.35e9)" in drive
    assert "7.4" not in drive and "7.6" not in drive
    with pytest.raises(BenchError, match="pair of sine"):
        retuned("VS1 a 0 sin(0 {vtone} 7.4e9)\n", tones(6000))
    with pytest.raises(BenchError, match=".tran"):
        lasting("* no transient\n", 23e-9)


def test_fit_step_sets_both_steps_and_keeps_the_stop():
    settings = decks.source_text("benches/twotone.inc")
    fit = stepped(settings)
    assert ".tran 1p 7n 0 1p" in fit and ".tran 0.5p" not in fit
    assert ".tran 0.25p 7n 0 0.25p" in stepped(settings, 0.25e-12)
    # the options line is kept as it is
    assert [line for line in fit.splitlines() if line.startswith(".options")] == \
        [line for line in settings.splitlines() if line.startswith(".options")]
    with pytest.raises(BenchError, match=".tran"):
        stepped("* no transient\n")
    with pytest.raises(BenchError, match=".tran"):
        stepped(".tran 0.5p 7n\n")


class KnownModel(Run):
    """The model with a known cubic, as tests/cases/model_cubic.sp sets it."""

    def model_card(self):
        return "NLNA rfin rfout known\n.model known kardis gin=2 a1m=0.04 a3m=-0.4 rt=100\n"


@pytest.fixture
def model_folder(tmp_path, monkeypatch):
    assert MODEL.is_file(), f"{MODEL} is missing, so make model has not run"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{MODEL}'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("centre", [6000, 9000])
def test_model_two_tone_off_centre(model_folder, centre):
    iip3, slope = KnownModel(model_folder).model_two_tone(tones(centre), window=WINDOW, name=f"known_{centre}")
    expected = 10 * math.log10(4 / 3 * abs(2 * 0.04 / (8 * -0.4)) / 100 / 1e-3)
    print(f"known cubic at {centre / 1000:.2f} GHz: IIP3 {iip3:.3f} dBm, expected {expected:.3f}, slope {slope:.3f}")
    assert iip3 == pytest.approx(expected, abs=0.2)
    assert slope == pytest.approx(3.0, abs=0.02)
    deck = (model_folder / f"known_{centre}.sp").read_text()
    assert f"{(centre - 100) / 1000:g}e9)" in deck and f"{(centre + 100) / 1000:g}e9)" in deck
