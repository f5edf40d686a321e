# ============================================================================
# test_isf.py   Phase steps and the sensitivity sum on synthetic records
# ============================================================================

import math

import numpy as np
import pytest

from benches import isf as bench
from benches import netlist
from measure import isf
from measure.waveform import WaveformError

F0 = 403e6
OMEGA = 2 * math.pi * F0


def record(step=0.0, at=50e-9, stop=200e-9, points_per_cycle=40, amplitude=0.5):
    """A differential sine whose phase jumps by step at time at."""
    time = np.arange(0.0, stop, 1 / (F0 * points_per_cycle))
    phase = OMEGA * time + np.where(time >= at, step, 0.0)
    return time, amplitude * np.sin(phase)


# ----------------------------------------------------------------------------
# Crossings and phase steps
# ----------------------------------------------------------------------------

def test_cubic_crossings_of_a_coarse_sine():
    time, value = record(points_per_cycle=12)
    found = isf.cubic_crossings(time, value, rising=True)
    expected = np.arange(len(found)) / F0
    assert np.max(np.abs(found - expected)) < 1e-14


@pytest.mark.parametrize("step", [2e-3, -2e-3, 5e-5])
def test_phase_step_of_both_signs(step):
    reference = record()
    injected = record(step)
    edges, lead = isf.phase_difference(reference, injected)
    before = isf.window_step(edges, lead, 10e-9, 45e-9)
    after = isf.window_step(edges, lead, 60e-9, 150e-9)
    assert abs(before) < 1e-9
    assert after == pytest.approx(step, rel=2e-3)


def test_phase_step_lead_is_positive_for_earlier_edges():
    reference = record()
    ahead = record(1e-3)
    edges, lead = isf.phase_difference(reference, ahead)
    assert isf.window_step(edges, lead, 60e-9, 150e-9) > 0


def test_truncated_record_is_rejected():
    reference = record()
    time, value = record(1e-3)
    keep = time < 150e-9
    with pytest.raises(WaveformError, match="truncated"):
        isf.phase_difference(reference, (time[keep], value[keep]))


def test_missing_record_is_rejected():
    with pytest.raises(WaveformError, match="empty"):
        isf.phase_difference(record(), (np.array([]), np.array([])))


def test_other_run_is_rejected():
    reference = record()
    time, value = record()
    with pytest.raises(WaveformError, match="pair up"):
        isf.phase_difference(reference, (time, -value))


def test_window_with_too_few_edges_is_rejected():
    edges, lead = isf.phase_difference(record(), record(1e-3))
    with pytest.raises(WaveformError, match="edges between"):
        isf.window_step(edges, lead, 60e-9, 61e-9)


def test_phase_at_counts_from_rising_edges():
    rising = np.array([0.0, 2.0, 4.0, 5.0])
    assert isf.phase_at(rising, [1.0, 2.5, 4.75]) == pytest.approx([0.5, 0.25, 0.75])
    with pytest.raises(WaveformError):
        isf.phase_at(rising, [5.0])


# ----------------------------------------------------------------------------
# Sensitivity and the sum
# ----------------------------------------------------------------------------

def test_periodic_fit_shift_and_rms():
    phases = (np.arange(16) + 0.3) / 16
    values = 0.2 + np.cos(2 * math.pi * phases) - 0.5 * np.sin(4 * math.pi * phases)
    fit = isf.Periodic(phases, values)
    probe = np.linspace(0, 1, 7)
    assert fit(probe) == pytest.approx(0.2 + np.cos(2 * math.pi * probe)
                                       - 0.5 * np.sin(4 * math.pi * probe), abs=1e-9)
    late = fit.shifted(0.25)
    assert late(probe) == pytest.approx(fit(probe - 0.25), abs=1e-9)
    assert fit.rms() == pytest.approx(math.sqrt(0.04 + 0.5 + 0.125))
    assert fit.coefficients[0] == pytest.approx(0.2)


