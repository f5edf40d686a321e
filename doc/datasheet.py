#!/usr/bin/env python3
# ============================================================================
# datasheet.py   Akavco datasheet from sign-off runs and the model
# ============================================================================

import argparse
import csv
import dataclasses
import datetime
import io
import json
import math
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import ENABLE  # noqa: E402
from benches.netlist import NetlistError, flatten, lines_of  # noqa: E402
from benches.noise import BREAKDOWN as NOISE_GROUPS  # noqa: E402
from benches.tuning import GRID as TUNING_VTUNE, millivolts  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
CODES = range(8)
SWEEP_VTUNE = np.round(np.arange(0.0, 1.2001, 0.05), 3)
MID_VTUNE = 0.6
VTUNE_FLOOR = 0.2
VTUNE_TOP = 1.0
VDD_MAX = 1.32
OXIDE_RATING_V = 1.65
BAND_MHZ = (401.0, 406.0)

# The off-chip load of one tank node in every fixture, and the frequency at which its Q is given.
TANK = ROOT / "benches/include/tank.sp"
TANK_Q_MHZ = 403.0

# The varactor's gate-to-well voltage at vtune 0.2 V at the crossing of benches/crossings.toml
# with the highest supply and the lowest temperature, from the second core's tuning bench on
# its extracted netlist (design notes, section 7.8). The crossing runs are outside CI, so the
# figure is written here with its code; its conditions are read from that file.
CROSSINGS = ROOT / "benches/crossings.toml"
COLD_OXIDE = {"crossing": "fast_cold", "code": 5, "vox_v": 1.676}
NODES = ("v(ip)", "v(in)", "v(qp)", "v(qn)")

# A partial or early run is no source for a datasheet.
VERDICTS = ("PASS", "OPEN", "FAIL")

# The drawn core's outline, held to the area that the core's run reports.
CORE_SIZE_UM = (348.3, 198.7)
AREA_TOLERANCE = 1e-3

# The window is 16 cycles of the 5 MHz reference on I divided by 8.
WINDOW_US = 16 / 5.0
COUNT_MHZ = 8 / WINDOW_US
COUNT_US = WINDOW_US / 8

DPI = 80
PALETTE = 128
STATISTIC_OUTPUTS = {"mean": 1, "sigma": 1, "sigma/mean": 1, "3sigma": 2}


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(value, digits=4):
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits - 1}e}"
    return text


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {shown(path)}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Configurations and their rows
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    origin: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = ()
    reason: str = ""
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}{unit}"
        if self.min is not None:
            return f"at least {number(self.min)}{unit}"
        if self.max is not None:
            return f"at most {number(self.max)}{unit}"
        return "none"

    def within(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclasses.dataclass
class Config:
    name: str
    path: Path
    corners: list
    rows: list
    benches: dict
    cells: dict


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)} is not valid TOML: {error}") from None


def read_config(path):
    """The configuration with its included files. Rows of a limits file are the specification's."""
    path = Path(path)
    settings = read_toml(path)
    corners, rows, benches, cells = [], [], {}, {}
    includes = settings.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        part = read_config(ROOT / included)
        corners += part.corners
        rows += part.rows
        benches |= part.benches
        cells |= part.cells
    origin = "specification" if path.name.endswith(".limits.toml") else "project"
    corners += settings.get("corner", [])
    fields = {field.name for field in dataclasses.fields(Row)} - {"origin"}
    for entry in settings.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{shown(path)}: a [[spec]] row has no name or figure")
        known = {key: value for key, value in entry.items() if key in fields}
        known["corners"] = tuple(known.get("corners", ()))
        rows.append(Row(origin=origin, **known))
    benches |= {entry["name"]: entry for entry in settings.get("bench", [])}
    cells |= {entry["name"]: entry for entry in settings.get("cell", [])}
    return Config(settings.get("name", path.name.removesuffix(".toml")), path, corners, rows,
                  benches, cells)


def row_named(config, name):
    for row in config.rows:
        if row.name == name:
            return row
    raise DatasheetError(f"{shown(config.path)} has no row {name}")


def row_corners(config, row):
    if row.corners:
        return list(row.corners)
    names = [corner["name"] for corner in config.corners]
    return ["typical"] if row.samples else names


def netlist_of(config, bench):
    """Which netlists a bench simulates, in the words of the datasheet."""
    if bench == "model":
        return "model against extracted core"
    entry = config.benches.get(bench)
    if entry is None:
        return "not built"
    extracted = [name for name, cell in config.cells.items() if "extracted" in cell]
    if "deck" in entry:
        deck = read_text(ROOT / entry["deck"], f"deck of bench {bench}")
        used = [name for name in extracted if re.search(rf"(?im)^x\S*\s.*\b{name}\b", deck)]
        return "extracted core" if used else "schematic"
    held = entry.get("cell", [])
    held = [held] if isinstance(held, str) else held
    if not held:
        return "no transistor netlist"
    if not any(name in extracted for name in held):
        return "schematic"
    plain = [name for name in held if name not in extracted]
    if not plain:
        return "extracted core"
    if plain == ["squarer"]:
        return "extracted core, schematic squarers"
    return "extracted core, schematic test path"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    folder: Path
    report: dict
    values: dict
    config: Config

    @property
    def name(self):
        return self.report["name"]

    @property
    def date(self):
        if "commit" in self.report:
            return f"commit {self.report['commit']}"
        stamp = (self.folder / "report.json").stat().st_mtime
        moment = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
        return "report.json of " + moment.strftime("%Y-%m-%d %H:%M UTC")

    @property
    def label(self):
        return (f"signoff run {shown(self.config.path)} (folder {shown(self.folder)}, "
                f"{self.date}, SIGNOFF {self.report['verdict']})")

    def check(self, name):
        try:
            return self.report["checks"][name]
        except KeyError:
            raise DatasheetError(f"{shown(self.folder)}/report.json has no check {name!r}") from None

    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"no run folder {shown(folder)}")
        return folder

    def figures(self, bench, corner):
        return read_figures(self.bench_folder(bench, corner) / "figures.txt")


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)} is not valid JSON: {error}") from None
    for key in ("name", "verdict", "checks", "figures", "not_run"):
        if key not in report:
            raise DatasheetError(f"{shown(path)} has no {key!r} section")
    if report.get("early"):
        raise DatasheetError(f"{shown(path)} is from an early run")
    if report["not_run"] or report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{shown(path)} is SIGNOFF {report['verdict']}, not a run of every check")
    for name, check in report["checks"].items():
        for key in ("status", "items", "notes"):
            if key not in check:
                raise DatasheetError(f"{shown(path)}: check {name} has no {key!r} section")
        for item in check["items"]:
            if not {"name", "status", "text"} <= set(item):
                raise DatasheetError(f"{shown(path)}: an item of check {name} lacks its name, status or text")
    return report


