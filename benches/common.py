# ============================================================================
# common.py   Macro fixture, ngspice runner and band search
# ============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

from measure import figures
from measure.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Levels above the leaf cells that signoff supplies
UPPER_CELLS = [ROOT / "cells/tspc_div8.spice", ROOT / "cells/akavco.spice"]

TARGET_HZ = 403e6
SEARCH_STOP = 130e-9
SEARCH_FROM_CYCLE = 25
SEARCH_CYCLES = 20
OPTIONS = ".option method=trap reltol=1e-3"


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


FIGURES = []


def figure(name, value, digits=4):
    line = f"{name} = {value:.{digits}g}"
    FIGURES.append(line)
    print(line, flush=True)


# ----------------------------------------------------------------------------
# Run context
# ----------------------------------------------------------------------------

class Run:
    """One corner and sample, as signoff sets it up for a command bench."""

    def __init__(self):
        try:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this bench through signoff") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.dir.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {PDK / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
        (self.dir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def cells(self, replace=None):
        text = self.netlist + "".join("\n" + path.read_text() for path in UPPER_CELLS)
        for old, new in (replace or {}).items():
            if text.count(old) != 1:
                raise BenchError(f"{old!r} found {text.count(old)} times in the cells, not once")
            text = text.replace(old, new)
        return text

    def simulate(self, name, body, outputs=(), replace=None):
        deck = "\n".join([
            f"* {name}",
            self.header,
            self.cells(replace),
            f".include {STDCELL}",
            OPTIONS,
            body,
            ".end",
            "",
        ])
        (self.dir / f"{name}.sp").write_text(deck)
        for output in outputs:
            (self.dir / output).unlink(missing_ok=True)
        with open(self.dir / f"{name}.log", "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.dir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = (self.dir / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} in {name}; see {name}.log")
        for fatal in ("Timestep too small", "simulation aborted", "Transient op failed",
                      "no such vector", "fatal error"):
            if fatal.lower() in text.lower():
                raise BenchError(f"{name}: ngspice says '{fatal}'; see {name}.log")
        for output in outputs:
            if not (self.dir / output).exists():
                raise BenchError(f"{name} wrote no {output}; see {name}.log")
        return text

    def waveform(self, name, vectors, until):
        return read_wrdata(self.dir / name, vectors, until=until)


# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

def bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"band code {code} outside 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


def pwl(*points):
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def fixture(vdd, code, vtune, en, test_en, kick=None, tank_ic=None, vdd_tank=None):
    """The macro with its tank, pads, mixer gates and real drivers.

    en and test_en are PWL strings or numbers; kick is the time of the 10 uV
    differential kick on the I tank; tank_ic sets inductor currents and node
    voltages at time zero.
    """
    vdd_tank = vdd if vdd_tank is None else vdd_tank
    tank_ic = tank_ic or {}
    lines = [
        "* supplies: macro pin and centre taps on vdd, drivers on vdrv",
        f"vdd vdd 0 {vdd_tank}",
        f"vdrv vdrv 0 {vdd}",
        f"vmix vmix 0 {vdd - 0.4}",
        "",
        "* tank: 100 nH halves with Q 30 at 403 MHz, pad, two mixer gates",
        ".subckt tank_load node vmix",
        "xpad node 0 cparasitic c=0.25p",
        "xmixa da node sa 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=12p ad=12p ps=50u pd=50u",
        "xmixb db node sb 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=12p ad=12p ps=50u pd=50u",
        "rda da vmix 1k",
        "rsa sa vmix 1k",
        "rdb db vmix 1k",
        "rsb sb vmix 1k",
        ".ends tank_load",
    ]
    for node in ("ip", "in", "qp", "qn"):
        current = tank_ic.get(f"i_{node}")
        ic = f" ic={current:g}" if current is not None else ""
        lines += [
            f"l{node} vdd n{node} 100n{ic}",
            f"r{node} n{node} {node} 8.44",
            f"xload{node} {node} vmix tank_load",
        ]
    voltages = {k: v for k, v in tank_ic.items() if not k.startswith("i_")}
    if voltages:
        lines.append(".ic " + " ".join(f"v({k})={v:g}" for k, v in voltages.items()))

    lines += [
        "",
        "* vtune through 1 kohm with 100 pF at the pin",
        f"vvt vts 0 {vtune}",
        "rvt vts vtune 1k",
        "cvt vtune 0 100p",
        "",
        "* controls through standard cells",
        f"ven ens 0 {en}",
        "xben en ens vdrv 0 sg13g2_buf_2",
        f"vte tes 0 {test_en}",
        "xbte test_en tes vdrv 0 sg13g2_buf_2",
    ]
    for bit, value in enumerate(bits(code)):
        lines += [f"vb{bit} bs{bit} 0 {value * vdd}",
                  f"xbb{bit} band{bit} bs{bit} vdrv 0 sg13g2_buf_1"]
    if kick is not None:
        # 8 nA for 1 ns moves ip up and in down by 5 uV each
        lines.append(f"ikick in ip pulse(0 8n {kick:g} 0.1n 0.1n 1n)")
    lines += [
        "",
        "xdut ip in qp qn vtune en band0 band1 band2 test_en div_out order_out vdd 0 akavco",
        "xlddiv divbuf div_out vdrv 0 sg13g2_buf_2",
        "xldord ordbuf order_out vdrv 0 sg13g2_buf_2",
    ]
    return "\n".join(lines)


def running_ic(vdd, swing=0.4):
    """Tank state for I leading Q: I at a voltage peak, Q at a current peak."""
    current = swing / (2 * 3.14159 * TARGET_HZ * 100e-9)
    return {"ip": vdd + swing, "in": vdd - swing, "qp": vdd, "qn": vdd,
            "i_qp": current, "i_qn": -current}


def transient(stop, written, wrfile, saved=(), extra=(), step="20p", maxstep="50p"):
    """Transient that writes the vectors in written to wrfile, then runs extra lines."""
    return "\n".join([
        f".tran {step} {stop:g} 0 {maxstep}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(sorted(set(written) | set(saved))),
        "run",
        f"wrdata {wrfile} " + " ".join(written),
        *extra,
        ".endc",
    ])


# ----------------------------------------------------------------------------
# Short runs from a running tank
# ----------------------------------------------------------------------------

def short_frequency(run, code, vtune, label, vdd_tank=None):
    """Frequency of a 20-cycle stretch after 25 cycles, started from a running tank."""
    vectors = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
    body = fixture(run.vdd, code, vtune, run.vdd, 0, tank_ic=running_ic(run.vdd),
                   vdd_tank=vdd_tank)
    wrfile = f"{label}.txt"
    run.simulate(label, body + "\n" + transient(SEARCH_STOP, vectors, wrfile), [wrfile])
    wave = run.waveform(wrfile, vectors, SEARCH_STOP)
    i_diff = wave["v(ip)"] - wave["v(in)"]
    q_diff = wave["v(qp)"] - wave["v(qn)"]
    edges = figures.crossings(wave.time, i_diff)
    last = SEARCH_FROM_CYCLE + SEARCH_CYCLES
    if len(edges) <= last:
        raise BenchError(f"{label}: only {len(edges)} cycles in the short run")
    frequency = SEARCH_CYCLES / (edges[last] - edges[SEARCH_FROM_CYCLE])
    settled = wave.window(edges[SEARCH_FROM_CYCLE], edges[last])
    lag = figures.phase_lag_deg(settled.time, settled["v(ip)"] - settled["v(in)"],
                                settled["v(qp)"] - settled["v(qn)"])
    log(f"{label}: code {code} vtune {vtune:.3f} V: {frequency / 1e6:.3f} MHz, Q lags {lag:.1f} deg")
    return frequency


def nearest_band(run, vtune=0.6, target=TARGET_HZ):
    """The code whose frequency at vtune lies nearest target; frequency falls with code."""
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = short_frequency(run, code, vtune, f"band{code}")
        return seen[code]

    code = 4
    if at(code) > target:
        while code < 7 and at(code + 1) > target:
            code += 1
        candidates = [code, code + 1] if code < 7 else [code]
    else:
        while code > 0 and at(code - 1) < target:
            code -= 1
        candidates = [code, code - 1] if code > 0 else [code]
    best = min(candidates, key=lambda c: abs(at(c) - target))
    log(f"band: code {best} at {at(best) / 1e6:.3f} MHz")
    return best, at(best)


def main(bench):
    try:
        run = Run()
        bench(run)
        # ngspice runs are this process's children, so their user time is the bench's
        figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime, 5)
    except (BenchError, WaveformError) as error:
        log(f"error: {error}")
        sys.exit(1)
    finally:
        if FIGURES and "run" in locals():
            (run.dir / "figures.txt").write_text("\n".join(FIGURES) + "\n")


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

