"""Model bench: block characterisation at one corner, the model, and its error against sequenced rows."""

import re
import sys
from pathlib import Path

import numpy as np

from discas import benchpost, decks, measure
from discas.benchpost import report
from discas.decks import BenchError, echoed, environment, prepare
from discas.model import CLOCK, FIT_RANGE, VRST, Column, ModelError, Noise

DECKS = Path("benches") / "model"
# col range over which the conductances and the follower gain are fitted,
# about the middle of the ramps that the rows make
FIT_LOW, FIT_HIGH = FIT_RANGE

# integration windows of window.sp, the times at which they open and at
# which it holds them, the current that steps the lit column, the time just
# before az opens, and the stretch with col clamped over which the droops are
# fitted
WINDOWS = (8 * CLOCK, 16 * CLOCK)
WINDOW_OPEN = (1875e-9, 2400e-9)
WINDOW_READ = (2250e-9, 3250e-9)
WINDOW_CURRENT = 0.4e-6
# Right after the Zero and Clamp r the dark column's current still grows for a
# few hundred ns, so the current that the Zero leaves is read from the dark
# column's rise inside the second window, between these times after it opens.
RISE = (50e-9, 350e-9)
ZERO_END = 1748e-9
DROOP = (3500e-9, 5300e-9)

# rows of rows.sp as (clocks, name), after a short row that settles the
# column from its operating point
ROWS = ((10, "250ns"), (40, "1us"), (160, "4us"))

# At a 1 ns step the opening of Mrst left fd 0.2 to 0.6 mV off on the small fd
# (0.1 ns steps as the reference), which moves the pixel's gm by up to 0.8 %.
# A source with a breakpoint every 0.5 ns over each opening keeps the step
# small there at little cost. Mrst opens where rst crosses half the supply, at
# these times in window.sp and rows.sp, and each run must show it inside its span.
GUIDE_SPACING = 0.5e-9
GUIDE_SPAN = (-25e-9, 35e-9)
GUIDE_MARGIN = 10e-9
WINDOW_OPENINGS = (1455e-9,)
ROW_OPENINGS = (520.3e-9, 2720.3e-9, 5320.3e-9, 7920.3e-9, 12020.3e-9, 16120.3e-9, 26220.3e-9)

# the sink's held gates and its units' drains in the column of blocks.sp
GATES = "v(xg.xcore.xsink.ng)"
DRAINS = "v(xg.xcore.xsink.no)"

# ammeters of the column's parts alone in blocks.sp
PARTS = {"sink": "i(vsink)", "pixel": "i(vpixel)", "off_rows": "i(vrows)"}

# noise parts by instance path inside the noise column
NOISE_PARTS = {"pixel": ".xn.xpix.", "unselected_rows": ".xn.xrows.", "core": ".xn.xcore."}


def simulate(folder, root, deck, outputs):
    nets = decks.inner_nets(environment("SIGNOFF_NETLIST"))
    return decks.simulate(folder, root, DECKS / deck, outputs, replace=nets)


# Fine steps at the openings of Mrst

def guide(path, openings):
    """A source file whose breakpoints hold the step within GUIDE_SPACING over each opening."""
    spans = [np.arange(opening + GUIDE_SPAN[0], opening + GUIDE_SPAN[1] + 0.5 * GUIDE_SPACING, GUIDE_SPACING)
             for opening in openings]
    times = np.concatenate(spans)
    if np.any(np.diff(times) <= 0):
        raise BenchError("the fine-step spans of the openings of Mrst overlap")
    points = [f"{time * 1e9:.3f}n 0" for time in times]
    lines = ["* breakpoints over each opening of Mrst"]
    for index in range(0, len(points), 10):
        lines.append(("vguide guide 0 pwl(" if index == 0 else "+ ") + " ".join(points[index:index + 10]))
    lines[-1] += ")"
    lines.append("rguide guide 0 1meg")
    path.write_text("\n".join(lines) + "\n")


