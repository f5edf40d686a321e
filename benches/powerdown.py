# ============================================================================
# powerdown.py   Supply current with enable and test mode low
# ============================================================================

from .common import figure, fixture, main, mean_over, transient

STOP = 300e-9
AVERAGE = (200e-9, 300e-9)
CODE = 7


def bench(run):
    # Every band bit on is the leakiest static state of the bank.
    vectors = ["i(vdd)"]
    body = fixture(run, CODE, 0.6, 0, 0)
    run.simulate("powerdown", body + "\n" + transient(STOP, vectors, "powerdown.txt", step="100p",
                                                      maxstep="1n"), ["powerdown.txt"])
    wave = run.waveform("powerdown.txt", vectors, STOP)
    figure("idd_na", -mean_over(wave, "i(vdd)", *AVERAGE) * 1e9)


if __name__ == "__main__":
    main(bench, "macro")
