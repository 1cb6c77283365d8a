"""Charge-domain model of the discas column.

The selected pixel turns an fd step into a current gm * step, which col
integrates on Ctot for the window Tch + d and the follower passes on with
gain Asf. Two things bend the ramp: the column conductance G of the sink,
the selected pixel and the unselected rows, and the col to fd coupling Cc,
which moves fd by Cc / Cfd for every volt on col and so acts as a second
conductance gm * Cc / Cfd. With both lumped in Gt the held output is

    Vout = Asf * gm * step / Gt * (1 - exp(-Gt * (Tch + d) / Ctot))

which is Asf * gm * step * (Tch + d) / Ctot while Gt * Tch is small against
Ctot. Over the whole swing the model integrates the same charge balance

    Ctot(V) dV/dt = I(fd drop - Cc / Cfd * (V - vrst)) + leak(V)

with the pixel current I against fd, the column's leak against col and Ctot
against col taken as curves, for a lit and a dark row, and takes the
difference. The pixel curve sets the nonlinearity. Noise is the
input-referred spectrum at fd weighted by the sinc of each window and the
CDS difference of two windows T0 apart.
"""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from discas import measure

CLOCK = 25e-9
ELECTRON = 1.602176634e-19
VRST = 0.3
SWING = 0.4

# clocks from the start of Integrate r to the start of Integrate s beyond Tch:
# one of gap, four of Clamp s, twelve of Transfer and four of Settle
CDS_CLOCKS = 21

REQUIRED = ("gm", "conductance", "ctot", "asf", "offset", "cc", "cfd")
TABLES = (("fd_drop", "current"), ("col_level", "col_current"), ("cap_level", "capacitance"))


class ModelError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return float(value)


def _curve(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ModelError(f"parameter {name} needs at least two finite numbers")
    return array


@dataclass(frozen=True)
class Column:
    """Parameters of one corner, in SI units."""

    gm: float                 # pixel transconductance at the fd reset level
    conductance: float        # column conductance near vrst
    ctot: float               # capacitance integrated at col
    asf: float                # follower gain into the ADC load
    offset: float             # effective window offset d
    cc: float                 # col to fd coupling
    cfd: float                # fd capacitance, Cc included
    fd_offset: float = 0.0    # fd below its reset level when the windows start
    # net current into col at vrst against the fd drop below the reset level
    fd_drop: tuple = ()
    current: tuple = ()
    # net current into col against col, fd at its reset level
    col_level: tuple = ()
    col_current: tuple = ()
    # integrated capacitance against col
    cap_level: tuple = ()
    capacitance: tuple = ()

    def __post_init__(self):
        for name in ("gm", "conductance", "ctot", "asf", "offset", "cc", "cfd", "fd_offset"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        for name in ("gm", "ctot", "asf", "cfd"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name):.4g}")
        for name in ("conductance", "cc"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative, got {getattr(self, name):.4g}")
        for x_name, y_name in TABLES:
            x, y = getattr(self, x_name), getattr(self, y_name)
            if len(x) != len(y):
                raise ModelError(f"{x_name} and {y_name} differ in length")
            if not len(x):
                continue
            x, y = _curve(x_name, x), _curve(y_name, y)
            if np.any(np.diff(x) <= 0):
                raise ModelError(f"{x_name} is not increasing")
            object.__setattr__(self, x_name, tuple(x))
            object.__setattr__(self, y_name, tuple(y))
        if self.capacitance and min(self.capacitance) <= 0:
            raise ModelError("capacitance must be positive")

    # parameters

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in fields(cls)]
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameter {unknown[0]}")
        missing = [name for name in REQUIRED if name not in values]
        if missing:
            raise ModelError(f"missing parameter {missing[0]}")
        return cls(**{name: tuple(value) if isinstance(value, list) else value
                      for name, value in values.items()})

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            values = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror})") from error
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from error
        if not isinstance(values, dict):
            raise ModelError(f"{path}: not a table of parameters")
        return cls.from_dict(values)

    def save(self, path):
        values = {name: list(value) if isinstance(value, tuple) else value
                  for name, value in asdict(self).items()}
        Path(path).write_text(json.dumps(values, indent=1) + "\n")

    def replace(self, **changes):
        values = asdict(self)
        values.update(changes)
        return Column(**values)

    # the parts of the charge balance on col

    def pixel_current(self, drop):
        """Net current into col at vrst with fd drop below its reset level."""
        if not self.fd_drop:
            return self.gm * drop
        if drop < self.fd_drop[0] or drop > self.fd_drop[-1]:
            raise ModelError(f"fd drop of {drop * 1e3:.3g} mV is outside the pixel curve")
        return float(np.interp(drop, self.fd_drop, self.current))

    def leak(self, level):
        """Change of the net current into col as col rises from vrst to level."""
        if not self.col_level:
            return -self.conductance * (level - VRST)
        if level < self.col_level[0] or level > self.col_level[-1]:
            raise ModelError(f"col at {level:.3g} V is outside the column curve")
        return float(np.interp(level, self.col_level, self.col_current)
                     - np.interp(VRST, self.col_level, self.col_current))

    def capacitance_at(self, level):
        if not self.cap_level:
            return self.ctot
        return float(np.interp(level, self.cap_level, self.capacitance))

    def transconductance(self, step=0.0):
        """Secant gm of the pixel over an fd drop of step from the window's start."""
        if abs(step) < 1e-6:
            return self.gm
        return (self.pixel_current(self.fd_offset + step) - self.pixel_current(self.fd_offset)) / step

    def feedback(self, gm=None):
        """Conductance that the col to fd coupling adds to col."""
        return (self.gm if gm is None else gm) * self.cc / self.cfd

    # transfer

    def ramp(self, tch, step, points=100):
        """col at the end of a window of tch, from vrst, with fd dropped by step.

        Ctot(V) dV/dt = I(fd drop - Cc/Cfd (V - vrst)) + leak(V), by RK4.
        """
        window = tch + self.offset
        if window <= 0:
            raise ModelError(f"window of {tch * 1e9:.4g} ns is shorter than the offset")
        coupling = self.cc / self.cfd
        drop = self.fd_offset + step

        def slope(level):
            current = self.pixel_current(drop - coupling * (level - VRST)) + self.leak(level)
            return current / self.capacitance_at(level)

        dt = window / points
        level = VRST
        for _ in range(points):
            k1 = slope(level)
            k2 = slope(level + 0.5 * dt * k1)
            k3 = slope(level + 0.5 * dt * k2)
            k4 = slope(level + dt * k3)
            level += dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        return level

    def output(self, tch, step):
        """Held Vs - Vr at the ADC load of a row with fd step, less that of a dark row."""
        return self.asf * (self.ramp(tch, step) - self.ramp(tch, 0.0))

    def gain(self, tch, step=1e-3):
        """CDS gain (Vs - Vr) / step at the ADC load, the dark row's levels taken off."""
        if step <= 0:
            raise ModelError("the fd step must be positive")
        return self.output(tch, step) / step

    def linear_gain(self, tch):
        """Asf gm / Gt (1 - exp(-Gt (Tch + d) / Ctot)), the small-signal transfer."""
        window = tch + self.offset
        total = self.conductance + self.feedback()
        if total * window < 1e-9 * self.ctot:
            return self.asf * self.gm * window / self.ctot
        return self.asf * self.gm / total * -math.expm1(-total * window / self.ctot)

    def ideal_gain(self, tch):
        """gm Tch Asf / Ctot: no offset, conductance or coupling."""
        return self.asf * self.gm * tch / self.ctot

    def full_scale_step(self, tch, swing=SWING):
        """fd step that brings the held output to the swing."""
        # grow the step from well below the small-signal estimate, since the
        # pixel current rises faster than linearly with a large fd drop
        low, high = 0.0, 0.25 * swing / self.linear_gain(tch)
        for _ in range(20):
            if self.output(tch, high) >= swing:
                break
            low, high = high, 1.2 * high
        else:
            raise ModelError(f"no fd step reaches the swing at {tch * 1e9:.0f} ns")
        for _ in range(50):
            middle = 0.5 * (low + high)
            if self.output(tch, middle) < swing:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def nonlinearity_pct(self, tch, points=17, swing=SWING):
        """Nonlinearity over the swing from a best-fit line, as the linearity bench reads it."""
        steps = np.linspace(0, self.full_scale_step(tch, swing), points)
        outputs = np.array([self.output(tch, step) if step else 0.0 for step in steps])
        return measure.nonlinearity_pct(steps, outputs)

    # electrons

    @property
    def conversion(self):
        """fd volts per electron."""
        return ELECTRON / self.cfd


