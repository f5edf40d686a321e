# ============================================================================
# model.py   Model parameters from block runs, model against the core
# ============================================================================

import cmath
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import oscillation

from . import sources
from .common import (ENABLE, ROOT, BenchError, NODES, bits, enabled, figure, fixture, log, main,
                     nearest_band, short_frequency, transient)

FREQUENCY = 403e6
OMEGA = 2 * math.pi * FREQUENCY
VTUNE = 0.6
CODES = range(8)

STOP = 0.6e-6
FINAL = (0.45e-6, 0.6e-6)
# The 10 uV kick on I alone splits evenly between the two modes, so the
# I-leading mode starts from 2.5 uV on each node.
KICK_V = 2.5e-6
DRIVE_SETTLE = 12
DRIVE_CYCLES = 10
DRIVE_STEP = "20p"

# The core's frequency carries the trapezoidal loss added back, which holds
# it within 0.01% of a 10 ps run at an 80 ps cap.
CORE_STEP = "80p"

# The model's tuning gain is judged between these two tuning voltages
GAIN_VTUNE = (0.3, 0.9)

VARACTOR_VOLTS = np.round(np.arange(-0.6, 2.0001, 0.05), 3)
LOAD_VOLTS = np.round(np.arange(0.4, 2.0001, 0.05), 3)

MODEL = ROOT / "model/akavco_model.sv"
RUN_BENCH = ROOT / "benches/model/model_run_tb.sv"


# ----------------------------------------------------------------------------
# Varactors of the netlist under test
# ----------------------------------------------------------------------------
# The extraction writes pre_layout=0, which shortens the varactor's charge
# length, so each varactor is characterised as the netlist under test gives it.

def netlist_varactors(run):
    """Varactor instance parameters on ip and their count."""
    varactors = [device for device in sources.fixture_devices(run) if device.model == "sg13_lv_pmos"
                 and sources.device_group(device) == "varactors" and device.local["g"] == "ip"]
    if not varactors:
        raise BenchError("no varactor on ip in the netlist")
    shapes = {" ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                       for key, value in sorted(device.params.items()))
              for device in varactors}
    if len(shapes) != 1:
        raise BenchError(f"the varactors on ip differ: {shapes}")
    return len(varactors), f"{varactors[0].model} {shapes.pop()}"


# ----------------------------------------------------------------------------
# Core admittances at the operating point
# ----------------------------------------------------------------------------

def core_deck(run):
    vdd = run.vdd
    lines = [
        "* tank nodes held at the centre-tap voltage; I or Q driven differentially",
        f"vip ip 0 dc {vdd} ac 0.5",
        f"vin in 0 dc {vdd} ac 0.5 180",
        f"vqp qp 0 dc {vdd} ac 0",
        f"vqn qn 0 dc {vdd} ac 0 180",
        fixture(run, 0, VTUNE, vdd, 0, kind="driven"),
        ".control",
        "set num_threads=1",
    ]
    for enable in (1, 0):
        lines.append(f"alter ven dc = {enable * vdd}")
        for code in CODES:
            lines += [f"alter vb{bit} dc = {value * vdd}" for bit, value in enumerate(bits(code))]
            for drive, (a, b, c, d) in (("i", ("vip", "vin", "vqp", "vqn")),
                                        ("q", ("vqp", "vqn", "vip", "vin"))):
                if drive == "q" and not enable:
                    continue
                lines += [f"alter @{a}[acmag] = 0.5", f"alter @{b}[acmag] = 0.5",
                          f"alter @{c}[acmag] = 0", f"alter @{d}[acmag] = 0",
                          f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                          # current that the circuit drives into each node of
                          # the driven tank and of the other one, for 0.5 V a node
                          f"let self = i({b}) - i({a})",
                          f"let other = i({c}) - i({d})",
                          "let sr = real(self)", "let si = imag(self)",
                          "let tr = real(other)", "let ti = imag(other)",
                          f'echo "ac {enable} {code} {drive} $&sr $&si $&tr $&ti"']
    lines.append(".endc")
    return "\n".join(lines)