def read_values(path):
    """{row: [(where, value)]} from the table that signoff leaves for datasheets."""
    text = read_text(path, "value table")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{shown(path)} does not start with row,where,value,unit,netlist")
    values = {}
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            row, where, value = line[0], line[1], float(line[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{shown(path)}:{line_number}: unreadable line {','.join(line)!r}") from None
        if len(line) != 5 or not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}:{line_number}: unreadable line {','.join(line)!r}")
        values.setdefault(row, []).append((where, value))
    return values


def read_figures(path):
    """name = number lines, as the benches print them."""
    figures = {}
    for line_number, line in enumerate(read_text(path, "figures").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}:{line_number}: not a figure: {line.strip()!r}")
        figures[match[1]] = value
    return figures


def need(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{shown(path)} has no figure {name}")
    return figures[name]


def open_run(folder, config_path=None):
    folder = Path(folder)
    report = read_report(folder)
    config = read_config(config_path or ROOT / "signoff" / f"{report['name']}.toml")
    names = [corner["name"] for corner in config.corners]
    if names != list(CORNERS):
        raise DatasheetError(f"{shown(config.path)} has the corners {names}, not {list(CORNERS)}")
    return Run(folder, report, read_values(folder / "spec/values.csv"), config)


ISF_GROUPS = ("tank loss", "cross-coupled pairs", "coupling pairs", "lag network", "tails",
              "band bank", "mixer loads", "squarers")
ISF_RUNS = [(corner, "extracted") for corner in CORNERS] + [("typical", "schematic")]


def read_isf(path):
    """The ISF record that make isf writes: {(corner, netlist): run}, and the record's header."""
    try:
        record = tomllib.loads(read_text(path, "ISF record"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)} is not valid TOML: {error}") from None
    for key in ("commit", "startup_cpu_s"):
        if key not in record:
            raise DatasheetError(f"{shown(path)} has no {key}")
    runs = {}
    for entry in record.get("run", []):
        key = (entry.get("corner"), entry.get("netlist"))
        if key in runs:
            raise DatasheetError(f"{shown(path)} holds two runs of {key[0]} on the {key[1]} netlist")
        figures = entry.get("figures", {})
        for name, value in figures.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{shown(path)}: {key[0]} {name} is not a figure: {value!r}")
        runs[key] = entry
    missing = [f"{corner} ({netlist})" for corner, netlist in ISF_RUNS if (corner, netlist) not in runs]
    if missing:
        raise DatasheetError(f"{shown(path)} has no ISF run at {', '.join(missing)}")
    return record, runs


def isf_figure(entry, name, path):
    figures = entry["figures"]
    if name not in figures:
        raise DatasheetError(f"{shown(path)}: the {entry['corner']} run has no figure {name}")
    return figures[name]


def read_pending(path):
    """{key: reason}, read as signoff reads its list of open items."""
    pending = {}
    for line in read_text(path, "list of open items").split("\n"):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1) + [""]
        reason = words[1].strip(" \t\r|#")
        if not reason:
            raise DatasheetError(f"{shown(path)}: {words[0]} has no reason")
        pending[words[0]] = reason
    return pending


# ----------------------------------------------------------------------------
# Model sweep and parameters
# ----------------------------------------------------------------------------

def read_sweep(path):
    """{corner: {code: frequencies in MHz at SWEEP_VTUNE}} for the three corners."""
    lines = list(csv.reader(read_text(path, "model sweep").splitlines()))
    if not lines or lines[0] != ["corner", "code", "vtune_v", "f_mhz"]:
        raise DatasheetError(f"{shown(path)} does not start with corner,code,vtune_v,f_mhz")
    points = {}
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            corner, code, vtune, frequency = line[0], int(line[1]), float(line[2]), float(line[3])
        except (IndexError, ValueError):
            raise DatasheetError(f"{shown(path)}:{line_number}: unreadable line {','.join(line)!r}") from None
        if len(line) != 4 or not (math.isfinite(frequency) and frequency > 0):
            raise DatasheetError(f"{shown(path)}:{line_number}: unreadable line {','.join(line)!r}")
        points[(corner, code, round(vtune, 3))] = frequency
    sweep = {}
    for corner in CORNERS:
        sweep[corner] = {}
        for code in CODES:
            missing = [v for v in SWEEP_VTUNE if (corner, code, v) not in points]
            if missing:
                raise DatasheetError(f"{shown(path)} has no point at {corner}, code {code}, "
                                     f"vtune {missing[0]:g} V")
            sweep[corner][code] = np.array([points[(corner, code, v)] for v in SWEEP_VTUNE])
    return sweep


MODEL_PARAMETERS = [
    ("l_p", "Inductor half, parallel L", "nH", 1e9),
    ("n_var", "Varactors a node", "", 1),
    ("g_p", "Node loss conductance", "uS", 1e6),
    ("i_c1", "Coupling current, fundamental", "uA", 1e6),
    ("phi", "Coupling lag", "deg", 180 / math.pi),
    ("growth", "Small-signal growth rate", "1/us", 1e-6),
    ("a_final", "Settled amplitude", "V", 1),
]


def read_parameters(path, corner):
    """Scalars of one corner's model parameter file, and c_rest by band code."""
    text = read_text(path, "model parameters")
    scalars, rest = {}, {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            made = re.search(r"Generated by .* at (\w+)", line)
            if made and made[1] != corner:
                raise DatasheetError(f"{shown(path)} was made at {made[1]}, not {corner}")
            continue
        if not line.strip():
            continue
        words = line.split()
        try:
            key, index, value = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{shown(path)}:{line_number}: unreadable line {line.strip()!r}") from None
        if len(words) != 3 or not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}:{line_number}: unreadable line {line.strip()!r}")
        if key == "c_rest":
            rest[int(index)] = value
        elif key not in ("c_var", "c_load"):
            scalars[key] = value
    for key, *_ in MODEL_PARAMETERS:
        if key not in scalars:
            raise DatasheetError(f"{shown(path)} has no parameter {key}")
    if sorted(rest) != list(CODES):
        raise DatasheetError(f"{shown(path)} lacks c_rest for some band codes")
    return scalars, rest


# ----------------------------------------------------------------------------
# Rows: values, status and summary
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    row: Row
    entries: list
    status: str
    text: str = ""

    @property
    def measured(self):
        return bool(self.entries)


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def summarize(row, entries, corners):
    """Least, typical and greatest of a row's values, and the conditions they cover.

    Typical is a list: the value at the typical corner, the mean of the seeds, or several
    values where a bench printed its figure more than once.
    """
    values = [value for _, value in entries]
    found = [corner_of(where) for where, _ in entries]
    if row.samples and row.statistic != "worst":
        wanted = STATISTIC_OUTPUTS[row.statistic]
    else:
        wanted = row.samples or 1
    for corner in corners:
        if found.count(corner) < wanted:
            raise DatasheetError(f"row {row.name} has {found.count(corner)} of its {wanted} "
                                 f"values at {corner}")
    unknown = sorted(set(found) - set(corners))
    if unknown:
        raise DatasheetError(f"row {row.name} has values at {', '.join(unknown)}, outside its corners")

    mean = [sum(values) / len(values)]
    if row.samples and row.statistic == "3sigma":
        return min(values), mean, max(values), f"{corners[0]}, {row.samples} seeds, mean and 3 sigma"
    if row.samples and row.statistic != "worst":
        return min(values), mean, max(values), f"{corners[0]}, {row.samples} seeds, {row.statistic}"
    if row.samples:
        return min(values), mean, max(values), f"{corners[0]}, {row.samples} seeds (typ is the mean)"
    typical = sorted(value for where, value in entries if corner_of(where) == "typical")
    conditions = "every corner" if list(corners) == list(CORNERS) else f"{', '.join(corners)} only"
    return min(values), typical, max(values), conditions


def judge(config, report, values):
    """A Result for every row of the configuration, or an error where a figure is absent."""
    spec = report["checks"].get("spec")
    if spec is None:
        raise DatasheetError(f"the report of {config.name} has no spec check")
    items = {item["name"]: item for item in spec["items"]}
    if "run" in items and items["run"]["status"] != "pass":
        raise DatasheetError(f"the spec check of {config.name} did not run: {items['run']['text']}")
    results = []
    for row in config.rows:
        entries = values.get(row.name, [])
        if row.stretch:
            if not entries:
                raise DatasheetError(f"stretch row {row.name} of {config.name} has no figure")
            worst = [value for _, value in entries]
            status = "met (stretch)" if all(map(row.within, worst)) else "missed (stretch, gates nothing)"
            results.append(Result(row, entries, status, row.reason))
            continue
        item = items.get(row.name)
        if item is None:
            raise DatasheetError(f"the report of {config.name} has no item for row {row.name}")
        pending = item.get("pending", "")
        if item["status"] == "pass":
            if not entries:
                raise DatasheetError(f"row {row.name} of {config.name} passed with no figure in values.csv")
            status = "met"
        elif entries:
            status = "missed, open" if pending else "missed"
        elif pending:
            status = "not run, open" if item["status"] == "error" else "not measured, open"
        else:
            raise DatasheetError(f"row {row.name} of {config.name} has no figure and no pending "
                                 f"reason: {item['text']}")
        results.append(Result(row, entries, status, item["text"]))
    return results


def characteristic(config, result):
    """One line of an electrical characteristics table."""
    row = result.row
    corners = row_corners(config, row)
    if result.measured:
        least, typical, greatest, conditions = summarize(row, result.entries, corners)
        if not typical:
            middle = "not at typical"
        elif len(typical) == 1:
            middle = with_unit(typical[0], row.unit)
        else:
            middle = f"{number(typical[0])} to {with_unit(typical[-1], row.unit)}"
        cells = [with_unit(least, row.unit), middle, with_unit(greatest, row.unit)]
    else:
        conditions = "every corner" if list(corners) == list(CORNERS) else f"{', '.join(corners)} only"
        cells = ["not measured"] * 3
    return [row.name, row.about or row.name, conditions, *cells, row.limit,
            netlist_of(config, row.bench), result.status]


# ----------------------------------------------------------------------------
# Open items against the reports
# ----------------------------------------------------------------------------

def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def open_items(pending, runs):
    """(key, status, reason) of every pending row, checked against the reports it names."""
    found, covered = [], set()
    for key, reason in pending.items():
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        chosen = [run for run in runs if check and matches(name, run.name)]
        if not check:
            found.append((key, "project item", reason))
            continue
        if not chosen:
            found.append((key, "another configuration", reason))
            continue
        statuses = []
        for run in chosen:
            held = run.report["checks"].get(check, {"items": []})["items"]
            for entry in held:
                if not (matches(item or "*", entry["name"]) and "pending" in entry):
                    continue
                if entry["pending"] != reason:
                    raise DatasheetError(f"the reason of {key} in the list of open items differs "
                                         f"from {shown(run.folder)}/report.json; run signoff again")
                covered.add((run.name, check, entry["name"]))
                if check != "spec":
                    statuses.append("failed")
                elif entry["name"] in run.values:
                    statuses.append("missed")
                else:
                    statuses.append("not run" if entry["status"] == "error" else "not measured")
        if not statuses:
            names = ", ".join(run.name for run in chosen)
            raise DatasheetError(f"the pending row {key} covers nothing in the report of {names}; "
                                 "remove the row or run signoff again")
        found.append((key, ", ".join(dict.fromkeys(statuses)), reason))
    for run in runs:
        for check, body in run.report["checks"].items():
            for entry in body["items"]:
                if "pending" in entry and (run.name, check, entry["name"]) not in covered:
                    raise DatasheetError(f"{run.name}:{check}:{entry['name']} is open in "
                                         f"{shown(run.folder)}/report.json and not in the list "
                                         "of open items")
    return found


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def plain(text):
    """Cell text with reStructuredText's inline markup and list starts escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", str(text).strip().replace("\n", " "))
    # Underscores inside a word are plain text, and only one at a word's end makes a reference.
    text = re.sub(r"(?<![\w\\])_|_(?![\w])", r"\\_", text)
    if re.match(r"(\(?\w{1,3}[.)]|#\.|[-+]|\.\.)(\s|$)", text):
        text = "\\" + text
    return text


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for line in [header, *lines]:
        if len(line) != len(header):
            raise DatasheetError(f"a table line has {len(line)} cells against {len(header)}")
        for index, cell in enumerate(line):
            if not str(cell).strip():
                raise DatasheetError(f"a blank cell under {header[index]!r}")
            text.append(("   * - " if index == 0 else "     - ") + plain(cell))
    return "\n".join(text) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def figure_block(name, caption, width="100%"):
    return f".. figure:: {name}\n   :width: {width}\n\n   {caption}\n"


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "lines.linewidth": 1.0})
    return plt


def save(plt, figure, path):
    """Write the plot with an adaptive palette, which keeps line plots to a few tens of kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    picture.save(path, optimize=True)


def plot_tuning(path, sweep, points):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True, layout="constrained")
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    for axis, corner in zip(axes, CORNERS):
        code, mids, curve = points[corner]
        axis.axhspan(*BAND_MHZ, color="0.88", zorder=0)
        axis.axvline(0.2, color="0.6", linestyle=":")
        axis.axvline(1.0, color="0.6", linestyle=":")
        for other in CODES:
            axis.plot(SWEEP_VTUNE, sweep[corner][other], color=colours[other])
            axis.annotate(str(other), (SWEEP_VTUNE[-1], sweep[corner][other][-1]),
                          xytext=(2, 0), textcoords="offset points", va="center", fontsize=6)
        axis.scatter([MID_VTUNE] * len(CODES), [mids[other] for other in CODES],
                     facecolors="none", edgecolors="black", s=16, zorder=3,
                     label="extracted core, 0.6 V")
        axis.scatter(TUNING_VTUNE, curve, color="red", marker="s",
                     s=10, zorder=4, label=f"extracted core, code {code}")
        axis.set_title(f"{corner}, code {code} chosen")
        axis.set_xlabel("vtune (V)")
        axis.set_xlim(0, 1.3)
        axis.grid(alpha=0.3)
        axis.legend(loc="lower right")
    axes[0].set_ylabel("frequency (MHz)")
    save(plt, figure, path)


