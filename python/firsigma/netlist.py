"""SPICE subcircuits read, flattened and rewritten for probes.

Flat names join the instance path and the local net with '_' (xota/xcore/vbcp
becomes xota_xcore_vbcp), as Magic names the nets of an extracted block, so the
same net names serve the schematic and the extracted layout.
"""
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """A netlist that cannot be read or rewritten as asked."""


@dataclass
class Element:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        words = [self.name, *self.nets]
        if self.model:
            words.append(self.model)
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)

    def size_um(self, key):
        text = self.params.get(key)
        if not text:
            raise NetlistError(f"{self.name} has no {key}")
        units = {"u": 1.0, "n": 1e-3, "m": 1e3}
        text = text.lower()
        try:
            if text[-1] in units:
                return float(text[:-1]) * units[text[-1]]
            return float(text) * 1e6
        except ValueError as error:
            raise NetlistError(f"{self.name}: {key}={text} is no size") from error


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parse_element(words):
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{words[0]}: node {word} after the parameters")
        else:
            nodes.append(word)
    kind = words[0][0].lower()
    if kind == "x":
        if len(nodes) < 2:
            raise NetlistError(f"{words[0]} has no model or subcircuit")
        return Element(words[0], nodes[:-1], nodes[-1], params)
    if kind in "crl":
        if len(nodes) != 3:
            raise NetlistError(f"{words[0]} needs two nodes and a value")
        return Element(words[0], nodes[:2], nodes[2], params)
    raise NetlistError(f"{words[0]}: no rule to flatten this element")


def read_subckts(text):
    """Every .subckt as {'ports': [...], 'elements': [Element]}."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current}")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f".subckt {words[1]} has parameters, which flatten() does not substitute")
            current = words[1]
            subckts[current] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"{keyword} inside .subckt {current}")
            subckts[current]["elements"].append(parse_element(words))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts


def flatten(subckts, top):
    """The elements under subckt top, with flat names; returns (ports, elements)."""
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    ports = subckts[top]["ports"]
    elements = []

    def walk(name, nets, prefix, depth):
        if depth > 20:
            raise NetlistError(f"{name} nests too deep")
        sub = subckts[name]
        if len(nets) != len(sub["ports"]):
            raise NetlistError(f"{prefix or top}: {len(nets)} nodes for the {len(sub['ports'])} ports of {name}")
        local = dict(zip(sub["ports"], nets))

        def net(node):
            if node == "0":
                return node
            return local.setdefault(node, prefix + node)

        for element in sub["elements"]:
            path = prefix + element.name.lower()
            if element.model in subckts:
                walk(element.model, [net(node) for node in element.nets], path + "_", depth + 1)
            else:
                # the first letter still gives the element's kind
                elements.append(Element(f"{element.name[0]}_{path}", [net(node) for node in element.nets],
                                        element.model, dict(element.params)))

    walk(top, list(ports), "", 0)
    return ports, elements


def write_subckt(name, ports, elements):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *(e.line() for e in elements), f".ends {name}", ""])


def break_outputs(elements, outputs, gates, widths_um):
    """Move the output terminals of the devices gated by gates from each output net to its probe net.

    outputs maps a net to its probe net, and widths_um gives the whole channel width per
    model that must move on each output, so that a netlist where the expected devices
    are not found, or only some of them, fails here.
    """
    moved = {(net, model): 0.0 for net in outputs for model in widths_um}
    for element in elements:
        if element.model not in MOS_MODELS or element.nets[1] not in gates:
            continue
        for index in (0, 2):
            net = element.nets[index]
            if net in outputs:
                element.nets[index] = outputs[net]
                key = (net, element.model)
                if key not in moved:
                    raise NetlistError(f"{element.name}: a {element.model} drives {net}")
                moved[key] += element.size_um("w") * float(element.params.get("m", "1"))
    for (net, model), width in moved.items():
        expected = widths_um[model]
        if abs(width - expected) > 0.01 * expected:
            raise NetlistError(f"{width:.2f} um of {model} moved from {net} where {expected:.2f} um drive it")
    return elements


def probed_subckt(text, top, name, outputs, gates, widths_um, inner):
    """Subckt name: top flattened, its outputs broken for a probe, inner nets added as ports."""
    ports, elements = flatten(read_subckts(text), top)
    break_outputs(elements, outputs, gates, widths_um)
    nets = {net for element in elements for net in element.nets}
    missing = [net for net in inner if net not in nets]
    if missing:
        raise NetlistError(f"{top} has no net {', '.join(missing)}")
    return write_subckt(name, list(ports) + list(outputs.values()) + list(inner), elements)
