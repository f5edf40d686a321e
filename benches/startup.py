# ============================================================================
# startup.py   Start-up from a real enable edge, amplitude and quadrature
# ============================================================================

import math

from measure import figures

from .common import (BenchError, fixture, figure, log, main, nearest_band, pwl,
                     report_stress, stress_control, stress_vectors, transient)

ENABLE = 100e-9
STOP = 1.75e-6
FINAL = (1.6e-6, 1.75e-6)
NODES = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]


def measure_startup(wave, enable):
    final = wave.window(*FINAL)
    amplitudes, settles = {}, {}
    for node in NODES:
        centre = final[node].mean()
        amplitudes[node] = figures.amplitude(final[node])
        if amplitudes[node] < 0.02:
            settles[node] = math.inf
            continue
        settles[node] = figures.settle_time(wave.time, wave[node], centre,
                                            amplitudes[node], enable)
    i_diff = final["v(ip)"] - final["v(in)"]
    q_diff = final["v(qp)"] - final["v(qn)"]
    try:
        lag = figures.phase_lag_deg(final.time, i_diff, q_diff)
        frequency = figures.frequency(final.time, i_diff)
    except Exception as error:
        log(f"no settled oscillation: {error}")
        lag, frequency = math.nan, math.nan
    return amplitudes, settles, lag, frequency


def bench(run):
    code, _ = nearest_band(run)
    en = pwl((0, 0), (ENABLE, 0), (ENABLE + 0.1e-9, run.vdd))
    body = fixture(run.vdd, code, 0.6, en, 0, kick=ENABLE)
    text = run.simulate("startup", body + "\n" + transient(
        STOP, NODES, "startup.txt", stress_vectors(), stress_control(FINAL[0])), ["startup.txt"])
    wave = run.waveform("startup.txt", NODES, STOP)

    amplitudes, settles, lag, frequency = measure_startup(wave, ENABLE)
    node, amplitude = figures.worst(amplitudes, min)
    slow_node, settle = figures.worst(settles, max)
    log(f"amplitudes {amplitudes}; settle {settles}; Q lags I by {lag:.2f} deg")

    leads = 1 if 0.0 < lag < 180.0 else 0
    figure("band_code", code)
    figure("f_mhz", frequency / 1e6, 6)
    figure("amplitude_v", amplitude)
    # a node that never settled is reported as the whole record after enable
    figure("settle_us", min(settle, STOP - ENABLE) * 1e6)
    figure("i_leads_q", leads)
    if math.isnan(lag):
        raise BenchError("no quadrature phase could be measured")
    figure("phase_error_deg", lag - 90.0)
    report_stress(text)


if __name__ == "__main__":
    main(bench)
