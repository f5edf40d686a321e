# ============================================================================
# tuning.py   Tuning range, local gain, fold, pushing and stress at the ends
# ============================================================================

from .common import figure, log, main, report_stress, short_run

# vtune floor of the absolute maximum ratings with en high, and top of the
# operating range
VTUNE_LOW = 0.2
VTUNE_HIGH = 1.0
MID = 0.6

# 50 mV steps over the range and 25 mV from 0.9 V to past its top, where the
# slow corners flatten and fold
GRID = [round(0.2 + 0.05 * k, 3) for k in range(15)] + \
       [round(0.9 + 0.025 * k, 3) for k in range(1, 7)]
LOW_LIMIT = 395e6
HIGH_LIMIT = 415e6
FIRST_CODE = 4
PUSH_STEP = 0.01

# With the trapezoidal loss added back, an 80 ps cap reads within 0.01% of a
# 10 ps one, at 35% less CPU than 50 ps; one point is rerun at half the cap.
STEP = "80p"
HALF_STEP = "40p"


def millivolts(vtune):
    return int(round(vtune * 1000))


def choose_code(run):
    """Code with the most margin on the worse end of the range.

    Both ends fall with the code, so the worse margin peaks where the two
    margins cross; the search climbs toward it from FIRST_CODE.
    """
    ends = {}

    def at(code):
        if code not in ends:
            ends[code] = (short_run(run, code, VTUNE_LOW, f"low{code}", stress=True, maxstep=STEP),
                          short_run(run, code, VTUNE_HIGH, f"high{code}", stress=True,
                                    maxstep=STEP))
        return ends[code]

    def margins(code):
        low, high = at(code)
        return LOW_LIMIT - low["frequency"], high["frequency"] - HIGH_LIMIT

    code = FIRST_CODE
    for _ in range(8):
        low_margin, high_margin = margins(code)
        step = 1 if low_margin < high_margin else -1
        following = code + step
        if not 0 <= following <= 7 or min(margins(following)) <= min(low_margin, high_margin):
            break
        code = following
    log(f"tuning: codes tried {sorted(ends)}, chose {code}")
    return code, ends[code]


def bench(run):
    code, (low, high) = choose_code(run)
    log(f"tuning: code {code}, {low['frequency'] / 1e6:.3f} to {high['frequency'] / 1e6:.3f} MHz")

    runs = {VTUNE_LOW: low, VTUNE_HIGH: high}
    for vtune in GRID:
        if vtune not in runs:
            runs[vtune] = short_run(run, code, vtune, f"sweep{millivolts(vtune)}", maxstep=STEP)
    curve = {vtune: result["frequency"] for vtune, result in runs.items()}

    # local slopes, and the highest vtune below which the gain keeps its sign
    segments = [(a, b, (curve[b] - curve[a]) / (b - a)) for a, b in zip(GRID[:-1], GRID[1:])]
    for a, b, slope in segments:
        log(f"  {a:.3f} to {b:.3f} V: {slope / 1e6:.2f} MHz/V")
    inside = [slope for a, b, slope in segments if b <= VTUNE_HIGH + 1e-9]
    sign_kept = GRID[0]
    for a, b, slope in segments:
        if slope <= 0:
            break
        sign_kept = b
    if sign_kept == GRID[-1]:
        log(f"tuning: the gain keeps its sign up to the top of the sweep, {GRID[-1]:.3f} V")

    # one point again at half the step cap
    half = short_run(run, code, VTUNE_HIGH, "half_step", maxstep=HALF_STEP)["frequency"]
    step_error = 100 * abs(half - curve[VTUNE_HIGH]) / half

    nominal = curve[MID]
    pushed = short_run(run, code, MID, "push", vdd_tank=run.vdd + PUSH_STEP,
                       maxstep=STEP)["frequency"]
    pushing = (pushed - nominal) / PUSH_STEP

    # every code's frequency at 0.6 V, for the band-step table
    for other in range(8):
        if other != code:
            figure(f"f_code{other}_mid_mhz",
                   short_run(run, other, MID, f"mid{other}", maxstep=STEP)["frequency"] / 1e6, 6)
    figure(f"f_code{code}_mid_mhz", nominal / 1e6, 6)

    figure("band_code", code)
    figure("f_low_mhz", curve[VTUNE_LOW] / 1e6, 6)
    figure("f_high_mhz", curve[VTUNE_HIGH] / 1e6, 6)
    figure("f_mid_mhz", nominal / 1e6, 6)
    for vtune in GRID:
        figure(f"f_vtune_{millivolts(vtune)}_mhz", curve[vtune] / 1e6, 7)
    figure("f_half_step_mhz", half / 1e6, 7)
    figure("step_error_pct", step_error)
    figure("range_low_half_mhz", (nominal - curve[VTUNE_LOW]) / 1e6)
    figure("range_high_half_mhz", (curve[VTUNE_HIGH] - nominal) / 1e6)
    figure("kvco_max_mhz_v", max(inside) / 1e6)
    figure("kvco_min_mhz_v", min(inside) / 1e6)
    figure("sign_kept_to_v", sign_kept)
    figure("pushing_mhz_v", pushing / 1e6)
    figure("amplitude_low_v", low["amplitude"])
    figure("amplitude_mid_v", runs[MID]["amplitude"])
    figure("amplitude_high_v", high["amplitude"])
    figure("start_excursion_ratio", max(result["excursion_ratio"] for result in runs.values()))

    low_stress = report_stress(run, low["text"], "stress_low")
    high_stress = report_stress(run, high["text"], "stress_high")
    figure("stress_max_v", max(max(low_stress.values()), max(high_stress.values())))


if __name__ == "__main__":
    main(bench)
