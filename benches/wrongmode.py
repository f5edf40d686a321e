# ============================================================================
# wrongmode.py   Start-up seeded toward Q leading I must end with I leading
# ============================================================================

from measure import oscillation

from .common import (ENABLE, NODES, TARGET_HZ, enable_edge, figure, fixture, kick, log, main,
                     nearest_band, node_capacitance, transient)

# The record ends 0.4 us after enable, well inside the rows' 1.5 us. A case
# passes only when every node has settled before the final window opens, so a
# mode still changing at the end of the shorter record fails.
KICK = ENABLE + 2e-9
STOP = ENABLE + 0.4e-6
FINAL = (STOP - 150e-9, STOP)
SETTLE_BY = FINAL[0] - ENABLE
QUARTER = 0.25 / TARGET_HZ


def kicks(run, case):
    # 5 uV a node, a 10 uV differential kick, and 0.5 mV a node for the quarter-cycle case
    small, large = (volts * node_capacitance(run) for volts in (5e-6, 0.5e-3))
    if case == "q_positive":
        return [kick("ikq", "qp", "qn", small, KICK)]
    if case == "q_negative":
        return [kick("ikq", "qn", "qp", small, KICK)]
    # Q rung a quarter cycle ahead of I, with a 10% part of the I-leading mode
    share = 0.1
    return [kick("ikq", "qp", "qn", large * (1 - share), KICK),
            kick("iki", "ip", "in", large * (1 + share), KICK + QUARTER)]


def final_lag(run, code, case):
    body = fixture(run, code, 0.6, enable_edge(run), 0) + "\n" + "\n".join(kicks(run, case))
    run.simulate(case, body + "\n" + transient(STOP, NODES, f"{case}.txt", maxstep="80p"),
                 [f"{case}.txt"])
    wave = run.waveform(f"{case}.txt", NODES, STOP)
    result = oscillation.settled(wave, FINAL, ENABLE)
    log(f"{case}: Q lags I by {result.lag_deg:.2f} deg at {FINAL[1] * 1e6:.2f} us, "
        f"amplitude {result.amplitude:.3f} V, settled {result.settle * 1e9:.1f} ns after enable")
    return result


def bench(run):
    code, _ = nearest_band(run)
    figure("band_code", code)
    for case in ("q_positive", "q_negative", "q_leading"):
        result = final_lag(run, code, case)
        settled = result.settle <= SETTLE_BY
        figure(f"{case}_settle_us", min(result.settle, STOP - ENABLE) * 1e6)
        figure(f"{case}_i_leads", 1 if (result.i_leads and settled) else 0)


if __name__ == "__main__":
    main(bench)
