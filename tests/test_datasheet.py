# Datasheet input tests

import hashlib
import shutil

import pytest

from kardis.datasheet import main, probe_supply
from kardis.datasheet_inputs import (SheetError, blocker_curves, desense_level, figure_beside, mean_and_sigma,
                                     mismatch_samples, parse_limit, printed, read_band, read_blocker, read_modes,
                                     read_pending,
                                     read_sweep, read_trim, spec_rows, stale_inputs)
from tests.helpers import CASES

RECORDS = CASES / "datasheet"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PNG = b"\x89PNG\r\n\x1a\n" + b"\x00" * 16


def copy_spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(RECORDS / "rows", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


# Specification rows

def test_rows_pair_table_and_values():
    rows = {row.key: row for row in spec_rows(RECORDS / "rows")}
    assert list(rows) == ["s21", "s11_stretch", "delta", "iip3_mismatch", "power", "stage1_gain",
                          "model_agreement_mismatch"]
    assert rows["s21"].worst == pytest.approx(9.1531) and rows["s21"].worst_where == "ss_hot"
    assert rows["s21"].at("tt") == [("tt", 10.0576)]
    assert rows["s21"].margin == pytest.approx(0.1531)
    assert rows["delta"].about == "Rollett |delta|, highest value from 1 to 20 GHz"
    assert rows["s11_stretch"].status == "missed (stretch)"
    print("rows paired, with their worst values, margins and the escaped pipe")


def test_rows_keep_netlist_samples_and_statistics():
    rows = {row.key: row for row in spec_rows(RECORDS / "rows")}
    assert rows["iip3_mismatch"].on_schematic and not rows["power"].on_schematic
    assert rows["iip3_mismatch"].worst == pytest.approx(-2.765814452489892)
    assert len(rows["model_agreement_mismatch"].at("tt")) == 3
    assert rows["model_agreement_mismatch"].margin == pytest.approx(1.5 - 2.663)
    assert rows["power"].at("ss_hot") == []
    print("sample and 3-sigma rows read at their corner")


def test_limits_and_margins():
    both = parse_limit("at least 4.09, at most 4.99", "case")
    assert (both.low, both.high) == (4.09, 4.99)
    assert both.margin(5.04565) == pytest.approx(-0.05565)
    assert both.margin(4.2) == pytest.approx(0.11)
    assert parse_limit("at most -8", "case").met(-9.3)
    for text in ("below 3", "at least", "at least x"):
        with pytest.raises(SheetError):
            parse_limit(text, "case")
    print("one- and two-sided limits parsed, garbled ones refused")


def test_rows_refuse_files_that_do_not_pair(tmp_path):
    folder = copy_spec(tmp_path)
    edit(folder / "values.csv", "power,tt,23.7232,mW,configured\n", "")
    with pytest.raises(SheetError, match="7 rows and values.csv 6"):
        spec_rows(folder)

    # a worst value that values.csv does not hold
    folder = copy_spec(tmp_path / "worst")
    edit(folder / "table.md", "| 9.1531 | dB | ss_hot |", "| 9.2 | dB | ss_hot |")
    with pytest.raises(SheetError, match="do not pair up"):
        spec_rows(folder)

    # a schematic figure that the status does not call so
    folder = copy_spec(tmp_path / "netlist")
    edit(folder / "table.md", "met on the schematic |", "met |")
    with pytest.raises(SheetError, match="schematic"):
        spec_rows(folder)
    print("unpaired, moved and relabelled rows refused")


def test_rows_refuse_missing_or_garbled_files(tmp_path):
    folder = copy_spec(tmp_path)
    (folder / "values.csv").unlink()
    with pytest.raises(SheetError, match="values.csv: the values of the specification rows is missing"):
        spec_rows(folder)

    folder = copy_spec(tmp_path / "garbled")
    edit(folder / "values.csv", "power,tt,23.7232", "power,tt,nan")
    with pytest.raises(SheetError, match="not a finite number"):
        spec_rows(folder)

    folder = copy_spec(tmp_path / "status")
    edit(folder / "table.md", "| met |", "| passed |")
    with pytest.raises(SheetError, match="unknown status"):
        spec_rows(folder)
    print("missing values, NaN and unknown statuses refused")


# Recorded runs

def test_records_are_read_with_their_run():
    limit = parse_limit("at least -5", "case")
    sweep = read_sweep(RECORDS / "sweep_iip3.csv", limit)
    assert sweep.run == "make sweep-iip3 (model at each corner, 20 ns window) at commit 0000000"
    assert len(sweep.rows) == 52 and sum(not row["meets_limit"] for row in sweep.rows) == 2
    blocker = read_blocker(RECORDS / "blocker.csv")
    assert blocker.run.startswith("make blocker (") and len(blocker.rows) == 15
    assert "desensitises by 0.400 dB" in blocker.note
    band = read_band(RECORDS / "band_iip3.csv")
    assert len(band.rows) == 6 and [row["model_within_1p5_db"] for row in band.rows].count(False) == 2
    modes = read_modes(RECORDS / "modes.csv", CORNERS)
    assert {(row["mode"], row["code"]) for row in modes.rows} == {("nominal", 4), ("cds_off", 0)}
    trim = read_trim(RECORDS / "trim.csv")
    assert trim.run.startswith("make modes (") and {row["source"] for row in trim.rows} == {"model", "extracted core"}
    print("the five records read, each naming its run")


@pytest.mark.parametrize("name, old, new, reader, message", [
    ("band_iip3.csv", "7.100,+0.076,yes", "7.100,+0.176,yes", read_band, "tt at 7.5 GHz"),
    ("band_iip3.csv", "9.000,+2.133,no", "9.000,+2.133,yes", read_band, "ff_cold at 8.9 GHz"),
    ("blocker.csv", "; the extracted core under the blocker", "; the blocker", read_blocker,
     "no run of the extracted core"),
])
def test_band_and_blocker_records_must_bear_out_what_they_say(tmp_path, name, old, new, reader, message):
    path = tmp_path / name
    shutil.copy(RECORDS / name, path)
    edit(path, old, new)
    with pytest.raises(SheetError, match=message):
        reader(path)


def test_record_with_wrong_lead_header_or_field_fails(tmp_path):
    path = tmp_path / "trim.csv"
    shutil.copy(RECORDS / "trim.csv", path)
    edit(path, "# generated by make modes", "# generated by make trim")
    with pytest.raises(SheetError, match="does not begin with '# generated by make modes'"):
        read_trim(path)

    shutil.copy(RECORDS / "trim.csv", path)
    edit(path, "code,source,iip3_dbm,nf_db", "code,source,iip3_dbm")
    with pytest.raises(SheetError, match="the header is not"):
        read_trim(path)

    shutil.copy(RECORDS / "trim.csv", path)
    edit(path, "3,model,-3.40,4.35", "3,model,-3.40,")
    with pytest.raises(SheetError, match="is not a number"):
        read_trim(path)

    shutil.copy(RECORDS / "trim.csv", path)
    edit(path, "3,model,-3.40,4.35", "9,model,-3.40,4.35")
    with pytest.raises(SheetError, match="outside 0 to 7"):
        read_trim(path)
    print("wrong first line, header, empty field and code refused")


def test_missing_record_fails(tmp_path):
    with pytest.raises(SheetError, match="the record of make blocker is missing"):
        read_blocker(tmp_path / "blocker.csv")
    with pytest.raises(SheetError, match="holds no rows"):
        (tmp_path / "blocker.csv").write_text("# generated by make blocker\n"
                                              "blocker_ghz,blocker_dbm,gain_db,desense_db\n")
        read_blocker(tmp_path / "blocker.csv")
    print("missing and empty records refused")


def test_sweep_flag_must_agree_with_the_limit(tmp_path):
    path = tmp_path / "sweep_iip3.csv"
    shutil.copy(RECORDS / "sweep_iip3.csv", path)
    edit(path, "ss_cold,9.00,-5.40,no", "ss_cold,9.00,-5.40,yes")
    with pytest.raises(SheetError, match="meets_limit yes against at least -5"):
        read_sweep(path, parse_limit("at least -5", "case"))

    # a corner that misses a frequency
    shutil.copy(RECORDS / "sweep_iip3.csv", path)
    edit(path, "tt,7.50,-2.90,yes\n", "")
    with pytest.raises(SheetError, match="other frequencies"):
        read_sweep(path, parse_limit("at least -5", "case"))
    print("sweep flags and gaps checked")


def test_modes_need_both_modes_at_every_corner(tmp_path):
    path = tmp_path / "modes.csv"
    shutil.copy(RECORDS / "modes.csv", path)
    edit(path, "cds_off,0,ff_cold,extracted core,10.85,-9.95,3.80,-3.95,27.4\n", "")
    with pytest.raises(SheetError, match="mode cds_off has no row at ff_cold"):
        read_modes(path, CORNERS)

    shutil.copy(RECORDS / "modes.csv", path)
    edit(path, "cds_off,0,tt", "cds_off,4,tt")
    with pytest.raises(SheetError, match="where it runs at 0"):
        read_modes(path, CORNERS)
    print("a missing corner and a wrong code refused")


def test_plot_beside_a_record_must_be_a_png(tmp_path):
    path = tmp_path / "blocker.csv"
    shutil.copy(RECORDS / "blocker.csv", path)
    record = read_blocker(path)
    with pytest.raises(SheetError, match="the plot of make blocker is missing"):
        figure_beside(record)
    (tmp_path / "blocker.png").write_text("not a picture")
    with pytest.raises(SheetError, match="not a PNG"):
        figure_beside(record)
    (tmp_path / "blocker.png").write_bytes(PNG)
    assert figure_beside(record) == tmp_path / "blocker.png"
    print("missing and false plots refused")


# 1 dB desensitisation

def test_desense_interpolates_between_the_levels_around_1_db():
    crossing = desense_level([-20, -15, -10, -5], [0.1, 0.4, 0.8, 1.6])
    assert crossing.level == pytest.approx(-10 + 0.2 / 0.8 * 5)
    assert crossing.sentence() == "1 dB desensitisation at -8.8 dBm"

    # unsorted levels, and a point exactly at 1 dB
    assert desense_level([-5, -20, -10], [2.0, 0.0, 1.0]).level == pytest.approx(-10)
    print("1 dB level interpolated")


def test_desense_that_never_or_always_reaches_1_db():
    never = desense_level([-30, -20, -10], [0.0, 0.2, 0.9])
    assert never.level is None
    assert never.sentence() == "no 1 dB desensitisation up to -10 dBm"
    first = desense_level([-30, -20], [1.2, 3.0])
    assert first.level == -30 and first.first_point
    with pytest.raises(SheetError):
        desense_level([], [])
    print("curves without a crossing reported as such")


def test_desense_of_the_example_curve():
    (points,) = blocker_curves(read_blocker(RECORDS / "blocker.csv")).values()
    crossing = desense_level([point["blocker_dbm"] for point in points], [point["desense_db"] for point in points])
    assert crossing.level == pytest.approx(-10 + (1 - 0.632) * 2.5 / (1.125 - 0.632))
    print(f"example curve crosses 1 dB at {crossing.level:.2f} dBm")


# Figures of the run folders

def test_printed_figure_must_be_there(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: run\nnf_max_db = 4.48692\nnf_mid_db = 4.48692\n")
    assert printed(log, ["nf_max_db"], "the noise bench") == {"nf_max_db": 4.48692}
    with pytest.raises(SheetError, match="prints no nf_min_db"):
        printed(log, ["nf_max_db", "nf_min_db"], "the noise bench")
    log.write_text("nf_max_db = nan\n")
    with pytest.raises(SheetError, match="not a finite number"):
        printed(log, ["nf_max_db"], "the noise bench")
    with pytest.raises(SheetError, match="is missing"):
        printed(tmp_path / "none.log", ["nf_max_db"], "the noise bench")
    print("printed figures found, missing and NaN ones refused")


def test_mismatch_samples_need_every_sample(tmp_path):
    for sample, value in ((1, -2.18), (2, -2.01), (3, -1.95)):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(f"running model_twotone.sp\niip3_dbm = {value}\nmodel_error_db = 2.4\n")
    values = mismatch_samples(tmp_path, "tt", 3)
    mean, sigma = mean_and_sigma(values)
    assert mean == pytest.approx(-2.0466667, abs=1e-6) and sigma > 0
    with pytest.raises(SheetError, match="command.log: mismatch sample 4 is missing"):
        mismatch_samples(tmp_path, "tt", 4)
    print("samples read, a missing one refused")


def test_stale_inputs_are_named(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "kardis.sp").write_text("* top\n")
    digest = hashlib.sha256(b"* top\n").hexdigest()
    report = {"inputs": {"benches/../design/kardis.sp": digest, "build/model/kardis.osdi": "0" * 64,
                         "design/sizes.inc": digest}}
    assert stale_inputs(report, tmp_path) == ["design/sizes.inc (missing)"]
    (tmp_path / "design" / "kardis.sp").write_text("* top, changed\n")
    assert stale_inputs(report, tmp_path) == ["design/kardis.sp", "design/sizes.inc (missing)"]
    print("changed and missing inputs named, build outputs left aside")


def test_pending_items_keep_their_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nkardis:spec:cds_benefit      IIP3 gains 2.08 dB\nblocker   not built yet\n")
    assert read_pending(path) == [("kardis:spec:cds_benefit", "IIP3 gains 2.08 dB"), ("blocker", "not built yet")]
    path.write_text("blocker\n")
    with pytest.raises(SheetError, match="gives no reason"):
        read_pending(path)
    print("open items read")


# Supply probes

def test_every_vdd_connection_gets_a_probe():
    text = """.subckt kardis_cds GATE X VDD VSS
XP1 S1 FBI VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 S1 N1G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends kardis_cds
.subckt kardis_main GATE X VDD VSS
XRD DRAIN VDD VSS rppd w=2u l=2u
.ends kardis_main
"""
    probed = probe_supply(text).splitlines()
    assert "Vprobe_xp1 VDD vdd_xp1 0" in probed
    assert "XP1 S1 FBI vdd_xp1 vdd_xp1 sg13_lv_pmos w=1u l=0.13u" in probed
    assert "XN1 S1 N1G VSS VSS sg13_lv_nmos w=1u l=0.13u" in probed
    assert "XRD DRAIN VDD VSS rppd w=2u l=2u" in probed
    with pytest.raises(SheetError, match="no subcircuit instance"):
        probe_supply(".subckt kardis_cds A VDD\nR1 A VDD 1k\n.ends\n")
    print("VDD connections of the probed cells split, others left alone")


# Whole run

def test_missing_run_folder_fails_before_writing(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    status = main(["--run", str(tmp_path / "signoff"), "--out", str(out), "--work", str(tmp_path / "work")])
    assert status == 1 and not out.exists()
    assert "no run folder" in capsys.readouterr().err
    print("a missing run stops the datasheet with a message")


# Crossings page

def test_crossings_page_gives_the_nf_row_in_words(tmp_path):
    from kardis.datasheet import crossing_noise_sentence
    from kardis.datasheet_inputs import read_crossings
    rows = read_crossings(RECORDS / "crossings.rst")
    assert [row["verdict"] for row in rows] == ["met", "missed", "failed"]
    sentence = crossing_noise_sentence(rows, {"hot_high": "tt, 1.26 V, 85 C"})
    assert "NF misses its row (at most 5.0 dB) at hot_high (tt, 1.26 V, 85 C) with 5.07 dB" in sentence
    assert "it meets the row at the other crossing, with 4.60 dB at most (sf)" in sentence
    with pytest.raises(SheetError, match="no run of the noise bench"):
        crossing_noise_sentence([row for row in rows if row["bench"] != "noise"], {})
    with pytest.raises(SheetError, match="no nf row"):
        crossing_noise_sentence([dict(rows[0], row="nf_mid")], {})
    with pytest.raises(SheetError, match="is not a number"):
        crossing_noise_sentence([dict(rows[0], value="n/a dB")], {})


@pytest.mark.parametrize("old, new, message", [
    ("     - missed", "     - waived", "verdict 'waived'"),
    (".. generated by make crossings", ".. written by hand", "first line"),
    ("     - Verdict\n", "", "header is not"),
])
def test_crossings_page_that_is_garbled_fails(tmp_path, old, new, message):
    from kardis.datasheet_inputs import read_crossings
    page = tmp_path / "crossings.rst"
    shutil.copyfile(RECORDS / "crossings.rst", page)
    edit(page, old, new)
    with pytest.raises(SheetError, match=message):
        read_crossings(page)


def test_missing_crossings_page_fails(tmp_path):
    from kardis.datasheet_inputs import read_crossings
    with pytest.raises(SheetError, match="is missing"):
        read_crossings(tmp_path / "none.rst")
