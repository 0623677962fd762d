import math
import re

import numpy as np

SIGMA_UNIT = 0.030          # volts, one fin at 20 nm
L_UNIT = 20e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")
MAX_DEPTH = 20


class NetlistError(ValueError):
    pass


def sigma(nfin, length):
    """Threshold sigma in volts of a device with nfin fins and gate length in metres."""
    if nfin <= 0 or length <= 0:
        raise NetlistError(f"nfin {nfin} and l {length} must be positive")
    return SIGMA_UNIT / math.sqrt(nfin * length / L_UNIT)


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# NETLIST STRUCTURE

class Line:
    def __init__(self, text, number, control=False):
        self.number = number
        self.control = control
        self.read(text)

    def read(self, text):
        self.text = text
        if text.lstrip().startswith("*"):
            body = ""
        else:
            body = re.split(r"(?<=\s)\$", text, maxsplit=1)[0]
        self.comment = text[len(body):].strip()
        self.tokens = body.split()

    def extend(self, text):
        # the comment of the continued line moves to the end
        joined = " ".join(self.tokens) + " " + text
        self.read(joined + (" " + self.comment if self.comment else ""))

    @property
    def kind(self):
        if not self.tokens or self.control:
            return ""
        return self.tokens[0].lower()


class Subcircuit:
    def __init__(self, name, header):
        self.name = name
        self.header = header
        self.body = []


def logical_lines(text):
    lines, last = [], None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            last.extend(stripped[1:].strip())
            continue
        line = Line(raw, number)
        lines.append(line)
        if line.tokens:
            last = line
    return lines


def parse(text):
    """Split a netlist into top-level lines and subcircuit definitions.

    Control blocks pass through untouched. ngspice keeps the first definition of a name,
    so a later one is ignored here as well.
    """
    top, subcircuits, current, control = [], {}, None, False
    for line in logical_lines(text):
        kind = line.kind
        if control:
            control = kind != ".endc"
            line.control = control
            top.append(line)
            continue
        if kind == ".control":
            if current is not None:
                raise NetlistError(f"line {line.number}: .control inside a subcircuit")
            top.append(line)
            line.control = control = True
        elif kind == ".subckt":
            if current is not None:
                raise NetlistError(f"line {line.number}: nested .subckt is not supported")
            if len(line.tokens) < 2:
                raise NetlistError(f"line {line.number}: .subckt without a name")
            current = Subcircuit(line.tokens[1].lower(), line)
        elif kind == ".ends":
            if current is None:
                raise NetlistError(f"line {line.number}: .ends without .subckt")
            subcircuits.setdefault(current.name, current)
            top.append(("definition", current))
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if control:
        raise NetlistError(".control without .endc")
    return top, subcircuits


def instance_target(line):
    names = [token for token in line.tokens[1:] if "=" not in token]
    if not names:
        raise NetlistError(f"line {line.number}: instance {line.tokens[0]} names no subcircuit")
    return names[-1].lower()


def device_size(line):
    params = {}
    for token in line.tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            params[key.lower()] = text
    if "delvtrand" in params:
        raise NetlistError(f"line {line.number}: {line.tokens[0]} already carries delvtrand")
    for key in ("l", "nfin"):
        if key not in params:
            raise NetlistError(f"line {line.number}: device {line.tokens[0]} has no {key}=")
    positional = [token for token in line.tokens[1:] if "=" not in token]
    if len(positional) != 5:
        raise NetlistError(f"line {line.number}: device {line.tokens[0]} needs 4 nodes and a "
                           f"model, found {len(positional)} fields")
    try:
        nfin, length = value(params["nfin"]), value(params["l"])
    except NetlistError as error:
        raise NetlistError(f"line {line.number}: {error}") from None
    if nfin != int(nfin) or nfin < 1 or not 1e-9 < length < 1e-5:
        raise NetlistError(f"line {line.number}: nfin={params['nfin']} l={params['l']} "
                           "is not a device size")
    return int(nfin), length


def is_device(line):
    return line.kind.startswith("n")


# HIERARCHY