def read_core(text):
    ac = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["ac"]:
            enable, code, drive = int(words[1]), int(words[2]), words[3]
            sr, si, tr, ti = (float(value) for value in words[4:8])
            ac[(enable, code, drive)] = (complex(sr, si), complex(tr, ti))
    expected = {(1, code, drive) for code in CODES for drive in "iq"} | \
        {(0, code, "i") for code in CODES}
    if set(ac) != expected:
        raise BenchError("the core's AC runs printed too few lines")
    return ac


# ----------------------------------------------------------------------------
# Varactor, node load and inductor alone
# ----------------------------------------------------------------------------

def block_deck(run, varactor):
    vdd = run.vdd
    lines = [
        "* one varactor, gate driven and well at ground",
        "vvg vg 0 dc 0 ac 1",
        f"xvar 0 vg 0 0 {varactor}",
        "* one node's pad and mixer gates",
        f"vnd nd 0 dc {vdd} ac 1",
        f"vml vml 0 {vdd - 0.4}",
        "xld nd vml akavco_node_load",
        "* one inductor half",
        "vla la 0 dc 0 ac 1",
        "xind la 0 akavco_inductor",
        ".control",
        "set num_threads=1",
    ]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let lz = -1 / i(vla)", "let lr = real(lz)", "let li = imag(lz)",
              'echo "inductor $&lr $&li"']
    for volts in VARACTOR_VOLTS:
        lines += [f"alter vvg dc = {volts}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c = -imag(i(vvg)) / {OMEGA:.9g}", f'echo "varactor {volts} $&c"']
    for volts in LOAD_VOLTS:
        lines += [f"alter vnd dc = {volts}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c = -imag(i(vnd)) / {OMEGA:.9g}", f'echo "load {volts} $&c"']
    lines.append(".endc")
    return "\n".join(lines)


