# ============================================================================
# test_datasheet.py   Datasheet tables from hand-written runs
# ============================================================================

import importlib.util
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture
def run():
    return datasheet.open_run(CASES / "datasheet_run", CASES / "datasheet.toml")


def results_by_name(run):
    results = datasheet.judge(run.config, run.report, run.values)
    return {result.row.name: result for result in results}


# ----------------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------------

def test_row_over_three_corners(run):
    result = results_by_name(run)["tuning_low"]
    line = datasheet.characteristic(run.config, result)
    assert line[2:7] == ["every corner", "390.6 MHz", "392.8 MHz", "397.4 MHz", "at most 395 MHz"]
    assert line[7] == "extracted core, schematic squarers"
    assert line[8] == "missed, open"


def test_three_sigma_row_gives_mean_as_typical(run):
    line = datasheet.characteristic(run.config, results_by_name(run)["phase_error"])
    assert line[2] == "typical, 20 seeds, mean and 3 sigma"
    assert line[3:6] == ["-1.05 deg", "0.16 deg", "1.37 deg"]


def test_single_corner_row_is_not_typical(run):
    line = datasheet.characteristic(run.config, results_by_name(run)["powerdown_current"])
    assert line[2:6] == ["fast_hot only", "139.7 nA", "not at typical", "139.7 nA"]


def test_rows_keep_their_origin(run):
    origins = {row.name: row.origin for row in run.config.rows}
    assert origins["tuning_low"] == "specification"
    assert origins["oxide_stress_ends"] == "project"


def test_pending_row_without_figure_is_shown_with_reason(run):
    result = results_by_name(run)["logic_bench"]
    line = datasheet.characteristic(run.config, result)
    assert line[3:6] == ["not measured"] * 3
    assert line[7:] == ["not built", "not measured, open"]
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    items = {key: (status, reason) for key, status, reason in datasheet.open_items(pending, [run])}
    assert items["datasheet:spec:logic_bench"] == ("not measured", "the logic bench is not written yet")
    assert items["datasheet:spec:tuning_low"][0] == "missed"
    assert items["model"][0] == "project item"


# ----------------------------------------------------------------------------
# Absent figures and sections
# ----------------------------------------------------------------------------

def test_missing_corner_fails(run):
    result = results_by_name(run)["tuning_low"]
    result.entries = [entry for entry in result.entries if entry[0] != "slow_cold"]
    with pytest.raises(datasheet.DatasheetError, match="slow_cold"):
        datasheet.characteristic(run.config, result)


def test_passed_row_missing_from_values_fails(run):
    del run.values["powerdown_current"]
    with pytest.raises(datasheet.DatasheetError, match="powerdown_current"):
        datasheet.judge(run.config, run.report, run.values)


def test_row_without_figure_or_reason_fails(run):
    for item in run.report["checks"]["spec"]["items"]:
        item.pop("pending", None)
    with pytest.raises(datasheet.DatasheetError, match="no pending reason"):
        datasheet.judge(run.config, run.report, run.values)


def test_report_without_checks_fails(tmp_path):
    shutil.copytree(CASES / "datasheet_run", tmp_path / "run")
    path = tmp_path / "run/report.json"
    report = json.loads(path.read_text())
    del report["checks"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="checks"):
        datasheet.read_report(tmp_path / "run")


def test_blank_cell_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="blank"):
        datasheet.list_table(["Row", "Min"], [["tuning_low", " "]])


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("band_code = 4\nf_mid_mhz = nan\n")
    with pytest.raises(datasheet.DatasheetError, match="not a figure"):
        datasheet.read_figures(path)


# ----------------------------------------------------------------------------
# Ratings and the loop
# ----------------------------------------------------------------------------

def ratings(run):
    return datasheet.section_ratings(SimpleNamespace(macro=run))


def test_ratings_take_the_worst_oxide_and_lowest_fold(run):
    text = ratings(run)
    assert "reaches 1.626 V at fast_hot" in text
    assert "below about 0.18 V" in text
    assert "up to 1.025 V at every corner (lowest at typical," in text
    assert "3.7 MHz/V (slow_cold) and 43.0 MHz/V" in text


def test_ratings_pick_the_worst_in_either_order(run, tmp_path):
    shutil.copytree(CASES / "datasheet_run", tmp_path / "run")
    tuning = tmp_path / "run/spec/tuning"
    typical, fast = (tuning / corner / "figures.txt" for corner in ("typical", "fast_hot"))
    first, second = typical.read_text(), fast.read_text()
    typical.write_text(second)
    fast.write_text(first)
    swapped = datasheet.open_run(tmp_path / "run", CASES / "datasheet.toml")
    text = ratings(swapped)
    assert "reaches 1.626 V at typical" in text
    assert "up to 1.025 V at every corner (lowest at fast_hot," in text


def test_ratings_without_a_tuning_figure_fail(run, tmp_path):
    shutil.copytree(CASES / "datasheet_run", tmp_path / "run")
    path = tmp_path / "run/spec/tuning/slow_cold/figures.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("sign_kept_to_v")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="sign_kept_to_v"):
        ratings(datasheet.open_run(tmp_path / "run", CASES / "datasheet.toml"))


