"""Figures of the discas benches from the data each deck writes to its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from discas import measure
from discas.model import CDS_CLOCKS, CLOCK, ELECTRON, SWING, VRST


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(name, value):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(value)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_VDD is not a number: {value!r}") from None


# Sequenced rows

ROW_SIGNALS = ["v(rst)", "v(tg)", "v(caprst)", "v(shs)", "v(fd)",
               "v(xcol.xcore.cr)", "v(xcol.xcore.cs)",
               "v(xadcr.sample)", "v(xadcs.sample)", "i(vdd)"]

# fd is read this long before the edge that ends a phase, ahead of the
# gate's own feedthrough
LOOKAHEAD = 2e-9

# The tg row line lifts fd through the transfer gate's overlap from the moment
# it starts to move, some nanoseconds before it crosses half the supply. The
# level before the transfer is read before tg has left its low level by 1 % of
# the supply in either direction (a driver's output dips as its input switches),
# looking back from the crossing over a quiet stretch of Clamp s.
EDGE_DEPARTURE = 0.01
EDGE_BASELINE = 20e-9

# a held level counts as settled only when it stays so this long before it is read
HELD = 100e-9
TOLERANCE = 1e-3


def crossings(time, value, level, rising):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising:
        index = index[~above[index]]
    else:
        index = index[above[index]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_start(time, value, crossing, departure, baseline=EDGE_BASELINE):
    """Time at which a line first leaves its earlier level by departure, looking back from a crossing."""
    begin = crossing - baseline
    base = measure.value_at(time, value, begin)
    inside = np.flatnonzero((time > begin) & (time < crossing))
    span_time = np.concatenate(([begin], time[inside], [crossing]))
    span_value = np.concatenate(([base], value[inside], [measure.value_at(time, value, crossing)]))
    offset = np.abs(span_value - base)
    if offset[-1] <= departure:
        raise measure.MeasureError(
            f"the line moves by less than {departure * 1e3:.3g} mV before its crossing at "
            f"{crossing * 1e9:.1f} ns")
    left = int(np.flatnonzero(offset > departure)[0])
    fraction = (departure - offset[left - 1]) / (offset[left] - offset[left - 1])
    return float(span_time[left - 1] + fraction * (span_time[left] - span_time[left - 1]))


def first_after(edges, time, label):
    later = edges[edges > time]
    if later.size == 0:
        raise measure.MeasureError(f"no {label} after {time * 1e9:.1f} ns")
    return float(later[0])


class Row:
    """One sequenced row: its edges, held levels and settling."""

    def __init__(self, data, start, end, vdd):
        time = data["time"]
        half = vdd / 2
        self.start = start
        self.end = end
        reset_end = first_after(crossings(time, data["v(rst)"], half, False), start, "end of Reset")
        clamp_start = first_after(crossings(time, data["v(caprst)"], half, True), reset_end, "Clamp r")
        clamp_end = first_after(crossings(time, data["v(caprst)"], half, False), clamp_start,
                                "end of Clamp r")
        self.clamp_end = clamp_end
        self.fd_reset = measure.value_at(time, data["v(fd)"], reset_end - LOOKAHEAD)
        self.fd_gap = measure.value_at(time, data["v(fd)"], clamp_start - LOOKAHEAD)
        self.fd_clamp = measure.value_at(time, data["v(fd)"], clamp_end - LOOKAHEAD)
        self.clamp_residual = measure.value_at(time, data["v(xcol.xcore.cr)"], clamp_end - LOOKAHEAD) - VRST
        tg_rise = first_after(crossings(time, data["v(tg)"], half, True), start, "tg rise")
        tg_fall = first_after(crossings(time, data["v(tg)"], half, False), tg_rise, "tg fall")
        self.tg_start = edge_start(time, data["v(tg)"], tg_rise, EDGE_DEPARTURE * vdd)
        settle_end = first_after(crossings(time, data["v(caprst)"], half, False), tg_fall,
                                 "end of Settle")
        self.hold = first_after(crossings(time, data["v(shs)"], half, False), settle_end,
                                "end of Integrate s")
        self.window = self.hold - settle_end
        if self.hold > end:
            raise measure.MeasureError(f"row at {start * 1e9:.1f} ns has no Hold before {end * 1e9:.1f} ns")
        read = end - LOOKAHEAD
        self.levels = measure.RowLevels(
            vr=measure.value_at(time, data["v(xadcr.sample)"], read),
            vs=measure.value_at(time, data["v(xadcs.sample)"], read),
            fd_before=measure.value_at(time, data["v(fd)"], self.tg_start - LOOKAHEAD),
            fd_after=measure.value_at(time, data["v(fd)"], settle_end - LOOKAHEAD))
        self.cr = measure.value_at(time, data["v(xcol.xcore.cr)"], read)
        self.cs = measure.value_at(time, data["v(xcol.xcore.cs)"], read)

        # Row time: the sample switch opening, then both followers settled
        first = max(int(np.searchsorted(time, self.hold)) - 1, 0)
        window = np.zeros(time.size, dtype=bool)
        window[first:] = True
        window &= time <= read
        settled = []
        self.unsettled = None
        self.row_time = None
        for name, final in (("v(xadcr.sample)", self.levels.vr), ("v(xadcs.sample)", self.levels.vs)):
            drift = final - measure.value_at(time, data[name], read - 2 * HELD)
            if abs(drift) > TOLERANCE / 4:
                self.unsettled = (f"{name} still moves by {drift * 1e3:.3g} mV in the last "
                                  f"{2 * HELD * 1e9:.0f} ns of the row at {start * 1e9:.1f} ns")
                break
            settled.append(measure.settling_time(time[window], data[name][window], self.hold, final,
                                                 TOLERANCE, min_hold=HELD))
        else:
            self.row_time = self.hold - start + measure.worst(settled, "max")

        inside = (time > start) & (time < read)
        span = np.concatenate(([start], time[inside], [read]))
        current = -np.interp(span, time, data["i(vdd)"])
        self.power = vdd * measure._trapezoid(current, span) / (read - start)

    @property
    def cds(self):
        return self.levels.vs - self.levels.vr

    @property
    def step(self):
        return self.levels.fd_before - self.levels.fd_after

    def gain(self, dark=None):
        return measure.row_gain(*self.levels, dark=dark.levels if dark else None)

    def require_settled(self):
        if self.unsettled:
            raise measure.MeasureError(self.unsettled)


def read_rows(path, count, settled_from=0):
    """The rows of a sequenced run; those from settled_from on must hold settled levels."""
    data = measure.read_wrdata(path, ROW_SIGNALS)
    vdd = supply()
    starts = crossings(data["time"], data["v(rst)"], vdd / 2, True)
    if starts.size != count:
        raise measure.MeasureError(f"{starts.size} rows in {path.name}, expected {count}")
    ends = list(starts[1:]) + [data["time"][-1]]
    rows = [Row(data, start, end, vdd) for start, end in zip(starts, ends)]
    if settled_from is not None:
        for row in rows[settled_from:]:
            row.require_settled()
    return rows


def check_period(rows, clocks):
    for row in rows:
        if abs(row.window - clocks * CLOCK) > 0.2 * CLOCK:
            raise measure.MeasureError(
                f"row at {row.start * 1e9:.1f} ns integrates for {row.window * 1e9:.1f} ns, "
                f"expected {clocks * CLOCK * 1e9:.0f} ns")


def report_row(prefix, row):
    report(f"{prefix}fd_step_mv", row.step * 1e3)
    report(f"{prefix}cds_mv", row.cds * 1e3)
    report(f"{prefix}vr_mv", (row.cr - VRST) * 1e3)
    report(f"{prefix}vs_mv", (row.cs - VRST) * 1e3)


def black_level(dark, gain):
    """The dark row's CDS output less what its own fd step gives at the lit row's gain."""
    return dark.cds - gain * dark.step


# charge of the lit row's packet in column.sp
COLUMN_PACKET = 0.116e-15


def column(folder):
    dark, lit = read_rows(folder / "column.txt", 2)
    check_period([dark, lit], 40)
    report("fd_reset_end", dark.fd_reset)
    report("fd_gap_end", dark.fd_gap)
    report("fd_clamp_r_end", dark.fd_clamp)
    report("clamp_r_residual_mv", dark.clamp_residual * 1e3)
    report_row("dark_", dark)
    report_row("lit_", lit)
    report("dark_mv", dark.cds * 1e3)
    report("reset_offset_mv", (dark.cr - VRST) * 1e3)
    report("row_time_us", lit.row_time * 1e6)
    report("power_mw", lit.power * 1e3)
    gain = lit.gain()
    report("gain", gain)
    report("gain_dark", lit.gain(dark))
    report("black_level_mv", black_level(dark, gain) * 1e3)
    report("cfd_implied_ff", COLUMN_PACKET / (lit.step - dark.step) * 1e15)


# the short row's packet gives at least this much CDS output over its dark row
SHORT_MINIMUM = 50e-3


def ratio(folder):
    short_dark, short, long_dark, long = read_rows(folder / "ratio.txt", 4)
    check_period([short_dark, short], 10)
    check_period([long_dark, long], 160)
    report_row("short_dark_", short_dark)
    report_row("short_", short)
    report_row("long_dark_", long_dark)
    report_row("long_", long)
    short_signal = short.cds - short_dark.cds
    if short_signal < SHORT_MINIMUM:
        raise measure.MeasureError(f"the 250 ns row gives only {short_signal * 1e3:.1f} mV of CDS output")
    if long.cs - VRST > SWING:
        raise measure.MeasureError(f"the 4 us row holds {(long.cs - VRST) * 1e3:.0f} mV, past the swing")
    report("reset_offset_mv", (long_dark.cr - VRST) * 1e3)
    report("dark_step_pct", 100 * long_dark.step / long.step)
    short_gain = short.gain()
    long_gain = long.gain()
    report("gain_250ns", short_gain)
    report("gain_4us", long_gain)
    report("black_level_250ns_mv", black_level(short_dark, short_gain) * 1e3)
    report("black_level_4us_mv", black_level(long_dark, long_gain) * 1e3)
    short_dark_gain = short.gain(short_dark)
    long_dark_gain = long.gain(long_dark)
    report("gain_250ns_dark", short_dark_gain)
    report("gain_4us_dark", long_dark_gain)
    report("ratio_dark", long_dark_gain / short_dark_gain)
    report("row_time_us", long.row_time * 1e6)
    report("ratio", long_gain / short_gain)


# Rows whose held signal level passes vrst + 0.4 V are left out of the fit
LINEARITY_ROWS = 13


def linearity(folder):
    # a row past the swing moves col far enough at the next clamp to disturb
    # the buffers' bias, so only the rows inside are held to settled levels
    rows = read_rows(folder / "linearity.txt", LINEARITY_ROWS, settled_from=None)
    check_period(rows, 40)
    inside = [row for row in rows if row.cs - VRST <= SWING]
    for row in inside:
        row.require_settled()
    if len(inside) < 5:
        raise measure.MeasureError(f"only {len(inside)} rows inside the swing")
    top = max(row.cs for row in inside) - VRST
    if top < 0.9 * SWING:
        raise measure.MeasureError(f"rows reach only {top * 1e3:.0f} mV of the swing")
    step = np.array([row.step for row in inside])
    cds = np.array([row.cds for row in inside])
    report("rows_fitted", len(inside))
    report("swing_mv", top * 1e3)
    report("gain", np.polyfit(step, cds, 1)[0])
    report("nonlinearity_pct", measure.nonlinearity_pct(step, cds))


def swing(folder):
    dark, half, *large = read_rows(folder / "swing.txt", 6, settled_from=None)
    check_period([dark, half, *large], 160)
    report("reset_offset_mv", (dark.cr - VRST) * 1e3)
    inside = [row for row in large if row.cs - VRST <= SWING]
    for row in [dark, half, *inside]:
        row.require_settled()
    if not inside:
        raise measure.MeasureError("every large packet passes vrst + 0.4 V")
    top = max(inside, key=lambda row: row.cs)
    reach = top.cs - VRST
    report("reach_mv", reach * 1e3)
    if reach < 0.9 * SWING:
        raise measure.MeasureError(f"the largest row inside the swing reaches only {reach * 1e3:.0f} mV")
    half_gain = half.gain()
    top_gain = top.gain()
    report("gain_half_swing", half_gain)
    report("gain_full_swing", top_gain)
    report("gain_half_swing_dark", half.gain(dark))
    report("gain_full_swing_dark", top.gain(dark))
    report("compression_pct", 100 * (1 - top_gain / half_gain))


# Dark level at 4 us

def darkmc(folder):
    warm, row = read_rows(folder / "darkmc.txt", 2, settled_from=1)
    check_period([warm], 4)
    check_period([row], 160)
    report("vr_mv", (row.cr - VRST) * 1e3)
    report("vs_mv", (row.cs - VRST) * 1e3)


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def fd_capacitance(path, name):
    """fd capacitance from the admittance of the source that drives fd in a .ac."""
    data = measure.read_wrdata(path, [name])
    frequency = data["frequency"][0]
    current = np.asarray(data[name])[0]
    if not np.iscomplexobj(current) or frequency <= 0:
        raise measure.MeasureError(f"{path.name}: {name} is not an ac current")
    capacitance = -current.imag / (2 * np.pi * frequency)
    if capacitance <= 0:
        raise measure.MeasureError(f"{path.name}: fd is not capacitive ({capacitance:.3g} F)")
    return float(capacitance)


# names of the held gates in the dark rows' data, as the schematic and a drawn core give them
GATE_SIGNALS = ("v(xcol.xcore.xsink.ng)", "v(xcol.xcore.xsink_ng)")
DARK_ROWS = 8


def gate_levels(path, rows):
    """The held gates' level of each row at the end of Clamp r."""
    header = Path(path).open().readline().lower().split()
    names = [name for name in GATE_SIGNALS if name in header]
    if len(names) != 1:
        raise measure.MeasureError(f"{Path(path).name}: no single gate signal of {', '.join(GATE_SIGNALS)}")
    data = measure.read_wrdata(path, names)
    return [measure.value_at(data["time"], data[names[0]], row.clamp_end - LOOKAHEAD) for row in rows]