def envelope(wave, width=3e-9):
    """Peak amplitude of half of each differential tank voltage, over windows of about one cycle.

    The enable edge moves the common mode of every node by tens of mV, so single-ended windows
    would show that step as amplitude. Half the differential voltage is the single-ended swing
    of a balanced tank and is free of it.
    """
    halves = {"I": (wave["v(ip)"] - wave["v(in)"]) / 2, "Q": (wave["v(qp)"] - wave["v(qn)"]) / 2}
    edges = np.arange(wave.time[0], wave.time[-1], width)
    index = np.searchsorted(wave.time, edges)
    middles, amplitudes = [], {name: [] for name in halves}
    for start, stop in zip(index[:-1], index[1:]):
        if stop - start < 2:
            continue
        middles.append(wave.time[start:stop].mean())
        for name, value in halves.items():
            amplitudes[name].append(np.ptp(value[start:stop]) / 2)
    return np.array(middles), {name: np.array(value) for name, value in amplitudes.items()}


def plot_startup(path, wave, enable_us, settle_us, limit):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.2), layout="constrained")
    middles, amplitudes = envelope(wave)
    after = middles > enable_us * 1e-6
    labels = {"I": "I, (ip - in) / 2", "Q": "Q, (qp - qn) / 2"}
    for name, value in amplitudes.items():
        axis.semilogy(middles[after] * 1e6, value[after], label=labels[name])
    least = min(value[after][value[after] > 0].min() for value in amplitudes.values())
    axis.axvline(enable_us, color="0.5", linestyle=":", label="en rises")
    axis.axvline(enable_us + settle_us, color="black", linestyle="--",
                 label=f"settled, {number(settle_us, 3)} us after en")
    axis.axhline(limit, color="red", linestyle="--", label=f"{number(limit)} V amplitude limit")
    span = max(5 * settle_us, 0.2)
    axis.set_ylim(max(least / 3, 1e-7), 2)
    axis.set_xlim(enable_us - 0.02, enable_us + span)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("peak amplitude (V)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower right", ncol=2)
    save(plt, figure, path)
    return span


def plot_corners(path, table, supply_typical, current_limit, swing_limit):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.0), layout="constrained")
    x = np.arange(len(CORNERS))
    left.plot(x, [table[c]["idd"] for c in CORNERS], "o-", label="whole macro, normal mode")
    left.plot([0], [supply_typical], "s", color="black", label="supply bench, 403 MHz")
    left.axhline(current_limit, color="red", linestyle="--", label="limit at typical")
    left.set_ylabel("supply current (mA)")
    left.set_ylim(0, max(current_limit, *(table[c]["idd"] for c in CORNERS)) * 1.15)
    for key, label in (("startup", "start-up, smallest node"), ("lo", "whole macro, LO swing"),
                       ("core", "drawn core alone")):
        right.plot(x, [table[c][key] for c in CORNERS], "o-", label=label)
    right.axhline(swing_limit, color="red", linestyle="--", label="limit")
    right.set_ylabel("peak amplitude (V)")
    right.set_ylim(bottom=0)
    for axis in (left, right):
        axis.set_xticks(x, CORNERS)
        axis.grid(alpha=0.3)
        axis.legend(loc="lower right")
    save(plt, figure, path)


# ----------------------------------------------------------------------------
# Document text
# ----------------------------------------------------------------------------

BLOCK_DIAGRAM = r"""
        vdd (centre taps)                                  vdd (centre taps)
      L 50n     L 50n                                    L 50n     L 50n
         |        |                                         |        |
  ip o---+--------+---  I tank ------------- Q tank  --------+--------+---o qp
  in o---+  varactors, band bank       varactors, band bank  +------------o qn
         |  cross-coupled pair  <-- in/ip --+   +-- qp/qn --> coupling pair (lag)
         |  coupling pair (lag) <-- qp/qn --+---+-- in/ip --> cross-coupled pair
         |  rppd tails, enable switches           rppd tails, enable switches
         |                                                   |
     squarer(ip)  squarer(in)                     squarer(qp)  squarer(qn)
         |          (replica load)                 (replica load)  |
     tspc_div8 --> div_out                         tspc_dff D <----+
         +------------------------------------->   tspc_dff clk --> order_out
                                                        |
                 akavco_test (SystemVerilog): ref_clk 5 MHz, start,
                 count[7:0] at 2.5 MHz a count, order, done
"""

