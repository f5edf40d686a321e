# ============================================================================
# noise.py   Leeson estimate of phase noise at 100 kHz
# ============================================================================

import math
import os
import re

import numpy as np

from measure import figures

from . import netlist, sources
from .common import BenchError, SEARCH_STOP, figure, fixture, log, main, nearest_band

BOLTZMANN = 1.380649e-23
OFFSET = 100e3
SPAN = (300e6, 500e6)
POINTS = 801
BREAKDOWN = ("lag network", "cross-coupled pairs", "coupling pairs", "tails", "inductors",
             "band bank", "varactors", "mixer loads", "squarers", "bench drivers", "other")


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
    """Differential noise current density at the I tank, core on at its operating point.

    Also returns each device's share of the output noise power, by name after onoise_.
    """
    body = fixture(run, code, 0.6, run.vdd, 0) + "\niac in ip dc 0 ac 1"
    control = "\n".join([
        f".noise v(ip,in) iac lin 1 {frequency:g} {frequency:g} 1",
        ".control",
        "set num_threads=1",
        "run",
        "setplot noise1",
        "print all",
        "ac lin 1 {0:g} {0:g}".format(frequency),
        "let zon = mag(v(ip)-v(in))",
        'echo "zon $&zon"',
        ".endc",
    ])
    text = run.simulate("noise", body + "\n" + control)
    terms, impedance = {}, None
    for line in text.splitlines():
        match = re.match(r"\s*onoise_(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            terms[match[1].lower()] = float(match[2])
        elif line.startswith("zon "):
            impedance = float(line.split()[1])
    total = terms.pop("spectrum", None)
    if impedance is None or total is None:
        raise BenchError("the noise run printed no zon or onoise_spectrum; see noise.log")
    return total / impedance, {name: (value / total) ** 2 for name, value in terms.items()}


def device_totals(terms):
    """Terms that are whole devices; a sub-term is its device's name plus _idid, _thermal and so on."""
    def part(name):
        words = name.split("_")
        return any("_".join(words[:cut]) in terms for cut in range(1, len(words)))
    return {name: value for name, value in terms.items() if not part(name)}


def breakdown(devices, shares):
    """Share of the output noise power of each group, from the devices' totals."""
    owners = {}
    for device in devices:
        if device.model in netlist.INNER:
            owners[device.vector.lower()] = device
        elif device.model == "r":
            owners[f"r.{device.path}".lower()] = device
    groups = dict.fromkeys(BREAKDOWN, 0.0)
    strays = []
    for name, share in device_totals(shares).items():
        device = owners.get(name)
        if device is not None:
            groups[sources.device_group(device)] += share
        elif name.startswith("n.xfix.xdrv."):
            groups["bench drivers"] += share
        else:
            groups["other"] += share
            strays.append((share, name))
    whole = sum(groups.values())
    if abs(whole - 1) > 0.01:
        raise BenchError(f"the devices' terms add up to {whole:.4f} of the output noise, not 1")
    if groups["other"] > 0.01:
        raise BenchError(f"{100 * groups['other']:.2f}% of the noise from devices in no group: "
                         + ", ".join(name for _, name in sorted(strays, reverse=True)[:5]))
    for group in BREAKDOWN:
        log(f"noise: {group:20s} {100 * groups[group]:6.2f}%")
    top = sorted(device_totals(shares).items(), key=lambda item: -item[1])[:8]
    log("noise: largest " + ", ".join(f"{name} {100 * share:.1f}%" for name, share in top))
    return groups


def bench(run):
    code, frequency = nearest_band(run)
    wave = run.waveform(f"band{code}.txt", ["v(ip)", "v(in)"], SEARCH_STOP)
    settled = wave.window(SEARCH_STOP - 50e-9, SEARCH_STOP)
    swing = figures.amplitude(settled["v(ip)"] - settled["v(in)"])

    f_tank, q_loaded, r_parallel = tank_response(run, code)
    current, shares = noise_current(run, code, f_tank)
    groups = breakdown(sources.fixture_devices(run), shares)
    temperature = kelvin()
    factor = current ** 2 / (4 * BOLTZMANN * temperature / r_parallel)
    power = swing ** 2 / (2 * r_parallel)
    leeson = 10 * math.log10(2 * factor * BOLTZMANN * temperature / power
                             * (frequency / (2 * q_loaded * OFFSET)) ** 2)
    log(f"noise: tank {f_tank / 1e6:.2f} MHz, Q {q_loaded:.1f}, Rp {r_parallel:.0f} ohm, "
        f"F {factor:.2f}, swing {swing:.3f} V differential, {power * 1e6:.1f} uW; "
        f"Leeson estimate {leeson:.1f} dBc/Hz at 100 kHz")

    figure("band_code", code)
    figure("tank_q", q_loaded)
    figure("rp_diff_ohm", r_parallel)
    figure("noise_factor", factor)
    figure("swing_diff_v", swing)
    figure("signal_power_uw", power * 1e6)
    figure("f_tank_mhz", f_tank / 1e6, 6)
    figure("pn_100k_dbc_hz", leeson)
    for group in BREAKDOWN:
        figure(f"share_{group.replace(' ', '_').replace('-', '_')}_pct", 100 * groups[group], 3)


if __name__ == "__main__":
    main(bench)
