# ============================================================================
# core.py   Drawn core alone: settled LO swing and quadrature order
# ============================================================================

from measure import oscillation

from .common import NODES, figure, fixture, log, main, nearest_band, transient

STOP = 400e-9
FINAL = (300e-9, 400e-9)


def bench(run):
    code, _ = nearest_band(run)
    body = fixture(run, code, 0.6, run.vdd, 0, running=True)
    run.simulate("core", body + "\n" + transient(STOP, NODES, "core.txt"), ["core.txt"])
    wave = run.waveform("core.txt", NODES, STOP)
    result = oscillation.settled(wave, FINAL, 0.0)
    log(f"core: code {code}, {result.frequency / 1e6:.3f} MHz, amplitudes {result.amplitudes}, "
        f"Q lags {result.lag_deg:.2f} deg")

    figure("band_code", code)
    figure("f_mhz", result.frequency / 1e6, 6)
    figure("amplitude_v", result.amplitude)
    figure("lo_swing_v", result.amplitude if result.i_leads else 0.0)


if __name__ == "__main__":
    main(bench, "alone")
