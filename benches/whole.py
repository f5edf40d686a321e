# ============================================================================
# whole.py   Whole macro with the test logic as d_cosim
# ============================================================================

import math
import os

import numpy as np

from measure import figures

from .common import (ROOT, BenchError, figure, fixture, log, main, mean_over, nearest_band,
                     pwl, report_stress, running_ic, stress_control, stress_vectors,
                     transient)

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
# The enable edge and normal mode run without the logic, and test mode then
# runs with the logic from a running tank. The logic's bridges double the
# number of time points, so they are kept out of the start-up run.

ENABLE = 0.1e-6
NORMAL = (1.6e-6, 2.0e-6)
NORMAL_STOP = 2.0e-6

TEST = 0.1e-6
REF_PERIOD = 200e-9
DISABLE = 4.9e-6
RESTART = 5.1e-6
TEST_STOP = 9.9e-6

IMAGE = ROOT / "build/rtl/akavco_test.vvp"
COSIM = ROOT / "benches/include/akavco_test_cosim.inc"

TANK = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
LOGIC = ["v(ref)", "v(start)", "v(done)", "v(order)"] + [f"v(count{k})" for k in range(8)]


def logic_fixture(vdd):
    if not IMAGE.exists():
        raise BenchError(f"{IMAGE.relative_to(ROOT)} is missing; build it with 'make rtl'")
    include = COSIM.read_text().replace("$ROOT", str(ROOT))
    start = pwl((0, 0), (TEST, 0), (TEST + 0.1e-9, vdd), (DISABLE, vdd),
                (DISABLE + 0.1e-9, 0), (RESTART, 0), (RESTART + 0.1e-9, vdd))
    return "\n".join([
        include,
        "* 5 MHz reference, reset and start through standard cells",
        f"vref refs 0 pulse(0 {vdd} 0 50p 50p {REF_PERIOD / 2 - 50e-12:g} {REF_PERIOD:g})",
        "xbref ref refs vdrv 0 sg13g2_buf_2",
        f"vrst rsts 0 {pwl((0, 0), (20e-9, 0), (20.1e-9, vdd))}",
        "xbrst rst_n rsts vdrv 0 sg13g2_buf_1",
        f"vstart starts 0 {start}",
        "xbstart start starts vdrv 0 sg13g2_buf_1",
        "xlogic ref rst_n start div_out order_out count0 count1 count2 count3 count4",
        "+ count5 count6 count7 order done vdrv 0 akavco_test_cosim",
    ])


def read_result(wave, vdd, at):
    index = int(np.searchsorted(wave.time, at))
    if index >= len(wave.time):
        raise BenchError(f"no result at {at * 1e6:.2f} us, past the end of the run")
    high = lambda name: wave[name][index] > vdd / 2
    count = sum(1 << k for k in range(8) if high(f"v(count{k})"))
    return count, int(high("v(order)"))


def operating_point(run):
    """Band code and vtune: searched, or fixed by make testmode through --at."""
    band, vtune = os.environ.get("SIGNOFF_BAND"), os.environ.get("SIGNOFF_VTUNE")
    if band is None and vtune is None:
        code, _ = nearest_band(run)
        return code, 0.6
    if band is None or vtune is None:
        raise BenchError("give both band and vtune, or neither")
    return int(float(band)), float(vtune)


# ----------------------------------------------------------------------------
# Normal mode from the enable edge
# ----------------------------------------------------------------------------

def normal_mode(run, code, vtune):
    en = pwl((0, 0), (ENABLE, 0), (ENABLE + 0.1e-9, run.vdd))
    body = fixture(run.vdd, code, vtune, en, 0, kick=ENABLE)
    written = TANK + ["i(vdd)"]
    text = run.simulate("normal", body + "\n" + transient(
        NORMAL_STOP, written, "normal.txt", stress_vectors(), stress_control(NORMAL[0])),
        ["normal.txt"])
    wave = run.waveform("normal.txt", written, NORMAL_STOP)

    normal = wave.window(*NORMAL)
    swings = {node: figures.amplitude(normal[node]) for node in TANK}
    try:
        lag = figures.phase_lag_deg(normal.time, normal["v(ip)"] - normal["v(in)"],
                                    normal["v(qp)"] - normal["v(qn)"])
        frequency = figures.frequency(normal.time, normal["v(ip)"] - normal["v(in)"])
    except Exception as error:
        log(f"no oscillation in normal mode: {error}")
        lag, frequency = math.nan, 0.0
    settles = {node: figures.settle_time(wave.time, wave[node], normal[node].mean(),
                                         swings[node], ENABLE) if swings[node] > 0.02 else math.inf
               for node in TANK}
    log(f"normal: {frequency / 1e6:.3f} MHz, swings {swings}, Q lags {lag:.2f} deg")
    return {
        "swing": figures.worst(swings, min)[1],
        "settle": figures.worst(settles, max)[1],
        "lag": lag,
        "frequency": frequency,
        "idd": -mean_over(wave, "i(vdd)", *NORMAL),
        "text": text,
    }


