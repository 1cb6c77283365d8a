import tomllib
from pathlib import Path

import pytest

from discas import crossed

CASES = Path(__file__).parent / "cases" / "crossed"


@pytest.fixture
def config():
    config, limits = crossed.load("config.toml", CASES)
    document, notes = crossed.build(config, limits)
    return tomllib.loads(crossed.dump(document, notes=notes)), notes


# Configuration

def test_crossings_are_the_corners(config):
    document, _ = config
    names = [corner["name"] for corner in document["corner"]]
    assert names == [crossing.name for crossing in crossed.CROSSINGS]
    assert {"tt", "ss_cold", "ff_hot"}.isdisjoint(names)


def test_crossings_take_the_locked_extremes(config):
    document, _ = config
    corners = {corner["name"]: corner for corner in document["corner"]}
    assert corners["ss_cold_hv"] == {"name": "ss_cold_hv", "process": "ss", "vdd": 1.98,
                                     "temp": -20, "res": "high", "cap": "high"}
    assert corners["sf_cold_lv"] == {"name": "sf_cold_lv", "process": "sf", "vdd": 1.62, "temp": -20}
    assert corners["ff_hot_lv"]["vdd"] == 1.62 and corners["ff_hot_lv"]["temp"] == 85


def test_rows_of_the_four_benches_only(config):
    document, _ = config
    rows = {row["name"]: row for row in document["spec"]}
    assert sorted(rows) == ["gain_1us", "reset_loop_phase_margin", "reset_startup",
                            "review_sink_resistance"]
    assert rows["gain_1us"] == {"name": "gain_1us", "figure": "column.gain", "min": 10, "unit": "V/V"}
    assert [bench["name"] for bench in document["bench"]] == list(crossed.BENCHES)


def test_typical_and_mismatch_rows_dropped(config):
    document, notes = config
    names = {row["name"] for row in document["spec"]}
    assert "function_typical" not in names and "gain_sigma_1us" not in names
    assert any(note.startswith("function_typical dropped") for note in notes)
    assert any(note.startswith("gain_sigma_1us dropped") for note in notes)


def test_settings_carried_over(config):
    document, _ = config
    assert document["kind"] == "models" and document["kit"] == "sky130"
    assert document["models"] == {"no_liberty": "no Liberty view"}
    assert document["cell"] == [{"name": "colcore", "layout": "build/gds/colcore.gds"}]
    assert document["spice"] == {"options": "reltol=1e-4"}
    assert "include" not in document and "fault" not in document


def test_command_benches_left_out(config):
    document, _ = config
    names = [bench["name"] for bench in document["bench"]]
    assert "dark" not in names and "zloop" not in names
    assert all("command" not in bench for bench in document["bench"])


def test_schematic_drops_layouts():
    config, limits = crossed.load("config.toml", CASES)
    document, _ = crossed.build(config, limits, schematic=True)
    text = crossed.dump(document, command="python3 -m discas.crossed --schematic")
    written = tomllib.loads(text)
    assert "cell" not in written
    assert text.startswith("# written by python3 -m discas.crossed --schematic")
    assert written["library"]["cells"] == ["gmcell", "colcore"]


def test_schematic_keeps_other_cell_settings():
    cells = [{"name": "colcore", "layout": "a.gds"}, {"name": "sink", "layout": "b.gds", "extra": 1}]
    assert crossed.schematic_cells(cells) == [{"name": "sink", "extra": 1}]


# Missing or garbled input

def test_missing_config_fails():
    with pytest.raises(crossed.CrossedError, match="missing file"):
        crossed.load("absent.toml", CASES)


def test_missing_limits_fails():
    with pytest.raises(crossed.CrossedError, match="absent.limits.toml"):
        crossed.load("no_limits.toml", CASES)


def test_missing_bench_fails():
    config, limits = crossed.load("config.toml", CASES)
    config["bench"] = [bench for bench in config["bench"] if bench["name"] != "loop"]
    with pytest.raises(crossed.CrossedError, match="loop"):
        crossed.build(config, limits)


# Table from signoff's figures

@pytest.fixture
def two_crossings():
    config, limits = crossed.load("config.toml", CASES)
    document, _ = crossed.build(config, limits, crossings=crossed.CROSSINGS[:2])
    return document


def test_table_marks_each_figure(two_crossings):
    run = CASES / "run"
    statuses = crossed.verdicts(crossed.load_report(run))
    table = crossed.results(two_crossings, crossed.read_values(run), statuses)
    assert len(table) == 8
    lines = {(line["crossing"], line["row"]): line for line in table}
    assert lines[("ss_cold_hv", "gain_1us")] == {
        "crossing": "ss_cold_hv", "bench": "column", "figure": "column.gain", "value": "9.5",
        "netlist": "schematic", "row": "gain_1us", "limit": ">= 10 V/V", "status": "missed"}
    assert lines[("ss_cold_low", "gain_1us")]["status"] == "met"
    assert lines[("ss_cold_low", "review_sink_resistance")]["status"] == "missed"


def test_table_must_agree_with_signoff(two_crossings):
    run = CASES / "run"
    statuses = crossed.verdicts(crossed.load_report(run)) | {"gain_1us": "pass"}
    with pytest.raises(crossed.CrossedError, match="gain_1us"):
        crossed.results(two_crossings, crossed.read_values(run), statuses)


def test_garbled_value_fails(two_crossings):
    run = CASES / "garbled"
    with pytest.raises(crossed.CrossedError, match="nine"):
        crossed.results(two_crossings, crossed.read_values(run), crossed.verdicts(crossed.load_report(run)))


def test_missing_figure_fails(two_crossings):
    values = [entry for entry in crossed.read_values(CASES / "run") if entry["where"] != "ss_cold_hv"]
    with pytest.raises(crossed.CrossedError, match="at ss_cold_hv"):
        crossed.results(two_crossings, values, {})


def test_missing_report_fails(tmp_path):
    with pytest.raises(crossed.CrossedError, match="no report"):
        crossed.load_report(tmp_path)
    with pytest.raises(crossed.CrossedError, match="no figures"):
        crossed.read_values(tmp_path)


def test_written_table(tmp_path, two_crossings):
    run = CASES / "run"
    table = crossed.results(two_crossings, crossed.read_values(run), crossed.verdicts(crossed.load_report(run)))
    path = tmp_path / "crossed.csv"
    crossed.write_table(path, table, "python3 -m discas.crossed")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by discas/crossed.py") and lines[0].endswith("python3 -m discas.crossed")
    assert lines[1] == "crossing,bench,figure,value,netlist,row,limit,status"
    assert len(lines) == 10