CORE = "xdut.xcore"
STRESS = {
    "cross_i":    [("vgd", f"v(in)-v(ip)"), ("vds", f"v(ip)-v({CORE}.si)"),
                   ("vgd", f"v(ip)-v(in)"), ("vds", f"v(in)-v({CORE}.si)")],
    "couple_i":   [("vgd", f"v({CORE}.gqp)-v(ip)"), ("vds", f"v(ip)-v({CORE}.sci)"),
                   ("vgd", f"v({CORE}.gqn)-v(in)"), ("vds", f"v(in)-v({CORE}.sci)")],
    "cross_q":    [("vgd", f"v(qn)-v(qp)"), ("vds", f"v(qp)-v({CORE}.sq)"),
                   ("vgd", f"v(qp)-v(qn)"), ("vds", f"v(qn)-v({CORE}.sq)")],
    "couple_q":   [("vgd", f"v({CORE}.gin)-v(qp)"), ("vds", f"v(qp)-v({CORE}.scq)"),
                   ("vgd", f"v({CORE}.gip)-v(qn)"), ("vds", f"v(qn)-v({CORE}.scq)")],
    "tail_switch": [("vgd", f"v({CORE}.enx)-v({CORE}.ti)"), ("vds", f"v({CORE}.ti)"),
                    ("vgd", f"v({CORE}.enx)-v({CORE}.tci)"), ("vds", f"v({CORE}.tci)")],
    "band_switch": [(kind, expression) for bit in range(3) for kind, expression in (
                    ("vgd", f"v({CORE}.b{bit}on)-v({CORE}.xbki.xbit{bit}.x)"),
                    ("vds", f"v({CORE}.xbki.xbit{bit}.x)-v({CORE}.xbki.xbit{bit}.y)"),
                    ("vgd", f"v({CORE}.b{bit}on)-v({CORE}.xbki.xbit{bit}.y)"))],
    "varactor":   [("vox", "v(ip)-v(vtune)"), ("vox", "v(qn)-v(vtune)")],
}