def spread(nominal, deviations):
    """Highest and lowest level: the nominal level with the root sum of each term's worst deviation."""
    high = np.sqrt(sum(max(*pair, 0.0) ** 2 for pair in deviations))
    low = np.sqrt(sum(max(-pair[0], -pair[1], 0.0) ** 2 for pair in deviations))
    return nominal + high, nominal - low


def dark(folder, reset_noise, mismatch, gate_sigma):
    """Dark levels at 4 us with fd and the held gates shifted by 3 sigma.

    The rows after a short one are dark and lit nominal, dark and lit with fd
    high, the same with fd low, and a dark row with the held gates high. Each
    shift lies above 3 sigma and is scaled back to it, since the levels are
    close to linear in the shift. The fd term and the gate term are independent,
    so the spread takes their root sum on each side.
    """
    path = folder / "dark.txt"
    warm, *rows = read_rows(path, DARK_ROWS, settled_from=1)
    check_period([warm], 4)
    check_period(rows, 160)
    fd_sigma = float(np.hypot(reset_noise, mismatch))
    report("fd_reset_noise_uv", reset_noise * 1e6)
    report("fd_mismatch_uv", mismatch * 1e6)
    report("fd_sigma_uv", fd_sigma * 1e6)
    report("gate_sigma_uv", gate_sigma * 1e6)
    named = dict(zip(["nominal", "plus", "minus"], zip(rows[0:6:2], rows[1:6:2])))
    for name, (dark_row, lit_row) in named.items():
        report_row(f"{name}_dark_", dark_row)
        report_row(f"{name}_lit_", lit_row)
    gate_row = rows[6]
    report_row("gate_dark_", gate_row)

    nominal_dark, nominal_lit = named["nominal"]
    report("reset_offset_mv", (nominal_dark.cr - VRST) * 1e3)
    nominal_gain = nominal_lit.gain()
    report("gain_4us", nominal_gain)
    report("gain_4us_dark", nominal_lit.gain(nominal_dark))
    levels = np.array([nominal_dark.cr - VRST, nominal_dark.cs - VRST])

    # fd shifted before the Zero
    changes = []
    fd_terms = []
    for name, sign in (("plus", 1), ("minus", -1)):
        dark_row, lit_row = named[name]
        shift = dark_row.fd_gap - nominal_dark.fd_gap
        report(f"{name}_fd_shift_mv", shift * 1e3)
        if sign * shift < 3 * fd_sigma:
            raise measure.MeasureError(
                f"the {name} rows move fd by {shift * 1e3:.3f} mV, short of 3 sigma "
                f"({3 * fd_sigma * 1e3:.3f} mV)")
        scale = 3 * fd_sigma / abs(shift)
        fd_terms.append(scale * (np.array([dark_row.cr, dark_row.cs]) - [nominal_dark.cr, nominal_dark.cs]))
        change = 100 * (lit_row.gain() / nominal_gain - 1)
        report(f"{name}_gain_change_pct", change)
        changes.append(scale * change)
    report("dark_vr_per_fd", (named["plus"][0].cr - named["minus"][0].cr)
           / (named["plus"][0].fd_gap - named["minus"][0].fd_gap))
    report("gain_change_pct", signed_worst(changes))

    # held gates shifted after the Zero
    nominal_gates, shifted_gates = gate_levels(path, [nominal_dark, gate_row])
    shift = shifted_gates - nominal_gates
    report("gate_shift_uv", shift * 1e6)
    if shift < 3 * gate_sigma:
        raise measure.MeasureError(f"the gate row moves the held gates by {shift * 1e6:.1f} uV, "
                                   f"short of 3 sigma ({3 * gate_sigma * 1e6:.1f} uV)")
    gate_term = 3 * gate_sigma / shift * (np.array([gate_row.cr, gate_row.cs])
                                          - [nominal_dark.cr, nominal_dark.cs])
    report("dark_vr_per_gate", (gate_row.cr - nominal_dark.cr) / shift)

    highs, lows = [], []
    for index, name in enumerate(("vr", "vs")):
        deviations = [(fd_terms[0][index], fd_terms[1][index]),
                      (gate_term[index], -gate_term[index])]
        high, low = spread(levels[index], deviations)
        report(f"{name}_high_mv", high * 1e3)
        report(f"{name}_low_mv", low * 1e3)
        highs.append(high)
        lows.append(low)
    report("dark_high_mv", max(highs) * 1e3)
    report("dark_low_mv", min(lows) * 1e3)