MACRO_PORTS = [
    ("ip, in, qp, qn", "inout", "Tank nodes, to the outer ends of the inductors and to the mixer gates"),
    ("vtune", "input", "Tuning voltage, 0.2 to 1.0 V, with no on-chip series resistor"),
    ("en", "input", "Enable, active high. Low cuts every tail and the bank bias"),
    ("band[2:0]", "input", "Band code, static. A higher code adds capacitance and lowers the frequency"),
    ("test_en", "input", "Powers the squarers, the divider and the order sampler"),
    ("div_out", "output", "I divided by 8"),
    ("order_out", "output", "Squared qn sampled on the rising edge of squared ip (1 when I leads Q)"),
    ("vdd, vss", "supply", "1.08 to 1.32 V. The inductor centre taps are on the same filtered supply"),
]

LOGIC_PORTS = [
    ("ref_clk", "input", "5 MHz reference"),
    ("rst_n", "input", "Asynchronous reset, active low"),
    ("start", "input", "Asynchronous. A rising edge starts a measurement only if start was low at a "
     "rising edge of ref_clk before it, so start must be low for at least one full reference "
     "cycle (200 ns) before it rises. An edge during a measurement is ignored"),
    ("div_clk", "input", "From div_out"),
    ("order_in", "input", "From order_out"),
    ("count[7:0]", "output", "div_clk edges in 16 reference cycles (2.5 MHz a count), saturating at 255"),
    ("order", "output", "Synchronised order bit, captured with the count"),
    ("done", "output", "High from the capture until the next accepted start or a reset"),
    ("window", "output", "High during the 16 reference cycles of the count window"),
]


def expand(ports):
    names = []
    for group, *_ in ports:
        for name in group.split(", "):
            bus = re.fullmatch(r"(\w+)\[(\d+):0\]", name)
            names += [f"{bus[1]}{bit}" for bit in range(int(bus[2]) + 1)] if bus else [name]
    return sorted(names)


def check_ports():
    """The port tables must name exactly the ports of the macro's netlist and of the test logic."""
    netlist = read_text(ROOT / "cells/akavco.spice", "macro netlist")
    header = re.search(r"(?im)^\.subckt\s+akavco\s+(.*(?:\n\+.*)*)", netlist)
    rtl = read_text(ROOT / "rtl/akavco_test.sv", "test logic")
    module = re.search(r"module\s+akavco_test\s*\((.*?)\);", rtl, re.S)
    if not header or not module:
        raise DatasheetError("cannot find the port lists of akavco and akavco_test")
    macro = sorted(header[1].replace("\n+", " ").split())
    logic = []
    for match in re.finditer(r"logic\s*(?:\[(\d+):0\])?\s*(\w+)", module[1]):
        top, name = match[1], match[2]
        logic += [f"{name}{bit}" for bit in range(int(top) + 1)] if top else [name]
    for table, ports, where in ((MACRO_PORTS, macro, "cells/akavco.spice"),
                                (LOGIC_PORTS, sorted(logic), "rtl/akavco_test.sv")):
        if expand(table) != ports:
            raise DatasheetError(f"the port table differs from {where}: {ports}")


def port_table(ports):
    return list_table(["Port", "Direction", "Function"], [list(port) for port in ports], [20, 12, 68])


def corner_table(config):
    lines = []
    for corner in config.corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.2f} V",
                      f"{corner['temp']} C", passives or "typical"])
    return list_table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


CHARACTERISTIC_HEADER = ["Row", "Parameter", "Conditions", "Min", "Typ", "Max", "Limit",
                         "Netlist", "Status"]
CHARACTERISTIC_WIDTHS = [12, 26, 10, 8, 8, 8, 9, 10, 9]


def characteristics_table(config, results):
    return list_table(CHARACTERISTIC_HEADER, [characteristic(config, r) for r in results],
                      CHARACTERISTIC_WIDTHS)


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Inputs:
    macro: Run
    core: Run
    sweep: dict
    sweep_path: Path
    parameters: dict
    parameter_folder: Path
    pending: dict
    pending_path: Path
    layout: Path
    isf: tuple = None
    isf_path: Path = None


def tuning_points(run):
    """{corner: (chosen code, {code: MHz at 0.6 V}, [MHz on the tuning grid])}."""
    points = {}
    for corner in CORNERS:
        path = run.bench_folder("tuning", corner) / "figures.txt"
        figures = read_figures(path)
        code = need(figures, "band_code", path)
        if code != int(code) or int(code) not in CODES:
            raise DatasheetError(f"{shown(path)}: band_code {code} is no band code")
        mids = {other: need(figures, f"f_code{other}_mid_mhz", path) for other in CODES}
        curve = [need(figures, f"f_vtune_{millivolts(vtune)}_mhz", path) for vtune in TUNING_VTUNE]
        points[corner] = (int(code), mids, curve)
    return points


def inductor_sentence():
    half, q, pad, gates, width, length = tank_load()
    count = {1: "one", 2: "two", 3: "three", 4: "four"}.get(gates, str(gates))
    return (f"The macro is characterised with {number(2 * half)} nH across each tank, as two "
            f"uncoupled {number(half)} nH halves (halves coupled by k put {number(2 * half)}"
            "(1 + k) nH across it and lower the band by 1/sqrt(1 + k)), each with a Q of "
            f"{number(q, 3)} at {number(TANK_Q_MHZ)} MHz, and with a {number(pad)} pF pad and the "
            f"gates of {count} {number(width)}/{number(length)} um mixer switches on each tank "
            "node.")


def tank_load():
    """The inductor half and the node load of one tank node, as every fixture holds them.

    Returns the half's inductance in nH, its Q at TANK_Q_MHZ, the pad in pF, and the count,
    width and length in um of the mixer switches whose gates sit on the node.
    """
    try:
        devices = flatten(read_text(TANK, "tank netlist"), "akavco_tank",
                          ["node", "tap", "vmix"], "x")
    except NetlistError as error:
        raise DatasheetError(f"{shown(TANK)}: {error}") from None
    inductors = [device for device in devices if device.model == "l"]
    resistors = [device for device in devices if device.model == "r"
                 and device.parent == "akavco_inductor"]
    pads = [device for device in devices if device.model == "cparasitic"]
    gates = [device for device in devices if device.model == "sg13_lv_nmos"
             and device.nodes["g"] == "node"]
    if len(inductors) != 1 or len(resistors) != 1 or len(pads) != 1 or not gates:
        raise DatasheetError(f"{shown(TANK)} does not hold one inductor with one series "
                             "resistor, one pad and the mixer gates on each tank node")
    # The halves are called uncoupled: no fixture beside the tank may couple them.
    for path in sorted(TANK.parent.glob("*.sp")):
        if any(line[0] in "kK" for line in lines_of(read_text(path, "fixture"))):
            raise DatasheetError(f"{shown(path)} couples inductors, which the datasheet calls "
                                 "uncoupled")
    sizes = {(device.params.get("w"), device.params.get("l")) for device in gates}
    if len(sizes) != 1 or not all(isinstance(size, float) for size in next(iter(sizes))):
        raise DatasheetError(f"{shown(TANK)}: the mixer switches differ or give no size")
    width, length = next(iter(sizes))
    pad = pads[0].params.get("c")
    if not isinstance(pad, float):
        raise DatasheetError(f"{shown(TANK)}: the pad gives no capacitance")
    henry = inductors[0].value
    q = 2 * math.pi * TANK_Q_MHZ * 1e6 * henry / resistors[0].value
    return henry * 1e9, q, pad * 1e12, len(gates), width * 1e6, length * 1e6


def section_description(inputs, points):
    figures = inputs.macro.figures("tuning", "typical")
    code = points["typical"][0]
    path = inputs.macro.bench_folder("tuning", "typical") / "figures.txt"
    mid, low, high = (need(figures, name, path) for name in ("f_mid_mhz", "f_low_mhz", "f_high_mhz"))
    return "\n".join([
        heading("1. Description and block diagram", "="),
        "Akavco is a quadrature LC VCO hard macro in IHP SG13G2 for a MedRadio receiver in the "
        "401 to 406 MHz band. Two NMOS cross-coupled oscillators on off-chip centre-tapped "
        "inductors are coupled in parallel. The coupling path carries a deliberate phase lag, so "
        "that only the mode with I leading Q can win at start-up. The tank nodes drive the switch "
        "gates of the receive mixer directly.",
        "",
        inductor_sentence(),
        "",
        "Each pair draws its current through an rppd tail resistor behind an enable switch. The "
        "frequency is tuned by thin-oxide PMOS varactors on vtune and set coarsely by a 3-bit "
        "cap_cmim band bank. A test path of four squarers, a divide-by-8 and an order sampler "
        "lets a tester read the frequency and the quadrature order through the synthesised test "
        "logic, which is placed beside the macro.",
        "",
        f"At the typical corner the tuning bench chose band code {code}, which runs at "
        f"{number(mid)} MHz at vtune 0.6 V and covers {number(low)} to {number(high)} MHz over "
        "vtune 0.2 to 1.0 V on the extracted core (section 4.1).",
        "",
        "The block diagram below shows both tanks, the test path and the test logic.",
        "",
        "::",
        BLOCK_DIAGRAM,
    ])


