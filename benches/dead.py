# ============================================================================
# dead.py   Dead oscillator after a good count, without a reset
# ============================================================================

from . import testmode
from .common import TARGET_HZ, BenchError, figure, log, main, pwl

# The good count that must come first is not judged, so it runs wholly on a
# 40 MHz reference (about 20 counts in 0.4 us), and en falls once it is read.
# The reference then idles at 5 MHz, and the dead measurement runs as in the
# whole bench, with its window 1.2 to 4.4 us after en falls.
GOOD_PERIOD = 25e-9
TEST = 0.05e-6
GOOD_START = 0.0625e-6
DISABLE = 0.675e-6
OPENS = DISABLE + 1.2e-6
RESTART = OPENS - testmode.LEAD * testmode.FAST_PERIOD
REFERENCE = [(0, GOOD_PERIOD), (DISABLE, testmode.REF_PERIOD),
             (OPENS - 4 * testmode.FAST_PERIOD, testmode.FAST_PERIOD),
             (OPENS, testmode.REF_PERIOD), (OPENS + testmode.WINDOW, testmode.FAST_PERIOD)]
STOP = OPENS + testmode.WINDOW + testmode.DRAIN * testmode.FAST_PERIOD + testmode.AFTER_DONE
GOOD = 10

# Where each divider stage parks depends on the I cycles counted before the
# tank stops, and a leaky stage gives false edges in one phase only. The
# sequence therefore runs twice, with en falling 7 I cycles later the second
# time, so that every stage parks once in each phase.
LATER = 7 / TARGET_HZ

# With en low every tail and the bank bias are cut, so the band code has no
# bearing on the dead count, and the good count only needs a running tank.
# The bench therefore runs at code 4 without a band search.
CODE = 4

# The whole bench's step cap, output delay and trtol, which ran at every
# corner. A 1 ns cap stopped with "Timestep too small" soon after test_en rose,
# at slow_cold and, with a slower test_en ramp, at typical and fast_hot.
MAXSTEP = testmode.STEP


def sequence(run, label, disable):
    """Good count, en falling at disable, and the dead count; returns both reads."""
    vdd = run.vdd
    en = pwl((0, vdd), (disable, vdd), (disable + 0.1e-9, 0))
    start = pwl((0, 0), (GOOD_START, 0), (GOOD_START + 0.1e-9, vdd), (DISABLE, vdd),
                (DISABLE + 0.1e-9, 0), (RESTART, 0), (RESTART + 0.1e-9, vdd))
    wave = testmode.simulate(run, CODE, 0.6, en, TEST, start, REFERENCE, label, STOP,
                             maxstep=MAXSTEP)

    done = testmode.done_edges(wave, vdd)
    marked = testmode.windows(wave, vdd)
    live = [t for t in done if GOOD_START < t < DISABLE]
    dead = [t for t in done if RESTART < t and t + 60e-9 <= STOP]
    good = testmode.read_result(wave, vdd, live[0] + 20e-9)[0] if live else -1
    count = testmode.read_result(wave, vdd, dead[0] + 50e-9)[0] if dead else 255
    for name, window in zip(("good", "dead"), marked):
        testmode.describe(f"{label} {name}", window, testmode.i_cycles(wave, *window))
    if len(marked) < 2 or abs(marked[1][1] - marked[1][0] - testmode.WINDOW) > 1e-9:
        raise BenchError(f"{label}: the dead window was not 16 cycles of 5 MHz")
    log(f"{label}: en falls at {disable * 1e6:.4f} us, good count {good}, dead count {count}")
    return {"good": good, "done_good": bool(live), "dead": count, "done_dead": bool(dead)}


def bench(run):
    reads = [sequence(run, "dead", DISABLE), sequence(run, "later", DISABLE + LATER)]

    figure("band_code", CODE)
    figure("good_count", min(read["good"] for read in reads))
    figure("done_good", 1 if all(read["done_good"] for read in reads) else 0)
    if min(read["good"] for read in reads) < GOOD:
        raise BenchError("a first measurement read below 10, not a good count")
    figure("dead_count", max(read["dead"] for read in reads))
    figure("done_dead", 1 if all(read["done_dead"] for read in reads) else 0)


if __name__ == "__main__":
    main(bench, "macro")