# Driver skew

# the second column's signals, under the names of the normal column's
LATE_SIGNALS = {"v(shs)": "v(shs_late)", "v(fd)": "v(fd_late)",
                "v(xcol.xcore.cr)": "v(xlate.xcore.cr)", "v(xcol.xcore.cs)": "v(xlate.xcore.cs)",
                "v(xadcr.sample)": "v(xadcrlate.sample)", "v(xadcs.sample)": "v(xadcslate.sample)"}
LIT_MINIMUM = 50e-3


def skew(folder):
    path = folder / "skew.txt"
    data = measure.read_wrdata(path, ROW_SIGNALS + list(LATE_SIGNALS.values()))
    vdd = supply()
    starts = crossings(data["time"], data["v(rst)"], vdd / 2, True)
    if starts.size != 1:
        raise measure.MeasureError(f"{starts.size} rows in {path.name}, expected 1")
    end = data["time"][-1]
    normal = Row(data, starts[0], end, vdd)
    late = Row({**data, **{name: data[other] for name, other in LATE_SIGNALS.items()}},
               starts[0], end, vdd)
    check_period([normal, late], 40)
    normal.require_settled()
    late.require_settled()

    delay = late.hold - normal.hold
    if delay <= 0:
        raise measure.MeasureError(f"the delayed shs falls {-delay * 1e12:.0f} ps before the normal one")
    signal = normal.cs - VRST
    if signal < LIT_MINIMUM:
        raise measure.MeasureError(f"the lit row holds only {signal * 1e3:.1f} mV above vrst")
    report("shs_delay_ps", delay * 1e12)
    report("vs_mv", signal * 1e3)
    report("vs_late_mv", (late.cs - VRST) * 1e3)
    report("vs_shift_uv", (late.cs - normal.cs) * 1e6)
    report("vs_change_pct", 100 * abs(late.cs - normal.cs) / signal)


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


