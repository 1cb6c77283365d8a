"""Sign-off bench of the row sequencer: log parsing, tool failures and a broken design."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from discas import logic
from discas.logic import LogicError

CASES = Path(__file__).resolve().parent / "cases" / "logic"
FAULTS = Path(__file__).resolve().parent / "faults"


def case(name):
    return (CASES / name).read_text()


def zero_clocks():
    values = re.findall(r"ZERO_CLOCKS = 8'd(\d+);", logic.DESIGN.read_text())
    assert len(values) == 1, "no single ZERO_CLOCKS in the design"
    return int(values[0])


# Log parsing

def test_bench_counts():
    assert logic.bench_failures(case("bench_pass.log")) == 0
    assert logic.bench_failures(case("bench_fail.log")) == 3


@pytest.mark.parametrize("name", ["bench_missing.log", "bench_twice.log",
                                  "bench_garbled.log", "bench_disagree.log"])
def test_bench_bad_logs(name):
    with pytest.raises(LogicError):
        logic.bench_failures(case(name))


def test_reset_counts():
    assert logic.reset_unknowns(case("reset_pass.log")) == 0
    assert logic.reset_unknowns(case("reset_unknowns.log")) == 3


@pytest.mark.parametrize("name", ["reset_missing.log", "reset_garbled.log", "bench_pass.log"])
def test_reset_bad_logs(name):
    with pytest.raises(LogicError):
        logic.reset_unknowns(case(name))


# Tools and sources

def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog"):
        logic.simulate(logic.BENCH, tmp_path)


def test_missing_source(tmp_path):
    with pytest.raises(LogicError, match="missing source"):
        logic.simulate(tmp_path / "absent_tb.sv", tmp_path)


def test_compile_error(tmp_path):
    design = tmp_path / "row_sequencer.sv"
    design.write_text(logic.DESIGN.read_text().replace("endmodule", ""))
    with pytest.raises(LogicError, match="iverilog"):
        logic.simulate(logic.RESET_BENCH, tmp_path / "run", design=design)


def test_simulation_error(tmp_path):
    bench = tmp_path / "fatal_tb.sv"
    bench.write_text("module fatal_tb;\n    initial $fatal(1, \"stop\");\nendmodule\n")
    with pytest.raises(LogicError, match="vvp"):
        logic.simulate(bench, tmp_path / "run")


# Whole bench

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0"]
    assert (tmp_path / "row_sequencer_tb.log").is_file()
    assert (tmp_path / "row_sequencer_reset_tb.log").is_file()


def test_main_fails_without_tools(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


# Broken designs

@pytest.mark.parametrize("name", ["shs", "az", "azhold"])
def test_reset_test_sees_unreset_output(tmp_path, name):
    source = logic.DESIGN.read_text()
    line = f"{name:<8}<= 1'b0;"
    assert source.count(line) == 1
    design = tmp_path / "row_sequencer.sv"
    design.write_text(source.replace(line, ""))

    log = logic.simulate(logic.RESET_BENCH, tmp_path / "run", design=design)
    assert logic.reset_unknowns(log) > 0


@pytest.mark.parametrize("name", ["integrate_s_one_clock_short.patch", "az_overlaps_clamp.patch"])
def test_planted_fault(tmp_path, name):
    patch = shutil.which("patch")
    assert patch is not None, "patch not found on PATH"
    shutil.copytree(logic.ROOT / "rtl", tmp_path / "rtl")
    with (FAULTS / name).open() as diff:
        subprocess.run([patch, "-p1", "--quiet"], cwd=tmp_path, stdin=diff, check=True)
    design = tmp_path / "rtl" / "row_sequencer.sv"
    assert design.read_text() != logic.DESIGN.read_text()

    assert logic.bench_failures(logic.simulate(logic.BENCH, tmp_path / "run", design=design)) > 0
    assert logic.reset_unknowns(logic.simulate(logic.RESET_BENCH, tmp_path / "run", design=design)) == 0


# Timing plot

def test_timing_phases(tmp_path):
    from discas import timing_plot

    log = logic.simulate(timing_plot.BENCH, tmp_path, plusargs=["+tch=5"])
    clocks = timing_plot.parse(log)
    runs = timing_plot.phases(clocks)
    assert [(name, length) for name, _, length in runs] == [
        ("Hold", 3), ("Reset", 16), ("gap", 2), ("Zero", zero_clocks()), ("gap", 1),
        ("Clamp r", 4), ("Integrate r", 5), ("gap", 1), ("Clamp s", 4), ("Transfer", 12),
        ("Settle", 4), ("Integrate s", 5), ("gap", 1), ("Hold", 3)]

    # the clamp stays closed through the first clock of Reset only
    reset = runs[1][1]
    assert [clocks[reset + index]["caprst"] for index in range(3)] == [1, 0, 0]

    # azhold from the gap after Reset to the last gap
    held = [index for index, outputs in enumerate(clocks) if outputs["azhold"]]
    assert held == list(range(runs[2][1], runs[-1][1]))


def test_timing_garbled():
    from discas import timing_plot

    with pytest.raises(LogicError):
        timing_plot.parse("clock 0 rst 0 tg 0 caprst 1 shr 0 shs x az 0 azhold 0 busy 0\n")
    with pytest.raises(LogicError):
        timing_plot.parse("clock 1 rst 0 tg 0 caprst 1 shr 0 shs 0 az 0 azhold 0 busy 0\n")
    with pytest.raises(LogicError):
        timing_plot.parse("clock 0 rst 0 tg 0 caprst 1 shr 0 shs 0 busy 0\n")
    with pytest.raises(LogicError):
        timing_plot.parse("$finish called\n")