def section_ports():
    check_ports()
    return "\n".join([
        heading("2. Ports", "="),
        "The macro has the ports listed below.",
        "",
        port_table(MACRO_PORTS),
        "The test logic (``akavco_test``) is a separate synthesised block beside the macro, with "
        "the ports listed below.",
        "",
        port_table(LOGIC_PORTS),
    ])


def tuning_limits(run):
    """{corner: figures} of the tuning bench that the ratings and the loop rely on."""
    names = ("stress_low_varactor_vox_v", "stress_max_v", "sign_kept_to_v", "kvco_min_mhz_v",
             "kvco_max_mhz_v")
    limits = {}
    for corner in CORNERS:
        path = run.bench_folder("tuning", corner) / "figures.txt"
        figures = read_figures(path)
        limits[corner] = {name: need(figures, name, path) for name in names}
    return limits


def cold_crossing():
    """The conditions of the crossing at which the varactor passes the PDK's rating."""
    for corner in read_toml(CROSSINGS).get("corner", []):
        if corner.get("name") == COLD_OXIDE["crossing"]:
            break
    else:
        raise DatasheetError(f"{shown(CROSSINGS)} has no crossing {COLD_OXIDE['crossing']}")
    if corner.get("vdd") != VDD_MAX or not corner.get("temp", 0) < 0:
        raise DatasheetError(f"the crossing {COLD_OXIDE['crossing']} of {shown(CROSSINGS)} is not "
                             f"at {VDD_MAX:.2f} V in the cold")
    return corner


def section_ratings(inputs):
    limits = tuning_limits(inputs.macro)
    worst = max(CORNERS, key=lambda corner: limits[corner]["stress_low_varactor_vox_v"])
    oxide = limits[worst]["stress_low_varactor_vox_v"]
    floor_reached = VTUNE_FLOOR - (OXIDE_RATING_V - oxide)
    ceiling = min(limits[corner]["sign_kept_to_v"] for corner in CORNERS)
    lowest = [corner for corner in CORNERS if limits[corner]["sign_kept_to_v"] == ceiling]
    flattest = min(CORNERS, key=lambda corner: limits[corner]["kvco_min_mhz_v"])
    label = inputs.macro.label
    cold = cold_crossing()
    ratings = [
        ["vdd (macro pin and centre taps)", "en high", "none", f"{VDD_MAX:.2f} V",
         f"The varactor's gate-to-well voltage at vtune {VTUNE_FLOOR} V reaches {number(oxide)} V "
         f"at {worst}, the highest of the three locked corners, against the PDK's "
         f"{OXIDE_RATING_V} V, and rises with the supply one for one"],
        ["vdd (macro pin and centre taps)", "en low", "none", f"{OXIDE_RATING_V} V",
         "With no swing no thin-oxide device sees more than the supply"],
        ["vtune", "en high", f"{VTUNE_FLOOR} V", "vdd",
         f"The gate-to-well voltage rises one for one as vtune falls, so at {worst} it passes the "
         f"PDK's rating below about {floor_reached:.2f} V. At vdd {VDD_MAX:.2f} V in the cold it "
         f"is over the rating already at {VTUNE_FLOOR} V"],
        ["vtune", "en low", "0 V", "vdd", "With no swing the varactor sees vdd less vtune"],
        ["en, test_en, band[2:0]", "any", "0 V", "vdd", "Thin-oxide gate inputs"],
        ["ip, in, qp, qn", "any", "not driven", "not driven",
         "Set by the core about vdd, never driven from outside"],
        ["div_out, order_out", "any", "not driven", "not driven", "Outputs"],
        ["Junction temperature", "operating", "-20 C", "85 C",
         f"The characterised range. The PDK's {OXIDE_RATING_V} V gate rating holds up to 125 C"],
    ]
    return "\n".join([
        heading("2.1 Absolute maximum ratings", "-"),
        "The ratings below keep every thin-oxide device within the PDK's gate rating of "
        f"{OXIDE_RATING_V} V (SG13G2 Process Specification, sections 2.1 and 2.2), except with "
        f"en high at vdd {VDD_MAX:.2f} V in the cold, where the varactor's gate-to-well voltage "
        f"passes it at vtune {VTUNE_FLOOR} V. Fast parts read {number(COLD_OXIDE['vox_v'])} V "
        f"there ({cold['process']}, {cold['res']} passives, {cold['vdd']:.2f} V, "
        f"{cold['temp']} C, code {COLD_OXIDE['code']}, in the tuning bench's crossing run on "
        "the extracted core; design notes, section 7.8). Typical parts were not run there, so "
        "the exception stands for every process. With en high the varactor is the most stressed "
        "device, so the supply and the lowest vtune have no margin beyond the operating range. "
        f"The stress figures are the tuning bench's of {label} at each corner's band code.",
        "",
        list_table(["Parameter", "Condition", "Min", "Max", "Reason"], ratings, [20, 10, 8, 8, 54]),
        heading("2.2 Tuning input and the loop", "-"),
        f"A loop around the macro must hold vtune between {VTUNE_FLOOR} and {VTUNE_TOP} V while en "
        f"is high. Its charge pump must not drive vtune below {VTUNE_FLOOR} V, and its loop filter "
        f"must be charged to at least {VTUNE_FLOOR} V before en rises, because a discharged filter "
        "at 0 V would leave the varactor above its rating at the fast corner until the loop "
        "recovers. The tuning gain keeps its sign from "
        f"{VTUNE_FLOOR} V up to {ceiling:.3f} V at every corner (lowest at "
        f"{' and '.join(lowest)}, on a 25 mV grid), so a charge pump whose output can pass "
        f"{VTUNE_TOP} V must stay below that voltage, or the loop meets a reversed gain and "
        "stays there. Inside the operating range the local gain lies between "
        f"{limits[flattest]['kvco_min_mhz_v']:.1f} MHz/V ({flattest}) and "
        f"{max(limits[c]['kvco_max_mhz_v'] for c in CORNERS):.1f} MHz/V, from points "
        "50 mV apart and 25 mV apart above 0.9 V.",
        "",
    ])


def section_characteristics(inputs, macro_results, core_results):
    macro, core = inputs.macro, inputs.core
    specification = [r for r in macro_results if r.row.origin == "specification"]
    project = [r for r in macro_results if r.row.origin == "project"]
    return "\n".join([
        heading("3. Electrical characteristics", "="),
        "Every row that simulates the core is judged on its extracted netlist, the capacitance "
        "extraction of the drawn layout with the MOS fingers joined into the devices of the "
        "schematic. The squarers, the divider and the order sampler have no layout and are "
        "simulated from their schematics, as the Netlist column states. Min and Max are taken "
        "over the corners that each row names, and Typ is the typical corner. A row that "
        "holds no figure is shown as not measured, and section 7 gives the reason of every "
        "open row.",
        "",
        heading("3.1 Corners", "-"),
        "The rows are judged at the corners listed below.",
        "",
        corner_table(macro.config),
        heading("3.2 Specification", "-"),
        f"The specification's rows are listed below, from {macro.label}.",
        "",
        characteristics_table(macro.config, specification),
        heading("3.3 Project rows", "-"),
        f"The project's own rows, from the reviews of the plan and of the first cut, are listed "
        f"below, from {macro.label}.",
        "",
        characteristics_table(macro.config, project),
        heading("3.4 Drawn core alone", "-"),
        f"The drawn core is also judged alone, with its inductor models and mixer gates, as "
        f"listed below, from {core.label}.",
        "",
        characteristics_table(core.config, core_results),
    ])


