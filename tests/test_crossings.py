# Crossings parser tests

import pytest

from kardis.crossings import CrossingError, parse

MET = """power fs: idd=-0.020125, vsupply=1.2, power_mw=24.151
row power, met on the schematic: 24.1505 mW (at most 30) at fs
Not a sign-off. Schematic of kardis_match; runs in build/signoff/x
"""

MISSED = """paths sf: abs_a1=4.0, r_share=0.17
row stage1_gain, missed on the schematic: 4.0 (at least 4.09, at most 4.99) at sf
"""

FAILED = """iip3 ss_hot_bcs: the post of bench iip3 exited with 1: iip3: IM3 grows 3.44 dB per dB
"""


def test_met_row_is_read():
    (result,) = parse("power", "fs", MET, 0)
    assert (result.row, result.verdict, result.value, result.limit) == ("power", "met", "24.1505 mW", "at most 30")
    print("met row read with its unit and limit")


def test_missed_row_is_read():
    (result,) = parse("paths", "sf", MISSED, 1)
    assert result.verdict == "missed" and result.value == "4.0"


def test_failed_run_is_kept():
    (result,) = parse("iip3", "ss_hot_bcs", FAILED, 1)
    assert result.verdict == "failed" and "3.44" in result.limit


def test_silent_or_garbled_run_fails():
    with pytest.raises(CrossingError, match="judged no row"):
        parse("power", "fs", "power fs: idd=-0.02\n", 0)
    with pytest.raises(CrossingError, match="no missed row"):
        parse("power", "fs", MET, 1)
    # a run over several corners: each corner reads its own rows, and one without any fails
    with pytest.raises(CrossingError, match="judged no row"):
        parse("power", "fs", MET.replace("at fs", "at tt"), 0)


def test_rows_of_other_corners_are_left_to_them():
    text = MET + MET.replace("at fs", "at sf").replace("power fs:", "power sf:")
    (fs,) = parse("power", "fs", text, 0)
    (sf,) = parse("power", "sf", text, 0)
    assert fs.corner == "fs" and sf.corner == "sf"


def test_row_on_the_configured_netlists_is_read():
    (result,) = parse("sparam", "sf", "row s21, missed: 8.57 dB (at least 9) at sf\n", 1)
    assert (result.verdict, result.value, result.source) == ("missed", "8.57 dB", "extracted core")


def test_misses_are_put_in_words():
    from kardis.crossings import misses_in_words, render
    results = parse("paths", "sf", MISSED, 1) + parse("iip3", "ss_hot_bcs", FAILED, 1) + parse("power", "fs", MET, 0)
    terms = {"sf": "sf, 1.2 V, 27 C"}
    sentences = misses_in_words(results, terms)
    assert sentences[0] == "The paths bench's row stage1_gain (at least 4.09, at most 4.99) is missed at sf (sf, 1.2 V, 27 C) with 4.0."
    assert sentences[1] == ("The iip3 bench's run fails at ss_hot_bcs (corner not described), "
                            "for the reason that the table gives.")
    assert len(sentences) == 2
    assert "Rows missed and runs failed, in words:" in render(results, "make crossings", terms)
    assert "Every row was met" in render(parse("power", "fs", MET, 0), "make crossings", terms)
