"""Model bench: block characterisation at one corner, the model, and its error against sequenced rows."""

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

# integration windows of window.sp, the times at which they open and at
# which it holds them, the current that steps the lit column, the time just
# before az opens, and the stretch with col clamped over which the droops are
# fitted
WINDOWS = (8 * CLOCK, 16 * CLOCK)
WINDOW_OPEN = (1875e-9, 2400e-9)
WINDOW_READ = (2250e-9, 3250e-9)
WINDOW_CURRENT = 0.4e-6
ZERO_END = 1748e-9
DROOP = (3500e-9, 5300e-9)

# rows of rows.sp as (clocks, name), after a short row that settles the
# column from its operating point
ROWS = ((10, "250ns"), (40, "1us"), (160, "4us"))

# the sink's held gates and its units' drains in the column of blocks.sp
GATES = "v(xg.xcore.xsink.ng)"
DRAINS = "v(xg.xcore.xsink.no)"

# noise parts by instance path inside the noise column
NOISE_PARTS = {"pixel": ".xn.xpix.", "unselected_rows": ".xn.xrows.", "core": ".xn.xcore."}


def simulate(folder, root, deck, outputs):
    nets = decks.inner_nets(environment("SIGNOFF_NETLIST"))
    return decks.simulate(folder, root, DECKS / deck, outputs, replace=nets)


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


def follower_ratio(path, name):
    """In-phase part of a node's ac voltage for 1 V on the driven node."""
    data = measure.read_wrdata(path, [name])
    voltage = np.asarray(data[name])[0]
    if not np.iscomplexobj(voltage):
        raise BenchError(f"{path.name}: {name} is not an ac voltage")
    return float(voltage.real)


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
                    ["model_fd.txt", "model_col.txt", "model_gates.txt", "model_col_ac.txt",
                     "model_fd_ac.txt", "model_noise.txt"])
    level = echoed(text, "fd_level", "blocks.sp")
    zero_level = echoed(text, "zero_level", "blocks.sp")

    # pixel current against the fd drop, col at vrst, the sink's gates held
    # at the level that balances the pixel at its reset level
    pixel = measure.read_wrdata(folder / "model_fd.txt", ["i(vcol)"])
    fd_drop = level - pixel["v-sweep"][::-1]
    current = pixel["i(vcol)"][::-1]
    gm = slope(fd_drop, current, -0.003, 0.003)

    # column current, follower and the sink units' drains against col, fd at
    # its reset level
    sweep = measure.read_wrdata(folder / "model_col.txt", ["i(vcol)", "v(vrg)", DRAINS])
    conductance = -slope(sweep["v-sweep"], sweep["i(vcol)"], FIT_LOW, FIT_HIGH)
    asf = slope(sweep["v-sweep"], sweep["v(vrg)"], FIT_LOW, FIT_HIGH)

    # sink current against its held gates
    gates = measure.read_wrdata(folder / "model_gates.txt", ["i(vcol)"])
    sink_gm = -slope(gates["v-sweep"], gates["i(vcol)"], gates["v-sweep"][0], gates["v-sweep"][-1])

    # small-signal capacitances, and the held gates following col
    col = admittance(folder / "model_col_ac.txt", "i(vcol)")
    coupling = admittance(folder / "model_col_ac.txt", "i(vfd)")
    fd = admittance(folder / "model_fd_ac.txt", "i(vfd)")
    ctot_ac = -col.real
    cc = max(coupling.real, 0.0)
    cfd = -fd.real
    cap_level, capacitance = capacitance_curve(text)

    # The held gates follow the units' drains through their gate to drain
    # capacitance, and the drains follow col less as the cascode leaves the
    # edge of saturation, so the sink current they add is a curve against col.
    following = (follower_ratio(folder / "model_col_ac.txt", GATES)
                 / follower_ratio(folder / "model_col_ac.txt", DRAINS))
    drains = sweep[DRAINS] - np.interp(VRST, sweep["v-sweep"], sweep[DRAINS])
    held_current = -sink_gm * following * drains
    held_conductance = max(-slope(sweep["v-sweep"], held_current, VRST - 0.05, VRST + 0.05), 0.0)

    # Ctot and d from the known current, fd and the held gates from the dark column
    simulate(folder, root, "window.sp", ["model_window.txt"])
    names = ["v(xdark.xcol.xcore.cr)", "v(xlit.xcol.xcore.cr)", "v(fdd)", "v(xdark.xcol.xcore.xsink.ng)"]
    data = measure.read_wrdata(folder / "model_window.txt", names)
    time = data["time"]
    dark, lit = ([measure.value_at(time, data[name], read) for read in WINDOW_READ]
                 for name in names[:2])
    first, second = np.subtract(lit, dark)
    leak = max(conductance, 0.0) + held_conductance + gm * cc / cfd
    ctot, offset = ramp(first, second, leak)
    fd_offset = level - measure.value_at(time, data["v(fdd)"], WINDOW_OPEN[0] - 5e-9)
    zero_offset = level - measure.value_at(time, data["v(fdd)"], ZERO_END)
    fd_droop = -slope(time, data["v(fdd)"], *DROOP)
    gate_droop = slope(time, data[names[3]], *DROOP)

    # the ac capacitance's shape, scaled to the ramp over the levels it covered
    covered = np.linspace(VRST, lit[1], 21)
    scale = ctot / np.interp(covered, cap_level, capacitance).mean()

    column = Column(gm=gm, conductance=max(conductance, 0.0), ctot=ctot, asf=asf, offset=offset,
                    cc=cc, cfd=cfd, fd_offset=fd_offset, zero_offset=zero_offset,
                    held_conductance=held_conductance, fd_droop=fd_droop,
                    sink_droop=sink_gm * gate_droop,
                    fd_drop=tuple(fd_drop), current=tuple(current),
                    col_level=tuple(sweep["v-sweep"]), col_current=tuple(sweep["i(vcol)"]),
                    held_level=tuple(sweep["v-sweep"]), held_current=tuple(held_current),
                    cap_level=tuple(cap_level), capacitance=tuple(capacitance * scale))
    column = zero_residual(column, [value - VRST for value in dark])
    figures = {"fd_level": level, "zero_level": zero_level, "conductance_ns": conductance * 1e9,
               "ctot_ac_pf": ctot_ac * 1e12, "capacitance_scale": scale,
               "sink_gm_us": sink_gm * 1e6, "gates_on_drains": following,
               "gate_droop_uv_per_us": gate_droop,
               "residual_dc_na": column.pixel_current(0.0) * 1e9,
               "dark_window_mv": (dark[1] - VRST) * 1e3}
    return figures, column, noise_parts(folder / "model_noise.txt")


