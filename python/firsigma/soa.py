"""Largest terminal-pair voltage of every MOS over a transient, for the kit's 1.6 V limit."""
import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
# kit elements with no MOS terminal to check
PASSIVE_MODELS = {"cap_cmim", "rppd", "rhigh", "rsil", "cparasitic", "isolbox"}
# element letters that are never a MOS
PLAIN_ELEMENTS = set("rclvibefghd")
GROUND = {"0", "gnd"}
PAIRS = [("vgs", "g", "s"), ("vgd", "g", "d"), ("vgb", "g", "b"),
         ("vds", "d", "s"), ("vdb", "d", "b"), ("vsb", "s", "b")]
TERMINALS = ("d", "g", "s", "b")
CHUNK_POINTS = 4000


class SoaError(ValueError):
    """A netlist, device or record that the check cannot use."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str       # "n" or "p"
    nodes: dict     # terminal letter to flat node name, "0" for ground


@dataclass(frozen=True)
class Exemption:
    """A terminal pair left out of the figure on named devices while their channel is inverted."""
    pattern: str
    pair: str
    reason: str


@dataclass(frozen=True)
class Peak:
    device: str
    pair: str
    volts: float
    time: float


def logical_lines(text):
    """Lines with comments removed and '+' continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SoaError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """Subcircuit name to (ports, element lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise SoaError(f".subckt {tokens[1]} opened inside {current}")
            if len(tokens) < 2:
                raise SoaError("unnamed .subckt")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            subckts[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise SoaError(".ends with no .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise SoaError(f".subckt {current} is not closed")
    return subckts


def instance_parts(line):
    """Nodes and subcircuit or model name of an X or M line; parameters are dropped."""
    tokens = line.split()
    # parameter values with spaces inside braces stay out of the node list
    words = []
    depth = 0
    for token in tokens[1:]:
        if depth == 0 and "=" not in token:
            words.append(token)
        depth += token.count("{") - token.count("}")
    if len(words) < 2:
        raise SoaError(f"cannot read instance: {line}")
    return tokens[0], words[:-1], words[-1]


def flatten(subckts, top_lines, prefix=""):
    """Every MOS below the given element lines, with flat ngspice node names."""
    devices = []
    _expand(subckts, top_lines, prefix, {}, devices, depth=0)
    return devices


def _expand(subckts, lines, prefix, port_map, devices, depth):
    if depth > 20:
        raise SoaError("subcircuits nested deeper than 20")

    def flat(node):
        if node in port_map:
            return port_map[node]
        if node in GROUND:
            return "0"
        return prefix + node

    for line in lines:
        letter = line[0]
        if letter == ".":
            continue
        if letter in PLAIN_ELEMENTS:
            continue
        if letter not in "xm":
            raise SoaError(f"unknown element: {line}")
        name, nodes, model = instance_parts(line)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise SoaError(f"{prefix}{name}: a MOS needs four nodes, got {len(nodes)}")
            devices.append(Device(prefix + name, MOS_MODELS[model],
                                  dict(zip(TERMINALS, (flat(node) for node in nodes)))))
        elif letter == "m":
            raise SoaError(f"{prefix}{name}: MOS model {model} is not known")
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise SoaError(f"{prefix}{name}: {len(nodes)} nodes for {model}, which has {len(ports)} ports")
            inner = dict(zip(ports, (flat(node) for node in nodes)))
            _expand(subckts, body, prefix + name + ".", inner, devices, depth + 1)
        elif model not in PASSIVE_MODELS:
            raise SoaError(f"{prefix}{name}: subcircuit or model {model} is not known")


def read_raw(path):
    """Names and data of an ngspice binary raw file with one real plot."""
    path = Path(path)
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SoaError(f"{path.name} is not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SoaError(f"{path.name}: bad variable line '{line}'")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SoaError(f"{path.name}: no variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise SoaError(f"{path.name} holds complex data")
    if len(names) != count or count < 2:
        raise SoaError(f"{path.name}: {len(names)} variables listed where {count} are declared")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SoaError(f"{path.name}: {len(body)} bytes of data for {points} points of {count} variables")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SoaError(f"{path.name} holds values that are not finite")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return names, data


def _pair_exempt(devices, exemptions):
    """Boolean (device, pair) table of the exemptions that apply."""
    table = np.zeros((len(devices), len(PAIRS)), dtype=bool)
    pair_index = {pair: k for k, (pair, _, _) in enumerate(PAIRS)}
    for exemption in exemptions:
        if exemption.pair not in pair_index:
            raise SoaError(f"exemption names no terminal pair: {exemption.pair}")
        matched = False
        for row, device in enumerate(devices):
            if fnmatch.fnmatchcase(device.name, exemption.pattern):
                table[row, pair_index[exemption.pair]] = True
                matched = True
        if not matched:
            raise SoaError(f"exemption {exemption.pattern} matches no device")
    return table


def peaks(devices, names, data, exemptions=(), inversion_v=0.7):
    """Largest voltage of each device and terminal pair, and of the exempt ones apart.

    An exemption takes its pair out of the first result only at the time points
    where the device's channel is inverted from end to end: both VGS and VGD
    beyond inversion_v (NMOS above, PMOS below). Returns two lists of Peak, the
    counted and the exempt, one entry per device and pair.
    """
    if not devices:
        raise SoaError("no device to check")
    if names[0] != "time":
        raise SoaError("the record does not start with time")
    column = {name: k for k, name in enumerate(names)}
    zero = data.shape[1]
    index = np.empty((len(devices), 4), dtype=int)
    for row, device in enumerate(devices):
        for k, terminal in enumerate(TERMINALS):
            node = device.nodes[terminal]
            if node == "0":
                index[row, k] = zero
            elif node in column:
                index[row, k] = column[node]
            else:
                raise SoaError(f"{device.name}: node {node} is not in the record")
    exempt = _pair_exempt(devices, exemptions)
    sign = np.array([1.0 if device.kind == "n" else -1.0 for device in devices])

    shape = (len(devices), len(PAIRS))
    counted_v = np.full(shape, -1.0)
    counted_t = np.zeros(shape)
    exempt_v = np.full(shape, -1.0)
    exempt_t = np.zeros(shape)
    time = data[:, 0]
    position = {terminal: k for k, terminal in enumerate(TERMINALS)}
    for start in range(0, len(time), CHUNK_POINTS):
        chunk = data[start:start + CHUNK_POINTS]
        padded = np.concatenate([chunk, np.zeros((len(chunk), 1))], axis=1)
        volts = {terminal: padded[:, index[:, k]] for terminal, k in position.items()}
        inverted = np.minimum(sign * (volts["g"] - volts["s"]),
                              sign * (volts["g"] - volts["d"])) > inversion_v
        for k, (_, a, b) in enumerate(PAIRS):
            value = np.abs(volts[a] - volts[b])
            hidden = inverted & exempt[:, k]
            for values, best_v, best_t in ((np.where(hidden, -1.0, value), counted_v, counted_t),
                                           (np.where(hidden, value, -1.0), exempt_v, exempt_t)):
                at = np.argmax(values, axis=0)
                top = values[at, np.arange(len(devices))]
                better = top > best_v[:, k]
                best_v[better, k] = top[better]
                best_t[better, k] = chunk[at[better], 0]

    def listed(best_v, best_t):
        return [Peak(device.name, pair, float(best_v[row, k]), float(best_t[row, k]))
                for row, device in enumerate(devices) for k, (pair, _, _) in enumerate(PAIRS)
                if best_v[row, k] >= 0]

    return listed(counted_v, counted_t), listed(exempt_v, exempt_t)


def worst(found):
    """The peak with the largest voltage."""
    if not found:
        raise SoaError("no peak to rank")
    return max(found, key=lambda peak: peak.volts)


def over(found, limit):
    """Peaks above the limit, largest first."""
    return sorted((peak for peak in found if peak.volts > limit), key=lambda peak: -peak.volts)
