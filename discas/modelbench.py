"""Model bench: block characterisation at one corner, the model, and its error against sequenced rows."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from discas import benchpost, decks, measure
from discas.benchpost import report
from discas.decks import BenchError, echoed, environment, prepare
from discas.model import CLOCK, VRST, Column, ModelError, Noise

DECKS = Path("benches") / "model"
# col range over which the conductance and the follower gain are fitted,
# about the middle of the ramps that the rows make
FIT_LOW = 0.3
FIT_HIGH = 0.5

# integration windows of window.sp, the times at which it holds them, the
# current that steps the lit column, and the time just before the first window
WINDOWS = (8 * CLOCK, 16 * CLOCK)
WINDOW_READ = (2250e-9, 3250e-9)
WINDOW_CURRENT = 0.4e-6
WINDOW_START = 1640e-9

# rows of rows.sp as (clocks, name)
ROWS = ((10, "250ns"), (40, "1us"), (160, "4us"))

# noise parts by instance path inside the noise column
NOISE_PARTS = {"pixel": ".xn.xpix.", "unselected_rows": ".xn.xrows.", "core": ".xn.xcore."}


def simulate(folder, root, deck, outputs):
    return decks.simulate(folder, root, DECKS / deck, outputs)


# Parameters

def slope(x, y, low, high):
    inside = (x >= low - 1e-9) & (x <= high + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three points between {low} and {high}")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def admittance(path, name):
    """The ac current of a source over j omega: minus its node's capacitance, or a coupling into it."""
    data = measure.read_wrdata(path, [name])
    frequency = data["frequency"][0]
    current = np.asarray(data[name])[0]
    if not np.iscomplexobj(current):
        raise BenchError(f"{path.name}: {name} is not an ac current")
    return current / (2j * np.pi * frequency)


def window_offset(first, second, rate):
    """Offset d from the outputs of two windows, with the ramp leaking at rate G / Ctot."""
    ratio = second / first
    short, long = WINDOWS

    def excess(offset):
        if rate * long < 1e-9:
            return (long + offset) / (short + offset) - ratio
        return np.expm1(-rate * (long + offset)) / np.expm1(-rate * (short + offset)) - ratio

    low, high = -0.5 * short, 0.5 * short
    if excess(low) * excess(high) > 0:
        raise BenchError(f"window outputs {first * 1e3:.4g} and {second * 1e3:.4g} mV "
                         f"give no offset within {low * 1e9:.0f} to {high * 1e9:.0f} ns")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def ramp(first, second, leak):
    """Ctot and d from the outputs of the two windows of a known current, col leaking by leak."""
    short, long = WINDOWS
    if first <= 0 or second <= first:
        raise BenchError(f"window outputs {first * 1e3:.4g} and {second * 1e3:.4g} mV do not grow")
    ctot = WINDOW_CURRENT * (long - short) / (second - first)
    for _ in range(20):
        offset = window_offset(first, second, leak / ctot)
        if leak * (long + offset) < 1e-9 * ctot:
            ctot = WINDOW_CURRENT * (long + offset) / second
        else:
            ctot = -leak * (long + offset) / np.log1p(-second * leak / WINDOW_CURRENT)
    return ctot, offset


def characterise(folder, root):
    text = simulate(folder, root, "blocks.sp",
                    ["model_fd.txt", "model_col.txt", "model_col_ac.txt", "model_fd_ac.txt",
                     "model_noise.txt"])
    level = echoed(text, "fd_level", "blocks.sp")

    # pixel current against the fd drop, col at vrst
    pixel = measure.read_wrdata(folder / "model_fd.txt", ["i(vcol)"])
    fd_drop = level - pixel["v-sweep"][::-1]
    current = pixel["i(vcol)"][::-1]
    gm = slope(fd_drop, current, -0.003, 0.003)

    # column current and follower against col, fd at its reset level
    sweep = measure.read_wrdata(folder / "model_col.txt", ["i(vcol)", "v(vrg)"])
    conductance = -slope(sweep["v-sweep"], sweep["i(vcol)"], FIT_LOW, FIT_HIGH)
    asf = slope(sweep["v-sweep"], sweep["v(vrg)"], FIT_LOW, FIT_HIGH)

    # small-signal capacitances
    col = admittance(folder / "model_col_ac.txt", "i(vcol)")
    coupling = admittance(folder / "model_col_ac.txt", "i(vfd)")
    fd = admittance(folder / "model_fd_ac.txt", "i(vfd)")
    ctot_ac = -col.real
    cc = max(coupling.real, 0.0)
    cfd = -fd.real
    cap_level, capacitance = capacitance_curve(text)

    # Ctot and d from the known current; fd's start from the dark column
    simulate(folder, root, "window.sp", ["model_window.txt"])
    names = ["v(xdark.xcol.xcore.cr)", "v(xlit.xcol.xcore.cr)", "v(fdd)"]
    data = measure.read_wrdata(folder / "model_window.txt", names)
    dark, lit = ([measure.value_at(data["time"], data[name], time) for time in WINDOW_READ]
                 for name in names[:2])
    first, second = np.subtract(lit, dark)
    leak = max(conductance, 0.0) + gm * cc / cfd
    ctot, offset = ramp(first, second, leak)
    fd_offset = level - measure.value_at(data["time"], data["v(fdd)"], WINDOW_START)

    # the ac capacitance's shape, scaled to the ramp over the levels it covered
    covered = np.linspace(VRST, lit[1], 21)
    scale = ctot / np.interp(covered, cap_level, capacitance).mean()

    column = Column(gm=gm, conductance=max(conductance, 0.0), ctot=ctot, asf=asf, offset=offset,
                    cc=cc, cfd=cfd, fd_offset=fd_offset,
                    fd_drop=tuple(fd_drop), current=tuple(current),
                    col_level=tuple(sweep["v-sweep"]), col_current=tuple(sweep["i(vcol)"]),
                    cap_level=tuple(cap_level), capacitance=tuple(capacitance * scale))
    figures = {"fd_level": level, "conductance_ns": conductance * 1e9, "ctot_ac_pf": ctot_ac * 1e12,
               "capacitance_scale": scale, "dark_window_mv": (dark[1] - VRST) * 1e3}
    return figures, column, noise_parts(folder / "model_noise.txt")