def test_ratings_state_the_cold_exception(run):
    text = ratings(run)
    assert "1.65 V (SG13G2 Process Specification, sections 2.1 and 2.2), except with en high at " \
           "vdd 1.32 V in the cold" in text
    assert "Fast parts read 1.676 V there (ff, bcs passives, 1.32 V, -20 C, code 5," in text
    assert "At vdd 1.32 V in the cold it is over the rating already at 0.2 V" in text
    assert "The stress figures are the tuning bench's of signoff run tests/cases/datasheet.toml" in text


def test_cold_exception_needs_its_crossing(tmp_path, monkeypatch):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "fast_cold"\nprocess = "ff"\nvdd = 1.20\ntemp = -20\n')
    monkeypatch.setattr(datasheet, "CROSSINGS", path)
    with pytest.raises(datasheet.DatasheetError, match="not at 1.32 V in the cold"):
        datasheet.cold_crossing()
    path.write_text('[[corner]]\nname = "slow_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\n')
    with pytest.raises(datasheet.DatasheetError, match="no crossing fast_cold"):
        datasheet.cold_crossing()


# ----------------------------------------------------------------------------
# External inductor
# ----------------------------------------------------------------------------

def test_inductor_sentence_reads_the_tank_netlist():
    text = datasheet.inductor_sentence()
    assert "100 nH across each tank, as two uncoupled 50 nH halves" in text
    assert "each with a Q of 30 at 403 MHz" in text
    assert "0.25 pF pad and the gates of two 40/0.13 um mixer switches on each tank node" in text


def test_tank_without_its_series_resistor_fails(tmp_path, monkeypatch):
    text = datasheet.TANK.read_text()
    assert "rhalf inner node  4.22" in text
    path = tmp_path / "tank.sp"
    path.write_text(text.replace("rhalf inner node  4.22", "vhalf inner node  0"))
    monkeypatch.setattr(datasheet, "TANK", path)
    with pytest.raises(datasheet.DatasheetError, match="one series resistor"):
        datasheet.tank_load()


def test_coupled_halves_fail(tmp_path, monkeypatch):
    folder = tmp_path / "include"
    folder.mkdir()
    (folder / "tank.sp").write_text(datasheet.TANK.read_text())
    (folder / "fixture.sp").write_text("kip xtip.xind.lhalf xtin.xind.lhalf 0.5\n")
    monkeypatch.setattr(datasheet, "TANK", folder / "tank.sp")
    with pytest.raises(datasheet.DatasheetError, match="couples inductors"):
        datasheet.tank_load()


# ----------------------------------------------------------------------------
# Phase-noise estimates
# ----------------------------------------------------------------------------

def isf_text(path):
    compared = [["Specification's (.noise and Leeson)", "typical", "extracted", "-101.4 dBc/Hz",
                 "43", "not computed", "noise bench"]]
    return datasheet.isf_tables(datasheet.read_isf(path), "record", compared, "at most -110 dBc/Hz",
                                "Loaded Q 20.9. ")


def test_isf_tables_give_every_run_and_the_breakdown():
    text = isf_text(CASES / "isf_record.toml")
    for level in ("-113 dBc/Hz", "-112 dBc/Hz", "-114 dBc/Hz", "-111.5 dBc/Hz", "-101.4 dBc/Hz"):
        assert level in text
    # the group alone is the total less its share: 26% of -113 dBc/Hz
    assert "-118.9 dBc/Hz" in text
    assert "+0.20 dB" in text and "+1.30 dB" in text
    assert "Step read 25 to 35 and 35 to 45 cycles after each injection" in text
    assert "Loaded Q 20.9. The limit of the stretch row is at most -110 dBc/Hz" in text


def test_isf_check_beyond_its_limit_reads_missed(tmp_path):
    text = (CASES / "isf_record.toml").read_text().replace("linear_spread_pct = 0.25",
                                                           "linear_spread_pct = 4.5")
    path = tmp_path / "record.toml"
    path.write_text(text)
    lines = isf_text(path).splitlines()
    row = lines.index("   * - Phase step at half and double the charge, sharpest phase of ip")
    assert lines[row + 3] == "     - missed"


def test_isf_record_without_a_corner_fails(tmp_path):
    text = (CASES / "isf_record.toml").read_text()
    head, _, rest = text.partition('[[run]]\ncorner = "fast_hot"')
    path = tmp_path / "record.toml"
    path.write_text(head + '[[run]]\ncorner = "slow_hot"' + rest)
    with pytest.raises(datasheet.DatasheetError, match="fast_hot"):
        datasheet.read_isf(path)


def test_isf_record_with_a_garbled_figure_fails(tmp_path):
    text = (CASES / "isf_record.toml").read_text().replace("fom_db = -187.5", 'fom_db = "x"', 1)
    path = tmp_path / "record.toml"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="fom_db"):
        datasheet.read_isf(path)


def test_missing_isf_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="ISF record"):
        datasheet.read_isf(tmp_path / "none.toml")