def check_openings(time, rst, openings, deck):
    """Each fall of rst through half the supply must lie inside its fine-step span."""
    falls = benchpost.crossings(time, rst, 0.5 * benchpost.supply(), False)
    if len(falls) != len(openings):
        raise BenchError(f"{deck}: rst falls {len(falls)} times, expected {len(openings)}")
    for fall, opening in zip(falls, openings):
        if not opening + GUIDE_SPAN[0] + GUIDE_MARGIN <= fall <= opening + GUIDE_SPAN[1] - GUIDE_MARGIN:
            raise BenchError(f"{deck}: Mrst opens at {fall * 1e9:.1f} ns, outside the fine steps "
                             f"around {opening * 1e9:.1f} ns")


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
                     "model_gates_ac.txt", "model_fd_ac.txt", "model_noise.txt"])
    level = echoed(text, "fd_level", "blocks.sp")
    zero_level = echoed(text, "zero_level", "blocks.sp")

    # pixel current against the fd drop, col at vrst, the sink's gates held
    # at the level that balances the pixel at its reset level
    pixel = measure.read_wrdata(folder / "model_fd.txt", ["i(vcol)"])
    fd_drop = level - pixel["v-sweep"][::-1]
    current = pixel["i(vcol)"][::-1]
    gm = slope(fd_drop, current, -0.003, 0.003)

    # column current, follower and the sink units' drains against col, fd at
    # its reset level; each part's ammeter carries the current into the part
    sweep = measure.read_wrdata(folder / "model_col.txt", ["i(vcol)", "v(vrg)", DRAINS, *PARTS.values()])
    conductance = -slope(sweep["v-sweep"], sweep["i(vcol)"], FIT_LOW, FIT_HIGH)
    asf = slope(sweep["v-sweep"], sweep["v(vrg)"], FIT_LOW, FIT_HIGH)
    parts = part_conductances(sweep)

    # sink current and the units' drains against the held gates
    gates = measure.read_wrdata(folder / "model_gates.txt", ["i(vcol)", DRAINS])
    gate_range = (gates["v-sweep"][0], gates["v-sweep"][-1])
    sink_gm = -slope(gates["v-sweep"], gates["i(vcol)"], *gate_range)
    drains_per_gate = slope(gates["v-sweep"], gates[DRAINS], *gate_range)

    # small-signal capacitances, and the held gates following col
    col = admittance(folder / "model_col_ac.txt", "i(vcol)")
    coupling = admittance(folder / "model_col_ac.txt", "i(vfd)")
    fd = admittance(folder / "model_fd_ac.txt", "i(vfd)")
    ctot_ac = -col.real
    cc = max(coupling.real, 0.0)
    cfd = -fd.real
    cap_level, capacitance = level_curve(text, "capacitance", positive=True)
    coupling_level, coupling_curve = level_curve(text, "coupling")

    following = (follower_ratio(folder / "model_gates_ac.txt", GATES)
                 / follower_ratio(folder / "model_gates_ac.txt", DRAINS))
    held_current, loop = held_curve(sweep["v-sweep"], sweep[DRAINS], sink_gm, following, drains_per_gate)
    held_conductance = max(-slope(sweep["v-sweep"], held_current, FIT_LOW, FIT_HIGH), 0.0)

    # Ctot and d from the known current, fd and the held gates from the dark column
    guide(folder / "window_guide.spice", WINDOW_OPENINGS)
    simulate(folder, root, "window.sp", ["model_window.txt"])
    names = ["v(xdark.xcol.xcore.cr)", "v(xlit.xcol.xcore.cr)", "v(fdd)", "v(xdark.xcol.xcore.xsink.ng)"]
    data = measure.read_wrdata(folder / "model_window.txt", [*names, "v(cold)", "v(xdark.rst)"])
    time = data["time"]
    check_openings(time, data["v(xdark.rst)"], WINDOW_OPENINGS, "window.sp")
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
                    sink_droop=sink_gm * gate_droop, reset_noise=echoed(text, "fd_reset_noise", "blocks.sp"),
                    **parts,
                    fd_drop=tuple(fd_drop), current=tuple(current),
                    col_level=tuple(sweep["v-sweep"]), col_current=tuple(sweep["i(vcol)"]),
                    held_level=tuple(sweep["v-sweep"]), held_current=tuple(held_current),
                    cap_level=tuple(cap_level), capacitance=tuple(capacitance * scale),
                    coupling_level=tuple(coupling_level), coupling=tuple(coupling_curve))
    rise = np.subtract(*[measure.value_at(time, data["v(cold)"], WINDOW_OPEN[1] + after)
                         for after in RISE[::-1]])
    column = zero_residual(column, rise, dark[1] - VRST)
    figures = {"fd_level": level, "zero_level": zero_level, "conductance_ns": conductance * 1e9,
               "ctot_ac_pf": ctot_ac * 1e12, "capacitance_scale": scale,
               "sink_gm_us": sink_gm * 1e6, "gates_on_drains": following,
               "drains_per_gate": drains_per_gate, "held_loop": loop,
               "gate_droop_uv_per_us": gate_droop,
               "residual_dc_na": column.pixel_current(0.0) * 1e9,
               "dark_window_mv": (dark[1] - VRST) * 1e3}
    return figures, column, noise_parts(folder / "model_noise.txt")


def part_conductances(sweep):
    """Conductance of each part alone over the fit range; its ammeter carries the current into the part."""
    return {f"{name}_conductance": slope(sweep["v-sweep"], sweep[ammeter], FIT_LOW, FIT_HIGH)
            for name, ammeter in PARTS.items()}


