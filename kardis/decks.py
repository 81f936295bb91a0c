# ngspice decks of the command benches

import os
import re
from pathlib import Path

from kardis.ngspice import NgspiceError, run_batch

ROOT = Path(__file__).resolve().parent.parent

# The top and the core are included by the decks, because the configuration lists only the leaf
# blocks as cells and $SIGNOFF_NETLIST holds those alone.
LEVELS = ("design/coil.sp", "design/straps.inc", "design/kardis_core.sp", "design/kardis.sp")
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
    instances = [(cell, line.split()) for cell, line in cell_lines(cells)]
    defined = {cell for cell, _ in instances if cell}

    # a kept instance of an array of units keeps the mismatch of its units
    kept = [(words, f"{cell}/{words[0].lower()}") for cell, words in instances
            if cell and words and f"{cell}/{words[0].lower()}" in wanted]
    arrays = {words[-1].lower() for words, _ in kept if words[-1].lower() in defined}
    found = {name for words, name in kept
             if words[-1].lower() in arrays or any(word.lower() in KIT_DEVICES for word in words)}
    lines = []
    for cell, line in cell_lines(cells):
        words = line.split()
        if cell and words and words[0][0] in "xX" and any(word.lower() in KIT_DEVICES for word in words):
            if cell not in arrays and f"{cell}/{words[0].lower()}" not in wanted:
                line = f"{line} mm_ok=0"
        lines.append(line)
    missing = wanted - found
    if missing:
        raise DeckError(f"no kit device {', '.join(sorted(missing))} in the netlist")
    return "\n".join(lines) + "\n"


def cell_lines(text):
    """Each line of a netlist with the subcircuit that holds it, or None outside one."""
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
            yield None, line
            continue
        if words and words[0].lower() == ".ends":
            cell = None
        yield cell, line


def drop_subckt(text, name):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return pattern.sub("", text)


# the nets that the core's pins join inside kardis, as design/kardis.sp instances it
CORE_PINS = {"rfin": "rfin", "rfout": "rfout", "ibias": "ibias", "trim2": "trim2", "trim1": "trim1",
             "trim0": "trim0", "vdd": "vdd", "vss": "0", "fbo": "{dut}.fb", "fbi": "{dut}.fb",
             "mid": "{dut}.mid", "vg1": "{dut}.vg1", "gate": "{dut}.gate", "src": "{dut}.src",
             "drain": "{dut}.drain", "tank": "{dut}.tank", "fs": "{dut}.fs"}
BLOCKS = ("xmatch", "xmain", "xcds", "xbias", "xbuf")


def extracted_node(name, dut):
    """The schematic's node of a net of the extracted core, or ground where it has none.

    Magic names a block's inner net BLOCK_NET after the label BLOCK.NET, and a net of the core
    itself by its own name; an unlabelled net (net_...) has no schematic twin.
    """
    lowered = name.lower()
    if lowered in CORE_PINS:
        return CORE_PINS[lowered].format(dut=dut)
    if lowered.startswith("net_") or lowered in ("0", "gnd"):
        return "0"
    block, _, rest = lowered.partition("_")
    if block in BLOCKS and rest:
        return f"{dut}.xcore.{block}.{rest}"
    return f"{dut}.xcore.{lowered}"


def extracted_loads(cells, dut="xdut"):
    """The extracted core's wiring capacitors, laid on the schematic's nets.

    The block benches run on the schematics, whose RF nets would otherwise miss the wiring that
    the drawn core adds (the stage-1 tank is tuned for it). Each capacitor of the extraction
    joins the same two nets of the schematic; one to a net that the schematic lacks goes to
    ground, and one whose both ends fall on the same node is left out.
    """
    match = re.search(r"^\.subckt\s+kardis_core\b.*?^\.ends", cells, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        return ""
    lines = ["* wiring of the extracted kardis_core, on the schematic's nets"]
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise DeckError(f"extracted capacitor without a plain value: {line.strip()}") from None
        a, b = extracted_node(words[1], dut), extracted_node(words[2], dut)
        if a == b:
            continue
        lines.append(f"Cwire{len(lines)} {a} {b} {value:g}")
    if len(lines) == 1:
        raise DeckError("the extracted kardis_core holds no wiring capacitor")
    return "\n".join(lines) + "\n"


def circuit(root=ROOT, schematic=False):
    """Circuit text of a deck: the header, the netlist of the cells, and the levels above them.

    schematic: build the core and the top from design/ even where the netlist holds a drawn
    core, because the block benches drive nets inside the blocks. The drawn core's wiring
    capacitors are then laid on the schematic's nets.
    """
    header, netlist = signoff_files()
    cells = netlist.read_text()
    loads = ""
    if schematic:
        loads = extracted_loads(cells)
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
    parts.append(loads)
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
        output = run_batch(path.name, folder, timeout, log.name)
    except NgspiceError as error:
        raise DeckError(str(error)) from None
    error = ERRORS.search(output)
    if error:
        line = output[output.rfind("\n", 0, error.start()) + 1:output.find("\n", error.end())]
        raise DeckError(f"{name}.sp: {line.strip()} (see {log})")
    return output
