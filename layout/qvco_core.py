# ============================================================================
# qvco_core.py   Hand-placed layout of the quadrature VCO core
# ============================================================================

import os
import re
import sys

import pya

sys.path.insert(0, os.getcwd())
from benches import netlist  # noqa: E402

# klayout -rd schematic=... -rd gds=... -rd png=... redirects a trial run
SCHEMATIC = globals().get("schematic", "cells/qvco_core.spice")
GDS       = globals().get("gds", "build/layout/qvco_core.gds")
PNG       = globals().get("png", "doc/qvco_core_layout.png")
TECH      = "sg13g2"
LIBRARY   = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),     "GatPoly": (5, 0),    "Cont": (6, 0),
    "pSD": (14, 0),      "NWell": (31, 0),     "M1": (8, 0),
    "V1": (19, 0),       "M2": (10, 0),        "V2": (29, 0),
    "M3": (30, 0),       "V3": (49, 0),        "M4": (50, 0),
    "V4": (66, 0),       "M5": (67, 0),        "TV1": (125, 0),
    "TM1": (126, 0),
}
TEXT = {"M1": (8, 25), "M3": (30, 25)}

STUB      = 0.28    # Metal2 stub width
TRACK     = 0.40    # Metal3 track width
PITCH     = 0.80    # track pitch
LINK      = 0.40    # Metal4 link width
GAP       = 0.90    # space between transistor units
BANK_TAB  = 1.20    # bank gate pin offset
UNIT_GAP  = 1.00    # bottom plate gap within a bank node
NODE_GAP  = 3.00    # bottom plate gap between x and y

# Source bar reach of the bank devices. The switch takes y well clear of its
# drain, so the x and y stubs stay apart.
REACH = {"xpdy": 0.80, "xsw": 2.00, "xpdx": 0.80}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def device_table(path):
    """Sizes in um and local nodes of every core device; bank devices once, as name and bit."""
    text = open(path).read()
    ports = netlist.subcircuits(text)["qvco_core"][0]
    table = {}
    for device in netlist.flatten(text, "qvco_core", ports, "core"):
        parts = device.path.split(".")[1:]
        if parts[0] == "xbkq":
            continue
        name = parts[0] if len(parts) == 1 else parts[-1] + parts[1][-1]
        values = {key: device.params[key] for key in ("w", "l", "ng", "b", "m") if key in device.params}
        for key in ("w", "l"):
            values[key] = round(values[key] * 1e6, 4)
        values["nodes"] = list(device.local.values())
        values["model"] = device.model
        table[name] = values

    # only the bank units are drawn as m copies
    for name, values in table.items():
        if values.get("m", 1) != 1 and not name.startswith(("xcp", "xcn")):
            raise ValueError("%s has m=%g, which this floorplan does not draw" % (name, values["m"]))
    return table


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = TECH
top = layout.create_cell("qvco_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}
claims = {"M2": [], "M4": [], "M5": [], "TM1": []}


def box(layer, x0, y0, x1, y1, net=None):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(index[layer]).insert(shape)
    if net is not None and layer in claims:
        claims[layer].append((shape, net))
    return shape


def square(layer, x, y, size, net=None):
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def via(lower, upper, x, y, net=None):
    cut = {("M1", "M2"): "V1", ("M2", "M3"): "V2", ("M3", "M4"): "V3", ("M4", "M5"): "V4"}[(lower, upper)]
    square(cut, x, y, 0.19)
    square(lower, x, y, 0.29, net)
    square(upper, x, y, 0.29, net)


STACK = ["M1", "M2", "M3", "M4", "M5"]


def stack(lower, upper, x, y, net=None):
    layers = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for low, high in zip(layers, layers[1:]):
        via(low, high, x, y, net)
    for middle in layers[1:-1]:
        square(middle, x, y, 0.42, net)


def top_stack(x, y, net):
    stack("M3", "M5", x, y, net)
    square("M5", x, y, 0.62, net)
    square("TV1", x, y, 0.42)
    square("TM1", x, y, 1.64, net)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, LIBRARY, {k: str(v) for k, v in params.items()})
    return pcells[key]