# Zero loop

def zloop(folder):
    data = measure.read_wrdata(folder / "zloop.txt")
    gain = -inner(data, "v(xret.ng)") / inner(data, "v(xcore.xsink.ng)")
    frequency = data["frequency"]
    report("unity_mhz", measure.unity_gain_frequency(frequency, gain) / 1e6)
    report("phase_margin_deg", measure.phase_margin(frequency, gain))


# Noise

def subcircuits(paths):
    """Subcircuits of the netlists a run used, as name: (ports, instance lines)."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                found[current][1].append([word.lower() for word in words if "=" not in word])
    return found


def devices_of(cell, library, nets=None, path=""):
    """Transistors of a cell as (instance path, [drain, gate, source, body]) in the cell's own nets.

    A net inside an instance is named by the instance and the net joined with
    an underscore, as the extracted core names them.
    """
    if cell not in library:
        raise measure.MeasureError(f"no subcircuit {cell} in the run's netlists")
    ports, instances = library[cell]
    nets = nets or {port: port for port in ports}
    result = []
    for words in instances:
        name, *connections, child = words
        local = [nets.get(net, net if not path else f"{path.replace('.', '_')}_{net}")
                 for net in connections]
        if child.startswith("sky130_fd_pr__"):
            result.append((f"{path}.{name}".lstrip("."), local))
            continue
        child_ports = library.get(child, ([], []))[0]
        if len(child_ports) != len(local):
            raise measure.MeasureError(f"instance {name} of {child} has {len(local)} nets "
                                       f"for {len(child_ports)} ports")
        result += devices_of(child, library, dict(zip(child_ports, local)), f"{path}.{name}".lstrip("."))
    return result


# The core's noise parts by the nets a transistor touches, in this order. The
# sink's reference reaches the held levels by three paths: through the cascode's
# gate bias (vcn), through vbp (the reference units, the vbp diode and, by way of
# vbp, the vcn branch's current), and through the open reference switch and its
# dummy on the held gates.
CORE_PARTS = (
    ("followers", lambda d, g, s: {d, s} & {"vr_out", "vs_out"}),
    ("sink_output", lambda d, g, s: g == "xsink_ng" or {d, s} & {"xsink_no"}),
    ("sink_zero_switch", lambda d, g, s: "xsink_ng" in (d, s) and ("col" in (d, s) or g == "xsink_az_b")),
    ("sink_reference_switch", lambda d, g, s: "xsink_ng" in (d, s)),
    ("sink_reference_vcn", lambda d, g, s: "xsink_vcn" in (d, s)),
    ("sink_reference_vbp", lambda d, g, s: "ibias" in (d, g, s) or "vbp" in (d, s)),
)
NOISE_PARTS = ("pixel", "sink_output", "sink_reference_vbp", "sink_reference_vcn",
               "sink_reference_switch", "sink_zero_switch", "followers")
REFERENCE_PATHS = ("sink_reference_vbp", "sink_reference_vcn", "sink_reference_switch")


def noise_part(name, core):
    """The part of the column that the transistor at instance path name belongs to."""
    if name.startswith("xpix."):
        return "pixel"
    if name.startswith("xcore."):
        nets = core.get(name[len("xcore."):])
        if nets is None:
            raise measure.MeasureError(f"{name} is not a transistor of the core's netlist")
        drain, gate, source = nets[:3]
        return next((part for part, rule in CORE_PARTS if rule(drain, gate, source)), "rest")
    return "rest"


# the held gates may sit this far from the Zero replica's gates
GATE_HOLD = 1e-3


def inner(data, path):
    """A vector of a net inside the core, under its schematic name or the drawn core's."""
    drawn = path.replace(".xsink.", ".xsink_")
    names = [name for name in dict.fromkeys((path, drawn)) if name in data]
    if len(names) != 1:
        raise measure.MeasureError(f"no single vector of {path} or {drawn}")
    return data[names[0]]


