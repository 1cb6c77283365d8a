"""Charge-domain model of the discas column.

The selected pixel turns an fd step into a current gm * step, which col
integrates on Ctot for the window Tch + d and the follower passes on with
gain Asf. Two things bend the ramp: the column conductance G of the sink,
the selected pixel, the unselected rows and the sink's held gates, and the
col to fd coupling Cc, which moves fd by Cc / Cfd for every volt on col and
so acts as a further conductance gm * Cc / Cfd. With all lumped in Gt the
row's signal is

    Vout = Asf * gm * step / Gt * (1 - exp(-Gt * (Tch + d) / Ctot))

which is Asf * gm * step * (Tch + d) / Ctot while Gt * Tch is small against
Ctot. Each part of Gt alone would cost 1 - (1 - exp(-x)) / x of the gain,
with x = G (Tch + d) / Ctot, which is how the losses are split.

After Reset the Zero ties col to the sink's gates, so the sink takes the
pixel's current at the fd level frozen when Mrst opened (a drop dz below the
reset level), and the gates hold that level through both windows. Each
window starts from vrst after its clamp and integrates

    Ctot(V) dV/dt = i0 + I(drop(t) - lift(V)) - I(dz)
                    + leak(V) + held(V) - s * t

with t from the start of the reset window. lift is fd's rise through the
coupling as col rises from vrst, Cc / Cfd * (V - vrst) for a single Cc and
more at the hot corners, where Cc grows as col rises. I is the pixel's net
current into col at vrst against the fd drop below its reset level, leak
the change of the column's current as col rises from vrst, held the change
of the sink current as its floating gates follow col through the units'
drains, Ctot(V) the capacitance on col, i0 what the column leaves at vrst
once the Zero has balanced the pixel, and s the drift of the held sink
current as its gates droop. fd droops at the rate r, so drop(t) = dw + r * t
in the reset window, with dw its drop when the window opens. The signal
window opens T0 = Tch + 21 clocks later. The row reads its fd step over the 16 clocks of
Transfer and Settle, so fd sits lower there by the step and by the droop of
the other T0 - 16 clocks: drop(t) = dw + step + r * (t - 16 clocks).
Without the Zero the sink stays on its reference, I(drop) + leak(V) is
integrated as it is, and a frozen fd error reaches both windows as gm * dz.

The row's Vs - Vr is Asf times the difference of the two windows' ends,
and its gain on the specification's definition is Vs - Vr over the step.
A dark row (step 0) gives the black level, which the droops make. The
pixel curve sets the nonlinearity, and the reset noise frozen on fd moves
the pixel along it, so the gain differs from row to row. Noise is the
input-referred spectrum at fd, with the sink's gates held, weighted by the
sinc of each window and the CDS difference of two windows T0 apart.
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
# clocks between the two fd reads of a row's step: Transfer and Settle
READ_CLOCKS = 16

REQUIRED = ("gm", "conductance", "ctot", "asf", "offset", "cc", "cfd")
# parts of the column's conductance, measured alone
CONDUCTANCE_PARTS = ("sink", "pixel", "off_rows")
# frozen fd shift over which the gain's slope is taken, a few points of the pixel curve
GAIN_SHIFT = 2e-3
TABLES = (("fd_drop", "current"), ("col_level", "col_current"), ("held_level", "held_current"),
          ("cap_level", "capacitance"), ("coupling_level", "coupling"))
# col range of the windows over which the conductances and the coupling are taken as single figures
FIT_RANGE = (0.3, 0.5)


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
    fd_offset: float = 0.0    # fd below its reset level when the reset window opens
    zero: bool = True         # the sink's gates hold the Zero's balance, else their reference
    zero_offset: float = 0.0  # fd below its reset level while the Zero samples
    zero_current: float = 0.0  # net current into col at vrst that the Zero leaves
    fd_droop: float = 0.0     # fall of fd with Mrst off, V/s
    held_conductance: float = 0.0  # what the held gates add to col, following it
    sink_droop: float = 0.0   # rise of the held sink current, A/s
    held_offset: float = 0.0  # step of each held level as its sample switch opens
    reset_noise: float = 0.0  # rms noise frozen on fd as Mrst opens, V
    # the column's conductance near vrst by part, each alone, the sink's gates held
    sink_conductance: float = 0.0
    pixel_conductance: float = 0.0
    off_rows_conductance: float = 0.0
    # net current into col at vrst against the fd drop below the reset level
    fd_drop: tuple = ()
    current: tuple = ()
    # net current into col against col, fd at its reset level
    col_level: tuple = ()
    col_current: tuple = ()
    # change of the net current into col from the held gates as they follow col
    held_level: tuple = ()
    held_current: tuple = ()
    # integrated capacitance against col
    cap_level: tuple = ()
    capacitance: tuple = ()
    # col to fd coupling against col, which grows as col nears the cascode's source
    coupling_level: tuple = ()
    coupling: tuple = ()

    def __post_init__(self):
        for name in ("gm", "conductance", "ctot", "asf", "offset", "cc", "cfd", "fd_offset",
                     "zero_offset", "zero_current", "held_conductance", "fd_droop", "sink_droop",
                     "held_offset", "reset_noise", "sink_conductance", "pixel_conductance",
                     "off_rows_conductance"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        if not isinstance(self.zero, bool):
            raise ModelError(f"parameter zero is not true or false: {self.zero!r}")
        for name in ("gm", "ctot", "asf", "cfd"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name):.4g}")
        for name in ("conductance", "cc", "held_conductance", "reset_noise"):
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

        # arrays of the curves, since np.interp converts a tuple on every call
        arrays = {x_name: (np.asarray(getattr(self, x_name)), np.asarray(getattr(self, y_name)))
                  for x_name, y_name in TABLES}
        if self.coupling:
            x, y = arrays["coupling_level"]
            if VRST < x[0] or VRST > x[-1]:
                raise ModelError("the coupling curve does not reach vrst")
            area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))
            arrays["coupling_area"] = (x, area - np.interp(VRST, x, area))
        object.__setattr__(self, "_arrays", arrays)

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
        x, y = self._arrays["fd_drop"]
        if drop < x[0] or drop > x[-1]:
            raise ModelError(f"fd drop of {drop * 1e3:.3g} mV is outside the pixel curve")
        return float(np.interp(drop, x, y))

    def _from_vrst(self, curve, conductance, level, label):
        """Change of a current curve from col at vrst to level, or a conductance where there is no curve."""
        if not getattr(self, curve):
            return -conductance * (level - VRST)
        x, y = self._arrays[curve]
        if level < x[0] or level > x[-1]:
            raise ModelError(f"col at {level:.3g} V is outside the {label}")
        return float(np.interp(level, x, y) - np.interp(VRST, x, y))

    def leak(self, level):
        """Change of the net current into col as col rises from vrst to level."""
        return self._from_vrst("col_level", self.conductance, level, "column curve")

    def held(self, level):
        """Change of the net current into col from the held gates as col rises from vrst to level."""
        return self._from_vrst("held_level", self.held_conductance, level, "held gates' curve")

    def capacitance_at(self, level):
        if not self.cap_level:
            return self.ctot
        return float(np.interp(level, *self._arrays["cap_level"]))

    def coupled_lift(self, level):
        """Rise of fd through the col to fd coupling as col goes from vrst to level.

        A coupling curve gives the shape, and cc beyond the curve's own value
        at vrst is added at every level, as a drawn pixel would add it.
        """
        if not self.coupling:
            return self.cc * (level - VRST) / self.cfd
        x, y = self._arrays["coupling_level"]
        if level < x[0] or level > x[-1]:
            raise ModelError(f"col at {level:.3g} V is outside the coupling curve")
        extra = self.cc - float(np.interp(VRST, x, y))
        area = float(np.interp(level, *self._arrays["coupling_area"]))
        return (extra * (level - VRST) + area) / self.cfd

    def window_coupling(self):
        """col to fd coupling as one figure, its mean over the col range of the windows."""
        if not self.coupling:
            return self.cc
        low, high = FIT_RANGE
        return (self.coupled_lift(high) - self.coupled_lift(low)) * self.cfd / (high - low)

    def balance(self):
        """Current that the sink takes beyond the pixel curve's own at vrst."""
        if not self.zero:
            return 0.0
        return self.pixel_current(self.zero_offset) - self.zero_current

    def net_current(self, time, drop, level, balance=None):
        """Net current into col at level, time after the reset window opens, fd dropped by drop."""
        balance = self.balance() if balance is None else balance
        coupled = drop - self.coupled_lift(level)
        current = self.pixel_current(coupled) - balance + self.leak(level)
        if self.zero:
            current += self.held(level) - self.sink_droop * time
        return current

    def transconductance(self, step=0.0):
        """Secant gm of the pixel over an fd drop of step from the window's start."""
        if abs(step) < 1e-6:
            return self.gm
        return (self.pixel_current(self.fd_offset + step) - self.pixel_current(self.fd_offset)) / step

    def feedback(self, gm=None):
        """Conductance that the col to fd coupling adds to col over the windows."""
        return (self.gm if gm is None else gm) * self.window_coupling() / self.cfd

    # transfer

    def window(self, tch, start, drop, points=100):
        """col at the end of a window of tch that opens at start from vrst, fd dropped by drop then.

        Ctot(V) dV/dt = i0 + I(drop + r t - lift(V)) - I(dz) + leak(V) + held(V) - s t,
        by RK4.
        """
        length = tch + self.offset
        if length <= 0:
            raise ModelError(f"window of {tch * 1e9:.4g} ns is shorter than the offset")
        balance = self.balance()

        def slope(time, level):
            fd = drop + self.fd_droop * (time - start)
            return self.net_current(time, fd, level, balance) / self.capacitance_at(level)

        dt = length / points
        time, level = start, VRST
        for _ in range(points):
            k1 = slope(time, level)
            k2 = slope(time + 0.5 * dt, level + 0.5 * dt * k1)
            k3 = slope(time + 0.5 * dt, level + 0.5 * dt * k2)
            k4 = slope(time + dt, level + dt * k3)
            level += dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6
            time += dt
        return level

    def reset_level(self, tch):
        """col at the end of the reset window."""
        return self.window(tch, 0.0, self.fd_offset)

    def signal_level(self, tch, step):
        """col at the end of the signal window of a row whose fd step, as the row reads it, is step."""
        spacing = tch + CDS_CLOCKS * CLOCK
        unread = self.fd_droop * (spacing - READ_CLOCKS * CLOCK)
        return self.window(tch, spacing, self.fd_offset + step + unread)

    def held_levels(self, tch, step):
        """Vr and Vs on Cr and Cs less vrst, of a row with fd step."""
        return (self.reset_level(tch) - VRST + self.held_offset,
                self.signal_level(tch, step) - VRST + self.held_offset)

    def cds(self, tch, step):
        """Vs - Vr at the ADC load of a row with fd step."""
        return self.asf * (self.signal_level(tch, step) - self.reset_level(tch))

    def black_level(self, tch):
        """Vs - Vr at the ADC load of a row whose fd does not step."""
        return self.cds(tch, 0.0)

    def output(self, tch, step):
        """The row's signal: Vs - Vr at the ADC load less the black level."""
        return self.asf * (self.signal_level(tch, step) - self.signal_level(tch, 0.0))

    def gain(self, tch, step):
        """(Vs - Vr) / step at the ADC load, the specification's gain of a row with fd step."""
        if step <= 0:
            raise ModelError("the fd step must be positive")
        return self.cds(tch, step) / step

    def dark_gain(self, tch, step=1e-3, dark_step=0.0):
        """Gain with a dark row's Vs - Vr and fd step taken off those of the lit row."""
        if step <= dark_step:
            raise ModelError("the fd step must exceed the dark row's")
        spacing = self.asf * (self.signal_level(tch, step) - self.signal_level(tch, dark_step))
        return spacing / (step - dark_step)

    def total_conductance(self):
        """Gt: the column's conductance, the held gates' share and the coupling's."""
        return self.conductance + (self.held_conductance if self.zero else 0.0) + self.feedback()

    def linear_gain(self, tch):
        """Asf gm / Gt (1 - exp(-Gt (Tch + d) / Ctot)), the small-signal transfer."""
        window = tch + self.offset
        total = self.total_conductance()
        if total * window < 1e-9 * self.ctot:
            return self.asf * self.gm * window / self.ctot
        return self.asf * self.gm / total * -math.expm1(-total * window / self.ctot)

    def ideal_gain(self, tch):
        """gm Tch Asf / Ctot: no offset, conductance or coupling."""
        return self.asf * self.gm * tch / self.ctot

    # losses

    def loss(self, tch):
        """Share of the gain that Gt costs in the linear gain, against gm (Tch + d) Asf / Ctot."""
        return conductance_loss(self.total_conductance(), self.ctot, tch + self.offset)

    def loss_terms(self, tch):
        """Share of the gain that each conductance on col would cost alone."""
        conductances = {name: getattr(self, f"{name}_conductance") for name in CONDUCTANCE_PARTS}
        conductances["held"] = self.held_conductance if self.zero else 0.0
        conductances["coupling"] = self.feedback()
        return {name: conductance_loss(value, self.ctot, tch + self.offset)
                for name, value in conductances.items()}

    def parts_rest(self):
        """What the column's conductance has beyond its parts measured alone."""
        return self.conductance - sum(getattr(self, f"{name}_conductance") for name in CONDUCTANCE_PARTS)

    def expansion(self, tch, step):
        """Gain on the specification's figure over the linear gain, less one."""
        return self.gain(tch, step) / self.linear_gain(tch) - 1

    def black_expansion(self, tch, step):
        """The black level's part of the expansion: the dark row's Vs - Vr over the step, on the linear gain."""
        return self.black_level(tch) / (step * self.linear_gain(tch))

    def black_level_of_droop(self, tch, step=0.0):
        """The part of a dark row's Vs - Vr that the fd droop makes."""
        return self.cds(tch, step) - self.replace(fd_droop=0.0).cds(tch, step)

    def gain_noise(self, tch, step=None):
        """Relative rms change of a row's signal from row to row, from the reset noise frozen on fd.

        The frozen shift moves fd before the Zero, so the Zero balances it and
        only the pixel's gm along its curve is left. The slope is taken at half
        the full-scale step unless a step is given.
        """
        if self.reset_noise == 0:
            return 0.0
        if step is None:
            step = 0.5 * self.full_scale_step(tch)

        def signal(shift):
            shifted = self.replace(fd_offset=self.fd_offset + shift, zero_offset=self.zero_offset + shift)
            return shifted.output(tch, step)

        slope = (signal(GAIN_SHIFT) - signal(-GAIN_SHIFT)) / (2 * GAIN_SHIFT)
        return abs(slope) * self.reset_noise / self.output(tch, step)

    def full_scale_step(self, tch, swing=SWING):
        """fd step that brings the row's signal to the swing."""
        # grow the step from well below the small-signal estimate, since the
        # pixel current rises faster than linearly with a large fd drop
        low, high = 0.0, 0.25 * swing / self.linear_gain(tch)
        for _ in range(20):
            if self.output(tch, high) >= swing:
                break
            low, high = high, 1.2 * high
        else:
            raise ModelError(f"no fd step reaches the swing at {tch * 1e9:.0f} ns")
        for _ in range(40):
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


def conductance_loss(conductance, ctot, window):
    """1 - (1 - exp(-x)) / x with x = G window / Ctot: the share of a window's ramp that G on col costs."""
    x = conductance * window / ctot
    if abs(x) < 1e-9:
        return 0.5 * x
    return 1 + math.expm1(-x) / x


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
    """Signal, shot noise, read noise, gain noise and total at the output, volts, against collected electrons.

    The signal is clipped at the swing, where the row saturates. The gain
    noise is the reset noise's row-to-row change of the gain, in proportion
    to the signal.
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
    gain_sigma = column.gain_noise(tch)
    gain_noise = np.where(electrons < full_well, gain_sigma * signal, 0.0)
    total = np.sqrt(shot ** 2 + read ** 2 + gain_noise ** 2)
    return {"signal": signal, "shot": shot, "read": read, "gain": gain_noise, "total": total,
            "full_well": full_well, "gain_sigma": gain_sigma}
