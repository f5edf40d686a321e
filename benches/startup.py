# ============================================================================
# startup.py   Start-up from a real enable edge, amplitude and quadrature
# ============================================================================

import math

from measure import oscillation

from .common import (ENABLE, BenchError, NODES, enabled, figure, log, main, nearest_band,
                     report_stress, stress_control, stress_vectors, transient)

STOP = 1.75e-6
FINAL = (1.6e-6, 1.75e-6)

# No frequency is judged here, so the step cap is 80 ps, 31 points a cycle.
LONG_STEP = "80p"


def bench(run):
    code, _ = nearest_band(run)
    body = enabled(run, code, 0.6)
    text = run.simulate("startup", body + "\n" + transient(
        STOP, NODES, "startup.txt", stress_vectors(run), stress_control(run, FINAL[0]),
        maxstep=LONG_STEP),
        ["startup.txt"])
    wave = run.waveform("startup.txt", NODES, STOP)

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


if __name__ == "__main__":
    main(bench)