def collect(lines, subcircuits, path, devices, depth=0):
    """Every device under the given lines, by its dotted instance path, with its line."""
    if depth > MAX_DEPTH:
        raise NetlistError(f"hierarchy deeper than {MAX_DEPTH} at {path}: recursive subcircuit?")
    for line in lines:
        if isinstance(line, tuple):
            continue
        name = line.kind
        if is_device(line):
            devices[path + name] = line
        elif name.startswith("x"):
            target = instance_target(line)
            if target not in subcircuits:
                raise NetlistError(f"line {line.number}: subcircuit {target} is not defined in "
                                   "the text, so its devices would get no mismatch")
            collect(subcircuits[target].body, subcircuits, path + name + ".", devices, depth + 1)


def holds_devices(name, subcircuits, depth=0):
    if depth > MAX_DEPTH:
        raise NetlistError(f"hierarchy deeper than {MAX_DEPTH} under {name}")
    for line in subcircuits[name].body:
        if is_device(line):
            return True
        if line.kind.startswith("x"):
            target = instance_target(line)
            if target in subcircuits and holds_devices(target, subcircuits, depth + 1):
                return True
    return False


def specialised_name(name, path):
    return f"{name}__{path.rstrip('.').replace('.', '_')}"


# OUTPUT

def with_offset(line, offset):
    body = " ".join(line.tokens)
    return f"{body} delvtrand={offset:.6e}" + (f" {line.comment}" if line.comment else "")


def redirected(line, target):
    tokens = list(line.tokens)
    for k in range(len(tokens) - 1, 0, -1):
        if "=" not in tokens[k]:
            tokens[k] = target
            break
    return " ".join(tokens) + (f" {line.comment}" if line.comment else "")


def emit(lines, subcircuits, path, offsets, copies, output):
    for line in lines:
        name = line.kind
        if is_device(line) and path + name in offsets:
            output.append(with_offset(line, offsets[path + name]))
        elif name.startswith("x") and holds_devices(instance_target(line), subcircuits):
            target = instance_target(line)
            child = path + name + "."
            copy = specialised_name(target, child)
            output.append(redirected(line, copy))
            body = []
            emit(subcircuits[target].body, subcircuits, child, offsets, copies, body)
            header = subcircuits[target].header
            header_text = " ".join([header.tokens[0], copy] + header.tokens[2:])
            copies.append([header_text] + body + [".ends"])
        else:
            output.append(line.text)


def draws(names, seed):
    """Standard normal draw for each name, by its place in the sorted list."""
    generator = np.random.default_rng(seed)
    ordered = sorted(names)
    values = generator.standard_normal(len(ordered))
    return dict(zip(ordered, values))


def offsets(netlist_text, seed, select=lambda device_name: True):
    """delvtrand in volts for each selected device, by dotted instance path (lower case)."""
    top, subcircuits = parse(netlist_text)
    devices = {}
    collect(top, subcircuits, "", devices)
    if not devices:
        raise NetlistError("no device (N line) is instantiated in the netlist")
    normal = draws(devices, seed)
    chosen = {}
    for name, line in devices.items():
        nfin, length = device_size(line)
        if select(name):
            chosen[name] = float(normal[name]) * sigma(nfin, length)
    if not chosen:
        raise NetlistError("the device filter selects no device")
    return chosen


def apply(netlist_text, seed, select=lambda device_name: True):
    """The netlist with a threshold offset (delvtrand) on every selected device.

    Devices are named by dotted instance path in lower case (xring.nmn_pos0). The draws
    come from the sorted list of every instantiated device, so the filter and the file
    order change no device's value. Each instance of a subcircuit that holds devices is
    written as its own copy (ring__xring), so that repeated cells get their own draws;
    node names and probes are unchanged. The text must hold every subcircuit it
    instantiates. In the ASAP7 cards a positive delvtrand makes a device stronger.
    """
    if not isinstance(seed, (int, np.integer)) or isinstance(seed, bool) or seed < 0:
        raise NetlistError(f"seed must be a non-negative whole number, got {seed!r}")
    chosen = offsets(netlist_text, seed, select)
    top, subcircuits = parse(netlist_text)
    output, copies = [], []
    for line in top:
        if isinstance(line, tuple):
            definition = line[1]
            output.append(definition.header.text)
            output += [item.text for item in definition.body]
            output.append(".ends")
            continue
        if line.kind == ".end":
            output += [text for copy in copies for text in copy]
            copies = []
        emit([line], subcircuits, "", chosen, copies, output)
    output += [text for copy in copies for text in copy]
    return "\n".join(output) + "\n"
