# ============================================================================
# dead.py   Dead oscillator after a good count, without a reset
# ============================================================================

from . import testmode
from .common import BenchError, figure, main, nearest_band, pwl

# The good count that must come first is not judged, so it runs on a 20 MHz
# reference (about 40 counts in 0.8 us) to spare 3.5 us of live test mode. The
# reference returns to 5 MHz while the logic holds its result, and the dead
# measurement then runs exactly as a tester's would.
FAST_UNTIL = 1.535e-6
DISABLE = 1.4e-6
RESTART = 1.7e-6
STOP = RESTART + testmode.DONE_AFTER_START + testmode.AFTER_DONE
GOOD = 10


def bench(run):
    vdd = run.vdd
    code, _ = nearest_band(run)
    en = pwl((0, vdd), (DISABLE, vdd), (DISABLE + 0.1e-9, 0))
    start = pwl((0, 0), (testmode.TEST + 25e-9, 0), (testmode.TEST + 25.1e-9, vdd), (DISABLE, vdd),
                (DISABLE + 0.1e-9, 0), (RESTART, 0), (RESTART + 0.1e-9, vdd))
    # Only the dead count is judged here, so the step cap is relaxed to 100 ps.
    wave = testmode.simulate(run, code, 0.6, en, start, "dead", STOP, maxstep="100p",
                             fast_until=FAST_UNTIL)

    done = testmode.done_edges(wave, vdd)
    marked = testmode.windows(wave, vdd)
    live = [t for t in done if testmode.TEST < t < DISABLE]
    dead = [t for t in done if RESTART < t and t + 60e-9 <= STOP]
    good = testmode.read_result(wave, vdd, live[0] + 20e-9)[0] if live else -1
    count = testmode.read_result(wave, vdd, dead[0] + 50e-9)[0] if dead else 255
    for label, window in zip(("good", "dead"), marked):
        testmode.describe(label, window, testmode.i_cycles(wave, *window))

    figure("band_code", code)
    figure("good_count", good)
    figure("done_good", 1 if live else 0)
    if good < GOOD:
        raise BenchError(f"the first measurement read {good}, not a good count")
    figure("dead_count", count)
    figure("done_dead", 1 if dead else 0)


if __name__ == "__main__":
    main(bench, "macro")
