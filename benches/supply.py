# ============================================================================
# supply.py   Supply current at 403 MHz with the test path idle
# ============================================================================

from .common import (figure, fixture, log, main, mean_over, nearest_band, transient,
                     trim_vtune)

STOP = 400e-9
AVERAGE = (300e-9, 400e-9)


def bench(run):
    # Band and vtune are searched on the core fixture. With test_en low nothing
    # behind the squarers reaches the tanks, so the frequencies are the macro's.
    code, _ = nearest_band(run, kind="core")
    vtune, frequency = trim_vtune(run, code, kind="core")
    log(f"supply: code {code}, vtune {vtune:.3f} V for {frequency / 1e6:.3f} MHz")

    vectors = ["i(vdd)", "v(ip)", "v(in)"]
    body = fixture(run, code, vtune, run.vdd, 0, running=True)
    run.simulate("supply", body + "\n" + transient(STOP, vectors, "supply.txt"), ["supply.txt"])
    wave = run.waveform("supply.txt", vectors, STOP)
    # the macro pin and both centre taps are on vdd, so one source carries it all
    current = -mean_over(wave, "i(vdd)", *AVERAGE)

    figure("band_code", code)
    figure("vtune_v", vtune)
    figure("f_mhz", frequency / 1e6, 6)
    figure("idd_ma", current * 1e3)


if __name__ == "__main__":
    main(bench, "macro")
