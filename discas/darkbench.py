"""Dark bench: held levels of dark rows at 4 us, with the random reserve measured at the same corner."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from discas import benchpost, decks
from discas.benchpost import report
from discas.decks import BenchError, echoed, environment

DECKS = Path("benches") / "dark"
ROW_BENCH = Path("benches") / "parts" / "row_bench.spice"

# The reset pair's mismatch is the spread of fd's frozen step over this many
# fixed-seed samples of the opening of Mrst, with the kit's mismatch on.
SAMPLES = 30
SEEDS = range(101, 101 + SAMPLES)

# injected shifts lie this far above 3 sigma, and the post scales them back
MARGIN = 1.2


def row_position():
    value = os.environ.get("SIGNOFF_ROWPOS")
    if value is None:
        raise BenchError("SIGNOFF_ROWPOS is not set")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_ROWPOS is not a number: {value!r}") from None


def sample_header(header, folder, seed):
    """A copy of the header with the kit's mismatch switched on and its own seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"(\.param\s+MC_MM_SWITCH\s*=\s*)0\b", r"\g<1>1", text, flags=re.IGNORECASE)
    text, seeded = re.subn(r"\bseed\s*=\s*\d+", f"seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{header}: no single MC_MM_SWITCH = 0 and seed to set")
    path = folder / f"header_{seed}.spice"
    path.write_text(text)
    return path


def reserve(folder, root, replace):
    deck = DECKS / "reserve.sp"
    text = decks.simulate(folder, root, deck, [], replace=replace)
    names = ("fd_reset_noise", "gate_noise", "fd_capacitance", "gate_capacitance")
    values = {name: echoed(text, name, deck.name) for name in names}
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"{deck.name}: {name} is not positive ({value})")
    return values


def pair_mismatch(folder, root, position, replace):
    """Nominal frozen step of fd and its sigma over the mismatch samples."""
    deck = DECKS / "opening.sp"
    params = {"rowpos": position}
    nominal = echoed(decks.simulate(folder, root, deck, [], params, replace), "fd_step", deck.name)
    steps = []
    header = environment("SIGNOFF_HEADER")
    for seed in SEEDS:
        variables = {"SIGNOFF_HEADER": str(sample_header(header, folder, seed))}
        text = decks.simulate(folder, root, deck, [], params, replace, variables)
        steps.append(echoed(text, "fd_step", f"{deck.name} with seed {seed}"))
    steps = np.array(steps)
    if np.ptp(steps) == 0:
        raise BenchError(f"{deck.name}: every mismatch sample gives the same step, so mismatch is off")
    return nominal, float(steps.std(ddof=1))


def run(folder, root):
    position = row_position()
    replace = decks.inner_nets(environment("SIGNOFF_NETLIST"))
    values = reserve(folder, root, replace)
    step, mismatch = pair_mismatch(folder, root, position, replace)
    report("fd_frozen_step_mv", step * 1e3)
    fd_sigma = float(np.hypot(values["fd_reset_noise"], mismatch))
    gate_sigma = values["gate_noise"]
    report("fd_capacitance_ff", values["fd_capacitance"] * 1e15)
    report("gate_capacitance_pf", values["gate_capacitance"] * 1e12)

    # Sequenced rows
    decks.prepare(folder, root)
    text = (root / ROW_BENCH).read_text()
    text, count = re.subn(r"^\.param rowpos\s*=.*$", f".param rowpos={position:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{ROW_BENCH} has no single .param rowpos")
    (folder / "row_bench.spice").write_text(text)
    charges = {"shift_charge": MARGIN * 3 * fd_sigma * values["fd_capacitance"],
               "gate_charge": MARGIN * 3 * gate_sigma * values["gate_capacitance"]}
    decks.simulate(folder, root, DECKS / "rows.sp", ["dark.txt"], charges, replace)
    benchpost.dark(folder, values["fd_reset_noise"], mismatch, gate_sigma)


def main(argv=None):
    return decks.main(run, __doc__, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
