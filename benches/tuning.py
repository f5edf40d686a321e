# ============================================================================
# tuning.py   Tuning range, gain, supply pushing and stress at the ends
# ============================================================================

from .common import figure, log, main, report_stress, short_run

VTUNE_LOW = 0.2
VTUNE_HIGH = 1.0
STEPS = [round(0.2 + 0.1 * k, 2) for k in range(9)]
LOW_LIMIT = 395e6
HIGH_LIMIT = 415e6
PUSH_STEP = 0.01


def bench(run):
    # Pick the code with the most margin on the worse end of the range.
    ends = {}
    for code in range(8):
        low = short_run(run, code, VTUNE_LOW, f"low{code}", stress=True)
        high = short_run(run, code, VTUNE_HIGH, f"high{code}", stress=True)
        ends[code] = (low, high)
    code = max(ends, key=lambda c: min(LOW_LIMIT - ends[c][0]["frequency"],
                                       ends[c][1]["frequency"] - HIGH_LIMIT))
    low, high = ends[code]
    log(f"tuning: code {code}, {low['frequency'] / 1e6:.2f} to {high['frequency'] / 1e6:.2f} MHz")

    runs = {VTUNE_LOW: low, VTUNE_HIGH: high}
    for vtune in STEPS:
        if vtune not in runs:
            runs[vtune] = short_run(run, code, vtune, f"sweep{int(round(vtune * 10))}")
    curve = {vtune: result["frequency"] for vtune, result in runs.items()}
    slopes = [(curve[b] - curve[a]) / (b - a) for a, b in zip(STEPS[:-1], STEPS[1:])]
    for vtune, slope in zip(STEPS[:-1], slopes):
        log(f"  {vtune:.1f} to {vtune + 0.1:.1f} V: {slope / 1e6:.1f} MHz/V")

    nominal = curve[0.6]
    pushed = short_run(run, code, 0.6, "push", vdd_tank=run.vdd + PUSH_STEP)["frequency"]
    pushing = (pushed - nominal) / PUSH_STEP

    # every code's frequency at 0.6 V, for the band-step table
    for other in range(8):
        if other != code:
            figure(f"f_code{other}_mid_mhz",
                   short_run(run, other, 0.6, f"mid{other}")["frequency"] / 1e6, 6)
    figure(f"f_code{code}_mid_mhz", nominal / 1e6, 6)

    figure("band_code", code)
    figure("f_low_mhz", curve[VTUNE_LOW] / 1e6, 6)
    figure("f_high_mhz", curve[VTUNE_HIGH] / 1e6, 6)
    figure("f_mid_mhz", nominal / 1e6, 6)
    for vtune in STEPS:
        figure(f"f_vtune_{int(round(vtune * 10))}_mhz", curve[vtune] / 1e6, 6)
    figure("range_low_half_mhz", (nominal - curve[VTUNE_LOW]) / 1e6)
    figure("range_high_half_mhz", (curve[VTUNE_HIGH] - nominal) / 1e6)
    figure("kvco_max_mhz_v", max(slopes) / 1e6)
    figure("kvco_min_mhz_v", min(slopes) / 1e6)
    figure("pushing_mhz_v", pushing / 1e6)
    figure("amplitude_low_v", low["amplitude"])
    figure("amplitude_mid_v", runs[0.6]["amplitude"])
    figure("amplitude_high_v", high["amplitude"])
    figure("start_excursion_ratio", max(result["excursion_ratio"] for result in runs.values()))

    low_stress = report_stress(run, low["text"], "stress_low")
    high_stress = report_stress(run, high["text"], "stress_high")
    figure("stress_max_v", max(max(low_stress.values()), max(high_stress.values())))


if __name__ == "__main__":
    main(bench)