# ----------------------------------------------------------------------------
# Test mode: a live count, then a dead oscillator without a reset between
# ----------------------------------------------------------------------------

def test_mode(run, code, vtune):
    vdd = run.vdd
    en = pwl((0, vdd), (DISABLE, vdd), (DISABLE + 0.1e-9, 0))
    test_en = pwl((0, 0), (TEST, 0), (TEST + 0.1e-9, vdd))
    body = fixture(vdd, code, vtune, en, test_en, tank_ic=running_ic(vdd))
    written = TANK + LOGIC
    run.simulate("test", body + "\n" + logic_fixture(vdd) + "\n" + transient(
        TEST_STOP, written, "test.txt"), ["test.txt"])
    wave = run.waveform("test.txt", written, TEST_STOP)

    # The window opens four reference edges after the first edge that sees
    # start, and closes sixteen edges later.
    ref_edges = figures.crossings(wave.time, wave["v(ref)"], vdd / 2)
    start_edges = figures.crossings(wave.time, wave["v(start)"], vdd / 2)
    done_edges = figures.crossings(wave.time, wave["v(done)"], vdd / 2)
    if len(start_edges) < 2:
        raise BenchError("start did not rise twice")
    first = int(np.searchsorted(ref_edges, start_edges[0]))
    if first + 20 >= len(ref_edges):
        raise BenchError("too few reference edges after start")
    opened, closed = ref_edges[first + 4], ref_edges[first + 20]
    i_diff = wave["v(ip)"] - wave["v(in)"]
    cycles = figures.count_rising(wave.time, i_diff, 0.0, opened, closed)

    live = [t for t in done_edges if start_edges[0] < t < start_edges[1]]
    dead = [t for t in done_edges if t > start_edges[1]]
    count, order = read_result(wave, vdd, live[0] + 50e-9) if live else (-1, 0)
    dead_count = read_result(wave, vdd, dead[0] + 50e-9)[0] if dead else 255
    log(f"window {opened * 1e6:.3f} to {closed * 1e6:.3f} us: {cycles} I cycles, "
        f"count {count}, order {order}, dead count {dead_count}")
    return {
        "cycles": cycles,
        "window": closed - opened,
        "count": count,
        "order": order,
        "live": live[0] - start_edges[0] if live else None,
        "dead": bool(dead),
        "dead_count": dead_count,
    }


def bench(run):
    code, vtune = operating_point(run)
    normal = normal_mode(run, code, vtune)
    test = test_mode(run, code, vtune)

    i_leads = 0.0 < normal["lag"] < 180.0
    expected = test["cycles"] / 8.0
    if test["live"] is None:
        log("done never rose in the live measurement")
        count_error = count_error_normal = 255.0
    else:
        count_error = abs(test["count"] - expected)
        count_error_normal = abs(test["count"] - normal["frequency"] * 0.4e-6)
    if not test["dead"]:
        log("done never rose in the dead-oscillator measurement")

    figure("band_code", code)
    figure("vtune_v", vtune)
    figure("settle_us", min(normal["settle"], NORMAL_STOP - ENABLE) * 1e6)
    figure("lo_swing_v", normal["swing"] if i_leads else 0.0)
    figure("f_normal_mhz", normal["frequency"] / 1e6, 6)
    figure("f_window_mhz", test["cycles"] / test["window"] / 1e6, 6)
    figure("phase_error_deg", normal["lag"] - 90.0 if i_leads else 180.0)
    figure("idd_normal_ma", normal["idd"] * 1e3)
    figure("count", test["count"])
    figure("count_expected", expected)
    figure("count_error", count_error)
    figure("count_error_normal", count_error_normal)
    figure("order_bit", test["order"])
    figure("order_ok", 1 if (test["order"] == 1 and i_leads) else 0)
    figure("done_live", 1 if test["live"] is not None else 0)
    figure("done_us", test["live"] * 1e6 if test["live"] is not None else TEST_STOP * 1e6)
    figure("done_dead", 1 if test["dead"] else 0)
    figure("dead_count", test["dead_count"])
    report_stress(normal["text"])


if __name__ == "__main__":
    main(bench)
