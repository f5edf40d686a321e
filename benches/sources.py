# ============================================================================
# sources.py   Noise sources of the core fixture by group
# ============================================================================

import re
from dataclasses import dataclass

from . import netlist
from .common import BenchError

# Nodes held by ideal sources, so a noise current there moves nothing
AC_GROUND = {"0", "vdd", "vmix", "vdrv"}
# Above this a plain resistor is an extraction tie of a floating net
TIE_OHM = 1e9

TANK = ("ip", "in", "qp", "qn")
GROUPS = ("tank loss", "cross-coupled pairs", "coupling pairs", "lag network", "tails",
          "band bank", "mixer loads", "squarers")


# ----------------------------------------------------------------------------
# Noise sources of the netlist
# ----------------------------------------------------------------------------

@dataclass
class Source:
    device: netlist.Device
    group: str
    plus: str
    minus: str

    @property
    def kind(self):
        return "mos" if self.device.model.startswith("sg13_lv") else self.device.model


def core_group(device):
    """Group of a core device by what its terminals connect to.

    A pair device with its drain and gate on one stage's tank is cross-coupled,
    and with its gate on the other stage's tank, or on a lag node (gqp, gin,
    and so on), it couples. Sources and tails are s and t nodes of either
    stage (si, sci, scia, tcq, ...).
    """
    local = device.local
    names = set(local.values())
    stage = {"ip": "i", "in": "i", "qp": "q", "qn": "q"}

    def gate_node(name):
        return re.fullmatch(r"g[iq][pn]", name) is not None

    def tail_node(name):
        return re.fullmatch(r"(s|t)c?[iq]\w*|en[xb]", name) is not None

    if device.parent in ("qvco_bank", "qvco_bit") or any(
            re.match(r"(xbk|mid|dt$|db$|b\d(on|b)$)", name) for name in names):
        return "band bank"
    if device.model.startswith("sg13_lv") and local["d"] in TANK:
        if local["g"] in TANK:
            return "cross-coupled pairs" if stage[local["g"]] == stage[local["d"]] else "coupling pairs"
        if gate_node(local["g"]):
            return "coupling pairs"
    if device.model == "rppd" and names & set(TANK) and any(gate_node(name) for name in names):
        return "lag network"
    if any(tail_node(name) for name in names):
        return "tails"
    raise BenchError(f"{device.path} ({device.model}, {local}) fits no noise group")


def device_group(device):
    """Group of any device of the fixture, for the noise bench's breakdown."""
    fixed = {"akavco_inductor": "inductors", "akavco_drivers": "bench drivers",
             "akavco_node_load": "mixer loads", "squarer": "squarers"}
    if device.parent in fixed:
        return fixed[device.parent]
    local = device.local
    if device.model == "sg13_lv_pmos" and local["g"] in TANK and local["d"] == local["s"]:
        return "varactors"
    if len(set(device.nodes.values())) == 1 or (device.model == "r" and device.value >= TIE_OHM):
        return "other"
    return core_group(device)


def sources_of(devices):
    """Channel noise of every MOS and the thermal noise of every resistor, by group.

    Left out, each with its reason: the inductors' series resistance (the tank
    loss stands for it), the varactors (source and drain on one net, so their
    channel noise has no path), devices with every terminal on one net, the
    extraction's ties of floating nets and the bench's drivers.
    """
    found, left = [], {}
    for device in devices:
        if device.model in ("c", "l", "cap_cmim", "cparasitic"):
            continue
        if device.model.startswith("sg13_lv"):
            plus, minus = device.nodes["d"], device.nodes["s"]
        else:
            plus, minus = device.nodes["p"], device.nodes["n"]
        if device.parent == "akavco_inductor":
            reason = "inductor loss, in the tank loss"
        elif device.parent == "akavco_drivers":
            reason = "bench driver"
        elif plus == minus:
            reason = "no channel path (varactor or dummy)"
        elif device.model == "r" and device.value >= TIE_OHM:
            reason = "tie of a floating net"
        else:
            reason = None
        if reason:
            left[reason] = left.get(reason, 0) + 1
            continue
        found.append(Source(device, device_group(device), plus, minus))
    return found, left


FIXTURE_PORTS = ["ip", "in", "qp", "qn", "vts", "ens", "tes", "bs0", "bs1", "bs2", "vdd", "vdrv",
                 "vmix"]


def fixture_devices(run):
    """Every kit device and plain element of the core fixture, flattened as ngspice names them."""
    return netlist.flatten(run.cells(kind="core"), "akavco_core_fixture", FIXTURE_PORTS, "xfix")


def noise_key(source):
    """Name of the source's term in ngspice's per-device .noise output, after onoise_."""
    device = source.device
    if source.kind == "mos":
        return f"{device.vector}_idid".lower()
    if source.kind == "rppd":
        return device.vector.lower()
    return f"{device.model}.{device.path}".lower()