def place(kind, params, trans):
    cell = pcell(kind, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(index[layer])
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def um(value):
    return "%gu" % value


# ----------------------------------------------------------------------------
# Channels and routing
# ----------------------------------------------------------------------------

class Channel:
    def __init__(self, name, slots):
        self.name, self.slots, self.y0 = name, slots, 0.0
        self.extent = {}

    def height(self):
        return (len(self.slots) + 1) * PITCH

    def y(self, net):
        for position, slot in enumerate(self.slots):
            if net in slot:
                return self.y0 + (position + 1) * PITCH
        raise KeyError("%s has no track for %s" % (self.name, net))

    def touch(self, net, x):
        self.y(net)
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))

    def draw(self, left, right):
        for net, (low, high) in self.extent.items():
            y = self.y(net)
            box("M3", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
        for position, slot in enumerate(self.slots):
            if slot == SHIELD:
                y = self.y0 + (position + 1) * PITCH
                box("M3", left, y - TRACK / 2, right, y + TRACK / 2)
                for x in (left, right):
                    stack("M1", "M3", x, y, "vss")
        for slot in self.slots:
            if slot == SHIELD:
                continue
            spans = sorted(self.extent[n] for n in slot if n in self.extent)
            for first, second in zip(spans, spans[1:]):
                if second[0] - first[1] < 1.0:
                    raise RuntimeError("%s: tracks %s overlap" % (self.name, slot))


class Pin:
    def __init__(self, x, y, layer="M1"):
        self.x, self.y, self.layer = x, y, layer


def connect(pin, net, channel, x=None):
    """Metal2 stub from a device pin to its Metal3 track."""
    x = pin.x if x is None else x
    y = channel.y(net)
    if pin.layer == "M1":
        via("M1", "M2", x, pin.y, net)
    box("M2", x - STUB / 2, pin.y, x + STUB / 2, y, net)
    via("M2", "M3", x, y, net)
    channel.touch(net, x)


def link(net, first, second, x):
    """Metal4 jumper between the tracks of one net in two channels."""
    y0, y1 = first.y(net), second.y(net)
    box("M4", x - LINK / 2, y0, x + LINK / 2, y1, net)
    via("M3", "M4", x, y0, net)
    via("M3", "M4", x, y1, net)
    first.touch(net, x)
    second.touch(net, x)


def check_claims():
    # same-layer clearance between different nets drawn here
    for layer, shapes in claims.items():
        space = {"M2": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}[layer]
        ordered = sorted(shapes, key=lambda item: item[0].left)
        for i, (first, net) in enumerate(ordered):
            grown = first.enlarged(space - 0.001, space - 0.001)
            for second, other in ordered[i + 1:]:
                if second.left > grown.right:
                    break
                if other != net and grown.overlaps(second):
                    raise RuntimeError("%s short %s / %s at %s %s" % (layer, net, other, first, second))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def mos(kind, w, l, ng, trans, tab=0.75, tied=False, reach=0.0):
    """One MOS from the kit PCell with its gate strap, source bar and pins."""
    cell = place(kind, {"w": um(w), "l": um(l), "ng": int(ng)}, trans)
    finger = w / ng
    strips = sorted({round(b.left, 3) for b in shapes_of(cell, "M1") if b.height() > finger - 0.01})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(cell, "GatPoly")})
    right = strips[-1] + 0.16

    def local(layer, x0, y0, x1, y1):
        shape = pya.DBox(x0, y0, x1, y1).transformed(trans)
        top.shapes(index[layer]).insert(shape)

    centres = [(a + b) / 2 for a, b in gates]
    y_bar = finger + 0.48
    for a, b in gates:
        local("GatPoly", a, finger, b, finger + 0.66)
    local("GatPoly", min(gates[0][0], centres[0] - 0.15), finger + 0.30,
          max(gates[-1][1], centres[-1] + 0.15), finger + 0.66)
    for c in centres:
        local("Cont", c - 0.08, y_bar - 0.08, c + 0.08, y_bar + 0.08)
    # the gate strap runs past the last strip so its stub clears source and drain stubs
    local("M1", centres[0] - 0.15, finger + 0.30, right + tab + 0.15, finger + 0.66)

    sources, drains = strips[0::2], strips[1::2]
    for s in (strips if tied else sources):
        local("M1", s, -0.30, s + 0.16, 0.0)
    local("M1", sources[0] - reach, -0.66, (strips if tied else sources)[-1] + 0.16, -0.30)
    if tied:
        drains = []
    for d in drains:
        local("M1", d - 0.065, finger / 2 - 0.145, d + 0.225, finger / 2 + 0.145)
    if len(drains) > 1:
        for d in drains[:-1]:
            x = trans * pya.DPoint(d + 0.08, finger / 2)
            via("M1", "M2", x.x, x.y)
        a = trans * pya.DPoint(drains[0] + 0.08, finger / 2)
        b = trans * pya.DPoint(drains[-1] + 0.08, finger / 2)
        box("M2", a.x, a.y - 0.15, b.x, b.y + 0.15)

    def at(x, y):
        p = trans * pya.DPoint(x, y)
        return Pin(p.x, p.y)

    middle = drains[len(drains) // 2] if drains else strips[0]
    return {"g": at(right + tab, y_bar), "s": at(sources[0] + 0.08 - reach, -0.48),
            "d": at(middle + 0.08, finger / 2), "width": right + tab + 0.3}


def resistor(w, l, b, trans):
    cell = place("rppd", {"w": um(w), "l": um(l), "b": int(b)}, trans)
    heads = sorted(shapes_of(cell, "M1"), key=lambda h: (h.bottom, h.left))
    pins = []
    if int(b) % 2 == 0:
        low, high = sorted(heads, key=lambda h: h.bottom)
        for head, x in ((low, low.left - 0.30), (high, high.right + 0.30)):
            y = head.center().y
            shape = pya.DBox(min(x - 0.145, head.left), y - 0.15, max(x + 0.145, head.right), y + 0.15)
            top.shapes(index["M1"]).insert(shape.transformed(trans))
            p = trans * pya.DPoint(x, y)
            pins.append(Pin(p.x, p.y))
    else:
        for head in sorted(heads, key=lambda h: h.left):
            p = trans * head.center()
            pins.append(Pin(p.x, p.y))
    return pins


def capacitor(w, l, trans):
    """Returns the outline (bottom plate) and the top plate."""
    cell = place("cmim", {"w": um(w), "l": um(l)}, trans)
    plate = shapes_of(cell, "TM1")[0].transformed(trans)
    return cell.dbbox().transformed(trans), plate


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

size = device_table(SCHEMATIC)

HALVES = {
    -1: {"p": "ip", "n": "in", "ga": "gqp", "gb": "gqn",
         "s": "si", "sc": "sci", "t": "ti", "tc": "tci",
         "xcp": "xm1", "xcn": "xm2", "xkp": "xm3", "xkn": "xm4",
         "rt": "xrti", "rtc": "xrtci", "st": "xsti", "stc": "xstci",
         "rla": "xrlqp", "rlb": "xrlqn", "vp": "xvip", "vn": "xvin",
         "tp": "xctip", "tn": "xctin", "bank": "i"},
    +1: {"p": "qp", "n": "qn", "ga": "gin", "gb": "gip",
         "s": "sq", "sc": "scq", "t": "tq", "tc": "tcq",
         "xcp": "xm5", "xcn": "xm6", "xkp": "xm7", "xkn": "xm8",
         "rt": "xrtq", "rtc": "xrtcq", "st": "xstq", "stc": "xstcq",
         "rla": "xrlin", "rlb": "xrlip", "vp": "xvqp", "vn": "xvqn",
         "tp": "xctqp", "tn": "xctqn", "bank": "q"},
}


def local_net(side, name, bit=None):
    half = HALVES[side]
    if bit is not None and name in ("x", "y"):
        name += bit
    if bit is not None and name in ("bon", "mid"):
        return {"bon": "b%son", "mid": "mid%s"}[name] % bit
    if name in half:
        return half[name]
    if re.fullmatch(r"[xy][0-2]", name):
        return "%s%s_%s" % (name[0], name[1], half["bank"])
    return name


def pair_slots(*names):
    return [(local_net(-1, n), local_net(+1, n)) for n in names]


# Every row faces its own channel, so Metal2 stubs from two rows never share
# one. Grounded Metal3 shields sit between tank tracks to cut their coupling.
SHIELD = ("shield",)

BITS = "012"
channel_r = Channel("R", [("vss",), ("ip",), SHIELD, ("in",), SHIELD, ("qp",), SHIELD, ("qn",), SHIELD,
                          ("vdd",), ("dt",), ("db",)]
                    + pair_slots("s", "sc", "t", "tc", "ga", "gb"))
channel_a = Channel("A", [("vss",), ("enx",), ("en",), ("enb",), ("mid",), ("db",)]
                    + [("mid" + k,) for k in BITS]
                    + pair_slots("s", "sc", "t", "tc", "ga", "gb")
                    + [("band" + k,) for k in BITS] + [("b%sb" % k,) for k in BITS]
                    + [("b%son" % k,) for k in BITS])
channel_v = Channel("V", [SHIELD] + pair_slots("p") + [("vtune",)] + pair_slots("n") + [("vss",)])
channel_b = Channel("B", [("vss",)] + pair_slots("p") + [SHIELD] + pair_slots("n") + [SHIELD]
                    + [("vdd",), ("en",), ("enb",), ("enx",), ("mid",), ("dt",)]
                    + [("band" + k,) for k in BITS] + [("b%sb" % k,) for k in BITS]
                    + [("b%son" % k,) for k in BITS] + [("mid" + k,) for k in BITS])
# Every switch node of both banks shares the top track of channel D, one span a
# node, so x and y never run side by side. A shield and a spare track keep the
# span clear of the gate and bias lines.
SWITCH_NODES = tuple(local_net(side, c + k) for side in (-1, 1) for k in BITS for c in "xy")
channel_d = Channel("D", [("vss",), ("mid",)] + [("b%son" % k,) for k in BITS] + [("mid" + k,) for k in BITS]
                    + [SHIELD, ("spare",), SWITCH_NODES])
channels = {"R": channel_r, "A": channel_a, "B": channel_b, "V": channel_v, "D": channel_d}


def orient(side, u, y):
    return pya.DTrans(2, True, -u, y) if side < 0 else pya.DTrans(0, False, u, y)


def finger(name):
    return size[name]["w"] / size[name]["ng"]


def hook(pins, name, side, routes):
    """Connect drain, gate and source of a device to the channels named in routes."""
    for terminal, node in zip("dgs", size[name]["nodes"][:3]):
        if terminal in routes:
            connect(pins[terminal], local_net(side, node), channels[routes[terminal]])


def transistor(name, trans, **options):
    d = size[name]
    kind = "pmos" if d["model"] == "sg13_lv_pmos" else "nmos"
    return mos(kind, d["w"], d["l"], d["ng"], trans, **options)


def spread(start, step, count, avoid):
    """Positions for Metal4 links, clear of via stacks at the positions in avoid."""
    found, x = [], start
    while len(found) < count:
        if all(abs(x - a) > 0.9 for a in avoid):
            found.append(x)
        x += step
    return found


def strip_edges(name):
    """Left edge of the first contact strip and right edge of the last."""
    d = size[name]
    kind = "pmos" if d["model"] == "sg13_lv_pmos" else "nmos"
    cell = pcell(kind, {"w": um(d["w"]), "l": um(d["l"]), "ng": int(d["ng"])})
    strips = sorted({round(b.left, 3) for b in shapes_of(cell, "M1") if b.height() > finger(name) - 0.01})
    return strips[0], strips[-1] + 0.16


def interleave(count):
    return ["ABBA"[i % 4] for i in range(2 * count)]


# ----------------------------------------------------------------------------
# Row heights, from the sizes read above
# ----------------------------------------------------------------------------

LOGIC = [("xsdb", "xsdt"), ("xtg0n", "xtg0p"), ("xtg1n", "xtg1p"), ("xtg2n", "xtg2p"),
         ("xenb_n", "xenb_p"), ("xenx_n", "xenx_p"), ("xb0an", "xb0ap"), ("xb0bn", "xb0bp"),
         ("xb1an", "xb1ap"), ("xb1bn", "xb1bp"), ("xb2an", "xb2ap"), ("xb2bn", "xb2bp")]
RESISTORS = [n for n in size if size[n]["model"] == "rppd"]
CAPACITORS = [n for n in size if size[n]["model"] == "cap_cmim"]
SWITCHES = ["xpdy", "xsw", "xpdx"]
BIAS = [n for n in RESISTORS if n.startswith("xrb")]


def resistor_box(name):
    d = size[name]
    return pcell("rppd", {"w": um(d["w"]), "l": um(d["l"]), "b": int(d.get("b", 0))}).dbbox()

r0_base = 5.0
TRIMS = ["xctip", "xctin", "xctqp", "xctqn"]
r0_top = r0_base + max([resistor_box(n).top for n in RESISTORS if n not in BIAS]
                       + [size[n]["l"] + 1.0 for n in TRIMS])
channel_r.y0 = r0_top + 1.0
channel_a.y0 = channel_r.y0 + channel_r.height() + 1.0
tap_a = channel_a.y0 + channel_a.height() + 0.3
r1_base = tap_a + 3.0
r1_pmos = r1_base + max(finger(n) for n, _ in LOGIC) + 3.2
r1_top = max(r1_pmos + max(finger(p) for _, p in LOGIC) + 1.6,
             r1_base + max(finger(n) for n in ("xm1", "xm3", "xsti", "xstci")) + 1.6)
channel_b.y0 = r1_top
r2_base = channel_b.y0 + channel_b.height() + 2.5
r2_top = r2_base + finger("xvip1") + 1.5
channel_v.y0 = r2_top
r3_base = channel_v.y0 + channel_v.height() + 2.5
# bank row: bias resistors stand under the switches with their heads on top
r3_top = r3_base + max([finger(n + k) + 1.6 for n in SWITCHES for k in BITS]
                       + [resistor_box(n).height() + 1.0 for n in BIAS])
tap_d = r3_top + 0.3
channel_d.y0 = tap_d + 1.5
r4_base = channel_d.y0 + channel_d.height() + 5.0
r4_top = r4_base + max(size[n]["l"] for n in CAPACITORS if n not in TRIMS)
n_bus = (r4_base - 3.44, r4_base - 1.8)
p_bus = (r4_top + 1.8, r4_top + 3.44)

# ----------------------------------------------------------------------------
# Centre logic: NMOS row under a PMOS row in its own n-well
# ----------------------------------------------------------------------------

def footprint(name):
    d = size[name]
    kind = "pmos" if d["model"] == "sg13_lv_pmos" else "nmos"
    return pcell(kind, {"w": um(d["w"]), "l": um(d["l"]), "ng": int(d["ng"])}).dbbox().right + 1.05


columns = [max(footprint(n) for n in pair) + GAP for pair in LOGIC]
logic_half = sum(columns) / 2 + 1.0
x = -sum(columns) / 2
for (nmos_name, pmos_name), width in zip(LOGIC, columns):
    pins = transistor(nmos_name, orient(+1, x, r1_base))
    hook(pins, nmos_name, +1, {"d": "A", "g": "A", "s": "A"})
    pins = transistor(pmos_name, orient(+1, x, r1_pmos))
    hook(pins, pmos_name, +1, {"d": "B", "g": "B", "s": "B"})
    x += width
pmos_top = r1_pmos + max(finger(p) for _, p in LOGIC)
box("NWell", -logic_half - 2.2, r1_pmos - 1.6, logic_half + 2.2, pmos_top + 1.3)
for end in (-1, +1):
    u = end * (logic_half + 0.7) - 0.5
    place("ntap1", {"w": "1u", "l": "1u"}, pya.DTrans(0, False, u, r1_pmos - 0.2))
    connect(Pin(u + 0.5, r1_pmos + 0.3), "vdd", channel_b)

links = []
for net in ["en", "enb", "enx", "mid"] + ["band" + k for k in BITS] \
        + ["b%sb" % k for k in BITS] + ["b%son" % k for k in BITS] + ["mid" + k for k in BITS]:
    links.append((net, "A", "B"))
links += [("db", "R", "A"), ("dt", "R", "B"), ("vdd", "R", "B")]
centre_tabs = [-size["xcmid"]["w"] / 2 + 1.0, size["xcmid"]["w"] / 2 - 1.6]
straps = [side * (size["xcmid"]["w"] / 2 + offset) for side in (-1, 1) for offset in (2.8, 8.0)]

# Links up to the bank row stay between the tank straps, gate lines on the
# left and bias lines on the right, so they never pass a switch node.
rising = spread(abs(straps[0]) + 1.0, 0.8, len(BITS), [abs(s) for s in straps])
upper = [("mid", "A", "D", sum(centre_tabs) / 2)]
upper += [("b%son" % k, "B", "D", -x) for k, x in zip(BITS, rising)]
upper += [("mid" + k, "B", "D", x) for k, x in zip(BITS, rising)]
for net, first, second, x in upper:
    link(net, channels[first], channels[second], x)
avoid = centre_tabs + straps + [x for *_, x in upper]
for (net, first, second), x in zip(links, spread(-logic_half + 0.6, 0.8, len(links), avoid)):
    link(net, channels[first], channels[second], x)

# ----------------------------------------------------------------------------
# Halves: I on the left, Q its mirror image on the right
# ----------------------------------------------------------------------------

extent = {}
for side, half in HALVES.items():

    # resistor row, centre outward
    u = 1.0
    order = (["xrdt"] if side < 0 else ["xrdb"]) + [half["rla"], half["rlb"]] \
        + [half["rt"], half["rtc"]]
    for name in order:
        d = size[name]
        bbox = pcell("rppd", {"w": um(d["w"]), "l": um(d["l"]), "b": int(d.get("b", 0))}).dbbox()
        u += 0.6 - bbox.left
        placed = resistor(d["w"], d["l"], d.get("b", 0), orient(side, u, r0_base))
        for pin, node in zip(placed, d["nodes"][:2]):
            connect(pin, local_net(side, node), channel_r)
        u += bbox.right + 1.4

    # trim capacitors outside the resistors, tapped where the pair meets
    u += 1.0
    for tank, name in (("p", half["tp"]), ("n", half["tn"])):
        d = size[name]
        cap, plate = capacitor(d["w"], d["l"], orient(side, u + 0.6, r0_base))
        inner, outer = sorted((cap.left, cap.right), key=abs)
        plate_inner, plate_outer = sorted((plate.left, plate.right), key=abs)
        if tank == "p":
            top_x, bottom_x = plate_outer - side * 0.9, inner + side * 0.9
        else:
            top_x, bottom_x = plate_inner + side * 0.9, outer - side * 0.9
        net = half[tank]
        y = channel_r.y(net)
        box("TM1", top_x - 0.82, plate.top - 1.0, top_x + 0.82, y, net)
        top_stack(top_x, y, net)
        channel_r.touch(net, top_x)
        y = channel_r.y("vss")
        box("M5", bottom_x - 0.4, cap.top - 0.1, bottom_x + 0.4, y, "vss")
        stack("M3", "M5", bottom_x, y, "vss")
        channel_r.touch("vss", bottom_x)
        u += d["w"] + 1.2 + 2.0
    r0_end = u

    # core pairs: coupling pair at the centre, cross pair outside, then tail switches
    u = logic_half + 2.5
    for first, second, gates in ((half["xkp"], half["xkn"], "A"), (half["xcp"], half["xcn"], "B")):
        d = size[first]
        units = ["dummy"] + [first if c == "A" else second for c in interleave(int(d["ng"]))] + ["dummy"]
        for unit in units:
            pins = mos("nmos", finger(first), d["l"], 1, orient(side, u, r1_base))
            if unit == "dummy":
                for terminal in "dgs":
                    connect(pins[terminal], "vss", channel_a)
            else:
                hook(pins, unit, side, {"d": "B", "g": gates, "s": "A"})
            u += pins["width"] + GAP
        u += 1.5
    for name in (half["st"], half["stc"]):
        pins = transistor(name, orient(side, u, r1_base))
        hook(pins, name, side, {"d": "A", "g": "A", "s": "A"})
        u += pins["width"] + GAP
    r1_end = u

    # varactors, with a dummy at each end and a well tap after every unit
    u = 1.5
    d = size["xvip1"]
    queues = {c: sorted(n for n in size if n.startswith(half[key])) for c, key in (("A", "vp"), ("B", "vn"))}
    units = ["dummy"] + [queues[c].pop(0) for c in interleave(len(queues["A"]))] + ["dummy"]
    for unit in units:
        pins = transistor("xvip1" if unit == "dummy" else unit, orient(side, u, r2_base), tied=True)
        connect(pins["g"], "vtune" if unit == "dummy" else local_net(side, size[unit]["nodes"][1]), channel_v)
        connect(pins["s"], "vtune", channel_v)
        u += pins["width"] + 0.3
        place("ntap1", {"w": "1u", "l": "1u"}, orient(side, u, r2_base - 1.5))
        u += 1.0 + 0.9
    r2_end = u
    box("M1", side * 0.0, r2_base - 0.66, side * r2_end, r2_base - 0.30)
    box("NWell", side * 0.0, r2_base - 2.0, side * (r2_end + 0.5), r2_base + d["w"] / d["ng"] + 1.2)

    # Bank bits, centre outward. Each bit is its n units, then its p units,
    # with the switch under the gap between them, the y side (pull-down and
    # bias resistor) under the n units and the x side under the p units. The
    # units of one node share a bottom plate and drop to channel D once.
    strap_p, strap_n = side * abs(straps[2]), side * abs(straps[3])
    # the first cluster starts clear of the outer tank strap above the row
    cluster_cursor = abs(straps[3]) + 1.7
    cap_cursor = abs(straps[3]) + 2.4
    r3_end = r4_end = 0.0
    for k in BITS:
        count = int(size["xcp" + k].get("m", 1))
        unit = size["xcp" + k]["w"] + 1.2
        span = count * unit + (count - 1) * UNIT_GAP

        # cluster offsets from its inner edge
        box_y, box_x = resistor_box("xrby" + k), resistor_box("xrbx" + k)
        offset = {"xrby": -box_y.left}
        c = box_y.width() + 1.2
        for name in SWITCHES:
            first, right = strip_edges(name + k)
            offset[name] = c - (first - REACH[name])
            c = offset[name] + right + BANK_TAB + 0.3 + GAP
        offset["xrbx"] = c + 0.3 - box_x.left
        width = c + 0.3 + box_x.width()
        drop = offset["xsw"] + strip_edges("xsw" + k)[0] + 0.08 - REACH["xsw"]

        # y drop above the switch source, x plates past the node gap
        y_drop = max(cluster_cursor + drop, cap_cursor + span - 0.9)
        base = y_drop - drop
        y_plates = [y_drop + 0.9 - unit - j * (unit + UNIT_GAP) for j in range(count)]
        x_plates = [y_drop + 0.9 + NODE_GAP + j * (unit + UNIT_GAP) for j in range(count)]
        x_drop = x_plates[0] + 0.9
        cluster_cursor = base + width + 1.5
        cap_cursor = x_plates[-1] + unit + UNIT_GAP
        r3_end = base + width + 1.0
        r4_end = cap_cursor

        # switch, pull-downs and bias resistors
        for name in SWITCHES:
            pins = transistor(name + k, orient(side, base + offset[name], r3_top - 1.6 - finger(name + k)),
                              tab=BANK_TAB, reach=REACH[name])
            for terminal, node in zip("dgs", size[name + k]["nodes"][:3]):
                connect(pins[terminal], local_net(side, node, k), channel_d)
        for name in ("xrby", "xrbx"):
            d = size[name + k]
            box_r = resistor_box(name + k)
            u = base + offset[name]
            y = r3_top - 1.0 + box_r.bottom
            trans = pya.DTrans(0, True, u, y) if side > 0 else pya.DTrans(2, False, -u, y)
            inner, outer = resistor(d["w"], d["l"], d.get("b", 0), trans)
            node, mid = d["nodes"][:2]
            if name == "xrby":
                inner, outer = outer, inner
            connect(inner, local_net(side, node, k), channel_d)
            connect(outer, local_net(side, mid, k), channel_d)

        # units, bottom plates bridged within a node
        for tank, plates, drop_u in (("n", y_plates, y_drop), ("p", x_plates, x_drop)):
            name = ("xcp" if tank == "p" else "xcn") + k
            bottom = local_net(side, ("x" if tank == "p" else "y") + k)
            d = size[name]
            for plate_u in plates:
                cap, plate = capacitor(d["w"], d["l"], orient(side, plate_u + 0.6, r4_base))
                centre = cap.center().x
                if tank == "n":
                    box("TM1", centre - 0.95, n_bus[0], centre + 0.95, plate.top, half["n"])
                else:
                    box("TM1", centre - 0.95, plate.bottom, centre + 0.95, p_bus[1], half["p"])
            for gap_u in [p + unit for p in plates if p < max(plates)]:
                box("M5", side * (gap_u - 0.1), cap.bottom, side * (gap_u + UNIT_GAP + 0.1), cap.bottom + 1.0,
                    bottom)
            y = channel_d.y(bottom)
            box("M5", side * drop_u - 0.2, y, side * drop_u + 0.2, cap.bottom + 0.1, bottom)
            stack("M3", "M5", side * drop_u, y, bottom)
            channel_d.touch(bottom, side * drop_u)
    extent[side] = max(r0_end, r1_end, r2_end, r3_end, r4_end)

    # tank buses on TopMetal1, both dropped to channel V beside the centre
    outer = side * (r4_end - 1.0)
    for net, strap, bus in ((half["p"], strap_p, p_bus), (half["n"], strap_n, n_bus)):
        box("TM1", strap - side * 0.82, bus[0], outer, bus[1], net)
        box("TM1", strap - 0.82, channel_v.y(net), strap + 0.82, bus[1], net)
        top_stack(strap, channel_v.y(net), net)
        channel_v.touch(net, strap)

    # nets between channels, with the two tank links kept apart
    x = side * (logic_half + 1.2)
    for net, first, second in (("p", "R", "B"), ("s", "R", "A"), ("sc", "R", "A"), ("n", "R", "B"),
                               ("t", "R", "A"), ("tc", "R", "A"), ("p", "B", "V"), ("ga", "R", "A"),
                               ("gb", "R", "A"), ("n", "B", "V")):
        link(half[net], channels[first], channels[second], x)
        x += side * 0.8

# ----------------------------------------------------------------------------
# Divider capacitor at the centre of the capacitor row
# ----------------------------------------------------------------------------

d = size["xcmid"]
cap, plate = capacitor(d["w"], d["l"], pya.DTrans(0, False, -d["w"] / 2, r4_base))
tab_x, strap_x = centre_tabs
box("M5", tab_x - 0.4, channel_d.y("vss"), tab_x + 0.4, cap.bottom + 0.1, "vss")
stack("M3", "M5", tab_x, channel_d.y("vss"), "vss")
channel_d.touch("vss", tab_x)
box("TM1", strap_x - 0.82, channel_d.y("mid"), strap_x + 0.82, plate.bottom + 1.0, "mid")
top_stack(strap_x, channel_d.y("mid"), "mid")
channel_d.touch("mid", strap_x)

# ----------------------------------------------------------------------------
# Guard ring, substrate taps and supply ties
# ----------------------------------------------------------------------------

left = -max(extent.values()) - 3.0
right = -left
ring_top = p_bus[1] + 3.0
for x0, y0, w, l in ((left - 1.0, -1.0, right - left + 2.0, 1.0),
                     (left - 1.0, ring_top, right - left + 2.0, 1.0),
                     (left - 1.0, 0.4, 1.0, ring_top - 0.8),
                     (right, 0.4, 1.0, ring_top - 0.8)):
    place("ptap1", {"w": um(w), "l": um(l)}, pya.DTrans(0, False, x0, y0))
    box("M1", x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
for y in (tap_a, tap_d):
    place("ptap1", {"w": um(right - left - 0.8), "l": "0.6u"}, pya.DTrans(0, False, left + 0.4, y))
    box("M1", left - 0.5, y + 0.15, right + 0.5, y + 0.45)
for chan in channels.values():
    for x in (left - 0.5, right + 0.5):
        stack("M1", "M3", x, chan.y("vss"), "vss")
        chan.touch("vss", x)

# ----------------------------------------------------------------------------
# Tracks, checks and port labels
# ----------------------------------------------------------------------------

for chan in channels.values():
    chan.draw(left - 0.5, right + 0.5)
check_claims()

for net in ("ip", "in", "qp", "qn"):
    label("M3", channel_r.extent[net][0], channel_r.y(net), net)
for net in ("en", "band0", "band1", "band2"):
    label("M3", channel_a.extent[net][0], channel_a.y(net), net)
label("M3", channel_v.extent["vtune"][0], channel_v.y("vtune"), "vtune")
label("M3", channel_b.extent["vdd"][0], channel_b.y("vdd"), "vdd")
label("M1", left - 0.5, ring_top / 2, "vss")

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, TECH)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 680)
print("qvco_core %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
