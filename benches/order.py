# ============================================================================
# order.py   Order sampler with Q exchanged at the squarers
# ============================================================================

import numpy as np

from .common import figure, fixture, log, main, nearest_band, pwl, transient

# test_en rises at 20 ns and order_out holds its final level from 30 ns at
# slow_cold, so the 50 ns sample window opens 30 ns after test_en.
STOP = 100e-9
SAMPLE = (50e-9, 100e-9)

# The second run exchanges only the squarers' Q inputs, so a sampler stuck at
# either level fails one of the two runs.
SWAPPED = {"xsqqp qp sqqp": "xsqqp qn sqqp", "xsqqn qn sqqn": "xsqqn qp sqqn"}


def order_bit(run, code, label, replace=None):
    test_en = pwl((0, 0), (20e-9, 0), (20.1e-9, run.vdd))
    body = fixture(run, code, 0.6, run.vdd, test_en, running=True)
    vectors = ["v(order_out)"]
    run.simulate(label, body + "\n" + transient(STOP, vectors, f"{label}.txt"), [f"{label}.txt"],
                 replace=replace)
    wave = run.waveform(f"{label}.txt", vectors, STOP).window(*SAMPLE)
    level = wave["v(order_out)"]
    low, high = np.min(level), np.max(level)
    log(f"{label}: order_out between {low:.3f} and {high:.3f} V")
    if low > 0.9 * run.vdd:
        return 1
    if high < 0.1 * run.vdd:
        return 0
    return -1


def bench(run):
    # The band search runs on the core fixture, at about half the cost. With
    # test_en low nothing behind the squarers reaches the tanks, and both
    # fixtures give the same frequencies to 1 kHz.
    code, _ = nearest_band(run, kind="core")
    figure("band_code", code)
    normal = order_bit(run, code, "normal")
    swapped = order_bit(run, code, "swapped", SWAPPED)
    figure("normal_bit", normal)
    figure("swapped_bit", swapped)
    figure("swap_ok", 1 if (normal == 1 and swapped == 0) else 0)


if __name__ == "__main__":
    main(bench, "macro")
