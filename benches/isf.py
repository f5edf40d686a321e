# ============================================================================
# isf.py   Large-signal phase noise by the impulse sensitivity function
# ============================================================================

import math
import os
import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from measure import figures, isf

from .common import NODES, BenchError, figure, fixture, log, main, nearest_band, transient
from .noise import BOLTZMANN, kelvin, tank_response
from .sources import AC_GROUND, GROUPS, TANK, fixture_devices, noise_key, sources_of

OFFSET = 100e3
VTUNE = 0.6

# Schedule: a running start settles, then one injection a slot, each a
# sixteenth of a cycle later in its slot than the one before.
PHASES = 16
SETTLE = 150e-9
SLOT_CYCLES = 46
STEP_CAP = "50p"

# Windows, in cycles after an injection; the first ends the ringing check
# and the second gives the step. The reference window for each step is the
# second window of the slot before.
WINDOWS = ((25, 35), (35, 45))
WINDOW_DB = 0.1

# Charge: a share of the node's charge swing, from its capacitance at the
# operating point and its swing over the settled cycle. A node that barely
# moves gets the floor swing so that its step stays above the solver's noise.
CHARGE_SHARE = 0.01
SWING_FLOOR = 0.05
PULSE_RISE = 5e-12
PULSE_FLAT = 20e-12
CAP_FREQUENCIES = (4e9, 8e9)

# Checks of the method
LINEAR_SCALES = (0.5, 2.0)
LINEAR_LIMIT = 0.03
LEESON_LIMIT_DB = 1.0
# cap_cmim side in place of each node's varactors, about their capacitance at vtune 0.6 V
LINEAR_CAP = "10u"

def workers():
    return max(1, int(os.environ.get("ISF_WORKERS", len(os.sched_getaffinity(0)))))


# ----------------------------------------------------------------------------
# I to Q symmetry
# ----------------------------------------------------------------------------
# The core maps onto itself with ip to qp, qp to in, in to qn and qn to ip, so
# each node's sensitivity is its image's a quarter cycle later.

CORE_CYCLE = [("si", "sq"), ("ti", "tq"), ("sci", "scq"), ("tci", "tcq"),
              ("gqp", "gin", "gqn", "gip"), ("scip", "scqp", "scin", "scqn")]
SITE_CYCLE = ("ip", "qp", "in", "qn")


def mirror(node):
    """The node's image under the I to Q map."""
    if node in SITE_CYCLE:
        return SITE_CYCLE[(SITE_CYCLE.index(node) + 1) % 4]
    parts = node.split(".")
    if len(parts) >= 2 and parts[0] == "xfix":
        head = parts[1]
        for prefix in ("xt", "xsq", "sq"):
            site = head[len(prefix):]
            if head.startswith(prefix) and site in SITE_CYCLE:
                parts[1] = prefix + mirror(site)
                return ".".join(parts)
        if head == "xcore" and len(parts) >= 3:
            rest = ".".join(parts[2:])
            for cycle in CORE_CYCLE:
                if rest in cycle:
                    return f"xfix.xcore.{cycle[(cycle.index(rest) + 1) % len(cycle)]}"
            bank = re.fullmatch(r"xbk([iq])([._])xbit(\d)([._])([xy])", rest)
            if bank:
                stage, sep, bit, sep2, side = bank.groups()
                if stage == "i":
                    return f"xfix.xcore.xbkq{sep}xbit{bit}{sep2}{side}"
                return f"xfix.xcore.xbki{sep}xbit{bit}{sep2}{'y' if side == 'x' else 'x'}"
    return node


# A mixer load's two switches are one circuit, and each switch's drain and
# source see the same 1 kohm, so its four nodes share one sensitivity.
LOAD_NODES = ("da", "db", "sa", "sb")


def twin(node):
    """The node that stands for node inside one tank's mixer load."""
    parts = node.split(".")
    if len(parts) == 4 and parts[2] == "xload" and parts[3] in LOAD_NODES:
        return ".".join(parts[:3] + ["da"])
    return node


