#!/usr/bin/env python3
"""Layout of int1 from the kit's PCells, wired from the connections in analog/int1.sp.

Every transistor stands in one row, grouped by type and bulk, under a channel of
Metal3 tracks with one track a net. Each device's source, drain and gate reach
their tracks on Metal2 from below, and the MIM array reaches them on Metal4 from
above. Usage: int1.py [out.gds]
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python"), str(ROOT / "python")]

import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
from firsigma.netlist import flatten, read_subckts  # noqa: E402

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
PIN = {"m3": (30, 2)}
TEXT = {"m3": (30, 25)}

TOP = "int1"
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES = ("vdda", "vssa")
# nets that run between grounded Metal3 shields in the channel: the summing, top-plate and
# output nodes, the CMFB's floating nodes and OTA1's cascode biases and sink reference, which
# turn a few fF from a clock or a DAC bottom plate into millivolts of output common mode
SHIELDED = ("xota_cmfb", "xota_vbn", "xota_xcmfb_refap", "xota_xcmfb_refan", "xota_xcmfb_refbp",
            "xota_xcmfb_refbn", "sump", "sumn", "xsc_topp", "xsc_topn", "x1p", "x1n",
            "xota_xcore_nref", "xota_xcore_vbcn", "xota_xcore_vbcp")

# rules used below (um)
GRID = 0.005
VIA = 0.19
VIA_PAD = 0.29
STRAP = 0.2
TRACK = 0.2
TRACK_PITCH = 0.5
SHIELD_PITCH = 1.0
SUPPLY_TRACK = 2.0
DEVICE_GAP = 2.0
SOURCE_BUS = (-0.55, -0.26)
GROUP_GAP = 3.2
TAP_LOW, TAP_HIGH = -1.5, -0.8


def snap(value):
    return round(value / GRID) * GRID


def scale(value):
    return int(round(snap(value) * 1000))


# drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.cache = {}
        self.target = self.top

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(scale(min(x0, x1)), scale(min(y0, y1)), scale(max(x0, x1)), scale(max(y0, y1)))
        self.target.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, net, x0, y0, x1, y1):
        pin = self.layout.layer(*PIN[metal])
        text = self.layout.layer(*TEXT[metal])
        self.top.shapes(pin).insert(db.Box(scale(x0), scale(y0), scale(x1), scale(y1)))
        self.top.shapes(text).insert(db.Text(net, db.Trans(db.Vector(scale((x0 + x1) / 2), scale((y0 + y1) / 2)))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {kind} in SG13_dev")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y):
        self.target.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(scale(x), scale(y)))))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return sorted(([b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000]
                       for b in (p.bbox() for p in region.each())), key=lambda b: b[0])


class Straps:
    """Vertical wires from a pad to the net's channel track."""

    def __init__(self):
        self.items = []

    def add(self, net, x, y, metal):
        self.items.append((net, snap(x), snap(y), metal))


def via_stack(canvas, x, y, low, high):
    """Vias from Metal<low> to Metal<high> at one point, with a pad on each metal between."""
    for level in range(low, high):
        canvas.square(f"via{level}", x, y, VIA)
        if level > low:
            canvas.square(f"m{level}", x, y, VIA_PAD)


# transistor row

