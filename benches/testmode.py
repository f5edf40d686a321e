# ============================================================================
# testmode.py   Test logic in d_cosim and the test-mode sequence
# ============================================================================

import numpy as np

from measure import figures

from .common import NODES, ROOT, BenchError, fixture, log, pwl, transient

REF_PERIOD = 200e-9
FAST_PERIOD = 50e-9
WINDOW = 16 * REF_PERIOD
AFTER_DONE = 100e-9

# The count window is 16 cycles of 5 MHz, as a tester runs it, but the
# reference runs faster outside it, because live test mode is the costliest
# part of every run with the logic. A start in the middle of a cycle opens the
# window 4.5 cycles later (synchroniser, accepting edge, clear and settle
# guard), and done rises on the third edge after the window closes. A run
# ends 100 ns after done, and a later done fails the bench. ngspice's
# conditional stop was tried instead and cost 30% more CPU.
LEAD = 4.5
DRAIN = 3

# Only digital counts and the settled swing are judged with the logic, so the
# step cap is 80 ps in every run of the macro with the logic.
STEP = 80e-12

IMAGE = ROOT / "build/rtl/akavco_test.vvp"
COSIM = ROOT / "benches/include/akavco_test_cosim.inc"
LOGIC = ["v(ref)", "v(start)", "v(done)", "v(order)", "v(window)"] + \
    [f"v(count{k})" for k in range(8)]


def reference(vdd, segments, stop):
    """Reference clock as a PWL, from (start, period) segments in time order.

    Every segment must begin on an edge of the one before. Edges are placed
    in whole picoseconds, so a window holds exactly 16 slow cycles.
    """
    bounds = [(round(begin * 1e12), round(period * 1e12)) for begin, period in segments]
    bounds.append((round(stop * 1e12), 0))
    points = []
    for (begin, period), (end, _) in zip(bounds, bounds[1:]):
        if end < bounds[-1][0] and (end - begin) % period:
            raise BenchError(f"reference segment at {begin} ps does not end on one of its edges")
        for rise in range(begin, end, period):
            fall = rise + period // 2
            points += [(rise, 0), (rise + 50, vdd), (fall, vdd), (fall + 50, 0)]
    lines = [" ".join(f"{t}p {v:g}" for t, v in points[k:k + 8]) for k in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def logic_fixture(vdd, start, segments, stop, maxstep):
    """Reference, reset and start through standard cells, and the logic image."""
    if not IMAGE.exists():
        raise BenchError(f"{IMAGE.relative_to(ROOT)} is missing; build it with 'make rtl'")
    delay = max(100e-12, maxstep)
    include = COSIM.read_text().replace("$ROOT", str(ROOT)).replace("$DELAY", f"{delay:g}")
    return "\n".join([
        include,
        "* reference, reset and start through standard cells",
        f"vref refs 0 {reference(vdd, segments, stop)}",
        "xbref ref refs vdrv 0 sg13g2_buf_2",
        f"vrst rsts 0 {pwl((0, 0), (20e-9, 0), (20.1e-9, vdd))}",
        "xbrst rst_n rsts vdrv 0 sg13g2_buf_1",
        f"vstart starts 0 {start}",
        "xbstart start starts vdrv 0 sg13g2_buf_1",
        "xlogic ref rst_n start div_out order_out count0 count1 count2 count3 count4",
        "+ count5 count6 count7 order done window vdrv 0 akavco_test_cosim",
    ])


def read_result(wave, vdd, at):
    index = int(np.searchsorted(wave.time, at))
    if index >= len(wave.time):
        raise BenchError(f"no result at {at * 1e6:.2f} us, past the end of the run")
    high = lambda name: wave[name][index] > vdd / 2
    count = sum(1 << k for k in range(8) if high(f"v(count{k})"))
    return count, int(high("v(order)"))


def simulate(run, code, vtune, en, test_en, start, segments, label, stop, maxstep=STEP):
    """The macro from a running start with the logic; returns the waveform."""
    vdd = run.vdd
    test_en = pwl((0, 0), (test_en, 0), (test_en + 0.1e-9, vdd))
    body = fixture(run, code, vtune, en, test_en, running=True)
    written = NODES + LOGIC
    deck = transient(stop, written, f"{label}.txt", maxstep=f"{maxstep:g}")
    logic = logic_fixture(vdd, start, segments, stop, maxstep)
    run.simulate(label, body + "\n" + logic + "\n" + deck, [f"{label}.txt"])
    return run.waveform(f"{label}.txt", written, stop)


def windows(wave, vdd):
    """Opening and closing times of every count window that the logic marked."""
    opened = figures.crossings(wave.time, wave["v(window)"], vdd / 2, rising=True)
    closed = figures.crossings(wave.time, wave["v(window)"], vdd / 2, rising=False)
    pairs = []
    for rise in opened:
        later = closed[closed > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def i_cycles(wave, start, stop):
    i_diff = wave["v(ip)"] - wave["v(in)"]
    return figures.count_rising(wave.time, i_diff, 0.0, start, stop)


def done_edges(wave, vdd):
    return figures.crossings(wave.time, wave["v(done)"], vdd / 2)


def describe(label, window, cycles, result=""):
    log(f"{label}: window {window[0] * 1e6:.3f} to {window[1] * 1e6:.3f} us, "
        f"{cycles} I cycles{result}")
