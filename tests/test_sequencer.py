"""Icarus runs of the row sequencer testbench and its d_cosim wrapper."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SEQUENCER = ROOT / "rtl" / "row_sequencer.sv"
WRAPPER = ROOT / "rtl" / "row_sequencer_cosim.sv"
BENCH = ROOT / "rtl" / "tb" / "row_sequencer_tb.sv"

PHASES = ["hold", "reset_clamp", "reset", "gap", "zero", "gap", "clamp_r", "integrate_r", "gap",
          "clamp_s", "transfer", "settle", "integrate_s", "gap", "row"]


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} not found on PATH"
    return path


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, (
        f"{' '.join(map(str, command))} exited with {result.returncode}\n"
        f"{result.stdout}\n{result.stderr}")
    return result.stdout


def compile_sources(output, *sources):
    BUILD.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-Wall", "-o", str(output), *map(str, sources)])
    assert output.is_file()


def zero_clocks():
    values = re.findall(r"ZERO_CLOCKS = 8'd(\d+);", SEQUENCER.read_text())
    assert len(values) == 1, "no single ZERO_CLOCKS in the design"
    return int(values[0])


def parse_phases(log):
    rows = {}
    for line in log.splitlines():
        match = re.fullmatch(r"phases tch=(\d+): (.*)", line.strip())
        if not match:
            continue
        fields = match.group(2).split()
        assert fields[0::2] == PHASES, f"unparsed phase line: {line}"
        rows[int(match.group(1))] = [int(value) for value in fields[1::2]]
    return rows


def test_bench_passes():
    vvp_file = BUILD / "row_sequencer_tb.vvp"
    compile_sources(vvp_file, SEQUENCER, BENCH)
    log = run([tool("vvp"), "-n", str(vvp_file)])

    counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    assert len(counts) == 1, f"no single failure count in the log\n{log}"
    assert int(counts[0]) == 0, log
    assert "FAIL" not in log, log

    # Phase lengths against the row table, independently of the bench
    zero = zero_clocks()
    assert 8 <= zero <= 12
    rows = parse_phases(log)
    for count in (0, 2, 4, 40, 255):
        assert count in rows, f"phase lengths for tch = {count} not printed\n{log}"
        tch = max(count, 4)
        hold, *phases, total = rows[count]
        assert hold >= 1
        assert phases == [1, 15, 2, zero, 1, 4, tch, 1, 4, 12, 4, tch, 1]
        assert total == 45 + zero + 2 * tch


def test_cosim_wrapper_builds():
    compile_sources(BUILD / "row_sequencer_cosim.vvp", SEQUENCER, WRAPPER)