def mos_unit(canvas, straps, device, x, fingers):
    """One PCell of the device at x (left edge of its active); returns the right edge."""
    drain, gate, source, _ = device.nets
    ng = int(device.params.get("ng", "1"))
    width = device.size_um("w") / ng
    length = device.size_um("l")
    cell = canvas.pcell(MOS[device.model], {"w": f"{snap(width * fingers):.3f}u", "l": f"{length:.3f}u",
                                            "ng": fingers})
    canvas.place(cell, x, 0)

    stripes = canvas.shapes_of(cell, "m1")
    gates = canvas.shapes_of(cell, "poly")
    active = canvas.shapes_of(cell, "activ")
    top = max(box[3] for box in active)
    right = max(box[2] for box in active)
    if len(stripes) != fingers + 1 or len(gates) != fingers:
        raise SystemExit(f"{device.name}: PCell gave {len(stripes)} stripes and {len(gates)} gates")

    # Sources join on a Metal2 bus under the active and drains on one over it, so each
    # terminal climbs to the channel on one strap and no source strap runs beside a drain strap.
    sources = [x + (x0 + x1) / 2 for x0, _, x1, _ in stripes[0::2]]
    drains = [x + (x0 + x1) / 2 for x0, _, x1, _ in stripes[1::2]]
    for centre, (_, y0, _, _) in zip(sources, stripes[0::2]):
        canvas.box("m1", centre - 0.08, SOURCE_BUS[0], centre + 0.08, y0 + 0.1)
        canvas.box("m1", centre - VIA_PAD / 2, SOURCE_BUS[0], centre + VIA_PAD / 2, SOURCE_BUS[1])
        canvas.square("via1", centre, sum(SOURCE_BUS) / 2, VIA)
    source_x = x - 1.2
    canvas.box("m2", source_x - STRAP / 2, SOURCE_BUS[0], sources[-1] + VIA_PAD / 2, SOURCE_BUS[1])
    straps.add(source, source_x, SOURCE_BUS[0], "m2")
    drain_top = max(y1 for _, _, _, y1 in stripes[1::2])
    for centre, (_, _, _, y1) in zip(drains, stripes[1::2]):
        canvas.box("m1", centre - VIA_PAD / 2, y1 - 0.36, centre + VIA_PAD / 2, y1)
        canvas.square("via1", centre, y1 - VIA_PAD / 2, VIA)
    canvas.box("m2", drains[0] - VIA_PAD / 2, drain_top - VIA_PAD, drains[-1] + VIA_PAD / 2, drain_top)
    straps.add(drain, drains[len(drains) // 2], drain_top - VIA_PAD, "m2")

    # gate bar and its contact on the left
    bar_low, bar_high = top + 0.25, top + 0.55
    for gx0, _, gx1, _ in gates:
        canvas.box("poly", x + gx0, top, x + gx1, bar_high)
    pad_left = x - 0.75
    canvas.box("poly", pad_left, bar_low, x + gates[-1][2], bar_high)
    contact_x, contact_y = pad_left + 0.15, (bar_low + bar_high) / 2
    canvas.square("cont", contact_x, contact_y, 0.16)
    canvas.box("m1", contact_x - VIA_PAD / 2, contact_y - 0.18, contact_x + VIA_PAD / 2, contact_y + 0.18)
    canvas.square("via1", contact_x, contact_y, VIA)
    canvas.box("m2", contact_x - VIA_PAD / 2, contact_y - 0.18, contact_x + VIA_PAD / 2, contact_y + 0.18)
    straps.add(gate, contact_x, contact_y - 0.18, "m2")
    return x + right, bar_high


def tap_strip(canvas, straps, x0, x1, net, ntype):
    """Bulk tap under a group, tied to its net at both ends."""
    canvas.box("activ", x0, TAP_LOW, x1, TAP_HIGH)
    canvas.box("m1", x0, TAP_LOW + 0.05, x1, TAP_HIGH - 0.05)
    middle = (TAP_LOW + TAP_HIGH) / 2
    count = int((x1 - x0 - 0.3) / 0.5) + 1
    start = x0 + (x1 - x0 - 0.5 * (count - 1)) / 2
    for k in range(count):
        canvas.square("cont", start + 0.5 * k, middle, 0.16)
    if not ntype:
        canvas.box("psd", x0 - 0.03, TAP_LOW - 0.03, x1 + 0.03, TAP_HIGH + 0.03)
    for x in (x0 + 0.4, x1 - 0.4):
        canvas.square("via1", x, middle, VIA)
        canvas.box("m2", x - VIA_PAD / 2, middle - VIA_PAD / 2, x + VIA_PAD / 2, middle + VIA_PAD / 2)
        straps.add(net, x, middle - VIA_PAD / 2, "m2")


def draw_group(canvas, straps, group, x0):
    """Devices of one type and bulk side by side over their own tap strip."""
    _, kind, bulk, units = group
    x = x0 + 2.2
    top = 0.0
    for device, fingers in units:
        right, bar = mos_unit(canvas, straps, device, x, fingers)
        top = max(top, bar)
        x = right + DEVICE_GAP
    x1 = x - DEVICE_GAP + 0.9
    tap_strip(canvas, straps, x0, x1, bulk, kind == "pmos")
    if kind == "pmos":
        canvas.box("nwell", x0 - 0.4, TAP_LOW - 0.4, x1 + 0.4, top + 0.5)
    return x1, top


def split(device, fingers):
    ng = int(device.params.get("ng", "1"))
    if ng % fingers:
        raise SystemExit(f"{device.name}: {ng} fingers do not split into units of {fingers}")
    return [(device, fingers)] * (ng // fingers)


def common_centroid(first, second):
    """ABBA order of two lists of equal units."""
    order = []
    for k in range(0, len(first), 2):
        order += [first[k], second[k], second[k + 1], first[k + 1]]
    return order


def floorplan(devices):
    """Groups of (section, type, bulk, units) from left to right."""
    by_name = {device.name: device for device in devices if device.model in MOS}
    used = set()

    def take(names):
        chosen = [by_name[name] for name in names]
        used.update(names)
        return chosen

    def sections_of(prefix):
        names = [name for name in by_name if name.startswith(prefix) and name not in used]
        chosen = take(names)
        groups = []
        for kind in ("nmos", "pmos"):
            bulks = []
            for device in chosen:
                if MOS[device.model] == kind and device.nets[3] not in bulks:
                    bulks.append(device.nets[3])
            for bulk in bulks:
                members = [d for d in chosen if MOS[d.model] == kind and d.nets[3] == bulk]
                groups.append((prefix, kind, bulk, [(d, int(d.params.get("ng", "1"))) for d in members]))
        return groups

    def whole(names):
        return [(d, int(d.params.get("ng", "1"))) for d in take(names)]

    # The sixteen input switches stand beside their own bootstrap, away from their slices, so
    # that each boosted gate line stays short: its wiring shares the boost cap's charge.
    core = "xota_xcore_"
    groups = []
    for side in ("p", "n"):
        groups += sections_of(f"xsc_xboot{side}_")
        switches = [f"xsc_xdac{k}_xmi{side}" for k in range(8)]
        groups.append((f"xsc_xboot{side}_", "nmos", "vssa", whole(switches)))
    for slice_index in range(8):
        groups += sections_of(f"xsc_xdac{slice_index}_")
    groups += sections_of("xsc_")

    # OTA1: the pair in ABBA units next to the top-plate switches, the output cascodes after it,
    # then the CMFB, the fold sinks with the vbn family, and the ib family
    first, second = take([core + "xm1", core + "xm2"])
    groups.append((core, "pmos", first.nets[3], common_centroid(split(first, 2), split(second, 2))))
    replica = take([core + "xmb8", core + "xmb9"])
    groups.append((core, "pmos", replica[0].nets[3], [(d, 1) for d in replica]))
    groups.append((core, "nmos", "vssa", whole([core + n for n in ("xm5", "xm6")])))
    groups.append((core, "pmos", "vdda", whole([core + n for n in ("xm7", "xm8")])))
    groups += sections_of("xota_xcmfb_")
    groups.append((core, "nmos", "vssa", whole([core + n for n in ("xm3", "xm4", "xmb2", "xmb5", "xmb10", "xmb2c",
                                                                    "xmb11", "xmb4")])))
    groups.append((core, "pmos", "vdda", whole([core + n for n in ("xm9", "xm10", "xmb0", "xmb1", "xmb3", "xmb7",
                                                                    "xm0", "xmb12", "xmb1c", "xmb6")])))

    left = sorted(set(by_name) - used)
    if left:
        raise SystemExit(f"not placed: {', '.join(left)}")
    for _, kind, bulk, units in groups:
        if kind == "nmos" and bulk != "vssa":
            raise SystemExit(f"an NMOS bulk on {bulk}: only vssa taps the substrate")
    return groups


# MIM array

CAP_ROW_GAP = 2.0
STRAP_PITCH = 0.6
TOP_PITCH = 1.0


def cap_unit(canvas, size, x, y, bottom_x, top_x):
    """One cmim at (x, y) with tabs to its straps in the gap on its right; top_x None ties a dummy.

    Returns the heights of the bottom and top vias on the straps."""
    cell = canvas.pcell("cmim", {"w": f"{size:.3f}u", "l": f"{size:.3f}u"})
    canvas.place(cell, x, y)
    plate_edge = x + size + 0.6
    bottom_y = y + 0.3
    plate = canvas.shapes_of(cell, "tm1")[0]
    top_y = y + plate[3] - 0.82

    # bottom plate, Metal5 tab
    canvas.box("m5", plate_edge - 0.1, bottom_y - 0.15, bottom_x + 0.15, bottom_y + 0.15)
    via_stack(canvas, bottom_x, bottom_y, 4, 5)

    # top plate, TopMetal1 tab onto a Metal5 island, or onto the plate's own tab for a dummy
    if top_x is None:
        island_x = plate_edge + 0.6
        canvas.box("m5", plate_edge - 0.1, top_y - 0.31, island_x + 0.31, top_y + 0.31)
    else:
        island_x = top_x
        canvas.square("m5", island_x, top_y, 0.62)
        via_stack(canvas, island_x, top_y, 4, 5)
    canvas.square("topvia1", island_x, top_y, 0.42)
    canvas.box("tm1", x + plate[2] - 1.0, top_y - 0.82, island_x + 0.82, top_y + 0.82)
    return bottom_y, top_y


def cap_column(canvas, straps, size, x, y, units):
    """A column of equal caps, bottom to top; returns the x where the next column may start.

    The units of a column share one strap per net. The top-plate straps and Cint's output
    straps come first, so the TopMetal1 tabs stay short, each between two grounded straps,
    so that none of them runs beside a driven strap or the other side's.
    """
    top_nets = list(dict.fromkeys(top for top, bottom in units if top != bottom))
    bottom_nets = list(dict.fromkeys(bottom for top, bottom in units))
    guarded = top_nets + [net for net in bottom_nets if net in SHIELDED]
    first = x + size + 0.6 + 0.6 + 0.31
    shields = [first + 2 * k * TOP_PITCH for k in range(len(guarded) + 1)] if guarded else []
    position = {net: first + (2 * k + 1) * TOP_PITCH for k, net in enumerate(guarded)}
    start = shields[-1] + TOP_PITCH if shields else first
    for net in bottom_nets:
        if net not in position:
            position[net] = start
            start += STRAP_PITCH

    reach = {}
    for row, (top_net, bottom_net) in enumerate(units):
        dummy = top_net == bottom_net
        low, high = cap_unit(canvas, size, x, y + row * (size + CAP_ROW_GAP), position[bottom_net],
                             None if dummy else position[top_net])
        reach[(bottom_net, position[bottom_net])] = low + 0.145
        if not dummy:
            reach[(top_net, position[top_net])] = high + 0.145
    for (net, strap_x), strap_y in reach.items():
        straps.add(net, strap_x, strap_y, "m4")
    column_top = y + len(units) * (size + CAP_ROW_GAP) - CAP_ROW_GAP
    for shield_x in shields:
        straps.add("vssa", shield_x, column_top, "m4")
    return max(position.values()) + 0.31 + 0.6 + 0.6 + 1.0


def unit_array(devices):
    """Common-centroid placement of the DAC units and Cint units in a 7 x 7 core with a dummy ring."""
    units = {"dacp": [], "dacn": [], "intp": [], "intn": []}
    for device in devices:
        if device.model != "cap_cmim" or abs(device.size_um("w") - 9.075) > 1e-6:
            continue
        top = device.nets[0]
        if "_xdac" in device.name:
            units["dacp" if top.endswith("topp") else "dacn"].append(device)
        elif top.endswith("sump"):
            units["intp"].append(device)
        elif top.endswith("sumn"):
            units["intn"].append(device)
    counts = {key: len(value) for key, value in units.items()}
    if counts != {"dacp": 8, "dacn": 8, "intp": 16, "intn": 16}:
        raise SystemExit(f"unit caps found: {counts}")

    # mirror pairs about the centre, nearest first, dealt out in turn
    cells = [(i, j) for i in range(-3, 4) for j in range(-3, 4) if (i, j) > (0, 0)]
    cells.sort(key=lambda c: (c[0] ** 2 + c[1] ** 2, c))
    deal = ["dacp", "dacn", "intp", "intn", "intn", "intp"]
    grid = {}
    turn = 0
    for i, j in cells:
        while not units[deal[turn % len(deal)]]:
            turn += 1
        key = deal[turn % len(deal)]
        grid[(i, j)] = units[key].pop(0)
        grid[(-i, -j)] = units[key].pop(0)
        turn += 1
    return grid


def draw_caps(canvas, straps, devices, starts):
    """The unit array over the top-plate switches and OTA1, each bootstrap cap over its bootstrap."""
    others = {}
    for device in devices:
        if device.model == "cap_cmim" and abs(device.size_um("w") - 9.075) > 1e-6:
            if abs(device.size_um("w") - device.size_um("l")) > 1e-6:
                raise SystemExit(f"{device.name}: only square caps are drawn")
            section = next(prefix for prefix in ("xsc_xbootp_", "xsc_xbootn_", "xota_xcmfb_")
                           if device.name.startswith(prefix))
            others.setdefault(section, []).append(device)

    size = 9.075
    x = 0.0
    top = 9 * (size + CAP_ROW_GAP)
    for section in ("xsc_xbootp_", "xsc_xbootn_"):
        x = max(x, starts[section])
        for device in others.pop(section):
            x = cap_column(canvas, straps, device.size_um("w"), x, 0.0, [tuple(device.nets)])

    grid = unit_array(devices)
    x = max(x, starts["xsc_"])
    for i in range(-4, 5):
        column = []
        for j in range(-4, 5):
            device = grid.get((i, j))
            column.append(("vssa", "vssa") if device is None else tuple(device.nets))
        x = cap_column(canvas, straps, size, x, 0.0, column)

    for device in others.pop("xota_xcmfb_"):
        x = cap_column(canvas, straps, device.size_um("w"), x, 0.0, [tuple(device.nets)])
    if others:
        raise SystemExit(f"caps with no place: {others}")
    return x, top


# channel

def assign_tracks(straps, ports):
    """Track y for each net: supplies, shielded nets, and the others packed by span, in the
    shield band where they clear every shield."""
    spans = {}
    for net, x, _, _ in straps.items:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for port in ports:
        spans.setdefault(port, (0.0, 0.0))
    for net, (low, high) in spans.items():
        spans[net] = (low - 0.6, max(high + 0.6, low + 4.0) if net in ports else high + 0.6)

    y = 0.0
    tracks = {}
    for net in SUPPLIES:
        tracks[net] = y + SUPPLY_TRACK / 2
        y += SUPPLY_TRACK + 0.5
    band_low = y

    shielded = [net for net in SHIELDED if net in spans]
    shields = []
    for k in range(len(shielded) + 1):
        around = [spans[net] for net in shielded[max(k - 1, 0):k + 1]]
        shields.append((y + TRACK / 2, min(low for low, _ in around), max(high for _, high in around)))
        y += SHIELD_PITCH
        if k < len(shielded):
            tracks[shielded[k]] = y + TRACK / 2
            y += SHIELD_PITCH

    # Every other net is packed into the lanes above the shields first. A net that stays clear
    # of every shield then moves down to a lane in the shield band next to the supplies, where
    # its straps are short, and the nets left above keep their lanes and neighbours. The
    # bootstraps' delay nodes need the band, because their slow inverters are sized for a few
    # fF and the boost comes late at ss_cold with much more.
    lanes = []
    for net in sorted((n for n in spans if n not in SUPPLIES and n not in shielded), key=lambda n: spans[n]):
        low, high = spans[net]
        for lane, end in enumerate(lanes):
            if end + 0.6 < low:
                lanes[lane] = high
                break
        else:
            lanes.append(high)
            lane = len(lanes) - 1
        tracks[net] = y + TRACK / 2 + lane * TRACK_PITCH

    blocked = [(low, high) for _, low, high in shields] + [spans[net] for net in shielded]
    band = [float("-inf")] * (int((y - band_low - TRACK) / TRACK_PITCH) if shielded else 0)
    for net in sorted((n for n in spans if n not in SUPPLIES and n not in shielded), key=lambda n: spans[n]):
        low, high = spans[net]
        if any(not (high + 0.6 < other_low or other_high + 0.6 < low) for other_low, other_high in blocked):
            continue
        lane = next((k for k, end in enumerate(band) if end + 0.6 < low), None)
        if lane is not None:
            band[lane] = high
            tracks[net] = band_low + TRACK / 2 + lane * TRACK_PITCH
    height = y + len(lanes) * TRACK_PITCH + 0.3
    return tracks, spans, shields, height


def draw_shields(canvas, straps, shields, ground_y, ground_span, base):
    """Shield lines, each tied down to the vssa track on Metal4 every 50 um or so."""
    taken = [x for _, x, _, metal in straps.items if metal == "m4"]
    for y, low, high in shields:
        canvas.box("m3", low, base + y - TRACK / 2, high, base + y + TRACK / 2)
        low, high = max(low, ground_span[0]), min(high, ground_span[1])
        count = max(2, int((high - low) / 50.0) + 1)
        for k in range(count):
            wanted = snap(low + 1.0 + (high - low - 2.0) * k / (count - 1))
            trials = (wanted + 0.5 * step * sign for step in range(200) for sign in (1, -1))
            x = next((x for x in trials if low + 0.3 <= x <= high - 0.3
                      and all(abs(x - other) >= 0.8 for other in taken)), None)
            if x is None:
                raise SystemExit(f"no room for a shield tie at y {y:.2f}")
            x = snap(x)
            taken.append(x)
            canvas.box("m4", x - STRAP / 2, base + ground_y - VIA / 2 - 0.05, x + STRAP / 2, base + y + VIA / 2 + 0.05)
            canvas.square("via3", x, base + ground_y, VIA)
            canvas.square("via3", x, base + y, VIA)


def draw_channel(canvas, straps, tracks, spans, base, ports):
    for net, y in tracks.items():
        low, high = spans[net]
        half = (SUPPLY_TRACK if net in SUPPLIES else TRACK) / 2
        canvas.box("m3", low, base + y - half, high, base + y + half)
        if net in ports:
            canvas.label("m3", net, low, base + y - half, low + 2.0, base + y + half)
    for net, x, y, metal in straps.items:
        track_y = base + tracks[net]
        if metal == "m2":
            canvas.box("m2", x - STRAP / 2, y, x + STRAP / 2, track_y + VIA / 2 + 0.05)
            canvas.square("via2", x, track_y, VIA)
        else:
            canvas.box("m4", x - STRAP / 2, track_y - VIA / 2 - 0.05, x + STRAP / 2, y)
            canvas.square("via3", x, track_y, VIA)


def build(out):
    ports, elements = flatten(read_subckts((ROOT / "analog" / "int1.sp").read_text()), TOP)
    devices = []
    for element in elements:
        # the schematic's estimated wire loads are what this drawing replaces
        if element.model == "cparasitic":
            continue
        if not element.name.lower().startswith("x_"):
            raise SystemExit(f"{element.name} is no device of the kit")
        element.name = element.name[2:]
        devices.append(element)
    unknown = {d.model for d in devices} - set(MOS) - {"cap_cmim"}
    if unknown:
        raise SystemExit(f"no drawing for {', '.join(sorted(unknown))}")

    canvas = Canvas()
    below, above = Straps(), Straps()

    x = 0.0
    row_top = 0.0
    starts = {}
    for group in floorplan(devices):
        starts.setdefault(group[0], x)
        x, top = draw_group(canvas, below, group, x)
        row_top = max(row_top, top)
        x += GROUP_GAP
    row_right = x

    # the MIM array is drawn in its own cell first, so that the channel can be sized under it
    array = canvas.layout.create_cell("int1_caps")
    canvas.target = array
    above = Straps()
    caps_right, caps_top = draw_caps(canvas, above, devices, starts)
    canvas.target = canvas.top
    everything = Straps()
    everything.items = below.items + above.items
    tracks, spans, shields, height = assign_tracks(everything, ports)

    base = row_top + 1.5
    cap_base = base + height + 1.5
    canvas.top.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Vector(0, scale(cap_base)))))
    everything.items = below.items + [(n, x, snap(y + cap_base), m) for n, x, y, m in above.items]
    caps_top += cap_base
    draw_channel(canvas, everything, tracks, spans, base, ports)
    draw_shields(canvas, everything, shields, tracks["vssa"], spans["vssa"], base)

    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))
    area = max(row_right, caps_right, max(high for _, high in spans.values())) * (caps_top + 1.5)
    print(f"{out}: {len(devices)} devices, {len(tracks)} tracks, about {area / 1e6:.3f} mm2")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "int1.gds")
