# ============================================================================
# startup.py   Start-up from a real enable edge, amplitude and quadrature
# ============================================================================

import math

import numpy as np

from measure import modes, oscillation

from . import sources
from .common import (ENABLE, BenchError, NODES, enabled, figure, fixture, kick, node_capacitance,
                     log, main, nearest_band, report_stress, stress_control, stress_vectors,
                     transient)

STOP = 1.75e-6
FINAL = (1.6e-6, 1.75e-6)

# No frequency is judged here, so the step cap is 80 ps, 31 points a cycle.
LONG_STEP = "80p"

# Runs seeded in one mode from the operating point: 100 uV on each tank, the
# second a quarter cycle after the first. The poles are read while both tanks
# stay under 40 mV differential, where the pairs are still linear.
SEED_V = 100e-6
SEED_AT = 1e-9
SEED_STOP = 50e-9
SEED_LIMIT = 0.04
SEED_STEP = "20p"


def seeded_mode(run, code, frequency, seeded):
    quarter = 0.25 / frequency
    first, second = (("ip", "in"), ("qp", "qn")) if seeded == "lead" else (("qp", "qn"), ("ip", "in"))
    charge = SEED_V * node_capacitance(run)
    body = fixture(run, code, 0.6, run.vdd, 0) + "\n" + "\n".join([
        kick("iseed1", *first, charge, SEED_AT), kick("iseed2", *second, charge, SEED_AT + quarter)])
    label = f"mode_{seeded}"
    run.simulate(label, body + "\n" + transient(SEED_STOP, NODES, f"{label}.txt", maxstep=SEED_STEP),
                 [f"{label}.txt"])
    wave = run.waveform(f"{label}.txt", NODES, SEED_STOP)
    i_diff, q_diff = wave["v(ip)"] - wave["v(in)"], wave["v(qp)"] - wave["v(qn)"]
    large = np.nonzero(np.maximum(np.abs(i_diff), np.abs(q_diff)) > SEED_LIMIT)[0]
    start, stop = SEED_AT + quarter + 1 / frequency, wave.time[large[0]] if len(large) else SEED_STOP
    pole = modes.seeded_pole(wave.time, i_diff, q_diff, start, stop, frequency, seeded)
    log(f"{label}: {pole['rate'] / 1e6:.1f} per us at {pole['hertz'] / 1e6:.2f} MHz, Q "
        f"{pole['turn']:.1f} deg from I, read from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return pole


def coupling_currents(run):
    """Drain current vectors of the coupling devices, by the tank node on their drain."""
    found = {}
    for device in sources.fixture_devices(run):
        if device.model.startswith("sg13_lv") and sources.device_group(device) == "coupling pairs":
            found.setdefault(device.local["d"], []).append(f"@{device.vector}[ids]")
    if sorted(found) != sorted(sources.TANK):
        raise BenchError(f"coupling devices found on {sorted(found)}, not on every tank node")
    return found


def bench(run):
    code, frequency = nearest_band(run)
    body = enabled(run, code, 0.6)
    coupling = coupling_currents(run)
    currents = sorted(vector for vectors in coupling.values() for vector in vectors)
    text = run.simulate("startup", body + "\n" + transient(
        STOP, NODES, "startup.txt", stress_vectors(run) + currents,
        stress_control(run, FINAL[0]) + [f"wrdata coupling.txt {' '.join(currents)}"],
        maxstep=LONG_STEP),
        ["startup.txt", "coupling.txt"])
    wave = run.waveform("startup.txt", NODES, STOP)
    drains = run.waveform("coupling.txt", currents, STOP).window(*FINAL)
    least = min(float(np.min(sum(drains[vector] for vector in vectors))) for vectors in coupling.values())

    result = oscillation.settled(wave, FINAL, ENABLE)
    log(f"amplitudes {result.amplitudes}; settle {result.settles}; "
        f"Q lags I by {result.lag_deg:.2f} deg")

    figure("band_code", code)
    figure("f_mhz", result.frequency / 1e6, 6)
    figure("amplitude_v", result.amplitude)
    # a node that never settled is reported as the whole record after enable
    figure("settle_us", min(result.settle, STOP - ENABLE) * 1e6)
    figure("i_leads_q", 1 if result.i_leads else 0)
    if math.isnan(result.lag_deg):
        raise BenchError("no quadrature phase could be measured")
    figure("phase_error_deg", result.lag_deg - 90.0)
    report_stress(run, text)
    # least drain current of a coupling device over the settled cycle, fingers summed
    figure("coupling_min_ua", least * 1e6)

    # Mismatch seeds leave the modes' rates to the nominal runs.
    if not run.seed:
        lead, lag = (seeded_mode(run, code, frequency, mode) for mode in ("lead", "lag"))
        figure("growth_lead_per_us", lead["rate"] / 1e6)
        figure("growth_lag_per_us", lag["rate"] / 1e6)
        figure("mode_ratio", modes.ratio(lead["rate"], lag["rate"]))


if __name__ == "__main__":
    main(bench)
