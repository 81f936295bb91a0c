# Datasheet inputs

import csv
import hashlib
import json
import math
import os
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from kardis.sweep import BAND_DISTANCE_DB

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
TABLE_HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("configured", "layout", "schematic")
STATUS = re.compile(r"^(met|missed)( on the schematic)?( \(stretch\))?$")
STATISTIC = re.compile(r"^(?P<corner>\w+), (?P<statistic>\w+) of (?P<count>\d+) samples$")
SAMPLE = re.compile(r"^(?P<corner>\w+) sample (?P<number>\d+)$")
CORNER = re.compile(r"^\w+$")

SWEEP_HEADER = ("corner", "frequency_ghz", "iip3_dbm", "meets_limit")
BLOCKER_HEADER = ("blocker_ghz", "blocker_dbm", "gain_db", "desense_db")
BAND_HEADER = ("corner", "frequency_ghz", "iip3_dbm", "im3_slope", "iip3_code0_dbm", "iip3_drain_dbm", "meets_limit",
               "cds_no_worse", "model_iip3_dbm", "model_minus_transistors_db", "model_within_1p5_db")
MODES_HEADER = ("mode", "code", "corner", "source", "s21_db", "s11_db", "nf_db", "iip3_dbm", "power_mw")
TRIM_HEADER = ("code", "source", "iip3_dbm", "nf_db")
MODE_CODES = {"nominal": 4, "cds_off": 0}
TRIM_CODES = range(8)


class SheetError(RuntimeError):
    pass


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise SheetError(f"{path}: {what} is missing") from None
    except OSError as error:
        raise SheetError(f"{path}: {what} cannot be read ({error.strerror})") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SheetError(f"{where}: {text} is not a finite number")
    return value


def close(first, second, tolerance=1e-4):
    return abs(first - second) <= tolerance * max(abs(first), abs(second), 1e-2)


def printed(path, names, what):
    """The figures that a bench printed as name = number, each of names required."""
    found = {}
    for name, value in PRINTED.findall(read_text(path, what)):
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SheetError(f"{path}: {what} prints no {', '.join(missing)}")
    return {name: number(found[name], f"{path}, {name}") for name in names}


# Limits

@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    text: str

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def met(self, value):
        return self.margin(value) >= 0


def parse_limit(text, where):
    low = high = None
    for part in text.split(", "):
        match = re.fullmatch(r"at (least|most) (\S+)", part.strip())
        if not match:
            raise SheetError(f"{where}: unparsed limit '{text}'")
        bound = number(match.group(2), where)
        if match.group(1) == "least":
            low = bound
        else:
            high = bound
    return Limit(low, high, text)


# Specification rows of a signoff run

@dataclass(frozen=True)
class SpecRow:
    key: str
    about: str
    limit: Limit
    unit: str
    status: str
    worst: float
    worst_where: str
    values: tuple
    netlist: str

    @property
    def on_schematic(self):
        return self.netlist == "schematic"

    @property
    def margin(self):
        return self.limit.margin(self.worst)

    def corner_of(self, where):
        for pattern in (STATISTIC, SAMPLE):
            match = pattern.match(where)
            if match:
                return match["corner"]
        return where

    def at(self, corner):
        return [(where, value) for where, value in self.values if self.corner_of(where) == corner]


