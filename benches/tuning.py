# ============================================================================
# tuning.py   Tuning range, gain and supply pushing
# ============================================================================

from .common import figure, log, main, short_frequency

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
        low = short_frequency(run, code, VTUNE_LOW, f"low{code}")
        high = short_frequency(run, code, VTUNE_HIGH, f"high{code}")
        ends[code] = (low, high)
    code = max(ends, key=lambda c: min(LOW_LIMIT - ends[c][0], ends[c][1] - HIGH_LIMIT))
    low, high = ends[code]
    log(f"tuning: code {code}, {low / 1e6:.2f} to {high / 1e6:.2f} MHz")

    curve = {VTUNE_LOW: low, VTUNE_HIGH: high}
    for vtune in STEPS:
        if vtune not in curve:
            curve[vtune] = short_frequency(run, code, vtune, f"sweep{int(vtune * 10)}")
    slopes = [(curve[b] - curve[a]) / (b - a) for a, b in zip(STEPS[:-1], STEPS[1:])]
    for vtune, slope in zip(STEPS[:-1], slopes):
        log(f"  {vtune:.1f} to {vtune + 0.1:.1f} V: {slope / 1e6:.1f} MHz/V")

    nominal = curve[0.6]
    pushed = short_frequency(run, code, 0.6, "push", vdd_tank=run.vdd + PUSH_STEP)
    pushing = (pushed - nominal) / PUSH_STEP

    figure("band_code", code)
    figure("f_low_mhz", low / 1e6, 6)
    figure("f_high_mhz", high / 1e6, 6)
    figure("f_mid_mhz", curve[0.6] / 1e6, 6)
    figure("range_low_half_mhz", (curve[0.6] - low) / 1e6)
    figure("range_high_half_mhz", (high - curve[0.6]) / 1e6)
    figure("kvco_max_mhz_v", max(slopes) / 1e6)
    figure("kvco_min_mhz_v", min(slopes) / 1e6)
    figure("pushing_mhz_v", pushing / 1e6)


if __name__ == "__main__":
    main(bench)
