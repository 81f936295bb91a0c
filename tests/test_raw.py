# Raw file reader tests

import math

import numpy as np
import pytest

from kardis.raw import RawFileError, read_raw

from helpers import run_deck

PLOT_NAMES = ["Operating Point", "AC Analysis", "Transient Analysis"]



@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_formats")
    run_deck("raw_formats.sp", folder, "raw_ascii.raw")
    return {"binary": folder / "raw_binary.raw", "ascii": folder / "raw_ascii.raw"}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_every_plot(raw_files, kind):
    plots = read_raw(raw_files[kind])
    print(kind, [plot.name for plot in plots])
    assert [plot.name for plot in plots] == PLOT_NAMES
    assert all(plot.title == "raw file formats" for plot in plots)
    operating, ac, transient = plots

    # divider of 1k over 3k from 1.2 V
    assert operating.flags == ("real",)
    assert operating.variables == ("v(in)", "v(out)", "i(v1)")
    assert operating.types == ("voltage", "voltage", "current")
    assert operating["v(out)"] == pytest.approx([0.9], rel=1e-12)
    assert operating["I(V1)"] == pytest.approx([-0.3e-3], rel=1e-12)

    # same divider with 0.1 pF at the output
    assert ac.flags == ("complex",) and ac.is_complex
    assert ac.variables[0] == "frequency"
    frequency = np.linspace(1e6, 1e9, 4)
    np.testing.assert_allclose(ac.scale, frequency, rtol=1e-12)
    expected = 0.75 / (1 + 2j * math.pi * frequency * 0.1e-12 * 750)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-9)
    assert ac["v(out)"].imag.max() < 0

    # sine of 0.5 V around 0.6 V at 1 GHz
    assert transient.variables == ("time", "v(in)", "v(out)")
    time, value = transient.trace("v(in)")
    assert len(time) > 100 and time[0] == 0 and time[-1] == pytest.approx(2e-9, rel=1e-12)
    np.testing.assert_allclose(value, 0.6 + 0.5 * np.sin(2 * math.pi * 1e9 * time), rtol=0, atol=1e-12)


def test_binary_and_ascii_agree(raw_files):
    binary = read_raw(raw_files["binary"])
    ascii = read_raw(raw_files["ascii"])
    for left, right in zip(binary, ascii):
        assert left.variables == right.variables
        for one, other in zip(left.arrays, right.arrays):
            np.testing.assert_allclose(one, other, rtol=1e-14, atol=1e-300)
    print("binary and ASCII agree")


def test_missing_vector_is_named(raw_files):
    with pytest.raises(KeyError, match="v\\(in\\), v\\(out\\)"):
        read_raw(raw_files["binary"])[2]["v(nowhere)"]


def garble_ascii_value(data, point):
    start = data.index(b"\n %d\t" % point, data.rindex(b"Values:"))
    digit = start + len(b"\n %d\t" % point) + 3
    return data[:digit] + b"x" + data[digit + 1:]


def swap(old, new):
    return lambda data: data.replace(old, new, 1)


# damaged copies: name, file kind, change, expected message
POINT_BYTES = 3 * 8
COUNTS = b"No. Variables: 3\nNo. Points: 208"
DAMAGE = [
    ("cut inside the last point", "binary", lambda data: data[:-12], "207 of 208 points and part of another"),
    ("cut on a point boundary", "binary", lambda data: data[:-POINT_BYTES], "207 of 208 points$"),
    ("cut inside a header", "binary", lambda data: data[:data.rindex(b"Variables:") + 5], "truncated"),
    ("garbled point count", "binary", swap(b"No. Points: 208", b"No. Points: 2#8"), "garbled counts"),
    ("garbled flags", "binary", swap(b"Flags: complex", b"Flags: compleks"), "garbled flags"),
    ("garbled header key", "binary", swap(b"Plotname: AC", b"Plotmane: AC"), "garbled header line"),
    ("garbled header bytes", "binary", swap(b"Plotname: AC", b"Plotname: \xff\xfe"), "garbled line"),
    ("no title", "binary", swap(b"Title: raw file formats\n", b""), "'Title:' belongs"),
    ("missing variable", "binary", swap(COUNTS, COUNTS.replace(b"3", b"4")), "declares 4 variables but lists 3"),
    ("extra variable", "binary", swap(COUNTS, COUNTS.replace(b"3", b"2")), "declares 2 variables but lists more"),
    ("trailing text", "binary", lambda data: data + b"written after the last plot\n", "plot 4: garbled header"),
    ("cut inside a number", "ascii", lambda data: data.rstrip(b"\n")[:-4], "207 of 208 points and part of another"),
    ("cut on a point boundary", "ascii", lambda data: data[:data.rindex(b"\n 207\t")], "207 of 208 points$"),
    ("garbled value", "ascii", lambda data: garble_ascii_value(data, 5), "garbled value"),
    ("missing value", "ascii", swap(COUNTS, COUNTS.replace(b"3", b"4")), "declares 4 variables but lists 3"),
]


@pytest.mark.parametrize("name, kind, change, message", DAMAGE, ids=[f"{row[1]}: {row[0]}" for row in DAMAGE])
def test_refuses_damaged_file(raw_files, tmp_path, name, kind, change, message):
    data = raw_files[kind].read_bytes()
    damaged = change(data)
    assert damaged != data, f"{name} left the file unchanged"
    path = tmp_path / f"damaged_{kind}.raw"
    path.write_bytes(damaged)
    with pytest.raises(RawFileError, match=message) as error:
        read_raw(path)
    print(f"{kind}, {name}: {error.value}")


def test_refuses_missing_and_empty_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")
