"""Figures from ngspice results: gain, settling, linearity, noise and loop margin."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


def _trapezoid(y, x):
    if hasattr(np, "trapezoid"):
        return float(np.trapezoid(y, x))
    return float(np.trapz(y, x))


def _as_scale(values, label, minimum=2):
    scale = np.asarray(values, dtype=float)
    if scale.ndim != 1 or scale.size < minimum:
        raise MeasureError(f"{label}: need at least {minimum} points")
    if not np.all(np.isfinite(scale)):
        raise MeasureError(f"{label}: NaN or infinite value")
    if np.any(np.diff(scale) <= 0):
        index = int(np.argmax(np.diff(scale) <= 0)) + 1
        raise MeasureError(f"{label}: not increasing at point {index}")
    return scale


def _as_samples(values, length, label):
    samples = np.asarray(values)
    if samples.shape != (length,):
        raise MeasureError(f"{label}: {samples.size} values for {length} scale points")
    if not np.all(np.isfinite(samples)):
        raise MeasureError(f"{label}: NaN or infinite value")
    return samples


# ngspice wrdata

def read_wrdata(path, names=None):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict holding the scale under its own name (time, frequency)
    and each requested vector. A complex vector is written by ngspice as two
    columns with the same name (real, then imaginary) and comes back complex.
    Names are matched without regard to case.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")

    scale_name = header[0].lower()
    if scale_name in (name.lower() for name in header[1:]):
        raise MeasureError(f"{path}: more than one scale column (set wr_singlescale)")

    # Column groups
    columns = {}
    index = 1
    while index < len(header):
        name = header[index].lower()
        if name in columns:
            raise MeasureError(f"{path}: vector {header[index]} appears twice")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = (index, True)
            index += 2
        else:
            columns[name] = (index, False)
            index += 1

    # Rows
    rows = []
    for number, line in lines[1:]:
        cells = line.split()
        if len(cells) != len(header):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, expected {len(header)}")
        try:
            row = [float(cell) for cell in cells]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: non-numeric cell ({error})") from error
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{lines[bad + 1][0]}: {header[0]} not increasing")

    result = {header[0]: scale}
    wanted = list(columns) if names is None else list(names)
    for name in wanted:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no vector {name} (file has {', '.join(header[1:])})")
        column, is_complex = columns[key]
        if is_complex:
            result[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            result[name] = data[:, column]
    return result


def value_at(t, v, time):
    """Linear interpolation of v at one time, which must lie within the data."""
    t = _as_scale(t, "scale")
    v = _as_samples(v, t.size, "values")
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:g} outside the data ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(time, t, v))


def worst(values, kind="max"):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinite value among the candidates")
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    raise MeasureError(f"unknown kind {kind!r} (max or min)")


# Row gain

class RowLevels(NamedTuple):
    vr: float
    vs: float
    fd_before: float
    fd_after: float


def row_levels(t, fd, vr_out, vs_out, clamp_end, settle_end, hold_time):
    """Sample one row: fd at the end of Clamp s and of Settle, the outputs in Hold.

    The level before transfer must be taken at the end of Clamp s and not
    earlier, because fd moves when the clamp pulls col back to vrst.
    """
    return RowLevels(
        vr=value_at(t, vr_out, hold_time),
        vs=value_at(t, vs_out, hold_time),
        fd_before=value_at(t, fd, clamp_end),
        fd_after=value_at(t, fd, settle_end),
    )


def row_gain(vr, vs, fd_before, fd_after, dark=None, min_step=1e-5):
    """Gain of a row as (Vs - Vr) / (fd_before - fd_after).

    A charge packet lowers fd and the PMOS pixel then integrates more
    current, so both the fd drop and Vs - Vr are positive and a correct
    circuit gives a positive gain. A swapped edge or output shows as a
    negative gain. With dark (a RowLevels of a row with an empty packet)
    the dark row's Vs - Vr and fd drop are subtracted first.
    """
    signal = vs - vr
    drop = fd_before - fd_after
    if dark is not None:
        dark = RowLevels(*dark)
        signal -= dark.vs - dark.vr
        drop -= dark.fd_before - dark.fd_after
    values = (signal, drop)
    if not all(np.isfinite(values)):
        raise MeasureError("NaN or infinite level")
    if abs(drop) < min_step:
        raise MeasureError(f"fd step of {drop * 1e3:.4g} mV is below {min_step * 1e3:g} mV")
    return signal / drop


# Settling

def settling_time(t, v, start, final, tolerance, min_hold=0.0):
    """Time after start from which |v - final| stays within tolerance to the end.

    The crossing into the band is interpolated between samples. A waveform
    still outside the band at its last sample raises, since its settling
    time is unknown. A ringing waveform can pass through the band just as
    the data ends, so give min_hold to demand that the settled stretch
    lasts at least that long.
    """
    t = _as_scale(t, "scale")
    v = _as_samples(v, t.size, "values").astype(float)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} outside the data ({t[0]:g} to {t[-1]:g})")

    if abs(v[-1] - final) > tolerance:
        raise MeasureError(
            f"not settled: {v[-1]:.6g} at the end is more than {tolerance:g} from {final:.6g}")

    first = int(np.searchsorted(t, start, side="left"))
    times = t[first:]
    values = v[first:]
    if times[0] > start:
        times = np.concatenate(([start], times))
        values = np.concatenate(([np.interp(start, t, v)], values))

    outside = np.abs(values - final) > tolerance
    if not outside.any():
        if times[-1] - start < min_hold:
            raise MeasureError(f"data ends less than {min_hold:g} s after start")
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    bound = final + tolerance if values[last] > final else final - tolerance
    fraction = (bound - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    if times[-1] - crossing < min_hold:
        raise MeasureError(
            f"settled only {times[-1] - crossing:.4g} s before the end, less than {min_hold:g} s")
    return float(crossing - start)


# Linearity

def nonlinearity_pct(x, y):
    """Largest residual from the least-squares line, in percent of max(y) - min(y)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("x and y must be one-dimensional and of equal length")
    if x.size < 3:
        raise MeasureError(f"need at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite value")
    full_scale = y.max() - y.min()
    if x.max() == x.min() or full_scale == 0:
        raise MeasureError("zero range")

    dx = x - x.mean()
    slope = np.dot(dx, y - y.mean()) / np.dot(dx, dx)
    residual = y - (y.mean() + slope * dx)
    return float(np.abs(residual).max() / full_scale * 100)