def stress_control(start):
    """Control lines that echo the largest magnitude of each stress term after start."""
    lines = []
    for group, terms in STRESS.items():
        for number, (kind, expression) in enumerate(terms):
            lines += [f"let stress_tmp = abs({expression})",
                      f"meas tran stress_val max stress_tmp from={start:g}",
                      f'echo "stress {group} {kind} {number} $&stress_val"']
    return lines


def stress_vectors():
    vectors = set()
    for terms in STRESS.values():
        for _, expression in terms:
            for part in expression.replace("-", " ").split():
                if part.startswith("v("):
                    vectors.add(part)
    return sorted(vectors)


def report_stress(text):
    worst = {}
    for line in text.splitlines():
        if line.startswith("stress "):
            _, group, kind, _, value = line.split()
            key = f"{group}_{kind}"
            worst[key] = max(worst.get(key, 0.0), float(value))
    expected = {f"{group}_{kind}" for group, terms in STRESS.items() for kind, _ in terms}
    missing = expected - set(worst)
    if missing:
        raise BenchError(f"stress terms not measured: {sorted(missing)}")
    for key in sorted(worst):
        figure(f"stress_{key}_v", worst[key])
    figure("stress_max_v", max(worst.values()))


def mean_over(wave, name, start, stop):
    """Time-weighted mean of a vector between start and stop."""
    part = wave.window(start, stop)
    span = part.time[-1] - part.time[0]
    values = part[name]
    return float(((values[1:] + values[:-1]) * 0.5 * (part.time[1:] - part.time[:-1])).sum() / span)


def trim_vtune(run, code, target=TARGET_HZ, start=0.6, iterations=4):
    """Secant search of vtune for target; limited by count, not by time."""
    points = [(start, short_frequency(run, code, start, "trim0"))]
    second = start + (0.1 if points[0][1] < target else -0.1)
    points.append((second, short_frequency(run, code, second, "trim1")))
    for step in range(2, iterations + 2):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - target) < 0.05e6 or f1 == f0:
            break
        vtune = min(1.2, max(0.0, v1 + (target - f1) * (v1 - v0) / (f1 - f0)))
        points.append((vtune, short_frequency(run, code, vtune, f"trim{step}")))
    return min(points, key=lambda point: abs(point[1] - target))