def check_twins(sources):
    def swapped(node, pairs):
        parts = node.split(".")
        if len(parts) == 4 and parts[2] == "xload" and parts[3] in pairs:
            parts[3] = pairs[parts[3]]
        return ".".join(parts)
    for pairs in ({"da": "db", "db": "da", "sa": "sb", "sb": "sa"},
                  {"da": "sa", "sa": "da", "db": "sb", "sb": "db"}):
        if odd_images(sources, lambda node: swapped(node, pairs)):
            raise BenchError("a mixer load's switches are not one circuit, so their nodes "
                             "cannot share a sensitivity")


def orbits(nodes):
    """Each node's (representative, quarter cycles from it), checking the map closes."""
    placed = {}
    for node in sorted(nodes, key=lambda name: (0 if re.search(r"(^ip$|xtip|xsqip|sqip|xbki|\.(si|ti|sci|tci|gqp|scip)$)", name)
                                                 else 1, name)):
        if node in placed:
            continue
        image, quarter = node, 0
        while True:
            if image not in nodes:
                raise BenchError(f"the I to Q map takes {node} to {image}, which carries no source")
            placed.setdefault(image, (node, quarter))
            image, quarter = mirror(image), quarter + 1
            if image == node:
                break
            if quarter > 4:
                raise BenchError(f"the I to Q map does not close on {node}")
    return placed


def odd_images(sources, image):
    """Sources whose image under a node map is no source of the same group and kind."""
    def signature(source, map_node):
        return (source.group, source.kind, frozenset((map_node(source.plus), map_node(source.minus))))
    every = Counter(signature(source, lambda node: node) for source in sources)
    imaged = Counter(signature(source, image) for source in sources)
    return [key for key in set(every) | set(imaged) if every[key] != imaged[key]]


