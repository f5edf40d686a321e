# ============================================================================
# wrongmode.py   Start-up seeded toward Q leading I must end with I leading
# ============================================================================

import math

from measure import figures

from .common import TARGET_HZ, figure, fixture, log, main, nearest_band, pwl, transient

ENABLE = 100e-9
KICK = ENABLE + 2e-9
STOP = ENABLE + 1.5e-6
FINAL = (STOP - 150e-9, STOP)
NODES = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
QUARTER = 0.25 / TARGET_HZ


def pulse(name, plus, minus, charge, start, width=0.1e-9):
    """Differential charge into plus and out of minus, as a short current pulse."""
    current = charge / width
    return f"{name} {minus} {plus} pulse(0 {current:g} {start:g} 20p 20p {width - 20e-12:g})"


def kicks(case):
    # 8 aC moves each node by 5 uV, a 10 uV differential kick
    small, large = 8e-18, 0.8e-15
    if case == "q_positive":
        return [pulse("ikq", "qp", "qn", small, KICK)]
    if case == "q_negative":
        return [pulse("ikq", "qn", "qp", small, KICK)]
    # Q rung a quarter cycle ahead of I, with a 10% part of the I-leading mode
    share = 0.1
    return [pulse("ikq", "qp", "qn", large * (1 - share), KICK),
            pulse("iki", "ip", "in", large * (1 + share), KICK + QUARTER)]


def final_lag(run, code, case):
    en = pwl((0, 0), (ENABLE, 0), (ENABLE + 0.1e-9, run.vdd))
    body = fixture(run.vdd, code, 0.6, en, 0) + "\n" + "\n".join(kicks(case))
    run.simulate(case, body + "\n" + transient(STOP, NODES, f"{case}.txt"), [f"{case}.txt"])
    wave = run.waveform(f"{case}.txt", NODES, STOP).window(*FINAL)
    try:
        lag = figures.phase_lag_deg(wave.time, wave["v(ip)"] - wave["v(in)"],
                                    wave["v(qp)"] - wave["v(qn)"])
    except Exception as error:
        log(f"{case}: no oscillation at the end ({error})")
        return math.nan
    log(f"{case}: Q lags I by {lag:.2f} deg at {FINAL[1] * 1e6:.2f} us")
    return lag


def bench(run):
    code, _ = nearest_band(run)
    figure("band_code", code)
    for case in ("q_positive", "q_negative", "q_leading"):
        lag = final_lag(run, code, case)
        figure(f"{case}_i_leads", 1 if 0.0 < lag < 180.0 else 0)


if __name__ == "__main__":
    main(bench)