def section_tuning(inputs, points, out):
    macro = inputs.macro
    plot_tuning(out / "datasheet_tuning.png", inputs.sweep, points)

    def largest(model, core):
        gap = np.abs(np.asarray(model) - core)
        return f"{number(gap.max(), 3)} MHz ({number(100 * np.max(gap / core), 2)}%)"

    lines = []
    for corner in CORNERS:
        code, mids, curve = points[corner]
        model = inputs.sweep[corner]
        along = np.interp(TUNING_VTUNE, SWEEP_VTUNE, model[code])
        middle = [np.interp(MID_VTUNE, SWEEP_VTUNE, model[other]) for other in CODES]
        lines.append([corner, str(code), largest(along, np.array(curve)),
                      largest(middle, np.array([mids[other] for other in CODES]))])

    parameters = []
    for key, label, unit, scale in MODEL_PARAMETERS:
        parameters.append([label + (f" ({unit})" if unit else "")] +
                          [number(inputs.parameters[corner][0][key] * scale) for corner in CORNERS])
    parameters.append(["Node capacitance besides varactors and loads, codes 0 and 7 (pF)"] +
                      [f"{number(inputs.parameters[corner][1][0] * 1e12)} and "
                       f"{number(inputs.parameters[corner][1][7] * 1e12)}" for corner in CORNERS])

    stamp = inputs.sweep_path.stat().st_mtime
    sweep_date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
    return "\n".join([
        heading("4.1 Frequency against vtune", "-"),
        "The curves are the real-number SystemVerilog model (``model/akavco_model.sv``) swept over "
        "every band code and vtune 0 to 1.2 V at each corner. The points are the extracted core, "
        "simulated by the tuning bench: every code at vtune 0.6 V (circles) and the code that the "
        "bench chose at vtune 0.2 to 1.1 V, 50 mV apart and 25 mV apart above 0.9 V (squares). The grey band is 401 to 406 MHz.",
        "",
        figure_block("datasheet_tuning.png",
                     f"Frequency against vtune. Curves from the model, {shown(inputs.sweep_path)} "
                     f"(make model, written {sweep_date:%Y-%m-%d %H:%M UTC}), with the parameters "
                     f"of {shown(inputs.parameter_folder)}. Points from the extracted core, tuning "
                     f"bench of {macro.label}."),
        "The model's distance from the extracted core at those points, from the same sweep and "
        "tuning runs, is given below. The model_agreement row holds the model to 1% at vtune "
        "0.6 V and the code nearest 403 MHz.",
        "",
        list_table(["Corner", "Chosen code", "Largest difference, chosen code",
                    "Largest difference, every code at 0.6 V"], lines),
        f"The model's parameters at each corner ({shown(inputs.parameter_folder)}/CORNER.txt), "
        f"which the model bench derives from runs of the extracted core's blocks, are listed below.",
        "",
        list_table(["Parameter", *CORNERS], parameters),
    ])


def section_startup(inputs, out):
    macro = inputs.macro
    folder = macro.bench_folder("startup", "typical")
    figures = read_figures(folder / "figures.txt")
    settle = need(figures, "settle_us", folder / "figures.txt")
    limit = row_named(macro.config, "startup_amplitude").min
    try:
        wave = read_wrdata(folder / "startup.txt", NODES)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    span = plot_startup(out / "datasheet_startup.png", wave, ENABLE * 1e6, settle, limit)
    path = folder / "figures.txt"
    lag = 90 + need(figures, "phase_error_deg", path)
    order = f"Q lags I by {number(lag)} degrees" if need(figures, "i_leads_q", path) == 1 \
        else "I does not lead Q"
    return "\n".join([
        heading("4.2 Start-up at typical", "-"),
        "The start-up bench raises en with a 10 uV differential kick on I. The swing of each "
        "tank grows exponentially until the tails limit it, and the coupling lag lets only "
        "the mode with I leading Q grow. At typical every node is within 10% of its final "
        f"amplitude {number(settle, 3)} us after en, the smallest final amplitude is "
        f"{number(need(figures, 'amplitude_v', path))} V, and {order}.",
        "",
        figure_block("datasheet_startup.png",
                     f"Peak amplitude of half of each tank's differential voltage over 3 ns "
                     f"windows at typical, band code "
                     f"{number(need(figures, 'band_code', path))}, for {number(span, 2)} us after "
                     f"en of the {number(wave.time[-1] * 1e6, 3)} us run. Extracted core with "
                     f"schematic squarers, start-up bench of {macro.label}, waveform "
                     f"{shown(folder / 'startup.txt')}.", "80%"),
    ])


def section_corners(inputs, out):
    macro, core = inputs.macro, inputs.core
    table, lines = {}, []
    for corner in CORNERS:
        whole = macro.figures("whole", corner)
        startup = macro.figures("startup", corner)
        alone = core.figures("core", corner)
        where = lambda bench, run=macro: run.bench_folder(bench, corner) / "figures.txt"
        table[corner] = {
            "idd": need(whole, "idd_normal_ma", where("whole")),
            "lo": need(whole, "lo_swing_v", where("whole")),
            "startup": need(startup, "amplitude_v", where("startup")),
            "core": need(alone, "lo_swing_v", where("core", core)),
        }
        values = table[corner]
        lines.append([corner, f"{number(values['idd'])} mA", f"{number(values['startup'])} V",
                      f"{number(values['lo'])} V", f"{number(values['core'])} V"])
    supply_path = macro.bench_folder("supply", "typical") / "figures.txt"
    supply = read_figures(supply_path)
    plot_corners(out / "datasheet_corners.png", table, need(supply, "idd_ma", supply_path),
                 row_named(macro.config, "supply_current").max,
                 row_named(macro.config, "function").min)
    return "\n".join([
        heading("4.3 Supply current and amplitude over corners", "-"),
        "The supply current is that of the whole macro in normal mode with the test path off, "
        "at the band code and vtune of the test-mode table in section 5. The supply bench sets "
        "vtune for 403 MHz at typical and reads "
        f"{number(need(supply, 'idd_ma', supply_path))} mA at code "
        f"{number(need(supply, 'band_code', supply_path))} and vtune "
        f"{number(need(supply, 'vtune_v', supply_path), 3)} V. Each bench chose its band code "
        f"at its own corner. The plotted figures, on the extracted core, are listed below, from "
        f"{macro.label} and, for the drawn core alone, {core.label}.",
        "",
        list_table(["Corner", "Supply current", "Start-up amplitude", "LO swing, whole macro",
                    "Swing, drawn core alone"], lines),
        figure_block("datasheet_corners.png",
                     f"Supply current and peak amplitude over corners. Extracted core with "
                     f"schematic test path, whole-macro, start-up and supply benches of "
                     f"{macro.label}. Drawn core alone from the core bench of {core.label}.", "90%"),
    ])


# Measured QVCO of the reference paper, A 1-V 600uA CMOS Fractional-N
# Synthesizer with External Inductor QVCO for Med Radio Receiver, Tables I
# and II: phase noise at 100 kHz, QVCO and buffer current, supply
REFERENCE_PN = -106.0
REFERENCE_MA = 0.37
REFERENCE_V = 1.0


def fom(phase_noise, frequency_mhz, power_mw):
    """L - 20 log(f0 / 100 kHz) + 10 log(P / 1 mW)."""
    return phase_noise - 20 * math.log10(frequency_mhz * 1e6 / 100e3) + 10 * math.log10(power_mw)


