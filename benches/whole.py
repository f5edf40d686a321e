# ============================================================================
# whole.py   Whole macro with the test logic as d_cosim
# ============================================================================

import math
import os

import numpy as np

from measure import figures

from .common import (ROOT, BenchError, figure, fixture, log, main, mean_over, nearest_band,
                     pwl, report_stress, stress_control, stress_vectors)

ENABLE = 0.1e-6
NORMAL = (1.6e-6, 2.0e-6)
TEST = 2.1e-6
REF_PERIOD = 200e-9
DISABLE = 6.9e-6
RESTART = 7.1e-6
STOP = 12.0e-6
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
        f"vrst rsts 0 {pwl((0, 0), (50e-9, 0), (50.1e-9, vdd))}",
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


def bench(run):
    code, vtune = operating_point(run)
    en = pwl((0, 0), (ENABLE, 0), (ENABLE + 0.1e-9, run.vdd), (DISABLE, run.vdd),
             (DISABLE + 0.1e-9, 0))
    test_en = pwl((0, 0), (TEST, 0), (TEST + 0.1e-9, run.vdd))
    body = fixture(run.vdd, code, vtune, en, test_en, kick=ENABLE)
    vectors = TANK + LOGIC + ["i(vdd)"]
    control = [
        f".tran 20p {STOP:g} 0 50p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(sorted(set(vectors + stress_vectors()))),
        "run",
        "wrdata whole.txt " + " ".join(vectors),
        *stress_control(NORMAL[0]),
        ".endc",
    ]
    text = run.simulate("whole", body + "\n" + logic_fixture(run.vdd) + "\n" + "\n".join(control),
                        ["whole.txt"])
    wave = run.waveform("whole.txt", vectors, STOP)

    # Normal mode
    normal = wave.window(*NORMAL)
    swings = {node: figures.amplitude(normal[node]) for node in TANK}
    i_diff = normal["v(ip)"] - normal["v(in)"]
    q_diff = normal["v(qp)"] - normal["v(qn)"]
    try:
        lag = figures.phase_lag_deg(normal.time, i_diff, q_diff)
        f_normal = figures.frequency(normal.time, i_diff)
    except Exception as error:
        log(f"no oscillation in normal mode: {error}")
        lag, f_normal = math.nan, 0.0
    i_leads = 0.0 < lag < 180.0
    idd = -mean_over(wave, "i(vdd)", *NORMAL)
    _, swing = figures.worst(swings, min)
    start_up = wave.window(0.0, NORMAL[1])
    settles = {node: figures.settle_time(start_up.time, start_up[node], normal[node].mean(),
                                         swings[node], ENABLE) if swings[node] > 0.02 else math.inf
               for node in TANK}
    _, settle = figures.worst(settles, max)

    # Test mode: the window opens four reference edges after the first edge
    # that sees start, and closes sixteen edges later.
    vdd = run.vdd
    ref_edges = figures.crossings(wave.time, wave["v(ref)"], vdd / 2)
    start_edge = figures.crossings(wave.time, wave["v(start)"], vdd / 2)
    done_edges = figures.crossings(wave.time, wave["v(done)"], vdd / 2)
    if len(start_edge) < 2:
        raise BenchError("start did not rise twice")
    first = int(np.searchsorted(ref_edges, start_edge[0]))
    if first + 20 >= len(ref_edges):
        raise BenchError("too few reference edges after start")
    opened, closed = ref_edges[first + 4], ref_edges[first + 20]
    ip_cycles = figures.count_rising(wave.time, wave["v(ip)"] - wave["v(in)"], 0.0, opened, closed)
    f_window = ip_cycles / (closed - opened)
    expected = ip_cycles / 8.0

    live = [t for t in done_edges if start_edge[0] < t < start_edge[1]]
    dead = [t for t in done_edges if t > start_edge[1]]
    if live:
        count, order = read_result(wave, vdd, live[0] + 50e-9)
        count_error = abs(count - expected)
        count_error_normal = abs(count - f_normal * 0.4e-6)
    else:
        log("done never rose in the live measurement")
        count, order = -1, 0
        count_error = count_error_normal = 255.0
    if dead:
        dead_count, _ = read_result(wave, vdd, dead[0] + 50e-9)
    else:
        log("done never rose in the dead-oscillator measurement")
        dead_count = 255

    log(f"normal: {f_normal / 1e6:.3f} MHz, swings {swings}, Q lags {lag:.2f} deg")
    log(f"window {opened * 1e6:.3f} to {closed * 1e6:.3f} us: {ip_cycles} I cycles, "
        f"count {count} against {expected:.3f}, order {order}, dead count {dead_count}")

    figure("band_code", code)
    figure("vtune_v", vtune)
    figure("settle_us", min(settle, NORMAL[1] - ENABLE) * 1e6)
    figure("lo_swing_v", swing if i_leads else 0.0)
    figure("f_normal_mhz", f_normal / 1e6, 6)
    figure("f_window_mhz", f_window / 1e6, 6)
    figure("phase_error_deg", lag - 90.0 if i_leads else 180.0)
    figure("idd_normal_ma", idd * 1e3)
    figure("count", count)
    figure("count_error", count_error)
    figure("count_error_normal", count_error_normal)
    figure("order_ok", 1 if (order == 1 and i_leads) else 0)
    figure("done_live", 1 if live else 0)
    figure("done_dead", 1 if dead else 0)
    figure("dead_count", dead_count)
    figure("done_us", (live[0] - start_edge[0]) * 1e6 if live else STOP * 1e6)
    report_stress(text)


if __name__ == "__main__":
    main(bench)
