# ============================================================================
# test_merge_fingers.py   Joining extracted MOS fingers
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import NetlistError, merge, value  # noqa: E402

NETLIST = """* test
.subckt pair ip in si vss
X0 ip in si vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X1 si in ip vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X2 in ip si vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X3 ip in si vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 ip vss cap_cmim l=5.2u w=5.2u
Cw0 ip in 1.5e-15
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_join_with_summed_sizes():
    merged, before, after = merge(NETLIST)
    assert (before, after) == (4, 3)
    joined = [d for d in devices(merged) if d[0] == "X0"][0]
    params = dict(word.split("=") for word in joined[6:])
    assert value(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    # the flipped finger's drain is X0's drain net, so its as adds to X0's ad
    assert value(params["ad"]) == pytest.approx(0.68e-12 + 0.68e-12)
    assert value(params["ps"]) == pytest.approx(2.38e-6 + 2.38e-6)


def test_other_length_or_gate_is_kept_apart():
    merged, _, _ = merge(NETLIST)
    names = [d[0] for d in devices(merged)]
    assert "X2" in names and "X3" in names and "X1" not in names


def test_capacitors_and_other_devices_are_copied():
    merged, _, _ = merge(NETLIST)
    assert "X4 ip vss cap_cmim l=5.2u w=5.2u" in merged
    assert "Cw0 ip in 1.5e-15" in merged


def test_garbled_device_fails():
    with pytest.raises(NetlistError):
        merge("X0 ip in si vss sg13_lv_nmos w=2u l=0.2x\n")
    with pytest.raises(NetlistError):
        merge("X0 ip in si vss sg13_lv_nmos w=2u\n")
