# ngspice decks of the command benches

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The top and the core are included by the decks, because the configuration lists only the leaf
# blocks as cells and $SIGNOFF_NETLIST holds those alone.
LEVELS = ("design/coil.sp", "design/kardis_core.sp", "design/kardis.sp")
SUPPLY = "benches/supply.inc"

ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no such vector|"
                    r"could not find|unknown (subckt|model|parameter)|cannot (open|find)", re.IGNORECASE | re.MULTILINE)


class DeckError(RuntimeError):
    pass


def source_text(path, root=ROOT):
    path = Path(root) / path
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"{path}: cannot be read ({error.strerror})") from None
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def signoff_files():
    files = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise DeckError(f"${key} is not set, so the bench runs outside signoff")
        if not Path(value).is_file():
            raise DeckError(f"${key} names {value}, which does not exist")
        files.append(Path(value))
    return files


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def mismatch_only(cells, keep):
    """Netlist with the kit's mismatch switched off (mm_ok=0) on every device but those kept.

    keep names devices as CELL/INSTANCE, for example kardis_cds/XMN2.
    """
    wanted = {name.strip().lower() for name in keep if name.strip()}
    cell = None
    found = set()
    lines = []
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell and words and words[0][0] in "xX" and any(word.lower() in KIT_DEVICES for word in words):
            name = f"{cell}/{words[0].lower()}"
            if name in wanted:
                found.add(name)
            else:
                line = f"{line} mm_ok=0"
        lines.append(line)
    missing = wanted - found
    if missing:
        raise DeckError(f"no kit device {', '.join(sorted(missing))} in the netlist")
    return "\n".join(lines) + "\n"


def drop_subckt(text, name):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return pattern.sub("", text)


def circuit(root=ROOT, schematic=False):
    """Circuit text of a deck: the header, the netlist of the cells, and the levels above them.

    schematic: build the core and the top from design/ even where the netlist holds a drawn
    core, because the block benches drive nets inside the blocks.
    """
    header, netlist = signoff_files()
    cells = netlist.read_text()
    if schematic:
        for level in LEVELS:
            for name in SUBCKT.findall(source_text(level, root)):
                cells = drop_subckt(cells, name)

    # KARDIS_MISMATCH_ONLY keeps the mismatch of a few devices alone, for make mismatch-groups
    keep = os.environ.get("KARDIS_MISMATCH_ONLY")
    if keep is not None:
        cells = mismatch_only(cells, keep.split(","))
    parts = [header.read_text(), cells]

    # take a level from design/ only where the netlist does not define it
    defined = {name.lower() for name in SUBCKT.findall(cells)}
    for level in LEVELS:
        text = source_text(level, root)
        if not defined & {name.lower() for name in SUBCKT.findall(text)}:
            parts.append(text)
    parts.append(source_text(SUPPLY, root))
    return "\n".join(parts)


def deck(title, body, root=ROOT, with_circuit=True, schematic=False):
    text = [f"* {title}"]
    if with_circuit:
        text.append(circuit(root, schematic))
    text.append(body.strip("\n"))
    text.append(".end\n")
    return "\n".join(text)


def run(text, folder, name, timeout=1800):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"

    # clear the raw file first, because appendwrite would add to an old one
    (folder / f"{name}.raw").unlink(missing_ok=True)
    print(f"running {name}.sp", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}.sp ran past {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise DeckError(f"{name}.sp: ngspice exited with {result.returncode}, see {log}")
    error = ERRORS.search(output)
    if error:
        line = output[output.rfind("\n", 0, error.start()) + 1:output.find("\n", error.end())]
        raise DeckError(f"{name}.sp: {line.strip()} (see {log})")
    return output
