# ============================================================================
# testmode.py   Test logic in d_cosim and the test-mode sequence
# ============================================================================

import numpy as np

from measure import figures

from .common import NODES, ROOT, BenchError, fixture, log, pwl, transient

TEST = 0.1e-6
REF_PERIOD = 200e-9
AFTER_DONE = 100e-9

# done rises 23.5 reference cycles after a mid-cycle start: two synchroniser
# flops, the accepting edge, the counter clear, the settle guard, the 16-cycle
# window and the drain. The live run ends 100 ns after that, and a later done
# fails the bench. ngspice's conditional stop was tried instead and cost 30%
# more CPU.
DONE_AFTER_START = 23.5 * REF_PERIOD
LIVE_STOP = TEST + DONE_AFTER_START + AFTER_DONE

# Only digital counts and the settled swing are judged with the logic, so the
# step cap is 80 ps in every run of the macro with the logic.
STEP = "80p"

IMAGE = ROOT / "build/rtl/akavco_test.vvp"
COSIM = ROOT / "benches/include/akavco_test_cosim.inc"
LOGIC = ["v(ref)", "v(start)", "v(done)", "v(order)", "v(window)"] + \
    [f"v(count{k})" for k in range(8)]


def clock(name, vdd, period):
    return f"{name} 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12:g} {period:g})"


def logic_fixture(vdd, start, fast_until=None):
    """Reference, reset and start through standard cells, and the logic image.

    With fast_until the reference runs at four times its rate until then and
    at 5 MHz after, through a standard-cell mux switched while both are low.
    """
    if not IMAGE.exists():
        raise BenchError(f"{IMAGE.relative_to(ROOT)} is missing; build it with 'make rtl'")
    include = COSIM.read_text().replace("$ROOT", str(ROOT))
    if fast_until is None:
        reference = [f"vref {clock('refs', vdd, REF_PERIOD)}",
                     "xbref ref refs vdrv 0 sg13g2_buf_2"]
    else:
        reference = [f"vref {clock('refslow', vdd, REF_PERIOD)}",
                     f"vreffast {clock('reffast', vdd, REF_PERIOD / 4)}",
                     f"vrefsel refsel 0 {pwl((0, 0), (fast_until, 0), (fast_until + 0.1e-9, vdd))}",
                     "xmref refs reffast refslow refsel vdrv 0 sg13g2_mux2_1",
                     "xbref ref refs vdrv 0 sg13g2_buf_2"]
    return "\n".join([
        include,
        "* reference, reset and start through standard cells",
        *reference,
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


def simulate(run, code, vtune, en, start, label, stop, maxstep=STEP, fast_until=None):
    """The macro from a running start with the logic; returns the waveform."""
    vdd = run.vdd
    test_en = pwl((0, 0), (TEST, 0), (TEST + 0.1e-9, vdd))
    body = fixture(run, code, vtune, en, test_en, running=True)
    written = NODES + LOGIC
    deck = transient(stop, written, f"{label}.txt", maxstep=maxstep)
    run.simulate(label, body + "\n" + logic_fixture(vdd, start, fast_until) + "\n" + deck,
                 [f"{label}.txt"])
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
