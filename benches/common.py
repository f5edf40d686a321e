# ============================================================================
# common.py   Bench fixture, ngspice runner and band search
# ============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import figures, oscillation
from measure.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches/include"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# The core with its squarers, the core alone, or the whole macro. The macro's levels above
# the leaf cells are not listed to signoff, so they are included here.
FIXTURES = {
    "core":  {"file": "core_fixture.sp", "subckt": "akavco_core_fixture",
              "upper": [], "core": "xfix.xcore"},
    "alone": {"file": "core_alone.sp", "subckt": "akavco_core_alone",
              "upper": [], "core": "xfix.xcore"},
    "driven": {"file": "core_driven.sp", "subckt": "akavco_core_driven",
               "upper": [], "core": "xfix.xcore"},
    "macro": {"file": "macro_fixture.sp", "subckt": "akavco_macro_fixture",
              "upper": [ROOT / "cells/tspc_div8.spice", ROOT / "cells/akavco.spice"],
              "core": "xfix.xdut.xcore"},
}

TARGET_HZ = 403e6
SEARCH_STOP = 130e-9
SEARCH_FROM_CYCLE = 25
SEARCH_CYCLES = 20
OPTIONS = ".option method=trap reltol=1e-3"
NODES = list(oscillation.NODES)

# Running start: both tanks are kicked from the operating point, Q a quarter
# cycle after I, so the I-leading mode starts near its final amplitude.
RUN_KICK = 0.5e-9
RUN_KICK_V = 0.3
FIRST_NS = 10e-9

