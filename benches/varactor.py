# ============================================================================
# varactor.py   Large-signal C-V of one varactor instance
# ============================================================================

from .common import BenchError, Run, figure, log, main

WIDTH, LENGTH, FINGERS = "25u", "0.5u", 10
SWINGS = [0.3, 0.5, 0.8]
VTUNES = [round(0.2 + 0.1 * k, 2) for k in range(9)]
FREQUENCY = 403e6


def deck(vdd, swing):
    # Gate on a tank node at vdd, source, drain and n-well at vtune; the
    # fundamental of the gate current over the drive gives the capacitance.
    lines = []
    for k, vtune in enumerate(VTUNES):
        lines += [
            f"vt{k} t{k} 0 {vtune}",
            f"vg{k} g{k} 0 sin({vdd} {swing} {FREQUENCY:g} 0 0 0)",
            f"rg{k} g{k} gate{k} 1",
            f"xv{k} t{k} gate{k} t{k} t{k} sg13_lv_pmos w={WIDTH} l={LENGTH} ng={FINGERS}"
            f" as=7.5p ad=7.5p ps=40u pd=40u",
        ]
    lines += [
        f".tran 5p {30 / FREQUENCY:g} {10 / FREQUENCY:g} 5p",
        ".control",
        "set num_threads=1",
        "run",
        "linearize",
        f"let omega = 2*pi*{FREQUENCY:g}",
        "let elapsed = time - time[0]",
    ]
    for k in range(len(VTUNES)):
        lines += [f"let cap{k} = mean(-i(vg{k})*cos(omega*elapsed))*2/(omega*{swing})",
                  f'echo "cv {k} $&cap{k}"']
    lines.append(".endc")
    return "\n".join(lines)


def bench(run):
    for swing in SWINGS:
        label = f"cv{int(swing * 10)}"
        text = run.simulate(label, deck(run.vdd, swing))
        caps = {}
        for line in text.splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[0] == "cv":
                caps[VTUNES[int(parts[1])]] = float(parts[2])
        if len(caps) != len(VTUNES):
            raise BenchError(f"{label}: {len(caps)} of {len(VTUNES)} points measured")
        curve = [caps[v] * 1e15 for v in VTUNES]
        slopes = [(a - b) / 0.1 for a, b in zip(curve[:-1], curve[1:])]
        log(f"swing {swing} V: " + " ".join(f"{v:.1f}:{c:.1f}" for v, c in zip(VTUNES, curve)))
        tag = f"s{int(swing * 10)}"
        figure(f"cmax_ff_{tag}", curve[0])
        figure(f"cmin_ff_{tag}", curve[-1])
        figure(f"lower_half_ff_{tag}", curve[0] - curve[4])
        figure(f"upper_half_ff_{tag}", curve[4] - curve[-1])
        figure(f"steepest_ff_v_{tag}", max(slopes))
        figure(f"flattest_ff_v_{tag}", min(slopes))


if __name__ == "__main__":
    main(bench)
