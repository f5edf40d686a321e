# ============================================================================
# test_noise_breakdown.py   Noise bench's grouping of per-device terms
# ============================================================================

import pytest

from benches import noise
from benches.common import BenchError
from benches.netlist import Device


def mos(path, drain, gate, source="si", parent="qvco_core"):
    local = {"d": drain, "g": gate, "s": source, "b": "vss"}
    return Device(path, "sg13_lv_nmos", {k: f"x.{v}" for k, v in local.items()}, local, parent)


def resistor(path, plus, minus, parent="qvco_core"):
    local = {"p": plus, "n": minus, "bulk": "vss"}
    return Device(path, "rppd", {k: f"x.{v}" for k, v in local.items()}, local, parent)


DEVICES = [
    mos("xfix.xcore.xm1", "ip", "in"),
    mos("xfix.xcore.xm3", "ip", "gqp", "sci"),
    resistor("xfix.xcore.xrlqp", "qp", "gqp"),
    Device("xfix.xtip.xind.rhalf", "r", {"p": "a", "n": "ip"}, {"p": "inner", "n": "node"},
           "akavco_inductor", 8.44),
]


def test_device_totals_drop_sub_terms():
    terms = {"n.a.nsg13_lv_nmos": 0.3, "n.a.nsg13_lv_nmos_idid": 0.2, "n.a.nsg13_lv_nmos_flicker": 0.1,
             "r.b": 0.7, "r.b_thermal": 0.7}
    assert noise.device_totals(terms) == {"n.a.nsg13_lv_nmos": 0.3, "r.b": 0.7}


def test_groups_add_each_device_once():
    shares = {
        "n.xfix.xcore.xm1.nsg13_lv_nmos": 0.2, "n.xfix.xcore.xm1.nsg13_lv_nmos_idid": 0.15,
        "n.xfix.xcore.xm3.nsg13_lv_nmos": 0.1,
        "n.xfix.xcore.xrlqp.nr1": 0.6,
        "r.xfix.xtip.xind.rhalf": 0.1, "r.xfix.xtip.xind.rhalf_thermal": 0.1,
    }
    groups = noise.breakdown(DEVICES, shares)
    assert groups["cross-coupled pairs"] == pytest.approx(0.2)
    assert groups["coupling pairs"] == pytest.approx(0.1)
    assert groups["lag network"] == pytest.approx(0.6)
    assert groups["inductors"] == pytest.approx(0.1)
    assert groups["other"] == 0


def test_terms_that_miss_the_total_fail():
    with pytest.raises(BenchError, match="add up"):
        noise.breakdown(DEVICES, {"n.xfix.xcore.xm1.nsg13_lv_nmos": 0.5})


def test_unknown_devices_fail():
    shares = {"n.xfix.xcore.xm1.nsg13_lv_nmos": 0.9, "n.xfix.xcore.xstray.nsg13_lv_nmos": 0.1}
    with pytest.raises(BenchError, match="no group"):
        noise.breakdown(DEVICES, shares)