# Short runs cap the trapezoidal step at 50 ps, and their frequency carries
# the rule's phase loss added back (measure.figures.trapezoid_frequency).
SHORT_STEP = "50p"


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

    def __init__(self, kind):
        try:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this bench through signoff") from None
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        if not osdi.is_dir():
            raise BenchError(f"no IHP SG13G2 OSDI models in {osdi}")
        self.kind = kind
        self.fixture = FIXTURES[kind]
        self.core = self.fixture["core"]
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.dir.mkdir(parents=True, exist_ok=True)
        # Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole
        # circuit, which doubled the time points of the runs with the logic.
        # xtrtol keeps the default, so those runs step as the rest do.
        lines = ["set num_threads=1", "set ng_nomodcheck", "set xtrtol=7"]
        lines += [f"osdi {osdi / name}" for name in OSDI]
        (self.dir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def cells(self, replace=None, kind=None):
        fixture = FIXTURES[kind] if kind else self.fixture
        files = [INCLUDE / "tank.sp", INCLUDE / fixture["file"], *fixture["upper"]]
        text = self.netlist + "".join("\n" + path.read_text() for path in files)
        for old, new in (replace or {}).items():
            if text.count(old) != 1:
                raise BenchError(f"{old!r} found {text.count(old)} times in the cells, not once")
            text = text.replace(old, new)
        return text

    def simulate(self, name, body, outputs=(), replace=None, kind=None, folder=None):
        """Run one deck; folder, below the run's own, gives a parallel run a place of its own."""
        where, shown = self.dir, f"{folder}/{name}" if folder else name
        if folder:
            where = self.dir / folder
            where.mkdir(parents=True, exist_ok=True)
            (where / ".spiceinit").write_text((self.dir / ".spiceinit").read_text())
        deck = "\n".join([f"* {name}", self.header, self.cells(replace, kind), OPTIONS, body,
                          ".end", ""])
        (where / f"{name}.sp").write_text(deck)
        for output in outputs:
            (where / output).unlink(missing_ok=True)
        with open(where / f"{name}.log", "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = (where / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} in {shown}; see {shown}.log")
        # A control line on a missing vector fails without stopping ngspice,
        # and a measure after it would read the previous vector.
        for fatal in ("Timestep too small", "simulation aborted", "Transient op failed",
                      "no such vector", "fatal error", "unknown subckt",
                      "is not available or has zero length", "invalid"):
            if fatal.lower() in text.lower():
                raise BenchError(f"{shown}: ngspice says '{fatal}'; see {shown}.log")
        for output in outputs:
            if not (where / output).exists():
                raise BenchError(f"{shown} wrote no {output}; see {shown}.log")
        return text

    def waveform(self, name, vectors, until):
        return read_wrdata(self.dir / name, vectors, until=until)


def main(bench, kind="core"):
    try:
        run = Run(kind)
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
# Stimulus
# ----------------------------------------------------------------------------

def bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"band code {code} outside 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


def pwl(*points):
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def kick(name, plus, minus, charge, start, width=0.1e-9):
    """Differential charge into plus and out of minus, as a short current pulse."""
    current = charge / width
    return f"{name} {minus} {plus} pulse(0 {current:g} {start:g} 20p 20p {width - 40e-12:g})"


# Real enable edge at 0.1 us with a 10 uV differential kick on I, which moves
# ip up and in down by 5 uV each.
ENABLE = 100e-9
KICK_V = 5e-6


def enable_edge(run):
    return pwl((0, 0), (ENABLE, 0), (ENABLE + 0.1e-9, run.vdd))


def enabled(run, code, vtune):
    """The fixture at code and vtune, started by the enable edge and its kick on I."""
    return fixture(run, code, vtune, enable_edge(run), 0) + "\n" + \
        f"ikick in ip pulse(0 {KICK_V * node_capacitance(run) / 1e-9:g} {ENABLE:g} 0.1n 0.1n 0.9n)"


def node_capacitance(run):
    """Capacitance that tunes the netlist's inductor half to 403 MHz, the node's as the tank runs."""
    if getattr(run, "node_cap", None) is None:
        from .sources import fixture_devices
        halves = {device.value for device in fixture_devices(run)
                  if device.model == "l" and device.parent == "akavco_inductor"}
        if len(halves) != 1:
            raise BenchError(f"the tank's inductor halves are {sorted(halves)}, not one value")
        run.node_cap = 1 / ((2 * np.pi * TARGET_HZ) ** 2 * halves.pop())
    return run.node_cap


def running_kicks(run):
    charge = RUN_KICK_V * node_capacitance(run)
    quarter = 0.25 / TARGET_HZ
    return [kick("irun_i", "ip", "in", charge, RUN_KICK),
            kick("irun_q", "qp", "qn", charge, RUN_KICK + quarter)]


def fixture(run, code, vtune, en, test_en, vdd_tank=None, running=False, kind=None):
    """Supplies, stimulus and the fixture instance; en and test_en are PWL strings or levels."""
    vdd = run.vdd
    vdd_tank = vdd if vdd_tank is None else vdd_tank
    lines = [
        "* macro pin and centre taps on vdd, drivers on vdrv",
        f"vdd vdd 0 {vdd_tank}",
        f"vdrv vdrv 0 {vdd}",
        f"vmix vmix 0 {vdd - 0.4}",
        "",
        "* stimulus at logic levels",
        f"vvt vts 0 {vtune}",
        f"ven ens 0 {en}",
        f"vte tes 0 {test_en}",
    ]
    lines += [f"vb{bit} bs{bit} 0 {value * vdd}" for bit, value in enumerate(bits(code))]
    if running:
        lines += running_kicks(run)
    kind = kind or run.kind
    outputs = " div_out order_out" if kind == "macro" else ""
    lines += ["", f"xfix ip in qp qn vts ens tes bs0 bs1 bs2{outputs} vdd vdrv vmix "
                  f"{FIXTURES[kind]['subckt']}"]
    return "\n".join(lines)


def transient(stop, written, wrfile, saved=(), extra=(), step="20p", maxstep="50p", digits=9):
    """Transient that writes the vectors in written to wrfile, then runs extra lines."""
    return "\n".join([
        f".tran {step} {stop:g} 0 {maxstep}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option numdgt={digits}",
        "save " + " ".join(sorted(set(written) | set(saved))),
        "run",
        f"wrdata {wrfile} " + " ".join(written),
        *extra,
        ".endc",
    ])


# ----------------------------------------------------------------------------
# Short runs from a running tank
# ----------------------------------------------------------------------------

def short_run(run, code, vtune, label, vdd_tank=None, stress=False, maxstep=SHORT_STEP,
              kind=None):
    """A 20-cycle stretch after 25 cycles of a running start.

    Returns the frequency, Q's lag, the settled amplitude, the largest
    excursion from the supply in the first 10 ns over that amplitude, and the
    stress figures when asked for.
    """
    body = fixture(run, code, vtune, run.vdd, 0, vdd_tank=vdd_tank, running=True, kind=kind)
    wrfile = f"{label}.txt"
    saved, extra = (stress_vectors(run), stress_control(run, SEARCH_STOP - 50e-9)) if stress \
        else ((), ())
    text = run.simulate(label, body + "\n" + transient(SEARCH_STOP, NODES, wrfile, saved, extra,
                                                         maxstep=maxstep), [wrfile], kind=kind)
    wave = run.waveform(wrfile, NODES, SEARCH_STOP)
    i_diff = wave["v(ip)"] - wave["v(in)"]
    edges = figures.crossings(wave.time, i_diff)
    last = SEARCH_FROM_CYCLE + SEARCH_CYCLES
    if len(edges) <= last:
        raise BenchError(f"{label}: only {len(edges)} cycles in the short run")
    window = (edges[SEARCH_FROM_CYCLE], edges[last])
    settled = oscillation.settled(wave, window, 0.0)
    frequency = settled.frequency
    if not np.isfinite(frequency):
        raise BenchError(f"{label}: no frequency in the short run's window")
    supply = run.vdd if vdd_tank is None else vdd_tank
    first = wave.window(0.0, FIRST_NS)
    excursion = max(float(np.max(np.abs(first[node] - supply))) for node in NODES)
    log(f"{label}: code {code} vtune {vtune:.3f} V: {frequency / 1e6:.4f} MHz "
        f"({settled.record_frequency / 1e6:.4f} MHz in the record, {maxstep} step), "
        f"Q lags {settled.lag_deg:.1f} deg, amplitude {settled.amplitude:.3f} V, "
        f"first 10 ns within {excursion:.3f} V of the supply")
    return {"frequency": frequency, "lag": settled.lag_deg, "amplitude": settled.amplitude,
            "excursion_ratio": excursion / settled.amplitude, "text": text}


def short_frequency(run, code, vtune, label, vdd_tank=None, kind=None):
    return short_run(run, code, vtune, label, vdd_tank, kind=kind)["frequency"]


def nearest_band(run, vtune=0.6, target=TARGET_HZ, kind=None):
    """The code whose frequency at vtune lies nearest target; frequency falls with code.

    kind names another fixture for the search, where the bench's own fixture
    adds nothing that reaches the tanks.
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = short_frequency(run, code, vtune, f"band{code}", kind=kind)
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


def trim_vtune(run, code, target=TARGET_HZ, start=0.6, iterations=4, kind=None):
    """Secant search of vtune for target; limited by count, not by time."""
    points = [(start, short_frequency(run, code, start, "trim0", kind=kind))]
    second = start + (0.1 if points[0][1] < target else -0.1)
    points.append((second, short_frequency(run, code, second, "trim1", kind=kind)))
    for step in range(2, iterations + 2):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - target) < 0.05e6 or f1 == f0:
            break
        vtune = min(1.2, max(0.0, v1 + (target - f1) * (v1 - v0) / (f1 - f0)))
        points.append((vtune, short_frequency(run, code, vtune, f"trim{step}", kind=kind)))
    return min(points, key=lambda point: abs(point[1] - target))


def mean_over(wave, name, start, stop):
    """Time-weighted mean of a vector between start and stop."""
    part = wave.window(start, stop)
    span = part.time[-1] - part.time[0]
    values = part[name]
    return float(((values[1:] + values[:-1]) * 0.5 * (part.time[1:] - part.time[:-1])).sum() / span)


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
# Gate-drain, gate-source and drain-source of every pair device and tail
# switch, both banks' switches and pull-downs, and each varactor's gate to
# well. Pair devices are read from the core's netlist as (drain, gate, source)
# node names inside the core, the source None where it is ground.

PORTS = {"ip", "in", "qp", "qn"}


def pair_devices(run):
    from . import netlist, sources
    pairs = {}
    for device in sources.fixture_devices(run):
        local = device.local
        if not device.model.startswith("sg13_lv") or not device.path.startswith("xfix.xcore."):
            continue
        group = sources.device_group(device)
        stage = "i" if local["d"] in ("ip", "in") else "q"
        if group == "cross-coupled pairs":
            key = f"cross_{stage}"
        elif group == "coupling pairs":
            key = f"couple_{stage}"
        elif local["g"] == "enx" and local["d"].startswith("t"):
            key = "tail_switch"
        else:
            continue
        pairs.setdefault(key, []).append((local["d"], local["g"], None if local["s"] in netlist.GROUND else local["s"]))
    if sorted(pairs) != ["couple_i", "couple_q", "cross_i", "cross_q", "tail_switch"]:
        raise BenchError(f"pair devices found in the groups {sorted(pairs)} only")
    return pairs


def stress_terms(run):
    def node(name):
        if name is None:
            return None
        return f"v({name})" if name in PORTS else f"v({run.core}.{name})"

    def difference(a, b):
        return a if b is None else f"{a}-{b}"

    terms = {}
    for group, devices in pair_devices(run).items():
        terms[group] = []
        for drain, gate, source in devices:
            d, g, s = node(drain), node(gate), node(source)
            terms[group] += [("vgd", f"{g}-{d}"), ("vgs", difference(g, s)),
                             ("vds", difference(d, s))]
    # The extraction flattens the bank's inner nets (xbki.xbit0.x becomes
    # xbki_xbit0_x), while the schematic keeps them hierarchical.
    separator = "_" if "xbki_xbit0_x" in run.netlist else "."
    terms["band_switch"] = []
    for bank in ("xbki", "xbkq"):
        for bit in range(3):
            x, y = (node(separator.join((bank, f"xbit{bit}", side))) for side in "xy")
            on = node(f"b{bit}on")
            terms["band_switch"] += [("vgd", f"{on}-{x}"), ("vgd", f"{on}-{y}"),
                                     ("vds", f"{x}-{y}"), ("vds", x), ("vds", y)]
    terms["varactor"] = [("vox", f"v({tank})-v(xfix.vtune)") for tank in ("ip", "in", "qp", "qn")]
    return terms


def stress_control(run, start):
    """Control lines that echo the largest magnitude of each stress term after start."""
    lines = []
    for group, terms in stress_terms(run).items():
        for number, (kind, expression) in enumerate(terms):
            lines += ["let stress_val = -1",
                      f"let stress_tmp = abs({expression})",
                      f"meas tran stress_val max stress_tmp from={start:g}",
                      f'echo "stress {group} {kind} {number} $&stress_val"']
    return lines


def stress_vectors(run):
    vectors = set()
    for terms in stress_terms(run).values():
        for _, expression in terms:
            for part in expression.split("-"):
                if part.startswith("v("):
                    vectors.add(part)
    return sorted(vectors)


def stress_figures(run, text):
    """Largest value of each stress group and kind, from the echoed lines."""
    worst, seen = {}, set()
    for line in text.splitlines():
        if line.startswith("stress "):
            _, group, kind, number, value = line.split()
            if float(value) < 0:
                raise BenchError(f"stress {group} {kind} {number} was not measured")
            key = f"{group}_{kind}"
            seen.add((group, int(number)))
            worst[key] = max(worst.get(key, 0.0), float(value))
    expected = {(group, number) for group, terms in stress_terms(run).items()
                for number in range(len(terms))}
    if expected - seen:
        raise BenchError(f"stress terms not measured: {sorted(expected - seen)[:5]}")
    return worst


def report_stress(run, text, prefix="stress"):
    worst = stress_figures(run, text)
    for key in sorted(worst):
        figure(f"{prefix}_{key}_v", worst[key])
    figure(f"{prefix}_max_v", max(worst.values()))
    return worst
