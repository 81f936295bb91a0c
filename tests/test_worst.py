# Worst-case pick tests

import math

import pytest

from kardis.worst import WorstCaseError, worst


@pytest.mark.parametrize("values", [[1.5, 4.0, 2.5, 3.0], [3.0, 2.5, 4.0, 1.5]])
def test_min_sense_takes_lowest(values):
    print("min of", values)
    assert worst(values, "min") == 1.5


@pytest.mark.parametrize("values", [[-8.5, -12.0, -10.0, -9.0], [-9.0, -10.0, -12.0, -8.5]])
def test_max_sense_takes_highest(values):
    print("max of", values)
    assert worst(values, "max") == -8.5


def test_band_keeps_both_edges():
    frequencies = [5.5e9, 6e9, 7.5e9, 9e9, 9.5e9]

    # worst values outside, next worst on the edges
    assert worst([1.0, 3.0, 5.0, 4.0, 0.5], "min", frequencies, (6e9, 9e9)) == 3.0
    assert worst([0.5, 5.0, 4.0, 3.0, 1.0], "min", frequencies, (6e9, 9e9)) == 3.0
    assert worst([9.0, 7.0, 5.0, 6.0, 8.0], "max", frequencies, (6e9, 9e9)) == 7.0
    assert worst([8.0, 6.0, 5.0, 7.0, 9.0], "max", frequencies, (6e9, 9e9)) == 7.0
    print("band edges kept")


def test_infinite_values_are_picked():
    assert worst([2.0, -math.inf, 1.0], "min") == -math.inf
    assert worst([2.0, math.inf, 1.0], "max") == math.inf


@pytest.mark.parametrize("values, frequencies, band, message", [
    ([], None, None, "no values"),
    ([1.0, math.nan, 2.0], None, None, "NaN"),
    ([1.0, 2.0, math.nan], [6e9, 7e9, 12e9], (6e9, 9e9), "NaN"),
    ([1.0, 2.0], [6e9, math.nan], (6e9, 9e9), "NaN"),
    ([1.0, 2.0], None, (6e9, 9e9), "needs the frequencies"),
    ([1.0, 2.0], [6e9, 7e9, 8e9], (6e9, 9e9), "frequencies for"),
    ([1.0, 2.0], [6e9, 7e9], (9e9, 6e9), "empty"),
    ([1.0, 2.0], [6e9, 7e9], (7e9, 7e9), "empty"),
    ([1.0, 2.0], [6e9, 7e9], (6.1e9, 6.9e9), "no point"),
])
def test_refuses(values, frequencies, band, message):
    print("refused:", message)
    with pytest.raises(WorstCaseError, match=message):
        worst(values, "min", frequencies, band)


def test_refuses_unknown_sense():
    with pytest.raises(WorstCaseError, match="sense"):
        worst([1.0, 2.0], "lowest")