# Noise

def sinc_cds_weight(f, tch, t0=None):
    """|sinc(pi f Tch)|^2 |2 sin(pi f T0)|^2, the noise weight normalised to the DC gain.

    With t0 None the weight of a single window, without CDS, is returned.
    """
    if tch <= 0 or (t0 is not None and t0 <= 0):
        raise MeasureError("tch and t0 must be positive")
    f = np.asarray(f, dtype=float)
    weight = np.sinc(f * tch) ** 2
    if t0 is not None:
        weight = weight * (2 * np.sin(np.pi * f * t0)) ** 2
    return weight


def input_referred_noise(f, psd, tch, t0=None, amplitude=False,
                         points_per_period=16, max_points=5_000_000):
    """Rms input-referred noise of a row from a one-sided input noise spectrum.

    psd is in V^2/Hz, or in V/sqrt(Hz) with amplitude=True (ngspice's
    inoise_spectrum). The weight ripples with a period of 1/T0 in
    frequency, which a log-spaced .noise grid does not resolve at high
    frequency, so the spectrum is interpolated (log-log where it is
    positive) onto a grid that resolves the ripple before integrating.
    """
    f = _as_scale(f, "frequency")
    psd = _as_samples(psd, f.size, "psd").astype(float)
    if f[0] < 0:
        raise MeasureError("negative frequency")
    if np.any(psd < 0):
        raise MeasureError("negative spectral density")
    density = psd ** 2 if amplitude else psd

    longest = max(tch, t0 or 0.0)
    step = 1.0 / (points_per_period * longest)
    count = int((f[-1] - f[0]) / step) + 1
    if count > max_points:
        raise MeasureError(f"{count} integration points needed, more than {max_points}")
    grids = [f, np.linspace(f[0], f[-1], count + 1)]
    if f[0] > 0:
        decades = np.log10(f[-1] / f[0])
        grids.append(np.geomspace(f[0], f[-1], int(decades * 200) + 2))
    grid = np.unique(np.concatenate(grids))

    if f[0] > 0 and np.all(density > 0):
        spectrum = np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))
    else:
        spectrum = np.interp(grid, f, density)
    variance = _trapezoid(spectrum * sinc_cds_weight(grid, tch, t0), grid)
    return float(np.sqrt(variance))


