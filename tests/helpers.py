# Shared test helpers

import math
import re
import shutil
import struct
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def run_deck(deck, folder, output):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (folder / output).is_file(), f"{deck} wrote no {output}\n{result.stdout[-2000:]}"
    print(f"ran {deck} in {folder}")


# binary raw files, damaged on purpose

def layout(data, plot):
    body = 0
    for _ in range(plot + 1):
        header = body
        body = data.index(b"Binary:\n", header) + len(b"Binary:\n")
        count = int(re.search(rb"No. Variables: *(\d+)", data[header:body]).group(1))
        points = int(re.search(rb"No. Points: *(\d+)", data[header:body]).group(1))
        body += points * count * 8
    return header, body - points * count * 8, count * 8, points


def shorten(data, plot, keep):
    header, body, size, points = layout(data, plot)
    head = re.sub(rb"No. Points: *\d+", b"No. Points: %d" % keep, data[header:body])
    return data[:header] + head + data[body:body + keep * size] + data[body + points * size:]


def poison(data, plot, point, variable):
    _, body, size, _ = layout(data, plot)
    at = body + point * size + variable * 8
    return data[:at] + struct.pack("<d", math.nan) + data[at + 8:]