def read_blocks(text):
    inductor, varactor, load = None, [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["inductor"]:
            inductor = complex(float(words[1]), float(words[2]))
        elif words[:1] == ["varactor"]:
            varactor.append((float(words[1]), float(words[2])))
        elif words[:1] == ["load"]:
            load.append((float(words[1]), float(words[2])))
    if inductor is None or len(varactor) != len(VARACTOR_VOLTS) or len(load) != len(LOAD_VOLTS):
        raise BenchError("the block runs printed too few lines")
    return inductor, varactor, load


# ----------------------------------------------------------------------------
# Core driven at the settled amplitude
# ----------------------------------------------------------------------------
# The tank nodes are driven by sinusoids at FREQUENCY with I leading Q, and
# the fundamental of each node's current gives the core's large-signal
# admittance. With Q held at its DC level the coupling carries nothing, so the
# difference of the two runs is the coupling's own current.

def driven_deck(run, code, amplitude, q_driven):
    vdd, period = run.vdd, 1 / FREQUENCY
    q_amplitude = amplitude if q_driven else 0
    start, stop = DRIVE_SETTLE * period, (DRIVE_SETTLE + DRIVE_CYCLES) * period
    lines = [
        f"vip ip 0 sin({vdd} {amplitude:.6g} {FREQUENCY:g} 0 0 90)",
        f"vin in 0 sin({vdd} {amplitude:.6g} {FREQUENCY:g} 0 0 270)",
        f"vqp qp 0 sin({vdd} {q_amplitude:.6g} {FREQUENCY:g} 0 0 0)",
        f"vqn qn 0 sin({vdd} {q_amplitude:.6g} {FREQUENCY:g} 0 0 180)",
        fixture(run, code, VTUNE, vdd, 0, kind="driven"),
        f".tran 5p {stop:.6g} 0 {DRIVE_STEP}",
        ".control",
        "set num_threads=1",
        "run",
        "let current = i(vin) - i(vip)",
        f"let in_phase = current * cos(2 * pi * {FREQUENCY:g} * time)",
        f"let quadrature = current * sin(2 * pi * {FREQUENCY:g} * time)",
        f"meas tran cosine integ in_phase from={start:.6g} to={stop:.6g}",
        f"meas tran sine integ quadrature from={start:.6g} to={stop:.6g}",
        'echo "driven $&cosine $&sine"',
        ".endc",
    ]
    return "\n".join(lines)


def driven_admittance(run, code, amplitude, q_driven):
    label = "driven_full" if q_driven else "driven_self"
    text = run.simulate(label, driven_deck(run, code, amplitude, q_driven), kind="driven")
    lines = [line.split() for line in text.splitlines() if line.startswith("driven ")]
    if len(lines) != 1:
        raise BenchError(f"{label} printed no fundamental")
    cosine, sine = float(lines[0][1]), float(lines[0][2])
    # ip carries +amplitude cos(wt) and in its opposite, so the current
    # difference is twice one node's; its fundamental is G cos - B sin.
    span = DRIVE_CYCLES / FREQUENCY
    return complex(cosine, -sine) / (span * amplitude)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(run, code, amplitude):
    count, varactor = netlist_varactors(run)
    ac = read_core(run.simulate("model_core", core_deck(run), kind="driven"))
    impedance, var_table, load_table = read_blocks(
        run.simulate("model_blocks", block_deck(run, varactor)))

    # inductor half as a parallel L and G
    admittance = 1 / impedance
    l_p = -1 / (OMEGA * admittance.imag)

    var_c = np.interp(run.vdd - VTUNE, *zip(*var_table))
    load_c = np.interp(run.vdd, *zip(*load_table))
    c_rest = {k: ac[(1, k, "i")][0].imag / OMEGA - count * var_c - load_c for k in CODES}

    # loss of a node with the pairs off
    g_p = ac[(0, code, "i")][0].real + admittance.real

    # The coupling pairs run well past small signal at the settled amplitude,
    # so their current is taken from the driven runs. Its quadrature part sets
    # the offset from f_LC and its in-phase part is the lag's.
    full = driven_admittance(run, code, amplitude, True)
    alone = driven_admittance(run, code, amplitude, False)
    coupled = alone - full
    i_c1 = abs(coupled) * amplitude
    phi = math.atan2(coupled.real, coupled.imag)
    coupling = ac[(1, code, "q")][1]

    # band steps from the small-signal tank, which must fall with every code
    f_small = [1 / (2 * math.pi * math.sqrt(l_p * ac[(1, k, "i")][0].imag / OMEGA)) for k in CODES]
    steps = [f_small[k] - f_small[k + 1] for k in CODES[:-1]]
    log("model: small-signal f_LC by code " + ", ".join(f"{f / 1e6:.2f}" for f in f_small) + " MHz")

    # small-signal growth of the I-leading mode, where V_Q = -j V_I
    self_i, _ = ac[(1, code, "i")]
    mode = admittance + self_i + 1j * coupling
    c_node = self_i.imag / OMEGA
    growth = -mode.real / (2 * c_node)

    params = {"vdd": run.vdd, "l_p": l_p, "n_var": count, "g_p": g_p, "i_c1": i_c1,
              "phi": phi, "growth": growth, "a_final": amplitude, "kick": KICK_V,
              "square_min": oscillation.DEAD_V}
    log(f"model: L_p {l_p * 1e9:.2f} nH, node {c_node * 1e12:.4f} pF at op, varactor "
        f"{var_c * 1e15:.1f} fF, loads {load_c * 1e15:.1f} fF, g_p {g_p * 1e6:.1f} uS, "
        f"Q {OMEGA * c_node / g_p:.2f}, small-signal coupling "
        f"{abs(coupling) * 1e6:.1f} uS at {-math.degrees(cmath.phase(-coupling)):.1f} deg, "
        f"driven coupling {i_c1 / amplitude * 1e6:.1f} uS at {math.degrees(phi):.1f} deg, "
        f"driven node {alone.imag / OMEGA * 1e12:.4f} pF, growth {growth:.3g} /s")
    return params, c_rest, var_table, load_table, {
        "q": OMEGA * c_node / g_p, "c_node": c_node, "c_driven": alone.imag / OMEGA,
        "steps": steps}


def write_parameters(path, run, params, c_rest, var_table, load_table):
    lines = [f"# Generated by benches/model.py at {run.corner}: name, index, value",
             "# Lengths in m, capacitance in F, conductance in S, current in A, angles in rad"]
    lines += [f"{name} 0 {value:.9g}" for name, value in params.items()]
    lines += [f"c_rest {k} {c_rest[k]:.9g}" for k in CODES]
    lines += [f"c_var {volts:g} {farads:.9g}" for volts, farads in var_table]
    lines += [f"c_load {volts:g} {farads:.9g}" for volts, farads in load_table]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model run in Icarus
# ----------------------------------------------------------------------------

def run_model(run, params_file, code, vtune):
    image = run.dir / "model_run.vvp"
    # one image serves every model run of the bench
    if not image.exists():
        compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL),
                                   str(RUN_BENCH)], capture_output=True, text=True)
        if compile_.returncode != 0:
            raise BenchError(f"iverilog failed: {compile_.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params_file}",
                             f"+vtune={vtune}", f"+band={code}"],
                            capture_output=True, text=True, cwd=run.dir)
    (run.dir / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the model run failed; see model_run.log")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(model_\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = {"model_f_hz", "model_amplitude_v", "model_settle_us"}
    if not needed <= set(figures):
        raise BenchError(f"the model run printed no {sorted(needed - set(figures))}")
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def transistor_startup(run, code):
    body = enabled(run, code, VTUNE)
    run.simulate("startup", body + "\n" + transient(STOP, NODES, "startup.txt", maxstep=CORE_STEP),
                 ["startup.txt"])
    wave = run.waveform("startup.txt", NODES, STOP)
    result = oscillation.settled(wave, FINAL, ENABLE)
    if math.isnan(result.frequency):
        raise BenchError("the core did not oscillate in its start-up run")
    return result


def bench(run):
    code, _ = nearest_band(run, VTUNE)
    core = transistor_startup(run, code)
    params, c_rest, var_table, load_table, extra = parameters(run, code, core.amplitude)
    params_file = run.dir / "params.txt"
    write_parameters(params_file, run, params, c_rest, var_table, load_table)
    model = run_model(run, params_file, code, VTUNE)

    # tuning gain of the transistors' short runs against the model's
    low, high = GAIN_VTUNE
    core_gain = (short_frequency(run, code, high, "gain_high") -
                 short_frequency(run, code, low, "gain_low")) / (high - low)
    model_gain = (run_model(run, params_file, code, high)["model_f_hz"] -
                  run_model(run, params_file, code, low)["model_f_hz"]) / (high - low)
    gain_error = 100 * (model_gain / core_gain - 1)
    log(f"model gain {model_gain / 1e6:.2f} MHz/V against the core's {core_gain / 1e6:.2f} MHz/V "
        f"from {low} to {high} V: {gain_error:+.2f}%")

    # the model's tank at vtune 0.6 V, whose resonance the mode runs beside
    f_lc = 1 / (2 * math.pi * math.sqrt(params["l_p"] * model["model_tank_pf"] * 1e-12))

    error = 100 * (model["model_f_hz"] - core.frequency) / core.frequency
    log(f"model {model['model_f_hz'] / 1e6:.3f} MHz against the core's "
        f"{core.frequency / 1e6:.3f} MHz at code {code}: {error:+.3f}%")
    figure("band_code", code)
    figure("freq_error_pct", abs(error))
    figure("freq_error_signed_pct", error)
    figure("core_f_mhz", core.frequency / 1e6, 6)
    figure("model_f_mhz", model["model_f_hz"] / 1e6, 6)
    figure("core_settle_us", min(core.settle, STOP - ENABLE) * 1e6)
    figure("model_settle_us", model["model_settle_us"])
    figure("core_amplitude_v", core.amplitude)
    figure("model_amplitude_v", model["model_amplitude_v"])
    figure("q_loaded", extra["q"])
    figure("coupling_lag_deg", math.degrees(params["phi"]))
    figure("node_pf", extra["c_node"] * 1e12)
    figure("band_step_min_mhz", min(extra["steps"]) / 1e6)
    figure("band_step_max_mhz", max(extra["steps"]) / 1e6)
    figure("node_driven_pf", extra["c_driven"] * 1e12)
    figure("model_tank_pf", model["model_tank_pf"])
    figure("model_m", model["model_m"])
    figure("f_lc_mhz", f_lc / 1e6, 6)
    figure("f_less_f_lc_mhz", (core.frequency - f_lc) / 1e6)
    figure("core_gain_mhz_v", core_gain / 1e6)
    figure("model_gain_mhz_v", model_gain / 1e6)
    figure("gain_error_signed_pct", gain_error)
    figure("gain_error_pct", abs(gain_error))


if __name__ == "__main__":
    main(bench)
