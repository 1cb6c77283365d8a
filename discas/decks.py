"""ngspice runs of a command bench's own decks, each in its own process, in the run folder."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from discas import measure

IMAGE = Path("build") / "rtl" / "row_sequencer_cosim.vvp"
SEQUENCER = Path("benches") / "parts" / "sequencer.spice"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def prepare(folder, root):
    """One thread an ngspice run, and a copy of the sequencer that loads the image from the folder."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    image = root / IMAGE
    if not image.is_file():
        raise BenchError(f"{IMAGE} is missing (make rtl)")
    shutil.copy(image, folder / image.name)
    text = (root / SEQUENCER).read_text()
    source = f"$ROOT/{IMAGE.as_posix()}"
    if source not in text:
        raise BenchError(f"{SEQUENCER} does not load {source}")
    (folder / "sequencer.spice").write_text(text.replace(source, f"./{image.name}"))


def inner_nets(netlist):
    """How the netlist names the sink's nets inside the core, as a replacement for the schematic's.

    A drawn core joins the sink's instance and net with an underscore
    (xsink_ng), where the schematic reaches the net through the instance
    (xsink.ng).
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read ({error.strerror})") from None
    if re.search(r"\bxsink_ng\b", text):
        return {".xsink.": ".xsink_"}
    return {}


def simulate(folder, root, deck, outputs, params=None, replace=None, variables=None):
    """Run one deck in the folder.

    params replace the deck's .param lines of the same name, and variables
    are set in ngspice's environment. replace maps strings of the deck's text
    to others (the inner nets of a drawn core), and is undone in the header
    lines of the outputs, so that they are read under the schematic's names.
    """
    deck = Path(deck)
    text = (root / deck).read_text()
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param {name} = .*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"{deck.name} has no single .param {name}")
        text = pattern.sub(f".param {name} = {value:.6g}", text)
    (folder / deck.name).write_text(text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / deck.name.replace(".sp", ".log")
    env = dict(os.environ, ROOT=str(root), OMP_NUM_THREADS="1", **(variables or {}))
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}"
                         + (f", first error: {errors[0]}" if errors else ""))
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise BenchError(f"{deck.name} wrote no {name}")
        if replace:
            header, _, rest = path.read_text().partition("\n")
            for old, new in replace.items():
                header = header.replace(new, old)
            path.write_text(header + "\n" + rest)
    return text


def echoed(text, name, deck):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{deck}: {len(values)} lines of {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{deck}: {name} is not a number: {values[0]}") from None


def main(run, description, errors=(), argv=None):
    """Entry of a command bench: run(folder, root) in its run folder, any failure as a message and exit 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            environment(name)
        folder = (args.folder or Path(environment("SIGNOFF_DIR"))).resolve()
        run(folder, Path.cwd().resolve())
    except (BenchError, measure.MeasureError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
