# Flat device list of the KARDIS core from its ngspice subcircuits

import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design"

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FUNCTIONS = {"sqrt": math.sqrt, "floor": math.floor, "ceil": math.ceil, "abs": abs, "min": min, "max": max,
             "pow": math.pow, "exp": math.exp, "log": math.log}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}

# Device kinds and their node names
NODES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("a", "b", "bulk"),
    "cap_cmim": ("top", "bottom"),
    "ntap1": ("a", "b"),
    "ptap1": ("a", "b"),
}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: str
    kind: str
    nets: dict
    params: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.path.split(".")[-1]

    @property
    def block(self):
        return self.path.split(".")[0] if "." in self.path else ""

    def um(self, key):
        return round(self.params[key] * 1e6, 4)

    @property
    def ng(self):
        return int(round(self.params.get("ng", 1)))


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def evaluate(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = text.strip("'\"")
    try:
        return number(text)
    except NetlistError:
        pass
    text = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(meg|[fpnumkg])(?![\w(])",
                  lambda m: repr(float(m.group(1)) * UNITS[m.group(2).lower()]), text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in scope:
                raise NetlistError(f"unknown parameter {node.id} in {text}")
            return scope[key]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return float(FUNCTIONS[node.func.id.lower()](*[walk(arg) for arg in node.args]))
        raise NetlistError(f"cannot evaluate {text}")

    try:
        return walk(ast.parse(text.replace("^", "**"), mode="eval"))
    except SyntaxError as error:
        raise NetlistError(f"cannot parse {text}") from error


def logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"missing file {path}")
    pending = None
    for index, raw in enumerate(path.read_text().splitlines()):
        line = raw.split(";")[0].rstrip()
        if index == 0 and path.suffix == ".sp" and line.startswith("*"):
            continue
        if line.strip().startswith("+"):
            if pending is None:
                raise NetlistError(f"{path.name}: continuation without a line")
            pending += " " + line.strip()[1:]
            continue
        if pending is not None:
            yield pending
        pending = line.strip() if line.strip() and not line.strip().startswith("*") else None
        if pending and pending.lower().startswith(".include"):
            name = pending.split(None, 1)[1].strip().strip("'\"")
            yield from logical_lines(path.parent / name, seen)
            pending = None
    if pending is not None:
        yield pending


def split_params(tokens):
    words, params = [], {}
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    for token in re.findall(r"\S+=\{[^}]*\}|\S+", joined):
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(token)
    return words, params


def read(top="kardis_core", path=DESIGN / "kardis_core.sp"):
    scope = {}
    subckts = {}
    current = None
    for line in logical_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".param":
            _, params = split_params(tokens[1:])
            for key, value in params.items():
                scope[key] = evaluate(value, scope)
        elif head == ".subckt":
            words, _ = split_params(tokens[1:])
            current = Subckt(words[0].lower(), [w.lower() for w in words[1:]])
            subckts[current.name] = current
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"element outside a subcircuit: {line}")
        else:
            current.lines.append(line)
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices = []
    expand(subckts, subckts[top], "", {p: p for p in subckts[top].ports}, scope, devices)
    return devices


def unit_array(subckt, scope):
    """Kind and parameters of one multi-finger device, if the subcircuit is an array of units.

    An array holds one-finger transistors alike, each across the ports in order and each of
    m units, or one transistor of ng fingers, which the drawn core holds as one row of fingers.
    """
    kinds, sizes = set(), set()
    count = 0
    for line in subckt.lines:
        words, params = split_params(line.split())
        kind = words[-1].lower()
        if kind not in ("sg13_lv_nmos", "sg13_lv_pmos") or [w.lower() for w in words[1:-1]] != subckt.ports:
            return None
        values = {key: evaluate(value, scope) for key, value in params.items()}

        # a lone instance of ng fingers is an array of ng units
        fingers = round(values.get("ng", 1))
        if fingers != 1 and len(subckt.lines) != 1:
            return None
        kinds.add(kind)
        sizes.add((values["w"] / fingers, values["l"]))
        count += fingers * round(values.get("m", 1))
    if len(kinds) != 1 or len(sizes) != 1:
        return None
    (width, length), = sizes
    return kinds.pop(), {"w": width * count, "l": length, "ng": float(count), "instances": float(len(subckt.lines))}


def expand(subckts, subckt, prefix, netmap, scope, devices):
    def net(name):
        name = name.lower()
        if name in netmap:
            return netmap[name]
        if name in ("0", "gnd"):
            return "vss"
        return prefix + name

    for line in subckt.lines:
        words, params = split_params(line.split())
        name = words[0].lower()
        if not name.startswith("x"):
            raise NetlistError(f"{subckt.name}: only subcircuit instances are drawn, not {words[0]}")
        kind = words[-1].lower()
        nodes = words[1:-1]
        if kind in subckts:
            child = subckts[kind]
            if len(nodes) != len(child.ports):
                raise NetlistError(f"{name}: {len(nodes)} nodes for {kind} with {len(child.ports)} ports")
            if params:
                raise NetlistError(f"{name}: parameters on a block instance are not drawn")
            array = unit_array(child, scope)
            if array:
                kind, values = array
                devices.append(Device(prefix + name, kind, dict(zip(NODES[kind], map(net, nodes))), values))
                continue
            block = name[1:]
            expand(subckts, child, f"{prefix}{block}.", dict(zip(child.ports, map(net, nodes))),
                   scope, devices)
        elif kind in NODES:
            if len(nodes) != len(NODES[kind]):
                raise NetlistError(f"{name}: {len(nodes)} nodes for {kind}")
            values = {key: evaluate(value, scope) for key, value in params.items()}
            devices.append(Device(prefix + name, kind, dict(zip(NODES[kind], map(net, nodes))), values))
        elif kind == "cparasitic":
            continue
        else:
            raise NetlistError(f"{name}: unknown device {kind}")
