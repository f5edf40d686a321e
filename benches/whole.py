# ============================================================================
# whole.py   Whole macro: enable edge, normal mode and a live count
# ============================================================================

import math
import os

from measure import oscillation

from . import testmode
from .common import (ENABLE, NODES, BenchError, enabled, figure, log, main, mean_over,
                     nearest_band, pwl, report_stress, stress_control, stress_vectors, transient)

# The enable edge and normal mode run without the logic, and test mode then
# runs with the logic from a running tank. Both runs share the 80 ps step cap
# and trtol, so the count and the normal-mode frequency carry the same small
# numerical frequency error.

NORMAL = (1.6e-6, 1.75e-6)

# test_en and start rise together in the middle of a 20 MHz cycle, and the
# 4.5 cycles to the window outlast the squarers' start-up limit of 200 ns.
TEST = 0.075e-6
OPENS = TEST + testmode.LEAD * testmode.FAST_PERIOD
REFERENCE = [(0, testmode.FAST_PERIOD), (OPENS, testmode.REF_PERIOD),
             (OPENS + testmode.WINDOW, testmode.FAST_PERIOD)]
DONE = OPENS + testmode.WINDOW + testmode.DRAIN * testmode.FAST_PERIOD
LIVE_STOP = DONE + testmode.AFTER_DONE


def operating_point(run):
    """Band code and vtune: searched, or fixed by make testmode through --at."""
    band, vtune = os.environ.get("SIGNOFF_BAND"), os.environ.get("SIGNOFF_VTUNE")
    if band is None and vtune is None:
        # searched on the core fixture: with test_en low nothing behind the
        # squarers reaches the tanks
        code, _ = nearest_band(run, kind="core")
        return code, 0.6
    if band is None or vtune is None:
        raise BenchError("give both band and vtune, or neither")
    return int(float(band)), float(vtune)


def normal_mode(run, code, vtune):
    body = enabled(run, code, vtune)
    written = NODES + ["i(vdd)"]
    stop = NORMAL[1]
    text = run.simulate("normal", body + "\n" + transient(
        stop, written, "normal.txt", stress_vectors(run), stress_control(run, NORMAL[0]),
        maxstep=f"{testmode.STEP:g}"), ["normal.txt"])
    wave = run.waveform("normal.txt", written, stop)
    result = oscillation.settled(wave, NORMAL, ENABLE)
    log(f"normal: {result.frequency / 1e6:.3f} MHz, amplitudes {result.amplitudes}, "
        f"Q lags {result.lag_deg:.2f} deg")
    return result, -mean_over(wave, "i(vdd)", *NORMAL), text


def live_count(run, code, vtune):
    vdd = run.vdd
    start = pwl((0, 0), (TEST, 0), (TEST + 0.1e-9, vdd))
    wave = testmode.simulate(run, code, vtune, vdd, TEST, start, REFERENCE, "test", LIVE_STOP)
    # done must leave room for the read 50 ns after it
    done = [t for t in testmode.done_edges(wave, vdd) if t + 60e-9 <= LIVE_STOP]
    marked = testmode.windows(wave, vdd)
    if not marked:
        raise BenchError("the logic never opened and closed its count window")
    window = marked[0]
    if abs(window[1] - window[0] - testmode.WINDOW) > 1e-9:
        raise BenchError(f"the count window lasted {(window[1] - window[0]) * 1e6:.4f} us, "
                         f"not 16 cycles of 5 MHz")
    cycles = testmode.i_cycles(wave, *window)
    count, order = testmode.read_result(wave, vdd, done[0] + 50e-9) if len(done) else (-1, 0)
    testmode.describe("live", window, cycles, f", count {count}, order {order}")
    return {"cycles": cycles, "window": window[1] - window[0], "count": count, "order": order,
            "done": done[0] - TEST if len(done) else None}


def bench(run):
    code, vtune = operating_point(run)
    normal, idd, text = normal_mode(run, code, vtune)
    test = live_count(run, code, vtune)

    i_leads = normal.i_leads
    expected = test["cycles"] / 8.0
    if test["done"] is None:
        log("done never rose in the live measurement")
        count_error = count_error_normal = 255.0
    else:
        count_error = abs(test["count"] - expected)
        # the count sees the simulated waveform, so it is held to the record's frequency
        count_error_normal = abs(test["count"] - normal.record_frequency * 0.4e-6)

    figure("band_code", code)
    figure("vtune_v", vtune)
    figure("settle_us", min(normal.settle, NORMAL[1] - ENABLE) * 1e6)
    figure("lo_swing_v", normal.amplitude if i_leads else 0.0)
    figure("f_normal_mhz", normal.frequency / 1e6, 6)
    figure("f_normal_record_mhz", normal.record_frequency / 1e6, 6)
    figure("f_window_mhz", test["cycles"] / test["window"] / 1e6, 6)
    figure("window_us", test["window"] * 1e6)
    figure("phase_error_deg", normal.lag_deg - 90.0 if i_leads else 180.0)
    figure("idd_normal_ma", idd * 1e3)
    figure("count", test["count"])
    figure("count_expected", expected)
    figure("count_error", count_error)
    figure("count_error_normal", count_error_normal)
    figure("order_bit", test["order"])
    figure("order_ok", 1 if (test["order"] == 1 and i_leads) else 0)
    figure("done_live", 1 if test["done"] is not None else 0)
    figure("done_us", test["done"] * 1e6 if test["done"] is not None else LIVE_STOP * 1e6)
    if math.isnan(normal.lag_deg):
        log("no quadrature phase in normal mode")
    report_stress(run, text)


if __name__ == "__main__":
    main(bench, "macro")