def section_noise(inputs):
    macro = inputs.macro
    path = macro.bench_folder("noise", "typical") / "figures.txt"
    figures = read_figures(path)
    supply_path = macro.bench_folder("supply", "typical") / "figures.txt"
    supply = read_figures(supply_path)
    vdd = next(corner["vdd"] for corner in macro.config.corners if corner["name"] == "typical")
    row = row_named(macro.config, "phase_noise")
    estimate = need(figures, "pn_100k_dbc_hz", path)
    power_mw = need(supply, "idd_ma", supply_path) * vdd
    frequency = need(supply, "f_mhz", supply_path)
    compared = [["Specification's (.noise and Leeson)", "typical", "extracted",
                 f"{number(estimate)} dBc/Hz", number(need(figures, "noise_factor", path), 3),
                 f"{number(fom(estimate, frequency, power_mw))} dB", f"noise bench of {macro.label}"]]
    tank = (f"The specification's estimate takes the tank at band code "
            f"{number(need(figures, 'band_code', path))}, with a loaded Q of "
            f"{number(need(figures, 'tank_q', path), 3)}, a differential Rp of "
            f"{number(need(figures, 'rp_diff_ohm', path))} ohm and "
            f"{number(need(figures, 'signal_power_uw', path), 3)} uW of signal power in one tank "
            f"({number(need(figures, 'swing_diff_v', path), 3)} V differential), and its FoM the "
            f"supply bench's {number(need(supply, 'idd_ma', supply_path), 3)} mA at {vdd:g} V. ")
    shares = [[group, f"{number(need(figures, 'share_' + group.replace(' ', '_').replace('-', '_') + '_pct', path), 3)}%"]
              for group in NOISE_GROUPS]
    reference = fom(REFERENCE_PN, frequency, REFERENCE_MA * REFERENCE_V)
    leeson = "\n".join([
        "The specification's estimate at typical is broken down below by group, from each "
        "device's own term in the .noise output at the tank's resonance.",
        "",
        list_table(["Group", "Share of the output noise"], shares),
        f"The reference paper (A 1-V 600uA CMOS Fractional-N Synthesizer with External Inductor "
        f"QVCO for Med Radio Receiver, Tables I and II) measured {number(REFERENCE_PN)} dBc/Hz at "
        f"100 kHz with {number(REFERENCE_MA)} mA for its QVCO and buffer at {REFERENCE_V:g} V, a "
        f"FoM of {number(reference)} dB at {number(frequency)} MHz. The specification's estimate "
        f"gives a FoM {abs(fom(estimate, frequency, power_mw) - reference):.1f} dB "
        f"{'lower' if fom(estimate, frequency, power_mw) < reference else 'higher'} than that, "
        f"an estimate against a measurement.",
        "",
    ])
    return isf_tables(inputs.isf, shown(inputs.isf_path), compared, row.limit, tank, leeson)


def isf_tables(isf, where, compared, limit, tank="", leeson=""):
    """Section 4.4 from the ISF record, after the specification's estimate in compared."""
    record, runs = isf
    read = lambda key, name: isf_figure(runs[key], name, where)
    typical = ("typical", "extracted")

    def run_label(key):
        entry = runs[key]
        return f"make isf, folder {entry['folder']}, {entry['finished']}"

    compared = list(compared)
    for key in ISF_RUNS:
        compared.append(["Large-signal (ISF)", key[0], key[1],
                         f"{number(read(key, 'pn_100k_dbc_hz'))} dBc/Hz",
                         number(read(key, "noise_factor"), 3),
                         f"{number(read(key, 'fom_db'))} dB", run_label(key)])

    level = read(typical, "pn_100k_dbc_hz")
    breakdown = []
    for group in ISF_GROUPS:
        share = read(typical, "share_" + group.replace(" ", "_").replace("-", "_") + "_pct")
        alone = f"{number(level + 10 * math.log10(share / 100))} dBc/Hz" if share > 0 else "none"
        breakdown.append([group, f"{number(share, 3)}%", alone])

    def window(start):
        return f"{start:.0f} to {start + read(typical, 'window_cycles'):.0f}"

    def verdict(value, limit):
        return "met" if abs(value) <= limit else "missed"

    plain_error = read(typical, "plain_error_db")
    stage_error = read(typical, "stage_error_db")
    spread = read(typical, "linear_spread_pct")
    windows = read(typical, "pn_window_a_dbc_hz") - level
    checks = [
        ["One stage, varactors as cap_cmim, tank loss against Leeson with F = 1",
         f"{number(read(typical, 'plain_tank_dbc_hz'))} against "
         f"{number(read(typical, 'plain_leeson_dbc_hz'))} dBc/Hz ({plain_error:+.2f} dB)",
         "within 1 dB", verdict(plain_error, 1.0)],
        ["One stage with its varactors, the same comparison",
         f"{number(read(typical, 'stage_tank_dbc_hz'))} against "
         f"{number(read(typical, 'stage_leeson_dbc_hz'))} dBc/Hz ({stage_error:+.2f} dB)",
         "within 1 dB", verdict(stage_error, 1.0)],
        ["Phase step at half and double the charge, sharpest phase of ip",
         f"{number(spread, 3)}% apart", "within 3%", verdict(spread, 3.0)],
        ["Tank nodes' mean square ISF against ip's, a quarter cycle apart each",
         f"within {number(read(typical, 'tank_symmetry_pct'), 3)}%",
         "none, the other nodes share by the I to Q map", "recorded"],
        [f"Step read {window(read(typical, 'window_a_from_cycles'))} and "
         f"{window(read(typical, 'window_b_from_cycles'))} cycles after each injection",
         f"{number(level + windows)} and {number(level)} dBc/Hz", "within 0.1 dB",
         verdict(windows, 0.1)],
    ]
    left_out = [
        ["Flicker noise, from PSP's density at 1 Hz",
         f"{number(read(typical, 'flicker_100k_dbc_hz'))} dBc/Hz at 100 kHz",
         f"1/f^3 region below about {number(read(typical, 'flicker_corner_khz'), 3)} kHz"],
        ["Induced gate noise, without its correlation",
         f"{number(read(typical, 'gate_noise_100k_dbc_hz'))} dBc/Hz at 100 kHz", "left out of the total"],
    ]
    cpu = ", ".join(f"{key[0]} {key[1]} {number(runs[key]['figures']['cpu_s'])} s "
                    f"({number(runs[key]['units'], 3)} units)" for key in ISF_RUNS)
    return "\n".join([
        heading("4.4 Phase noise, estimates", "-"),
        "ngspice has no periodic noise analysis, so the phase noise is given as two estimates. "
        "The specification's estimate takes the noise current of the core at its DC operating "
        "point from a .noise analysis at the tank's resonance, which sets the noise factor against "
        "the tank's own loss, and Leeson's formula with the loaded Q of the tank's AC response then "
        "gives the phase noise at 100 kHz. The stretch row is judged on this estimate. The "
        "large-signal estimate takes the impulse sensitivity function (ISF) of every node that a "
        "noise source touches from charge injections into the settled oscillation, and sums each "
        "MOS channel's noise density over the cycle and each resistor's 4kT/R, weighted by the "
        "squared ISF difference across the source (Hajimiri and Lee, A general theory of phase "
        "noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998). Its noise "
        "factor is the total over the tank's whole loss alone, and its FoM uses the core's "
        "supply power in the same run. Both are listed below.",
        "",
        list_table(["Estimate", "Corner", "Netlist", "Phase noise at 100 kHz", "Noise factor",
                    "FoM", "Run"], compared),
        f"{tank}The limit of the stretch row is {limit}, and it gates nothing. The ISF runs are "
        f"recorded in {where} (commit {record['commit']}), and took {cpu}, in units of the "
        f"typical start-up run of the same make isf ({number(record['startup_cpu_s'])} s).",
        "",
        leeson,
        "The large-signal estimate at typical on the extracted core is broken down below. Each "
        "group's figure is the phase noise that it would give alone.",
        "",
        list_table(["Group", "Share", "Alone at 100 kHz"], breakdown),
        "The checks of the method in the same run are listed below.",
        "",
        list_table(["Check", "Figure", "Limit", "Result"], checks),
        "The white-noise total leaves out the parts below, each estimated in the same run.",
        "",
        list_table(["Left out", "Estimate", "Note"], left_out),
    ])


def section_testmode(inputs):
    macro = inputs.macro
    lines = []
    for corner in CORNERS:
        path = macro.bench_folder("whole", corner) / "figures.txt"
        figures = read_figures(path)
        read = lambda name, digits=4: number(need(figures, name, path), digits)
        done = f"{read('done_us', 3)} us" if need(figures, "done_live", path) == 1 else "never rose"
        lines.append([corner, read("band_code"), f"{read('vtune_v', 3)} V",
                      f"{read('f_normal_mhz', 5)} MHz", f"{read('f_window_mhz', 5)} MHz",
                      read("count"), read("count_expected"), read("order_bit"), done])
    return "\n".join([
        heading("5. Test mode", "="),
        "In test mode the squarers, the divide-by-8 and the order sampler are powered, and the "
        "test logic counts the edges of div_out in a window of 16 cycles of the 5 MHz "
        f"reference ({number(WINDOW_US)} us). One count is therefore {number(COUNT_MHZ)} MHz, "
        "and the count reads as below.",
        "",
        "::",
        "",
        f"   count = f x {number(COUNT_US)} us",
        "",
        f"At 403 MHz the count is about {number(403 * COUNT_US)}. It saturates at 255, and it "
        f"must lie within one count of the frequency times {number(COUNT_US)} us.",
        "",
        "A tester runs the sequence below.",
        "",
        "#. Release rst_n, set band and vtune, and raise en.",
        "#. Raise test_en, and give start a rising edge after it has been low for at least one "
        "full reference cycle (section 2). The whole-macro bench raises both together, because "
        "the start synchroniser and the settle guard outlast the start-up of the squarers "
        "(squarer_startup row).",
        "#. Wait for done to fall (after a reset it is already low) and then to rise, then read "
        "count and order. An order of 1 means that I leads Q.",
        "#. To measure again, take start low and repeat from the second step.",
        "",
        "From a start in the middle of a reference cycle, done rises 23.5 reference cycles "
        "later. The start passes a two-cycle synchroniser, a two-cycle guard lets the test "
        "path settle and clears the counter in its first cycle, the window lasts 16 cycles, "
        "and a three-cycle drain precedes the capture. done then stays high until the next "
        "accepted start or a reset. The counter and its window synchroniser are cleared "
        "asynchronously before each window, so a stopped oscillator reads 0 on a later measurement without a reset.",
        "",
        f"The live measurement of the whole-macro bench at each corner is listed below, from "
        f"{macro.label}, on the extracted core with the schematic test path and the test logic "
        "in co-simulation. The expected count is the number of I cycles in the window divided "
        "by 8. The bench runs the reference at 20 MHz outside the window, so done is timed from "
        "start on that faster sequence (4.5 fast cycles, the window and three fast cycles).",
        "",
        list_table(["Corner", "Code", "vtune", "f, normal mode", "f, in the window", "Count",
                    "Expected", "Order", "done"], lines),
    ])


