# Corner pick tests

import pytest

from helpers import CASES
from kardis.corner import CornerError, main, pick
from kardis.tables import read_corners

CORNERS = read_corners(CASES / "corners.toml")


def test_names_pass_through():
    for name in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        assert pick(CORNERS, name, 27).name == name
    print("every locked name picks itself")


def test_process_takes_nearest_temperature():
    assert pick(CORNERS, "ss", -40).name == "ss_cold"
    assert pick(CORNERS, "ss", 85).name == "ss_hot"
    assert pick(CORNERS, "ss", 40).name == "ss_hot"
    assert pick(CORNERS, "ss", 0).name == "ss_cold"
    assert pick(CORNERS, "ff", 85).name == "ff_cold"
    print("ss at -40 and 0 C picks ss_cold, at 40 and 85 C ss_hot")


def test_order_of_corners_does_not_matter():
    reverse = list(reversed(CORNERS))
    assert pick(reverse, "ss", -40).name == "ss_cold"
    assert pick(reverse, "ss", 85).name == "ss_hot"


def test_unknown_name_stops(capsys):
    with pytest.raises(CornerError, match="no corner or process 'nokit'"):
        pick(CORNERS, "nokit", 27)
    assert main(["nokit", "27", "--limits", str(CASES / "corners.toml")]) == 1
    assert "nokit" in capsys.readouterr().err