def capacitance_curve(text):
    """col capacitance against col from the echoed lines of blocks.sp."""
    pairs = re.findall(r"^capacitance (\S+) (\S+)$", text, re.MULTILINE)
    if len(pairs) < 3:
        raise BenchError(f"blocks.sp: {len(pairs)} capacitance lines, expected at least three")
    try:
        values = np.array(pairs, dtype=float)
    except ValueError:
        raise BenchError("blocks.sp: a capacitance line is not numbers") from None
    if np.any(np.diff(values[:, 0]) <= 0) or np.any(values[:, 1] <= 0):
        raise BenchError("blocks.sp: capacitance levels not increasing or values not positive")
    return values[:, 0], values[:, 1]


def noise_parts(path):
    """Input-referred spectra at fd of the pixel, the unselected rows, the core and the rest."""
    try:
        spectra = measure.device_noise(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    parts = {name: np.zeros_like(spectra.frequency) for name in (*NOISE_PARTS, "other")}
    for name, spectrum in spectra.devices.items():
        part = next((part for part, key in NOISE_PARTS.items() if key in f".{name}."), "other")
        parts[part] = parts[part] + spectrum

    # no resistor is listed by instance, so the resistors' share is what the
    # transistors leave of the total
    parts["resistors"] = np.maximum(spectra.onoise ** 2 - sum(parts.values()), 0.0)
    referral = (spectra.inoise / spectra.onoise) ** 2
    return Noise(tuple(spectra.frequency), {name: tuple(value * referral) for name, value in parts.items()})


# Sequenced rows

def transistor_rows(folder, root):
    simulate(folder, root, "rows.sp", ["model_rows.txt"])
    rows = benchpost.read_rows(folder / "model_rows.txt", 2 * len(ROWS))
    result = []
    for (clocks, name), dark, lit in zip(ROWS, rows[0::2], rows[1::2]):
        benchpost.check_period([dark, lit], clocks)
        result.append((clocks, name, lit.step - dark.step, lit.gain(dark)))
    return result


def run(folder, root):
    prepare(folder, root)
    figures, column, noise = characterise(folder, root)
    column.save(folder / "model_column.json")
    noise.save(folder / "model_noise.json")

    for name, value in figures.items():
        report(name, value)
    report("gm_us", column.gm * 1e6)
    report("feedback_ns", column.feedback() * 1e9)
    report("ctot_pf", column.ctot * 1e12)
    report("asf", column.asf)
    report("offset_ns", column.offset * 1e9)
    report("fd_offset_mv", column.fd_offset * 1e3)
    report("cc_ff", column.cc * 1e15)
    report("cfd_ff", column.cfd * 1e15)
    report("nonlinearity_1us_pct", column.nonlinearity_pct(40 * CLOCK))
    tch = 160 * CLOCK
    report("noise_4us_uv", noise.rms(tch) * 1e6)
    report("noise_4us_e", noise.rms(tch) / column.conversion)
    for part in noise.parts:
        report(f"noise_4us_{part}_uv", noise.rms(tch, part) * 1e6)

    errors = []
    for clocks, name, step, measured in transistor_rows(folder, root):
        predicted = column.gain(clocks * CLOCK, step)
        error = 100 * (predicted / measured - 1)
        report(f"fd_step_{name}_mv", step * 1e3)
        report(f"gain_{name}", measured)
        report(f"model_gain_{name}", predicted)
        report(f"linear_gain_{name}", column.linear_gain(clocks * CLOCK))
        report(f"error_{name}_pct", error)
        errors.append(abs(error))
    report("gain_error_pct", max(errors))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            environment(name)
        folder = (args.folder or Path(environment("SIGNOFF_DIR"))).resolve()
        run(folder, Path.cwd().resolve())
    except (BenchError, ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