def split_markdown(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def parse_table(path):
    """Rows of spec/table.md as dictionaries keyed by TABLE_HEADER."""
    text = read_text(path, "the table of the specification rows")
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or split_markdown(lines[0]) != list(TABLE_HEADER):
        raise SheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise SheetError(f"{path}: the second line is not the header's rule")
    rows = []
    for number_, line in enumerate(lines[2:], start=3):
        cells = split_markdown(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise SheetError(f"{path}: unparsed line {number_}: {line[:80]}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def parse_values(path):
    """Rows of spec/values.csv as (row, where, value, unit, netlist), in the file's order."""
    text = read_text(path, "the values of the specification rows")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or tuple(header) != VALUES_HEADER:
        raise SheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number_, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise SheetError(f"{path}: line {number_} has {len(fields)} fields where {len(VALUES_HEADER)} belong")
        row, where, value, unit, netlist = fields
        if netlist not in NETLISTS:
            raise SheetError(f"{path}: line {number_} names the netlist '{netlist}', not {' or '.join(NETLISTS)}")
        values.append((row, where, number(value, f"{path} line {number_}"), unit, netlist))
    if not values:
        raise SheetError(f"{path}: holds no values")
    return values


def spec_rows(folder):
    """Join table.md and values.csv of a run's spec folder into SpecRow records.

    Both files list the rows in the order of the configuration, and values.csv alone names
    them, so each pair is checked on its unit, its worst value and where that was found.
    """
    folder = Path(folder)
    table = parse_table(folder / "table.md")
    values = parse_values(folder / "values.csv")

    # group the values by row, in their order
    keys = []
    grouped = {}
    for row, where, value, unit, netlist in values:
        if row not in grouped:
            keys.append(row)
            grouped[row] = []
        grouped[row].append((where, value, unit, netlist))
    if len(keys) != len(table):
        raise SheetError(f"{folder}: table.md has {len(table)} rows and values.csv {len(keys)}")

    rows = []
    for key, line in zip(keys, table):
        where = f"{folder}, row {key}"
        found = grouped[key]
        units = {unit for _, _, unit, _ in found}
        netlists = {netlist for _, _, _, netlist in found}
        if units != {line["Unit"]}:
            raise SheetError(f"{where}: values.csv gives the unit {', '.join(sorted(units))} "
                             f"and table.md '{line['Unit']}'")
        if len(netlists) != 1:
            raise SheetError(f"{where}: the values come from more than one netlist ({', '.join(sorted(netlists))})")
        if not STATUS.match(line["Status"]):
            raise SheetError(f"{where}: unknown status '{line['Status']}'")
        worst = number(line["Worst"], where)
        matching = [value for place, value, _, _ in found if place == line["Where"] and close(value, worst)]
        if not matching:
            raise SheetError(f"{where}: table.md's worst value {line['Worst']} at {line['Where']} is not in values.csv, "
                             "so the two files do not pair up")
        numbers = [value for _, value, _, _ in found]
        least, greatest = number(line["Least"], where), number(line["Greatest"], where)
        if not (close(min(numbers), least) and close(max(numbers), greatest)):
            raise SheetError(f"{where}: values.csv spans {min(numbers):g} to {max(numbers):g}, "
                             f"table.md {line['Least']} to {line['Greatest']}")
        netlist = netlists.pop()
        if (netlist == "schematic") != ("on the schematic" in line["Status"]):
            raise SheetError(f"{where}: values.csv says {netlist} and table.md '{line['Status']}'")
        rows.append(SpecRow(key, line["Row"], parse_limit(line["Limit"], where), line["Unit"], line["Status"],
                            matching[0], line["Where"], tuple((place, value) for place, value, _, _ in found), netlist))
    return rows


def corners_of(rows):
    """The plain corner names of the rows, in their first order."""
    corners = []
    for row in rows:
        for where, _ in row.values:
            if CORNER.match(where) and where not in corners:
                corners.append(where)
    if not corners:
        raise SheetError("no row holds a value at a corner")
    return corners


def find_row(rows, key, folder):
    for row in rows:
        if row.key == key:
            return row
    raise SheetError(f"{folder}: no specification row {key}")


# Reports and inputs

def read_report(folder, name):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path, f"the report of signoff run signoff/{name}.toml"))
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if report.get("name") != name:
        raise SheetError(f"{path}: the report is of {report.get('name')!r}, not {name}")
    for key in ("verdict", "checks", "inputs", "figures"):
        if key not in report:
            raise SheetError(f"{path}: the report holds no '{key}'")
    if report.get("not_run"):
        raise SheetError(f"{path}: the run left out {', '.join(map(str, report['not_run']))}")
    return report


def check_item(report, check, folder):
    """Status and text of the one item of a check, e.g. drc or lvs."""
    try:
        items = report["checks"][check]["items"]
        status = report["checks"][check]["status"]
    except (KeyError, TypeError):
        raise SheetError(f"{folder}/report.json: no {check} check") from None
    if not items:
        raise SheetError(f"{folder}/report.json: the {check} check holds no item")
    return status, "; ".join(f"{item['name']}: {item['text']}" for item in items)


def stale_inputs(report, root):
    """The files of the clone that differ from those the run read (generated ones under build/ aside)."""
    stale = []
    for name, digest in sorted(report["inputs"].items()):
        path = os.path.normpath(name)
        if path.startswith("build" + os.sep) or path == "build":
            continue
        try:
            data = (Path(root) / path).read_bytes()
        except OSError:
            stale.append(f"{path} (missing)")
            continue
        if hashlib.sha256(data).hexdigest() != digest:
            stale.append(path)
    return sorted(set(stale))


# Mismatch samples

def mismatch_samples(folder, corner, count, figure="iip3_dbm"):
    values = []
    for sample in range(1, count + 1):
        log = Path(folder) / f"{corner}_sample_{sample}" / "command.log"
        values.append(printed(log, [figure], f"mismatch sample {sample}")[figure])
    return values


def mean_and_sigma(values):
    if len(values) < 2:
        raise SheetError("a spread needs two samples or more")
    return statistics.mean(values), statistics.stdev(values)


# Recorded runs

@dataclass(frozen=True)
class Record:
    path: Path
    run: str
    rows: tuple
    # what the first line says after the run
    note: str = ""


def text_field(value, where):
    if not value.strip():
        raise SheetError(f"{where}: empty field")
    return value.strip()


def integer(value, where):
    try:
        return int(value)
    except ValueError:
        raise SheetError(f"{where}: '{value}' is not an integer") from None


def yes_no(value, where):
    if value not in ("yes", "no"):
        raise SheetError(f"{where}: '{value}' is neither yes nor no")
    return value == "yes"


def read_record(path, target, header, kinds):
    """Rows of a CSV that make TARGET wrote, with the run named in its first line."""
    path = Path(path)
    lines = read_text(path, f"the record of make {target}").splitlines()
    lead = f"# generated by make {target}"
    if not lines or not (lines[0] == lead or lines[0].startswith(lead + " ")):
        raise SheetError(f"{path}: the first line does not begin with '{lead}'")
    run = lines[0][len("# generated by "):].split(": ", 1)[0].strip()

    reader = csv.reader(lines[1:])
    found = next(reader, None)
    if found is None or tuple(field.strip() for field in found) != header:
        raise SheetError(f"{path}: the header is not {','.join(header)}")
    rows = []
    for number_, fields in enumerate(reader, start=3):
        if not fields:
            continue
        if len(fields) != len(header):
            raise SheetError(f"{path}: line {number_} has {len(fields)} fields where {len(header)} belong")
        rows.append({name: kind(value, f"{path} line {number_}, {name}")
                     for name, kind, value in zip(header, kinds, fields)})
    if not rows:
        raise SheetError(f"{path}: holds no rows")
    note = lines[0].split(": ", 1)[1].strip() if ": " in lines[0] else ""
    return Record(path, run, tuple(rows), note)


def unique(record, keys):
    seen = set()
    for row in record.rows:
        key = tuple(row[name] for name in keys)
        if key in seen:
            raise SheetError(f"{record.path}: {', '.join(map(str, key))} appears twice")
        seen.add(key)


def read_sweep(path, limit):
    record = read_record(path, "sweep-iip3", SWEEP_HEADER, (text_field, number, number, yes_no))
    unique(record, ("corner", "frequency_ghz"))

    # check that every corner has the same frequencies
    grids = {}
    for row in record.rows:
        grids.setdefault(row["corner"], set()).add(row["frequency_ghz"])
    first = next(iter(grids.values()))
    for corner, grid in grids.items():
        if grid != first:
            raise SheetError(f"{path}: {corner} is swept at other frequencies than {next(iter(grids))}")

    # check meets_limit against the row's limit
    for row in record.rows:
        if row["meets_limit"] != limit.met(row["iip3_dbm"]):
            raise SheetError(f"{path}: {row['corner']} at {row['frequency_ghz']:g} GHz reads {row['iip3_dbm']:g} dBm "
                             f"and meets_limit {'yes' if row['meets_limit'] else 'no'} against {limit.text} dBm")
    return record


def read_band(path):
    """The extracted core's band points beside the model's, from make sweep-iip3."""
    record = read_record(path, "sweep-iip3", BAND_HEADER,
                         (text_field, number, number, number, number, number, yes_no, yes_no, number, number, yes_no))
    unique(record, ("corner", "frequency_ghz"))
    for row in record.rows:
        distance = row["model_iip3_dbm"] - row["iip3_dbm"]
        # each column is printed to a thousandth of a dB
        if abs(distance - row["model_minus_transistors_db"]) > 0.0015 or \
                row["model_within_1p5_db"] != (abs(row["model_minus_transistors_db"]) <= BAND_DISTANCE_DB):
            raise SheetError(f"{path}: {row['corner']} at {row['frequency_ghz']:g} GHz gives a distance of "
                             f"{row['model_minus_transistors_db']:g} dB and a verdict that its columns do not bear out")
    return record


def read_blocker(path):
    record = read_record(path, "blocker", BLOCKER_HEADER, (number, number, number, number))
    unique(record, ("blocker_ghz", "blocker_dbm"))
    if "the extracted core under the blocker" not in record.note:
        raise SheetError(f"{path}: the first line holds no run of the extracted core at the model's 1 dB point")
    return record


@dataclass(frozen=True)
class Desense:
    level: float | None
    highest: float
    first_point: bool

    def sentence(self):
        if self.level is None:
            return f"no 1 dB desensitisation up to {self.highest:g} dBm"
        if self.first_point:
            return f"1 dB desensitisation already at {self.level:g} dBm, the lowest blocker level run"
        return f"1 dB desensitisation at {self.level:.1f} dBm"


def desense_level(levels, desense, step=1.0):
    """Blocker level where the desensitisation first reaches step dB, by linear interpolation."""
    if len(levels) != len(desense) or not levels:
        raise SheetError("the blocker curve needs as many desensitisation values as levels, and one at least")
    order = sorted(range(len(levels)), key=lambda index: levels[index])
    levels = [levels[index] for index in order]
    desense = [desense[index] for index in order]
    for index, value in enumerate(desense):
        if value >= step:
            if index == 0:
                return Desense(levels[0], levels[-1], True)
            low, high = levels[index - 1], levels[index]
            before = desense[index - 1]
            return Desense(low + (step - before) * (high - low) / (value - before), levels[-1], False)
    return Desense(None, levels[-1], False)


def blocker_curves(record):
    curves = {}
    for row in record.rows:
        curves.setdefault(row["blocker_ghz"], []).append(row)
    return {frequency: sorted(rows, key=lambda row: row["blocker_dbm"]) for frequency, rows in sorted(curves.items())}


def read_modes(path, corners):
    record = read_record(path, "modes", MODES_HEADER,
                         (text_field, integer, text_field, text_field, number, number, number, number, number))
    unique(record, ("mode", "corner", "source"))
    for row in record.rows:
        if row["mode"] not in MODE_CODES:
            raise SheetError(f"{path}: unknown mode '{row['mode']}', the modes are {', '.join(MODE_CODES)}")
        if row["code"] != MODE_CODES[row["mode"]]:
            raise SheetError(f"{path}: mode {row['mode']} at code {row['code']}, "
                             f"where it runs at {MODE_CODES[row['mode']]}")

    # require both modes at every corner of the run
    for mode in MODE_CODES:
        found = {row["corner"] for row in record.rows if row["mode"] == mode}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise SheetError(f"{path}: mode {mode} has no row at {', '.join(missing)}")
    return record


def read_trim(path):
    record = read_record(path, "modes", TRIM_HEADER, (integer, text_field, number, number))
    unique(record, ("code", "source"))
    for row in record.rows:
        if row["code"] not in TRIM_CODES:
            raise SheetError(f"{path}: code {row['code']} is outside 0 to 7")
    return record


def figure_beside(record):
    """The PNG that the run of a record drew beside it."""
    path = record.path.with_suffix(".png")
    try:
        head = path.read_bytes()[:8]
    except FileNotFoundError:
        raise SheetError(f"{path}: the plot of {record.run.split(' (')[0]} is missing") from None
    if head != b"\x89PNG\r\n\x1a\n":
        raise SheetError(f"{path}: not a PNG file")
    return path


# Open items

def read_pending(path):
    items = []
    for number_, line in enumerate(read_text(path, "the list of open items").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SheetError(f"{path}: line {number_} gives no reason for {parts[0]}")
        items.append((parts[0], parts[1].strip()))
    if not items:
        raise SheetError(f"{path}: lists no open item")
    return items