def held_curve(levels, drains, sink_gm, following, drains_per_gate):
    """Net current into col from the held gates against col, and the loop factor that lowers it.

    The held gates follow the units' drains through their gate to drain
    capacitance, and the drains follow col less as the cascode leaves the
    edge of saturation, so the sink current they add is a curve against col.
    The units then carry more and pull their drains down, which takes about a
    tenth off the gates' rise; the sweep of col holds the gates and misses it.
    """
    loop = 1 - following * drains_per_gate
    if loop <= 0:
        raise BenchError(f"the held gates' loop factor is {loop:.3g}, not positive")
    rise = drains - np.interp(VRST, levels, drains)
    return -sink_gm * following * rise / loop, loop


def zero_residual(column, rise, end):
    """The column with the current i0 that the Zero leaves and the step of each held level.

    i0 comes from the dark column's rise over RISE in the second window of
    window.sp and the step from that window's held end, both less vrst. The
    model's col is linear in i0, so two trials solve it.
    """
    start = WINDOW_OPEN[1] - WINDOW_OPEN[0]
    drop = column.fd_offset + column.fd_droop * start

    def level(current, length):
        trial = column.replace(zero_current=current)
        return trial.window(length - column.offset, start, drop)

    def model_rise(current):
        return level(current, RISE[1]) - level(current, RISE[0])

    trial = 10e-9
    base = model_rise(0.0)
    per_amp = (model_rise(trial) - base) / trial
    if per_amp <= 0:
        raise BenchError("the dark window does not grow with the current left at vrst")
    current = (rise - base) / per_amp
    held_offset = end - (level(current, WINDOWS[1] + column.offset) - VRST)
    return column.replace(zero_current=current, held_offset=held_offset)


def level_curve(text, name, positive=False):
    """A figure against col from the echoed lines of blocks.sp."""
    pairs = re.findall(rf"^{name} (\S+) (\S+)$", text, re.MULTILINE)
    if len(pairs) < 3:
        raise BenchError(f"blocks.sp: {len(pairs)} {name} lines, expected at least three")
    try:
        values = np.array(pairs, dtype=float)
    except ValueError:
        raise BenchError(f"blocks.sp: a {name} line is not numbers") from None
    if np.any(np.diff(values[:, 0]) <= 0):
        raise BenchError(f"blocks.sp: {name} levels not increasing")
    if positive and np.any(values[:, 1] <= 0):
        raise BenchError(f"blocks.sp: {name} values not positive")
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
    guide(folder / "rows_guide.spice", ROW_OPENINGS)
    simulate(folder, root, "rows.sp", ["model_rows.txt"])
    data = measure.read_wrdata(folder / "model_rows.txt", ["v(rst)"])
    check_openings(data["time"], data["v(rst)"], ROW_OPENINGS, "rows.sp")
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
    report("cc_windows_ff", column.window_coupling() * 1e15)
    report("cfd_ff", column.cfd * 1e15)
    report("fd_reset_noise_uv", column.reset_noise * 1e6)
    for part in PARTS:
        report(f"{part}_conductance_ns", getattr(column, f"{part}_conductance") * 1e9)
    report("rest_conductance_ns", column.parts_rest() * 1e9)
    report("nonlinearity_1us_pct", column.nonlinearity_pct(40 * CLOCK))
    tch = 160 * CLOCK
    terms = column.loss_terms(tch)
    for part, value in terms.items():
        report(f"loss_4us_{part}_pct", 100 * value)
    report("loss_4us_sum_pct", 100 * sum(terms.values()))
    report("loss_4us_model_pct", 100 * column.loss(tch))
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
        report(f"model_black_level_{name}_fd_droop_mv", column.black_level_of_droop(tch, dark.step) * 1e3)
        report(f"gain_{name}_dark", lit.gain(dark))
        report(f"model_gain_{name}_dark", column.dark_gain(tch, lit.step, dark.step))
        report(f"linear_gain_{name}", column.linear_gain(tch))
        report(f"gain_{name}", measured)
        report(f"model_gain_{name}", predicted)
        report(f"expansion_{name}_pct", 100 * column.expansion(tch, lit.step))
        report(f"expansion_{name}_black_level_pct", 100 * column.black_expansion(tch, lit.step))
        report(f"gain_noise_{name}_pct", 100 * column.gain_noise(tch, lit.step))
        report(f"error_{name}_pct", error)
        errors.append(abs(error))
    report("gain_error_pct", max(errors))


def main(argv=None):
    return decks.main(run, __doc__, (ModelError,), argv=argv)


if __name__ == "__main__":
    sys.exit(main())