def zero_residual(column, dark):
    """The column with the current i0 that the Zero leaves and the step of each held level, from the dark windows.

    Both dark windows of window.sp hold the same step when their switch opens,
    and the model's window ends are linear in i0, so two trials solve both.
    """
    starts = np.subtract(WINDOW_OPEN, WINDOW_OPEN[0])

    def ends(current):
        trial = column.replace(zero_current=current)
        return np.array([trial.window(length, start, column.fd_offset + column.fd_droop * start)
                         for length, start in zip(WINDOWS, starts)]) - VRST

    trial = 10e-9
    base = ends(0.0)
    per_amp = (ends(trial) - base) / trial
    if per_amp[1] <= per_amp[0]:
        raise BenchError("the dark windows do not grow with the current left at vrst")
    current = ((dark[1] - dark[0]) - (base[1] - base[0])) / (per_amp[1] - per_amp[0])
    held_offset = dark[0] - base[0] - per_amp[0] * current
    return column.replace(zero_current=current, held_offset=held_offset)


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
    _, *rows = benchpost.read_rows(folder / "model_rows.txt", 2 * len(ROWS) + 1, settled_from=1)
    for (clocks, _), dark, lit in zip(ROWS, rows[0::2], rows[1::2]):
        benchpost.check_period([dark, lit], clocks)
    return [(clocks, name, dark, lit) for (clocks, name), dark, lit in zip(ROWS, rows[0::2], rows[1::2])]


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
    report("zero_offset_mv", column.zero_offset * 1e3)
    report("zero_current_na", column.zero_current * 1e9)
    report("held_offset_mv", column.held_offset * 1e3)
    report("held_conductance_ns", column.held_conductance * 1e9)
    report("fd_droop_uv_per_us", column.fd_droop)
    report("sink_droop_na_per_us", column.sink_droop * 1e3)
    report("cc_ff", column.cc * 1e15)
    report("cfd_ff", column.cfd * 1e15)
    report("nonlinearity_1us_pct", column.nonlinearity_pct(40 * CLOCK))
    tch = 160 * CLOCK
    report("noise_4us_uv", noise.rms(tch) * 1e6)
    report("noise_4us_e", noise.rms(tch) / column.conversion)
    for part in noise.parts:
        report(f"noise_4us_{part}_uv", noise.rms(tch, part) * 1e6)

    errors = []
    for clocks, name, dark, lit in transistor_rows(folder, root):
        tch = clocks * CLOCK
        measured = lit.gain()
        predicted = column.gain(tch, lit.step)
        error = 100 * (predicted / measured - 1)
        report(f"fd_step_{name}_mv", lit.step * 1e3)
        report(f"dark_fd_step_{name}_mv", dark.step * 1e3)
        report(f"dark_vr_{name}_mv", (dark.cr - VRST) * 1e3)
        report(f"model_dark_vr_{name}_mv", column.held_levels(tch, dark.step)[0] * 1e3)
        report(f"black_level_{name}_mv", benchpost.black_level(dark, measured) * 1e3)
        report(f"model_black_level_{name}_mv",
               (column.cds(tch, dark.step) - predicted * dark.step) * 1e3)
        report(f"gain_{name}_dark", lit.gain(dark))
        report(f"model_gain_{name}_dark", column.dark_gain(tch, lit.step, dark.step))
        report(f"linear_gain_{name}", column.linear_gain(tch))
        report(f"gain_{name}", measured)
        report(f"model_gain_{name}", predicted)
        report(f"error_{name}_pct", error)
        errors.append(abs(error))
    report("gain_error_pct", max(errors))


def main(argv=None):
    return decks.main(run, __doc__, (ModelError,), argv=argv)


if __name__ == "__main__":
    sys.exit(main())
