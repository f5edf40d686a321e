# ============================================================================
# noise.py   Leeson estimate of phase noise at 100 kHz
# ============================================================================

import math
import os

import numpy as np

from measure import figures

from .common import BenchError, SEARCH_STOP, figure, fixture, log, main, nearest_band

BOLTZMANN = 1.380649e-23
OFFSET = 100e3
SPAN = (300e6, 500e6)
POINTS = 801


def kelvin():
    return float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15


def tank_response(run, code, replace=None, folder=None):
    """Differential impedance of the I tank with the core off: loaded Q and Rp."""
    body = fixture(run, code, 0.6, 0, 0) + "\niac in ip dc 0 ac 1"
    control = "\n".join([
        f".ac lin {POINTS} {SPAN[0]:g} {SPAN[1]:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        "let zdiff = mag(v(ip)-v(in))",
        "wrdata tank.txt zdiff",
        ".endc",
    ])
    run.simulate("tank", body + "\n" + control, ["tank.txt"], replace=replace, folder=folder)
    table = np.loadtxt(run.dir / (folder or "") / "tank.txt", skiprows=1)
    frequency, impedance = table[:, 0], table[:, 1]
    peak = int(np.argmax(impedance))
    if peak in (0, len(impedance) - 1):
        raise BenchError("tank resonance lies outside the AC span")
    half = impedance[peak] / math.sqrt(2)
    below = np.nonzero(impedance[:peak] < half)[0]
    above = np.nonzero(impedance[peak:] < half)[0]
    if len(below) == 0 or len(above) == 0:
        raise BenchError("tank bandwidth lies outside the AC span")
    lower = np.interp(half, impedance[below[-1]:peak + 1], frequency[below[-1]:peak + 1])
    upper_index = peak + above[0]
    upper = np.interp(half, impedance[upper_index:peak - 1:-1], frequency[upper_index:peak - 1:-1])
    return frequency[peak], frequency[peak] / (upper - lower), impedance[peak]


def noise_current(run, code, frequency):
    """Differential noise current density at the I tank, core on at its operating point."""
    body = fixture(run, code, 0.6, run.vdd, 0) + "\niac in ip dc 0 ac 1"
    control = "\n".join([
        f".noise v(ip,in) iac lin 1 {frequency:g} {frequency:g}",
        ".control",
        "set num_threads=1",
        "run",
        "setplot noise1",
        'echo "onoise $&onoise_spectrum"',
        "ac lin 1 {0:g} {0:g}".format(frequency),
        "let zon = mag(v(ip)-v(in))",
        'echo "zon $&zon"',
        ".endc",
    ])
    text = run.simulate("noise", body + "\n" + control)
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in ("onoise", "zon"):
            values[parts[0]] = float(parts[1])
    if set(values) != {"onoise", "zon"}:
        raise BenchError("the noise run printed no onoise or zon; see noise.log")
    return values["onoise"] / values["zon"]


def bench(run):
    code, frequency = nearest_band(run)
    wave = run.waveform(f"band{code}.txt", ["v(ip)", "v(in)"], SEARCH_STOP)
    settled = wave.window(SEARCH_STOP - 50e-9, SEARCH_STOP)
    swing = figures.amplitude(settled["v(ip)"] - settled["v(in)"])

    f_tank, q_loaded, r_parallel = tank_response(run, code)
    current = noise_current(run, code, f_tank)
    temperature = kelvin()
    factor = current ** 2 / (4 * BOLTZMANN * temperature / r_parallel)
    power = swing ** 2 / (2 * r_parallel)
    leeson = 10 * math.log10(2 * factor * BOLTZMANN * temperature / power
                             * (frequency / (2 * q_loaded * OFFSET)) ** 2)
    log(f"noise: tank {f_tank / 1e6:.2f} MHz, Q {q_loaded:.1f}, Rp {r_parallel:.0f} ohm, "
        f"F {factor:.2f}, swing {swing:.3f} V differential, {power * 1e6:.1f} uW")

    figure("band_code", code)
    figure("tank_q", q_loaded)
    figure("rp_diff_ohm", r_parallel)
    figure("noise_factor", factor)
    figure("pn_100k_dbc_hz", leeson)


if __name__ == "__main__":
    main(bench)