def cds_transfer(frequency, tch, t0=None):
    """|sinc(pi f Tch) * 2 sin(pi f T0)|, the row's response to a tone at fd."""
    if t0 is None:
        t0 = tch + CDS_CLOCKS * CLOCK
    return np.sqrt(measure.sinc_cds_weight(frequency, tch, t0))


@dataclass(frozen=True)
class Noise:
    """Input-referred noise spectra at fd (V^2/Hz), by the part that makes them."""

    frequency: tuple
    parts: dict

    def __post_init__(self):
        frequency = _curve("frequency", self.frequency)
        if not self.parts:
            raise ModelError("no noise spectra")
        parts = {}
        for name, spectrum in self.parts.items():
            spectrum = _curve(f"noise of {name}", spectrum)
            if spectrum.shape != frequency.shape:
                raise ModelError(f"noise of {name} has {spectrum.size} points for {frequency.size} frequencies")
            if np.any(spectrum < 0):
                raise ModelError(f"noise of {name} is negative")
            parts[name] = spectrum
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "parts", parts)

    @property
    def total(self):
        return sum(self.parts.values())

    def rms(self, tch, part=None, t0=None):
        """Rms noise of a row at fd, volts, from every part or one."""
        spectrum = self.total if part is None else self.parts[part]
        if t0 is None:
            t0 = tch + CDS_CLOCKS * CLOCK
        return measure.input_referred_noise(self.frequency, spectrum, tch, t0)

    def save(self, path):
        Path(path).write_text(json.dumps(
            {"frequency": list(self.frequency),
             "parts": {name: list(value) for name, value in self.parts.items()}}) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            values = json.loads(path.read_text())
            return cls(tuple(values["frequency"]), dict(values["parts"]))
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror})") from error
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: not a noise table ({error})") from error


def photon_transfer(column, noise, tch, electrons):
    """Signal, shot noise, read noise and total at the output, volts, against collected electrons.

    The signal is clipped at the swing, where the row saturates.
    """
    electrons = np.asarray(electrons, dtype=float)
    if np.any(electrons < 0):
        raise ModelError("negative electron count")
    conversion = column.conversion
    gain = column.linear_gain(tch)
    full_well = column.full_scale_step(tch) / conversion
    collected = np.minimum(electrons, full_well)
    signal = np.array([column.output(tch, count * conversion) if count > 0 else 0.0
                       for count in collected])
    shot = gain * conversion * np.sqrt(collected)
    shot = np.where(electrons < full_well, shot, 0.0)
    read = np.full_like(electrons, gain * noise.rms(tch))
    total = np.hypot(shot, read)
    return {"signal": signal, "shot": shot, "read": read, "total": total, "full_well": full_well}