# ngspice lists each transistor's output noise in V/sqrt(Hz) as
# onoise.m.<path>.<model>, with its generators below that name
DEVICE_NOISE = re.compile(r"^onoise\.m\.(.*)\.msky130_fd_pr__[a-z0-9_]+$")


class DeviceNoise(NamedTuple):
    frequency: np.ndarray
    inoise: np.ndarray
    onoise: np.ndarray
    devices: dict


def device_noise(path):
    """Spectra of a .noise run written by wrdata all: input and output noise and each transistor's.

    Each transistor's output noise power (V^2/Hz) comes back under its
    instance path; inoise over onoise refers any of them to the input.
    """
    path = Path(path)
    try:
        header = path.open().readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path.name}: cannot read ({error})") from error
    if not header or data.shape[1] != len(header):
        raise MeasureError(f"{path.name}: {data.shape[1]} columns for {len(header)} names")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), index)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"{path.name}: no {name}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: NaN or infinite value")
    frequency = _as_scale(data[:, 0], "frequency")
    inoise = data[:, columns["inoise_spectrum"]]
    onoise = data[:, columns["onoise_spectrum"]]
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise MeasureError(f"{path.name}: noise spectrum not positive")
    devices = {}
    for name, index in columns.items():
        match = DEVICE_NOISE.match(name)
        if match:
            devices[match.group(1)] = data[:, index] ** 2
    if not devices:
        raise MeasureError(f"{path.name}: no device noise")
    if np.any(sum(devices.values()) > 1.02 * onoise ** 2):
        raise MeasureError(f"{path.name}: the transistors' noise exceeds the total")
    return DeviceNoise(frequency, inoise, onoise, devices)


# Loop stability

def _unity_crossing(f, loop_gain):
    f = _as_scale(f, "frequency")
    loop_gain = _as_samples(loop_gain, f.size, "loop gain").astype(complex)
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain of zero")

    above = magnitude >= 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    downward = [k for k in changes if above[k]]
    if not downward:
        raise MeasureError("loop gain never falls through unity")
    if len(changes) > 1:
        crossings = ", ".join(f"{f[k]:.4g}" for k in changes)
        raise MeasureError(f"loop gain crosses unity more than once (near {crossings} Hz)")

    k = downward[0]
    log_magnitude = np.log(magnitude[k:k + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    log_f = np.log(f[k:k + 2])
    unity = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_unity = float(phase[k] + fraction * (phase[k + 1] - phase[k]))
    return unity, phase_at_unity


def unity_gain_frequency(f, loop_gain):
    return _unity_crossing(f, loop_gain)[0]


def phase_margin(f, loop_gain):
    """Phase margin in degrees at the unity-gain crossing.

    loop_gain is the return ratio T of a negative-feedback loop, whose
    closed-loop response goes as 1 / (1 + T), so T is positive at low
    frequency. The phase is unwrapped from the first frequency point and
    interpolated to the crossing, which is found on log scales.
    """
    return 180.0 + _unity_crossing(f, loop_gain)[1]
