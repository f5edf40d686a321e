# ============================================================================
# dead.py   Dead oscillator after a good count, without a reset
# ============================================================================

from . import testmode
from .common import figure, main, nearest_band, pwl

DISABLE = 4.9e-6
RESTART = 5.1e-6
STOP = 9.9e-6


def bench(run):
    vdd = run.vdd
    code, _ = nearest_band(run)
    en = pwl((0, vdd), (DISABLE, vdd), (DISABLE + 0.1e-9, 0))
    start = pwl((0, 0), (testmode.TEST, 0), (testmode.TEST + 0.1e-9, vdd), (DISABLE, vdd),
                (DISABLE + 0.1e-9, 0), (RESTART, 0), (RESTART + 0.1e-9, vdd))
    # Only the dead count is judged here, so the step cap is relaxed to 100 ps.
    wave = testmode.simulate(run, code, 0.6, en, start, "dead", STOP, maxstep="100p")

    done = testmode.done_edges(wave, vdd)
    marked = testmode.windows(wave, vdd)
    live = [t for t in done if testmode.TEST < t < DISABLE]
    dead = [t for t in done if t > RESTART]
    good = testmode.read_result(wave, vdd, live[0] + 50e-9)[0] if live else -1
    count = testmode.read_result(wave, vdd, dead[0] + 50e-9)[0] if dead else 255
    for label, window in zip(("live", "dead"), marked):
        testmode.describe(label, window, testmode.i_cycles(wave, *window))

    figure("band_code", code)
    figure("good_count", good)
    figure("done_good", 1 if live else 0)
    figure("dead_count", count)
    figure("done_dead", 1 if dead else 0)


if __name__ == "__main__":
    main(bench, "macro")
