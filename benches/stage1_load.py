# Stage 1's load on GATE, read through its two input capacitors in the extracted core
import os
import re
import sys
from pathlib import Path

from kardis import decks

FREQUENCIES = [6e9 + 0.25e9 * step for step in range(13)]

# the input capacitors from GATE to N1's gate and to P1's gate, the only capacitors on GATE
INPUTS = re.compile(r"^(X\S+)\s+GATE\s+(\S+)\s+cap_cmim\b", re.MULTILINE)


def sensed(cells):
    found = INPUTS.findall(cells)
    if len(found) != 2:
        raise decks.DeckError(f"the extracted core holds {len(found)} of the two stage-1 input capacitors")

    # put a zero-volt source in series with each, on the GATE side
    names = iter(("sense_n", "sense_p"))
    cells = INPUTS.sub(lambda match: f"{match.group(1)} {next(names)} {match.group(2)} cap_cmim", cells)
    start = cells.index("\n", re.search(r"^\.subckt\s+kardis_core\b", cells, re.MULTILINE | re.IGNORECASE).start())
    sources = "\nVSENSEN GATE sense_n 0\nVSENSEP GATE sense_p 0"
    return cells[:start] + sources + cells[start:]


def deck():
    header, netlist = decks.signoff_files()
    parts = [header.read_text(), sensed(netlist.read_text())]
    for level in ("design/coil.sp", "design/straps.inc", "design/kardis.sp"):
        parts.append(decks.source_text(level))
    parts.append(decks.source_text(decks.SUPPLY))
    points = " ".join(f"{f:g}" for f in FREQUENCIES)
    body = f"""
VS sig 0 dc 0 ac 1
RS sig rfin 50
RL rfout 0 50
.include {decks.ROOT}/benches/core_dut.inc
.control
set num_threads=1
op
ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}
let load = (v.xcore.vsensen#branch + v.xcore.vsensep#branch)/v(gate)
let g_ms = 1000*real(load)
let c_ff = 1e15*imag(load)/(2*pi*real(frequency))
print g_ms c_ff
.endc
"""
    return "* KARDIS stage-1 load on GATE\n" + "\n".join(parts) + body + ".end\n"


try:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    output = decks.run(deck(), folder, "stage1_load")
    rows = re.findall(r"^\d+\s+\S+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if len(rows) != len(FREQUENCIES):
        raise decks.DeckError(f"stage1_load.log holds {len(rows)} of {len(FREQUENCIES)} points")
except Exception as error:
    sys.exit(f"stage1_load: {error}")

conductance = [float(g) for g, _ in rows]
for frequency, (g, c) in zip(FREQUENCIES, rows):
    print(f"stage 1 at {frequency / 1e9:.2f} GHz: {float(g):+.3f} mS and {float(c):.1f} fF")
low = min(range(len(conductance)), key=conductance.__getitem__)
print(f"g_lowest_ms = {conductance[low]:.3f}")
print(f"g_lowest_ghz = {FREQUENCIES[low] / 1e9:.2f}")
print(f"g_6250mhz_ms = {conductance[1]:.3f}")