def section_layout(inputs, out):
    """out is the datasheet's own folder, from which the layout picture is referred to."""
    core = inputs.core
    area = core.report["figures"].get("qvco_core.area_um2")
    if area is None:
        raise DatasheetError(f"{shown(core.folder)}/report.json has no figure qvco_core.area_um2")
    width, height = CORE_SIZE_UM
    if abs(width * height - area) > AREA_TOLERANCE * area:
        raise DatasheetError(f"the core's {width} x {height} um outline does not give the "
                             f"{area:.0f} um2 that {shown(core.folder)} reports")
    checks = [[name.upper(), item["name"], item["status"], item["text"]]
              for name in ("drc", "lvs", "pex") for item in core.check(name)["items"]]
    picture = shown(inputs.layout)
    relative = Path(inputs.layout).resolve()
    target = relative.relative_to(out.resolve()) if relative.is_relative_to(out.resolve()) else relative
    return "\n".join([
        heading("6. Layout and area", "="),
        f"The drawn core (``qvco_core``) measures {width} x {height} um. Its bounding box is "
        f"{number(area, 5)} um2 in {core.label}. The I half is on the left and the Q half is "
        "its mirror image on the right, with the varactors, the band bank and its cmim units "
        "in rows above the transistors and resistors. The squarers, divider and order sampler "
        "have no layout.",
        "",
        f"The layout checks of {core.label} are listed below.",
        "",
        list_table(["Check", "Cell", "Status", "Result"], checks, [10, 15, 10, 65]),
        figure_block(str(target), f"Layout of qvco_core as drawn ({picture}, made by make layout).",
                     "90%"),
    ])


def section_status(inputs, results):
    runs = [inputs.macro, inputs.core]
    verdicts = [[run.name, shown(run.config.path), shown(run.folder), run.date,
                 f"SIGNOFF {run.report['verdict']}"] for run in runs]
    checks = []
    for run in runs:
        for name, check in run.report["checks"].items():
            items = check["items"]
            passed = sum(item["status"] == "pass" for item in items)
            words = f"{passed} of {len(items)} passed" if items else "; ".join(check["notes"]) or "no item"
            checks.append([run.name, name, check["status"], words])
    met = [[run.name, result.row.name, result.text] for run, group in zip(runs, results)
           for result in group if result.status == "met"]
    stretch = [[run.name, result.row.name, "; ".join(with_unit(v, result.row.unit) + f" at {w}"
                                                     for w, v in result.entries),
                result.row.limit, result.status]
               for run, group in zip(runs, results) for result in group if result.row.stretch]
    items = open_items(inputs.pending, runs)
    failed = [[run.name, f"{name}:{item['name']}", item["status"], item["text"]]
              for run in runs for name, check in run.report["checks"].items()
              for item in check["items"] if item["status"] != "pass" and "pending" not in item]
    return "\n".join([
        heading("7. Verification status", "="),
        "The datasheet is built from the runs listed below. Only SIGNOFF PASS is a sign-off, and "
        "SIGNOFF OPEN means that everything that failed is on the list of open items.",
        "",
        list_table(["Configuration", "File", "Folder", "Date", "Verdict"], verdicts),
        "The checks of those runs ended as listed below.",
        "",
        list_table(["Configuration", "Check", "Status", "Items"], checks, [15, 12, 10, 63]),
        heading("7.1 Rows met", "-"),
        *([
            "Every met row is listed below with its worst figure, as the run reports it.",
            "",
            list_table(["Configuration", "Row", "Result"], met, [15, 25, 60]),
        ] if met else ["No row is met.", ""]),
        heading("7.2 Stretch rows", "-"),
        *([
            "The stretch rows below are printed by the sign-off and gate nothing.",
            "",
            list_table(["Configuration", "Row", "Figure", "Limit", "Status"], stretch),
        ] if stretch else ["There is no stretch row.", ""]),
        heading("7.3 Open items", "-"),
        *([
            f"Every open item of {shown(inputs.pending_path)} is given below with its reason. A "
            "project item is not a check of the sign-off and is tracked by the project alone.",
            "",
            list_table(["Item", "Status", "Reason"], [list(item) for item in items], [22, 12, 66]),
        ] if items else [f"{shown(inputs.pending_path)} holds no open item.", ""]),
        *([
            heading("7.4 Failures", "-"),
            "The items below failed and are not on the list of open items, so the runs are not "
            "signed off.",
            "",
            list_table(["Configuration", "Item", "Status", "Result"], failed, [15, 25, 10, 50]),
        ] if failed else []),
    ])


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def read_inputs(args):
    macro = open_run(args.macro)
    core = open_run(args.core)
    sweep_path = Path(args.sweep)
    parameter_folder = Path(args.params)
    parameters = {corner: read_parameters(parameter_folder / f"{corner}.txt", corner)
                  for corner in CORNERS}
    layout = Path(args.layout)
    if not layout.is_file():
        raise DatasheetError(f"no layout picture {shown(layout)}")
    return Inputs(macro, core, read_sweep(sweep_path), sweep_path, parameters, parameter_folder,
                  read_pending(args.pending), Path(args.pending), layout, read_isf(args.isf),
                  Path(args.isf))


def build(args):
    inputs = read_inputs(args)
    results = [judge(run.config, run.report, run.values) for run in (inputs.macro, inputs.core)]
    points = tuning_points(inputs.macro)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # The plots are drawn into a staging folder and moved only once every section is written,
    # so that a failed run leaves no new plot beside an old datasheet.
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet.") as staging:
        stage = Path(staging)
        title = "Akavco Quadrature LC VCO Datasheet"
        text = "\n".join([
            ".. Generated by doc/datasheet.py from the sign-off runs and the model's sweep.",
            "   Do not edit by hand. Run make datasheet to remake it.",
            "",
            "=" * len(title),
            title,
            "=" * len(title),
            "",
            section_description(inputs, points),
            section_ports(),
            section_ratings(inputs),
            section_characteristics(inputs, *results),
            heading("4. Typical performance curves", "="),
            section_tuning(inputs, points, stage),
            section_startup(inputs, stage),
            section_corners(inputs, stage),
            section_noise(inputs),
            section_testmode(inputs),
            section_layout(inputs, out),
            section_status(inputs, results),
        ])
        (stage / "datasheet.rst").write_text(text.rstrip("\n") + "\n")
        for made in sorted(stage.iterdir()):
            made.replace(out / made.name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--macro", default=ROOT / "build/signoff/akavco", help="signoff run of akavco")
    parser.add_argument("--core", default=ROOT / "build/signoff/qvco_core", help="signoff run of qvco_core")
    parser.add_argument("--sweep", default=ROOT / "build/model/sweep.csv")
    parser.add_argument("--params", default=ROOT / "model/params", help="folder of CORNER.txt")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    parser.add_argument("--layout", default=ROOT / "doc/qvco_core_layout.png")
    parser.add_argument("--isf", default=ROOT / "doc/isf_record.toml", help="record of make isf")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for datasheet.rst and its plots")
    args = parser.parse_args(argv)
    try:
        build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError) as error:
        print(f"datasheet: unexpected form of an input ({type(error).__name__}: {error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