def check_symmetry(sources):
    odd = odd_images(sources, mirror)
    if odd:
        raise BenchError(f"the sources do not map onto themselves from I to Q, e.g. {odd[:3]}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def running(run, code):
    return fixture(run, code, VTUNE, run.vdd, 0, running=True)


def tran(stop, written, wrfile):
    # twelve digits keep a sub-picosecond edge shift visible in the records
    return transient(stop, written, wrfile, maxstep=STEP_CAP, digits=12)


def voltage(node):
    return f"v({node})"


def density_vectors(sources):
    """PSP's channel, flicker and induced gate noise densities, and each rppd's resistance."""
    vectors = {}
    for source in sources:
        if source.kind == "mos":
            for name in ("sid", "sfl", "sig"):
                vectors[(source.device.path, name)] = f"@{source.device.vector}[{name}]"
        elif source.kind == "rppd":
            vectors[(source.device.path, "r_ac")] = f"@{source.device.vector}[r_ac]"
    return vectors


def injection(times, charge, node):
    """One current source with a pulse at every time of the schedule; charge may be 0."""
    current = charge / (PULSE_RISE + PULSE_FLAT)
    points = [(0.0, 0.0)]
    for start, scale in times:
        points += [(start, 0.0), (start + PULSE_RISE, current * scale),
                   (start + PULSE_RISE + PULSE_FLAT, current * scale),
                   (start + 2 * PULSE_RISE + PULSE_FLAT, 0.0)]
    # twelve digits, because six would move a microsecond's injection by up to 5 ps
    text = " ".join(f"{t:.12g} {i:.6g}" for t, i in points)
    return f"iinj 0 {node} pwl({text})"


@dataclass
class Variant:
    """One circuit the bench measures: the core as built, or one stage alone."""
    name: str
    replace: dict
    sources: list
    injected: dict                      # representative node -> list of its images
    places: dict                        # node -> (representative, quarters)
    columns: tuple = (1, 2)             # records whose edges give the phase


def core_lines(run):
    core = re.search(r"(?ims)^\.subckt\s+qvco_core\b.*?^\.ends", run.netlist)
    if not core:
        raise BenchError("the netlist has no qvco_core")
    return core.group(0).splitlines()


def plain_stage(run):
    """Netlist edits that leave the I stage alone: the Q pair and every coupling device removed."""
    replace = {}
    gates = {"gqp", "gqn", "gin", "gip"}
    for line in core_lines(run):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "sg13_lv_nmos" not in words:
            continue
        drain, gate = words[1].lower(), words[2].lower()
        crossed = drain in TANK and gate in TANK and (drain[0] != gate[0])
        if (drain in ("qp", "qn") and gate in ("qp", "qn")) or (drain in TANK and gate in gates) or crossed:
            replace[line] = f"* {words[0]} left out for the plain LC stage"
    if len(replace) != 6:
        raise BenchError(f"found {len(replace)} Q pair and coupling devices to leave out, not 6")
    return replace


def variant(run):
    """The core as built, with every source and the I to Q map."""
    sources, left = sources_of(fixture_devices(run))
    log(f"core: {len(sources)} noise sources; left out " +
        ", ".join(f"{count} {reason}" for reason, count in sorted(left.items())))
    nodes = {node for s in sources for node in (s.plus, s.minus) if node not in AC_GROUND}
    check_symmetry(sources)
    check_twins(sources)
    places = {}
    for node, (rep, quarters) in orbits({twin(node) for node in nodes}).items():
        places[node] = (rep, quarters)
    for node in nodes:
        places[node] = places[twin(node)]
    # The drawn core is not exactly symmetric, and the tank nodes carry the largest
    # terms, so each tank node gets injections of its own.
    for node in TANK:
        places[node] = (node, 0)
    injected = {}
    for node, (rep, _) in places.items():
        injected.setdefault(rep, []).append(node)
    return Variant("core", None, sources, injected, places)


def plain_variant(run, linear):
    """One stage alone, judged on its tank loss, with its p to n half-cycle symmetry.

    linear puts a cap_cmim in place of each varactor, so the tank is linear and
    Leeson's formula with F = 1 is the answer. With its varactors the stage
    also turns amplitude into phase.
    """
    replace = plain_stage(run)
    if linear:
        for line in core_lines(run):
            words = line.split()
            if len(words) > 5 and "sg13_lv_pmos" in words and words[1].lower() == "vtune" \
                    and words[3].lower() == "vtune" and words[2].lower() in TANK:
                replace[line] = f"{words[0]} {words[2]} vss cap_cmim w={LINEAR_CAP} l={LINEAR_CAP}"
        if len(replace) < 10:
            raise BenchError(f"found {len(replace) - 6} varactors on the tank nodes, not 4 or more")
    # The idle Q tank only rings down, so its edges give no phase.
    return Variant("plain" if linear else "stage", replace, [], {"ip": ["ip", "in"]},
                   {"ip": ("ip", 0), "in": ("ip", 2)}, columns=(1,))


# ----------------------------------------------------------------------------
# Preparation runs
# ----------------------------------------------------------------------------

def core_off_noise(run, code, frequency, var, folder):
    """Each source's noise current at the I tank with the core off, at the tank's peak."""
    body = fixture(run, code, VTUNE, 0, 0) + "\niac in ip dc 0 ac 1"
    control = "\n".join([
        f".noise v(ip,in) iac lin 1 {frequency:g} {frequency:g} 1",
        ".control",
        "set num_threads=1",
        "run",
        "setplot noise1",
        "print all",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let zoff = mag(v(ip)-v(in))",
        'echo "zoff $&zoff"',
        ".endc",
    ])
    text = run.simulate("offnoise", body + "\n" + control, replace=var.replace, folder=folder)
    values, impedance = {}, None
    for line in text.splitlines():
        match = re.match(r"\s*onoise_(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match[1].lower()] = float(match[2])
        elif line.startswith("zoff "):
            impedance = float(line.split()[1])
    if impedance is None or "spectrum" not in values:
        raise BenchError(f"the core-off noise run printed no zoff or onoise_spectrum; see {folder}")
    counted = 0.0
    for source in var.sources:
        key = noise_key(source)
        if key not in values:
            raise BenchError(f"the core-off noise run has no onoise_{key}")
        counted += values[key] ** 2
    return {"impedance": impedance, "counted": counted / impedance ** 2}


def node_capacitance(run, code, nodes, replace, folder):
    """Capacitance of each node at the core's operating point, from two AC points."""
    names = sorted(nodes)
    sources = [f"icap{number} 0 {node} dc 0 ac 0" for number, node in enumerate(names)]
    lines = [".control", "set num_threads=1", "option numdgt=9"]
    for number, node in enumerate(names):
        if number:
            lines.append(f"alter icap{number - 1} acmag = 0")
        lines.append(f"alter icap{number} acmag = 1")
        for frequency in CAP_FREQUENCIES:
            lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let bcap = imag(1/v({node}))",
                      f'echo "cap {node} {frequency:g} $&bcap"']
    lines.append(".endc")
    body = fixture(run, code, VTUNE, run.vdd, 0) + "\n" + "\n".join(sources)
    text = run.simulate("caps", body + "\n" + "\n".join(lines), replace=replace, folder=folder)
    read = {}
    for line in text.splitlines():
        if line.startswith("cap "):
            words = line.split()
            if len(words) != 4:
                raise BenchError(f"unparsed capacitance line: {line!r}")
            read.setdefault(words[1], {})[float(words[2])] = float(words[3])
    found = {}
    w1, w2 = (2 * math.pi * f for f in CAP_FREQUENCIES)
    for node, values in read.items():
        if len(values) != 2:
            raise BenchError(f"{node}: {len(values)} capacitance points, not 2")
        b1, b2 = (values[f] for f in sorted(values))
        capacitance = (b1 * w1 - b2 * w2) / (w1 ** 2 - w2 ** 2)
        if not capacitance > 0:
            raise BenchError(f"{node}: no positive capacitance ({capacitance:g} F)")
        found[node] = capacitance
    if set(found) != set(names):
        raise BenchError(f"capacitance missing for {sorted(set(names) - set(found))[:5]}")
    return found


def settled_cycle(run, code, var, folder):
    """A run to the end of the settling time and a few cycles more, with every density."""
    stop = SETTLE + 8e-9
    densities = density_vectors(var.sources)
    nodes = sorted({n for n in var.places} | set(TANK))
    written = [voltage(node) for node in nodes] + sorted(densities.values()) + ["i(vdd)"]
    run.simulate("cycle", running(run, code) + "\n" + tran(stop, written, "cycle.txt"),
                 ["cycle.txt"], replace=var.replace, folder=folder)
    wave = run.waveform(f"{folder}/cycle.txt", written, stop)
    rising = isf.cubic_crossings(wave.time, wave["v(ip)"] - wave["v(in)"], True)
    late = rising[rising > SETTLE - 60e-9]
    if len(late) < 6:
        raise BenchError(f"{var.name}: only {len(late)} cycles after {SETTLE - 60e-9:g} s")
    period = float((late[-1] - late[0]) / (len(late) - 1))
    cycle = wave.window(late[-3], late[-1])
    return {"wave": wave, "cycle": cycle, "rising": late, "period": period,
            "densities": densities, "edge": float(late[-1])}


def schedule(cycle):
    """Injection times: slot s at its own sixteenth of a cycle, plus a half sixteenth."""
    period, edge = cycle["period"], cycle["edge"]
    times = []
    for slot in range(PHASES):
        wanted = SETTLE + slot * SLOT_CYCLES * period
        whole = math.ceil((wanted - edge) / period)
        times.append(round(edge + (whole + (slot + 0.5) / PHASES) * period, 12))
    # ngspice reads the deck's numbers to six digits, so the stop sits on a 0.1 ns grid
    stop = math.ceil((times[-1] + (WINDOWS[-1][1] + 1) * period) * 1e10) / 1e10
    return times, stop


def record(run, folder, name, stop):
    wave = run.waveform(f"{folder}/{name}.txt", NODES, stop)
    return (wave.time, wave["v(ip)"] - wave["v(in)"], wave["v(qp)"] - wave["v(qn)"])


def injection_run(run, code, var, node, charge, times, stop, label):
    folder = f"{var.name}/{label}"
    body = running(run, code) + "\n" + injection(times, charge, node)
    run.simulate("run", body + "\n" + tran(stop, NODES, "run.txt"), ["run.txt"],
                 replace=var.replace, folder=folder)
    return record(run, folder, "run", stop)


def steps(reference, injected, times, period, columns=(1, 2)):
    """Phase step of each slot in each window, from the I and Q edges together."""
    leads = []
    for column in columns:
        edge_times, lead = isf.phase_difference((reference[0], reference[column]),
                                                (injected[0], injected[column]))
        early = isf.window_step(edge_times, lead, times[0] - 10 * period, times[0], minimum=4)
        if abs(early) > 1e-9:
            raise BenchError(f"the records differ by {early:g} rad before the first injection, "
                             "so they are not the same run")
        leads.append((edge_times, lead))
    found = np.zeros((len(WINDOWS), len(times)))
    for slot, start in enumerate(times):
        for number, (first, last) in enumerate(WINDOWS):
            values = []
            for edge_times, lead in leads:
                after = isf.window_step(edge_times, lead, start + first * period,
                                        start + last * period)
                if slot:
                    base_first, base_last = WINDOWS[-1]
                    before = isf.window_step(edge_times, lead, times[slot - 1] + base_first * period,
                                             times[slot - 1] + base_last * period)
                else:
                    before = 0.0
                values.append(after - before)
            found[number, slot] = np.mean(values)
    return found


# ----------------------------------------------------------------------------
# Sum over the cycle
# ----------------------------------------------------------------------------

def sensitivity(var, fits, node):
    """Phase per charge at node as a periodic function, 0 at an ideal source."""
    if node in AC_GROUND:
        return None
    rep, quarters = var.places[node]
    return fits[rep].shifted(quarters / 4.0)


def contributions(var, fits, cycle, kelvin_value, tank_density):
    """Cycle mean of the squared sensitivity difference times density, by source and group.

    Beside the white noise at the offset, the flicker part is the square of the
    cycle mean of the sensitivity times the root of PSP's density at 1 Hz, and
    the induced gate noise the gate's squared sensitivity times PSP's density,
    which the model computes at 1 kHz, scaled to the oscillation.
    """
    part = cycle["cycle"]
    rising = cycle["rising"]
    inside = (part.time >= rising[0]) & (part.time < rising[-1])
    time = part.time[inside]
    phase = isf.phase_at(rising, time)
    densities = cycle["densities"]

    def vector(source, name):
        return part[densities[(source.device.path, name)]][inside]

    def at(node):
        fit = sensitivity(var, fits, node)
        return fit(phase) if fit else np.zeros_like(time)

    # A gate on a pin that the bench drives carries no counted source, so it has
    # no ISF of its own, and its induced noise is left out with the drivers.
    def gate_of(source):
        node = source.device.nodes["g"]
        return at(node) if node in var.places or node in AC_GROUND else None

    totals = {group: 0.0 for group in GROUPS}
    flicker = {group: 0.0 for group in GROUPS}
    gate = 0.0
    each = []
    for source in var.sources:
        difference = at(source.plus) - at(source.minus)
        if source.kind == "mos":
            density = vector(source, "sid")
            flicker[source.group] += isf.time_mean(time, difference * np.sqrt(vector(source, "sfl"))) ** 2
            scale = (1.0 / (cycle["period"] * 1e3)) ** 2
            sensitive = gate_of(source)
            if sensitive is not None:
                gate += isf.time_mean(time, sensitive ** 2 * vector(source, "sig") * scale)
        elif source.kind == "rppd":
            density = 4 * BOLTZMANN * kelvin_value / vector(source, "r_ac")
        else:
            density = np.full_like(time, 4 * BOLTZMANN * kelvin_value / source.device.value)
        value = isf.time_mean(time, difference ** 2 * density)
        totals[source.group] += value
        each.append((value, source.device.path, source.group))
    tank = 0.0
    for p, n in (("ip", "in"), ("qp", "qn")):
        if p in var.places and n in var.places:
            tank += isf.time_mean(time, (at(p) - at(n)) ** 2)
    totals["tank loss"] = tank * tank_density["own"]
    whole_tank = tank * tank_density["whole"]
    return {"totals": totals, "whole_tank": whole_tank, "each": sorted(each, reverse=True),
            "flicker": flicker, "gate": gate}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure_variant(run, pool, code, var, temperature, first_nodes=("ip",), linear=False):
    """Prepare, inject at every representative node, and sum. Returns the results."""
    prep = {
        "tank": pool.submit(tank_response, run, code, var.replace, f"{var.name}/tank"),
        "caps": pool.submit(node_capacitance, run, code, list(var.injected), var.replace,
                            f"{var.name}/caps"),
        "cycle": pool.submit(settled_cycle, run, code, var, f"{var.name}/cycle"),
    }
    f_tank, q_loaded, r_parallel = prep["tank"].result()
    offnoise = pool.submit(core_off_noise, run, code, f_tank, var, f"{var.name}/offnoise")
    caps, cycle = prep["caps"].result(), prep["cycle"].result()
    period = cycle["period"]
    times, stop = schedule(cycle)
    charges = {}
    for rep in var.injected:
        values = cycle["cycle"][voltage(rep)]
        swing = max(figures.amplitude(values), SWING_FLOOR)
        charges[rep] = CHARGE_SHARE * caps[rep] * swing

    order = [rep for rep in first_nodes if rep in var.injected] + \
        sorted(rep for rep in var.injected if rep not in first_nodes)
    reference = pool.submit(injection_run, run, code, var, "ip", 0.0,
                            [(t, 1.0) for t in times], stop, "reference")
    runs = {rep: pool.submit(injection_run, run, code, var, rep, charges[rep],
                             [(t, 1.0) for t in times], stop, f"node_{index:02d}")
            for index, rep in enumerate(order)}
    for index, rep in enumerate(order):
        log(f"{var.name}: node_{index:02d} is {rep}, {charges[rep] * 1e15:.3g} fC, "
            f"{caps[rep] * 1e15:.3g} fF")

    reference_record = reference.result()
    ref_rising = isf.cubic_crossings(reference_record[0], reference_record[1], True)
    centres = np.array(times) + PULSE_RISE + 0.5 * PULSE_FLAT
    phases = isf.phase_at(ref_rising, centres)

    # the linearity runs wait for the tank node's sensitivity
    steps_by_node = {}
    rep0 = order[0]
    steps_by_node[rep0] = steps(reference_record, runs[rep0].result(), times, period, var.columns) / charges[rep0]
    checks = {}
    if linear:
        sharpest = int(np.argmax(np.abs(steps_by_node[rep0][-1])))
        scaled = {}
        for scale in LINEAR_SCALES:
            chosen = [(t, scale if slot == sharpest else 0.0) for slot, t in enumerate(times)]
            scaled[scale] = pool.submit(injection_run, run, code, var, rep0, charges[rep0],
                                        chosen, stop, f"linear_{scale:g}")
    for rep in order[1:]:
        steps_by_node[rep] = steps(reference_record, runs[rep].result(), times, period, var.columns) / charges[rep]
    if linear:
        read = {}
        for scale, future in scaled.items():
            one = steps(reference_record, future.result(), times, period, var.columns)
            read[scale] = one[-1, sharpest] / (scale * charges[rep0])
        spread = abs(read[LINEAR_SCALES[0]] - read[LINEAR_SCALES[1]]) / abs(steps_by_node[rep0][-1, sharpest])
        checks["linear"] = (sharpest, phases[sharpest], read, steps_by_node[rep0][-1, sharpest], spread)

    with open(run.dir / var.name / "steps.txt", "w") as handle:
        handle.write("# node charge_C window phase-by-phase steps in rad per C\n")
        handle.write("phases " + " ".join(f"{value:.6f}" for value in phases) + "\n")
        for rep, values in steps_by_node.items():
            for number, (first, last) in enumerate(WINDOWS):
                handle.write(f"{rep} {charges[rep]:.6g} {first}-{last} " +
                             " ".join(f"{value:.6g}" for value in values[number]) + "\n")

    kelvin_value = temperature
    noise = offnoise.result()
    whole = 4 * BOLTZMANN * kelvin_value / r_parallel
    own = whole - noise["counted"]
    if not own > 0:
        raise BenchError(f"{var.name}: the counted sources carry {noise['counted']:g} A^2/Hz, "
                         f"more than the tank's whole loss {whole:g}")
    tank_density = {"whole": whole, "own": own}

    by_window = []
    for number in range(len(WINDOWS)):
        fits = {rep: isf.Periodic(phases, values[number]) for rep, values in steps_by_node.items()}
        by_window.append((fits, contributions(var, fits, cycle, kelvin_value, tank_density)))
    final_fits, sums = by_window[-1]
    levels = [isf.phase_noise_dbc(sum(window[1]["totals"].values()), OFFSET) for window in by_window]

    differential = cycle["cycle"]["v(ip)"] - cycle["cycle"]["v(in)"]
    swing = figures.amplitude(differential)
    frequency = 1.0 / period
    supply = -isf.time_mean(cycle["cycle"].time, cycle["cycle"]["i(vdd)"])
    return {"code": code, "f_tank": f_tank, "q": q_loaded, "rp": r_parallel, "noise": noise,
            "tank_density": tank_density, "totals": sums["totals"], "whole_tank": sums["whole_tank"],
            "each": sums["each"], "flicker": sums["flicker"], "gate": sums["gate"], "levels": levels, "phases": phases, "fits": final_fits,
            "charges": charges, "caps": caps, "swing": swing, "frequency": frequency,
            "supply": supply, "checks": checks, "order": order, "cycle": cycle,
            "steps": steps_by_node}


def leeson(result, temperature):
    """Leeson's formula with F = 1, from the tank's Q and Rp and the swing."""
    power = result["swing"] ** 2 / (2 * result["rp"])
    return 10 * math.log10(2 * BOLTZMANN * temperature / power
                           * (result["frequency"] / (2 * result["q"] * OFFSET)) ** 2), power


def bench(run):
    temperature = kelvin()
    code, _ = nearest_band(run)
    variants = [variant(run), plain_variant(run, True), plain_variant(run, False)]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        with ThreadPoolExecutor(max_workers=len(variants)) as pipelines:
            futures = [pipelines.submit(measure_variant, run, pool, code, one, temperature,
                                        ("ip",), one.name == "core") for one in variants]
            result, plain, stage = (future.result() for future in futures)
    report(result, plain, stage, temperature)


def report(result, plain, stage, temperature):
    levels = result["levels"]
    total = sum(result["totals"].values())
    level = levels[-1]
    if abs(levels[0] - levels[1]) > WINDOW_DB:
        raise BenchError(f"the two windows give {levels[0]:.3f} and {levels[1]:.3f} dBc/Hz, "
                         f"more than {WINDOW_DB} dB apart: the ringing has not died out")
    log(f"isf: windows {WINDOWS[0][0]}-{WINDOWS[0][1]} and {WINDOWS[1][0]}-{WINDOWS[1][1]} cycles "
        f"after each injection give {levels[0]:.3f} and {levels[1]:.3f} dBc/Hz; the second is used")
    log(f"isf: tank {result['f_tank'] / 1e6:.2f} MHz, Q {result['q']:.2f}, Rp {result['rp']:.0f} ohm, "
        f"running at {result['frequency'] / 1e6:.3f} MHz, {result['swing']:.3f} V differential")
    log(f"isf: tank loss {result['tank_density']['whole']:.4g} A^2/Hz whole, "
        f"{result['tank_density']['own']:.4g} after {result['noise']['counted']:.4g} of the "
        f"counted sources (core off)")
    for group in GROUPS:
        value = result["totals"][group]
        share = value / total
        alone = isf.phase_noise_dbc(value, OFFSET) if value > 0 else float("-inf")
        log(f"isf: {group:20s} {100 * share:6.2f}%  {alone:8.2f} dBc/Hz")
        key = group.replace(" ", "_").replace("-", "_")
        figure(f"share_{key}_pct", 100 * share)
    for value, path, group in result["each"][:12]:
        log(f"isf:   {path:40s} {group:20s} {100 * value / total:6.2f}%")

    flicker = sum(result["flicker"].values())
    flicker_level = 10 * math.log10(flicker / (OFFSET * 2 * (2 * math.pi * OFFSET) ** 2)) \
        if flicker > 0 else float("-inf")
    corner = OFFSET * 10 ** ((flicker_level - level) / 10)
    gate_level = isf.phase_noise_dbc(result["gate"], OFFSET) if result["gate"] > 0 else float("-inf")
    log(f"isf: flicker {flicker_level:.2f} dBc/Hz at 100 kHz, so the 1/f^3 region starts near "
        f"{corner / 1e3:.3g} kHz; " + ", ".join(
            f"{group} {100 * value / flicker:.1f}%" for group, value in result["flicker"].items()
            if flicker > 0 and value > 0.001 * flicker))
    log(f"isf: induced gate noise {gate_level:.2f} dBc/Hz at 100 kHz, without its correlation "
        "to the channel noise")

    fits = result["fits"]
    mapped = {"qp": 0.25, "in": 0.5, "qn": 0.75}
    grid = np.linspace(0, 1, 256, endpoint=False)
    symmetry = max(abs(np.mean(fits[node](grid) ** 2) / np.mean(fits["ip"].shifted(quarter)(grid) ** 2) - 1)
                   for node, quarter in mapped.items())
    log(f"isf: the tank nodes' mean square sensitivities lie within {100 * symmetry:.1f}% of "
        "ip's shifted by their quarter cycles; the other nodes share theirs by that map")

    factor = total / result["whole_tank"]
    q_max = result["caps"]["ip"] * figures.amplitude(result["cycle"]["cycle"]["v(ip)"])
    rms = result["fits"]["ip"].rms() * q_max
    power_dc = result["supply"] * float(os.environ["SIGNOFF_VDD"])
    fom = level - 20 * math.log10(result["frequency"] / OFFSET) + 10 * math.log10(power_dc / 1e-3)

    sharpest, phase, read, one, spread = result["checks"]["linear"]
    log(f"isf: linearity at phase {phase:.3f} of ip: {read[0.5]:.5g} and {read[2.0]:.5g} rad/C "
        f"at half and double the charge, {one:.5g} at the bench's charge, {100 * spread:.2f}% apart")
    if spread > LINEAR_LIMIT:
        raise BenchError(f"the phase step at half and double the charge differs by "
                         f"{100 * spread:.1f}%, more than {100 * LINEAR_LIMIT:.0f}%")

    checks = {}
    for name, one in (("plain", plain), ("stage", stage)):
        by_isf = isf.phase_noise_dbc(one["whole_tank"], OFFSET)
        expected, power = leeson(one, temperature)
        fit = one["fits"]["ip"].coefficients
        checks[name] = (by_isf, expected)
        log(f"isf: {name} at {one['frequency'] / 1e6:.3f} MHz, Q {one['q']:.2f}, "
            f"Rp {one['rp']:.0f} ohm, {one['swing']:.3f} V, {power * 1e6:.1f} uW: tank loss "
            f"{by_isf:.2f} dBc/Hz by the ISF against {expected:.2f} by Leeson with F = 1; "
            f"the ISF's quadrature part is {fit[2] / fit[1]:+.3f} of its in-phase part")
    by_isf, expected = checks["plain"]
    if abs(by_isf - expected) > LEESON_LIMIT_DB:
        raise BenchError(f"the plain stage's tank loss gives {by_isf:.2f} dBc/Hz by the ISF and "
                         f"{expected:.2f} by Leeson, more than {LEESON_LIMIT_DB} dB apart")

    figure("band_code", result["code"])
    figure("f_mhz", result["frequency"] / 1e6, 6)
    figure("tank_q", result["q"])
    figure("rp_diff_ohm", result["rp"])
    figure("swing_v", result["swing"])
    figure("supply_ma", result["supply"] * 1e3)
    figure("pn_100k_dbc_hz", level)
    figure("pn_window_a_dbc_hz", levels[0])
    figure("window_a_from_cycles", WINDOWS[0][0])
    figure("window_b_from_cycles", WINDOWS[1][0])
    figure("window_cycles", WINDOWS[1][1] - WINDOWS[1][0])
    figure("noise_factor", factor)
    figure("isf_rms_ip", rms)
    figure("fom_db", fom)
    figure("linear_spread_pct", 100 * spread)
    figure("tank_symmetry_pct", 100 * symmetry)
    figure("flicker_100k_dbc_hz", flicker_level)
    figure("flicker_corner_khz", corner / 1e3)
    figure("gate_noise_100k_dbc_hz", gate_level)
    for name, (by_isf, expected) in checks.items():
        figure(f"{name}_tank_dbc_hz", by_isf)
        figure(f"{name}_leeson_dbc_hz", expected)
        figure(f"{name}_error_db", by_isf - expected)
    figure("nodes", len(result["order"]))


if __name__ == "__main__":
    main(bench)