def noise(folder):
    gates = measure.read_wrdata(folder / "noise_gates.txt")
    zero = inner(gates, "v(xzcore.xsink.ng)")[0]
    held = inner(gates, "v(xcore.xsink.ng)")[0]
    report("gate_level", zero)
    if abs(held - zero) > GATE_HOLD or not 0.1 < zero < 1.0:
        raise measure.MeasureError(f"the held gates sit at {held:.4f} V, the Zero replica's at {zero:.4f} V")
    spectra = measure.device_noise(folder / "noise.txt")
    library = subcircuits([folder / "run.sp", folder / "cells.spice"])
    core = dict(devices_of("colcore", library))
    tch = 160 * CLOCK
    t0 = tch + CDS_CLOCKS * CLOCK
    total = measure.input_referred_noise(
        spectra.frequency, spectra.inoise, tch, t0, amplitude=True)
    report("noise_uv", total * 1e6)

    # Shares at fd
    referral = (spectra.inoise / spectra.onoise) ** 2
    parts = {part: np.zeros_like(spectra.frequency) for part in NOISE_PARTS}
    for name, spectrum in spectra.devices.items():
        part = noise_part(name, core)
        if part in parts:
            parts[part] = parts[part] + spectrum
    parts["rest"] = np.maximum(spectra.onoise ** 2 - sum(parts.values()), 0.0)
    parts["sink_reference"] = sum(parts[path] for path in REFERENCE_PATHS)
    for part, spectrum in parts.items():
        share = measure.input_referred_noise(spectra.frequency, spectrum * referral, tch, t0)
        report(f"noise_{part}_uv", share * 1e6)
        report(f"noise_{part}_pct", 100 * (share / total) ** 2)
    capacitance = fd_capacitance(folder / "noise_fd.txt", "i(vfd)")
    conversion = ELECTRON / capacitance
    report("cfd_ff", capacitance * 1e15)
    report("conversion_uv_per_e", conversion * 1e6)
    report("noise_e", total / conversion)


BENCHES = {
    "startup": startup,
    "loop": loop,
    "zloop": zloop,
    "noise": noise,
    "column": column,
    "ratio": ratio,
    "linearity": linearity,
    "swing": swing,
    "darkmc": darkmc,
    "skew": skew,
}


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
