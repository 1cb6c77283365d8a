"""Figures of the discas benches from the data each deck writes to its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from discas import measure

CLOCK = 25e-9
VRST = 0.3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(name, value):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


# Start-up

def startup(folder):
    names = [f"v(fd{index})" for index in range(1, 7)]
    data = measure.read_wrdata(folder / "startup.txt", names)
    time = data["time"]
    worst = []
    for name in names:
        final = data[name][-1]
        settle = measure.settling_time(time, data[name], 0.0, final, 1e-3, min_hold=1e-6)
        report(f"settle_ns_{name[2:-1]}", settle * 1e9)
        worst.append(settle)
    report("settle_ns", measure.worst(worst, "max") * 1e9)


# Reset loop

def loop(folder):
    data = measure.read_wrdata(folder / "loop.txt", ["v(fdret)", "v(fdin)"])
    gain = -data["v(fdret)"] / data["v(fdin)"]
    frequency = data["frequency"]
    report("unity_mhz", measure.unity_gain_frequency(frequency, gain) / 1e6)
    report("phase_margin_deg", measure.phase_margin(frequency, gain))


# Noise

def noise(folder):
    data = measure.read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    tch = 160 * CLOCK
    t0 = tch + 21 * CLOCK
    total = measure.input_referred_noise(
        data["frequency"], data["inoise_spectrum"], tch, t0, amplitude=True)
    report("noise_uv", total * 1e6)


BENCHES = {"startup": startup, "loop": loop, "noise": noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args.folder or run_folder())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
