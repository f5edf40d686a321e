# ============================================================================
# test_netlist.py   Parameters of flattened subcircuit instances
# ============================================================================

import pytest

from benches import netlist

TEXT = """
.subckt top a b
xbit a b bitcell nu=2 ws=5u
xres a b vss rppd w=1u l=24.2u b=0
.ends top
.subckt bitcell p n nu=1 ws=2.5u
xcap p x cap_cmim w=7.35u l=7.35u m={nu}
xsw x g n vss sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.29e-6} ps={2*ws+0.6u} model=fixed
.ends bitcell
"""


def devices():
    return {device.path: device for device in netlist.flatten(TEXT, "top", ["a", "b"], "xfix")}


def test_instance_values_override_defaults_and_expressions_evaluate():
    found = devices()
    assert found["xfix.xbit.xcap"].params["m"] == 2
    switch = found["xfix.xbit.xsw"].params
    assert switch["w"] == pytest.approx(5e-6)
    assert switch["as"] == pytest.approx(1.45e-12)
    assert switch["ps"] == pytest.approx(10.6e-6)
    assert found["xfix.xres"].params["l"] == pytest.approx(24.2e-6)


def test_words_that_are_no_number_stay_as_written():
    assert devices()["xfix.xbit.xsw"].params["model"] == "fixed"


def test_expression_with_an_unknown_name_fails():
    with pytest.raises(netlist.NetlistError, match="no value"):
        netlist.evaluate("{2*wx}", {"ws": 1.0})
    assert netlist.evaluate("{2*ws+0.6u}", {"ws": 1e-6}) == pytest.approx(2.6e-6)