def test_periodic_fit_rejects_too_few_samples():
    with pytest.raises(WaveformError):
        isf.Periodic([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(WaveformError):
        isf.Periodic([0.1, 0.2, 0.3], [1.0, math.nan, 2.0])


def test_time_mean():
    time = np.linspace(0, 1, 1001)
    assert isf.time_mean(time, np.sin(2 * math.pi * time) ** 2) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(WaveformError):
        isf.time_mean([0.0], [1.0])


def test_ideal_tank_sum_matches_leeson():
    # A sinusoidal tank: a differential charge q at phase p moves the phase by
    # q cos(2 pi p) / (C A), so the sum over the tank's 4kT/R is Leeson's with F = 1.
    kelvin, resistance, capacitance, amplitude, offset = 300.0, 10e3, 0.75e-12, 0.5, 100e3
    boltzmann = 1.380649e-23
    phases = (np.arange(16) + 0.5) / 16
    fit = isf.Periodic(phases, np.cos(2 * math.pi * phases) / (capacitance * amplitude))
    time = np.linspace(0, 1, 4001)
    power_sum = isf.time_mean(time, fit(time) ** 2) * 4 * boltzmann * kelvin / resistance
    quality = OMEGA * resistance * capacitance
    power = amplitude ** 2 / (2 * resistance)
    leeson = 10 * math.log10(2 * boltzmann * kelvin / power * (F0 / (2 * quality * offset)) ** 2)
    assert isf.phase_noise_dbc(power_sum, offset) == pytest.approx(leeson, abs=0.01)
    # twice the sensitivity is 6 dB more
    assert isf.phase_noise_dbc(4 * power_sum, offset) - leeson == pytest.approx(6.02, abs=0.01)


def test_phase_noise_rejects_no_noise():
    with pytest.raises(WaveformError):
        isf.phase_noise_dbc(0.0, 100e3)


# ----------------------------------------------------------------------------
# The bench's node map
# ----------------------------------------------------------------------------

def test_mirror_closes_on_the_quadrature_cycle():
    for node in ("ip", "xfix.xcore.gqp", "xfix.xcore.xbki_xbit2_x", "xfix.xcore.xbki.xbit0.y",
                 "xfix.xtip.xload.da", "xfix.xsqqn.tap1", "xfix.sqin"):
        images = [node]
        for _ in range(4):
            images.append(bench.mirror(images[-1]))
        assert images[4] == node
        assert len(set(images[:4])) in (2, 4)
    assert bench.mirror("ip") == "qp"
    assert bench.mirror("qn") == "ip"
    assert bench.mirror("xfix.xcore.xbkq_xbit1_x") == "xfix.xcore.xbki_xbit1_y"
    assert bench.mirror("xfix.xcore.mid") == "xfix.xcore.mid"
    assert bench.mirror("xfix.xcore.si") == "xfix.xcore.sq"


def test_orbits_give_quarters():
    nodes = {"ip", "qp", "in", "qn", "xfix.xcore.si", "xfix.xcore.sq", "xfix.xcore.enx"}
    places = bench.orbits(nodes)
    assert places["in"] == ("ip", 2)
    assert places["qn"] == ("ip", 3)
    assert places["xfix.xcore.sq"] == ("xfix.xcore.si", 1)
    assert places["xfix.xcore.enx"] == ("xfix.xcore.enx", 0)
    with pytest.raises(bench.BenchError):
        bench.orbits({"ip", "qp", "in"})


def test_flatten_names_nodes_as_ngspice_does():
    text = "\n".join([
        ".subckt top a b",
        "xinner a mid inner",
        "r1 mid b 1k",
        ".ends",
        ".subckt inner p q",
        "xm q p 0 0 sg13_lv_nmos w=1u l=0.13u",
        "+ ng=1",
        "xr p q 0 rppd w=1u l=2u b=0",
        ".ends",
    ])
    devices = netlist.flatten(text, "top", ["a", "b"], "xfix")
    by_path = {device.path: device for device in devices}
    assert by_path["xfix.xinner.xm"].nodes == {"d": "xfix.mid", "g": "a", "s": "0", "b": "0"}
    assert by_path["xfix.xinner.xm"].vector == "n.xfix.xinner.xm.nsg13_lv_nmos"
    assert by_path["xfix.r1"].value == pytest.approx(1e3)
    assert by_path["xfix.xinner.xr"].nodes["p"] == "a"
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(text, "top", ["a"], "xfix")
