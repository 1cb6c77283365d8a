"""Sign-off figures of the row sequencer from its Icarus testbench and reset test."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "row_sequencer.sv"
BENCH = ROOT / "rtl" / "tb" / "row_sequencer_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "row_sequencer_reset_tb.sv"

# A hung simulation is a failure, never a figure. The testbench takes about 10 s and the reset test under a second.
TIMEOUT = 300


class LogicError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} did not finish in {TIMEOUT} s") from None
    if result.returncode != 0:
        raise LogicError(f"{what} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def simulate(bench, folder, design=DESIGN, plusargs=()):
    """Compile one bench with the design in folder, run it and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(bench).stem
    program = folder / f"{name}.vvp"
    for source in (design, bench):
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")

    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-o", str(program), str(design), str(bench)],
                   f"iverilog on {name}")
    result = run([tool("vvp"), "-n", str(program), *plusargs], f"vvp on {name}")

    log = result.stdout
    (folder / f"{name}.log").write_text(compiled.stderr + log + result.stderr)
    return log


def count(log, name):
    """The one value of the line 'name = N' in log."""
    values = []
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if match is None:
            raise LogicError(f"unparsed line: {line}")
        values.append(int(match.group(1)))
    if not values:
        raise LogicError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise LogicError(f"{len(values)} lines of '{name} = N' in the log")
    return values[0]


def bench_failures(log):
    failures = count(log, "failures")
    lines = [line for line in log.splitlines() if line.startswith("FAIL")]
    if len(lines) != failures:
        raise LogicError(f"the log has {len(lines)} FAIL lines but reports failures = {failures}")
    return failures


def reset_unknowns(log):
    return count(log, "reset_unknowns")


def show(log, prefix, limit=20):
    lines = [line for line in log.splitlines() if line.startswith(prefix)]
    for line in lines[:limit]:
        print(line, file=sys.stderr)
    if len(lines) > limit:
        print(f"... and {len(lines) - limit} more", file=sys.stderr)


def figures(folder):
    log = simulate(BENCH, folder)
    failures = bench_failures(log)
    show(log, "FAIL")

    log = simulate(RESET_BENCH, folder)
    unknowns = reset_unknowns(log)
    show(log, "UNKNOWN")

    return {"failures": failures, "reset_unknowns": unknowns}


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            values = figures(Path(folder))
        else:
            with tempfile.TemporaryDirectory(prefix="logic-") as scratch:
                values = figures(Path(scratch))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
