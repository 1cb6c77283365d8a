"""Row timing plot of the sequencer for the datasheet: python3 -m discas.timing_plot [PNG] [--tch N]"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from discas import logic  # noqa: E402

BENCH = logic.ROOT / "rtl" / "tb" / "row_timing_tb.sv"
SIGNALS = ["rst", "tg", "caprst", "shr", "shs", "az", "azhold", "busy"]
SWITCHES = ["rst", "az", "tg", "caprst", "shr", "shs"]
TRACES = ["clk", "rst", "azhold", "az", "caprst", "shr", "shs", "tg", "busy"]

LINE = re.compile(r"clock (\d+) " + " ".join(rf"{name} ([01])" for name in SIGNALS))


def parse(log):
    """Outputs of each clock as a list of dicts, from the timing bench's log."""
    clocks = []
    for line in log.splitlines():
        if not line.startswith("clock"):
            continue
        match = LINE.fullmatch(line.strip())
        if match is None:
            raise logic.LogicError(f"unparsed line: {line}")
        if int(match.group(1)) != len(clocks):
            raise logic.LogicError(f"clock {match.group(1)} out of order")
        clocks.append({name: int(value) for name, value in zip(SIGNALS, match.groups()[1:])})
    if not clocks:
        raise logic.LogicError("no clock lines in the log")
    return clocks


def phase_name(outputs, transferred):
    closed = tuple(name for name in SWITCHES if outputs[name])
    if closed in (("rst",), ("rst", "caprst")):
        return "Reset"
    if closed == ():
        return "gap"
    if closed == ("az",):
        return "Zero"
    if closed == ("caprst", "shr"):
        return "Clamp r"
    if closed == ("shr",):
        return "Integrate r"
    if closed == ("tg", "caprst", "shs"):
        return "Transfer"
    if closed == ("caprst", "shs"):
        return "Settle" if transferred else "Clamp s"
    if closed == ("shs",):
        return "Integrate s"
    if closed == ("caprst",):
        return "Hold"
    raise logic.LogicError(f"switch pattern {closed} is not in the row table")


def phases(clocks):
    """Runs of one phase as (name, first clock, length)."""
    runs = []
    transferred = False
    for index, outputs in enumerate(clocks):
        name = phase_name(outputs, transferred)
        transferred = transferred or name == "Transfer"
        if runs and runs[-1][0] == name:
            runs[-1][2] += 1
        else:
            runs.append([name, index, 1])
    return [tuple(run) for run in runs]


def draw(clocks, tch, target):
    count = len(clocks)
    figure, axes = plt.subplots(figsize=(9, 5), dpi=100)
    levels = {name: (len(TRACES) - 1 - row) * 1.5 for row, name in enumerate(TRACES)}
    top = len(TRACES) * 1.5 - 0.2

    # Phase bands and names
    for index, (name, first, length) in enumerate(phases(clocks)):
        shade = "#e4e4e4" if name == "gap" else ("#f4f4f4" if index % 2 else "#ffffff")
        axes.axvspan(first, first + length, color=shade, zorder=0)
        if name == "gap":
            axes.text(first + length / 2, top, name, ha="center", va="bottom", fontsize=7, rotation=90)
        elif name == "Hold":
            axes.text(first + length / 2, top, name, ha="center", va="bottom", fontsize=7)
        else:
            axes.text(first + length / 2, top, f"{name}\n{length}", ha="center", va="bottom", fontsize=7)

    # Clock, rising at the start of every cycle
    times = [step / 2 for step in range(2 * count + 1)]
    axes.step(times, [levels["clk"] + 0.9 * ((step + 1) % 2) for step in range(2 * count + 1)],
              where="post", color="#777777", linewidth=0.6)

    # Outputs, each changing just after its rising edge
    for name in SIGNALS:
        values = [outputs[name] for outputs in clocks]
        axes.step(range(count + 1), [levels[name] + 0.9 * value for value in values + values[-1:]],
                  where="post", color="#1f4e9a", linewidth=1.2)

    axes.set_yticks([levels[name] + 0.45 for name in TRACES], TRACES)
    axes.set_xlim(0, count)
    axes.set_ylim(-0.3, len(TRACES) * 1.5 + 1.3)
    axes.set_xlabel(f"clock cycle (25 ns), tch = {tch}")
    axes.tick_params(axis="y", length=0)
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", nargs="?", default="doc/row_timing.png")
    parser.add_argument("--tch", type=int, default=8)
    arguments = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix="timing-") as scratch:
            log = logic.simulate(BENCH, scratch, plusargs=[f"+tch={arguments.tch}"])
        clocks = parse(log)
    except logic.LogicError as error:
        print(f"timing_plot: {error}", file=sys.stderr)
        return 1

    draw(clocks, arguments.tch, arguments.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
