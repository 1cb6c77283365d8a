from pathlib import Path

import numpy as np
import pytest

from discas.measure import (
    MeasureError,
    RowLevels,
    input_referred_noise,
    nonlinearity_pct,
    phase_margin,
    read_wrdata,
    row_gain,
    row_levels,
    settling_time,
    sinc_cds_weight,
    unity_gain_frequency,
    value_at,
    worst,
)

CASES = Path(__file__).parent / "cases" / "measure"
CLOCK = 25e-9
GM = 40e-6
CS = 2e-12


# Synthetic row

def synthetic_row(tch, packet=-2e-3, coupling=0.0, feedthrough=5e-3, residual=0.0,
                  switch_offset=0.0, fd_clamped=0.9, reset_shift=-1e-3, vrst=0.3):
    """Waveforms of one row through an ideal gm, Tch, Cs integrator.

    fd rises by coupling while col integrates and drops back when Clamp s
    pulls col to vrst. The transfer gate kicks fd up by feedthrough while
    it is high and leaves residual behind.
    """
    integrate_r = 24 * CLOCK
    clamp_s = (25 + tch) * CLOCK
    transfer = (29 + tch) * CLOCK
    tg_fall = (41 + tch) * CLOCK
    integrate_s = (45 + tch) * CLOCK
    hold = (46 + 2 * tch) * CLOCK
    window = tch * CLOCK
    edge = 1e-9

    after = fd_clamped + packet + residual
    corners = [
        (0.0, fd_clamped),
        (integrate_r, fd_clamped),
        (integrate_r + window, fd_clamped + coupling),
        (clamp_s, fd_clamped + coupling),
        (clamp_s + edge, fd_clamped),
        (transfer, fd_clamped),
        (transfer + edge, fd_clamped + feedthrough),
        (transfer + 6 * CLOCK, fd_clamped + feedthrough + packet),
        (tg_fall, fd_clamped + feedthrough + packet),
        (tg_fall + edge, after),
        (integrate_s, after),
        (integrate_s + window, after + coupling),
        (hold + 10 * CLOCK, after + coupling),
    ]
    corner_times, corner_levels = np.array(corners).T
    t = np.unique(np.concatenate((corner_times, np.arange(0, corner_times[-1], 1e-9))))
    fd = np.interp(t, corner_times, corner_levels)

    current = -GM * (fd - (fd_clamped + reset_shift))
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))

    def held(start):
        stop = start + window
        return vrst + (np.interp(np.clip(t, start, stop), t, charge) - np.interp(start, t, charge)) / CS

    vr = held(integrate_r)
    vs = held(integrate_s) + switch_offset * (t >= integrate_s + window)
    times = {
        "integrate_r_end": integrate_r + window,
        "clamp_end": transfer,
        "settle_end": integrate_s,
        "during_transfer": transfer + 3 * CLOCK,
        "hold": hold + 2 * CLOCK,
    }
    return t, fd, vr, vs, times


def sampled(tch, **options):
    t, fd, vr, vs, times = synthetic_row(tch, **options)
    return row_levels(t, fd, vr, vs, times["clamp_end"], times["settle_end"], times["hold"])


# Row gain

@pytest.mark.parametrize("tch", [10, 40, 160])
def test_ideal_integrator_gain(tch):
    expected = GM * tch * CLOCK / CS
    assert row_gain(*sampled(tch)) == pytest.approx(expected, rel=1e-3)


def test_ideal_integrator_levels():
    levels = sampled(40)
    assert levels.vs - levels.vr == pytest.approx(40e-3, rel=1e-3)
    assert levels.fd_after - levels.fd_before == pytest.approx(-2e-3, rel=1e-3)


def test_swapped_fd_edges_give_negative_gain():
    t, fd, vr, vs, times = synthetic_row(40)
    levels = row_levels(t, fd, vr, vs, times["settle_end"], times["clamp_end"], times["hold"])
    assert row_gain(*levels) == pytest.approx(-20.0, rel=1e-3)


def test_swapped_outputs_give_negative_gain():
    levels = sampled(40)
    assert row_gain(levels.vs, levels.vr, levels.fd_before, levels.fd_after) == pytest.approx(-20.0, rel=1e-3)


def test_fd_read_at_end_of_clamp_not_before():
    t, fd, vr, vs, times = synthetic_row(40, coupling=3e-3)
    levels = row_levels(t, fd, vr, vs, times["clamp_end"], times["settle_end"], times["hold"])
    assert row_gain(*levels) == pytest.approx(20.0, rel=1e-3)

    early = row_levels(t, fd, vr, vs, times["integrate_r_end"], times["settle_end"], times["hold"])
    assert row_gain(*early) == pytest.approx(8.0, rel=1e-3)

    inside = row_levels(t, fd, vr, vs, times["clamp_end"], times["during_transfer"], times["hold"])
    assert abs(row_gain(*inside) - 20.0) > 2.0


def test_dark_row_correction():
    lit = sampled(40, residual=-0.2e-3, switch_offset=3e-3)
    dark = sampled(40, packet=0.0, residual=-0.2e-3, switch_offset=3e-3)
    assert row_gain(*lit) == pytest.approx((20 * 2.2e-3 + 3e-3) / 2.2e-3, rel=1e-3)
    assert row_gain(*lit, dark=dark) == pytest.approx(20.0, rel=1e-3)


def test_zero_or_tiny_fd_step_raises():
    with pytest.raises(MeasureError):
        row_gain(*sampled(40, packet=0.0))
    with pytest.raises(MeasureError):
        row_gain(0.30, 0.31, 0.9, 0.9 - 1e-7)
    levels = RowLevels(0.30, 0.34, 0.9, 0.898)
    with pytest.raises(MeasureError):
        row_gain(*levels, dark=levels)


def test_value_at_outside_data_raises():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 6.0])
    assert value_at(t, v, 1.5) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        value_at(t, v, 2.5)
    with pytest.raises(MeasureError):
        value_at(t, v, -0.1)


# Settling

def exponential(tau, step=0.3, final=1.0, start=50e-9, stop=600e-9):
    t = np.arange(0.0, stop, 0.1e-9)
    v = np.where(t < start, final + step, final + step * np.exp(-(t - start) / tau))
    return t, v


def test_settling_time_of_exponential():
    tau = 20e-9
    t, v = exponential(tau)
    expected = tau * np.log(0.3 / 1e-3)
    assert settling_time(t, v, 50e-9, 1.0, 1e-3) == pytest.approx(expected, rel=0.01)


def test_settling_time_counts_a_late_excursion():
    t, v = exponential(20e-9)
    bump = (t > 300e-9) & (t < 310e-9)
    v = np.where(bump, v + 5e-3, v)
    assert settling_time(t, v, 50e-9, 1.0, 1e-3) == pytest.approx(260e-9, rel=0.01)


def test_settling_time_raises_when_never_settled():
    t, v = exponential(1e-6)
    with pytest.raises(MeasureError):
        settling_time(t, v, 50e-9, 1.0, 1e-3)
    t = np.linspace(0, 1.01e-6, 1011)
    ringing = 1.0 + 5e-3 * np.sin(2 * np.pi * 20e6 * t)
    with pytest.raises(MeasureError):
        settling_time(t, ringing, 0.0, 1.0, 1e-3)


def test_settling_time_min_hold_catches_ringing_that_ends_in_band():
    t = np.linspace(0, 1e-6, 1001)
    ringing = 1.0 + 5e-3 * np.sin(2 * np.pi * 20e6 * t)
    with pytest.raises(MeasureError):
        settling_time(t, ringing, 0.0, 1.0, 1e-3, min_hold=50e-9)
    t, v = exponential(20e-9)
    assert settling_time(t, v, 50e-9, 1.0, 1e-3, min_hold=50e-9) == pytest.approx(
        20e-9 * np.log(300), rel=0.01)
    with pytest.raises(MeasureError):
        settling_time(t, v, 50e-9, 1.0, 1e-3, min_hold=500e-9)


def test_worst_settling_of_two_outputs_in_either_order():
    fast = settling_time(*exponential(20e-9), 50e-9, 1.0, 1e-3)
    slow = settling_time(*exponential(30e-9), 50e-9, 1.0, 1e-3)
    assert slow == pytest.approx(30e-9 * np.log(300), rel=0.01)
    assert worst([fast, slow]) == slow
    assert worst([slow, fast]) == slow
    assert worst([slow, fast], kind="min") == fast
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([fast, np.nan])


# Linearity

def test_nonlinearity_of_straight_line_is_zero():
    x = np.linspace(0.0, 0.4, 8)
    assert nonlinearity_pct(x, 0.3 + 17.5 * x) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("points, expected", [(3, 100 / 6), (8, 100 / 7), (9, 100 * (0.25 - 10 / 96))])
def test_nonlinearity_of_quadratic(points, expected):
    # For x from 0 to 1 the fitted line has slope 1 and the largest residual
    # is at the ends, 1/4 - var(x), or at the middle point, var(x).
    x = np.linspace(0.0, 1.0, points)
    assert nonlinearity_pct(x, x ** 2) == pytest.approx(expected, rel=1e-9)
    assert nonlinearity_pct(2 * x, 5 * x ** 2) == pytest.approx(expected, rel=1e-9)


def test_nonlinearity_rejects_bad_input():
    with pytest.raises(MeasureError):
        nonlinearity_pct([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        nonlinearity_pct([0.0, 1.0, 2.0], [0.0, np.nan, 2.0])
    with pytest.raises(MeasureError):
        nonlinearity_pct([0.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        nonlinearity_pct([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        nonlinearity_pct([0.0, 1.0, 2.0], [0.0, 1.0])


# Noise weighting

TCH = 1e-6
T0 = TCH + 21 * CLOCK


@pytest.mark.parametrize("harmonic", [1, 2, 3, 5])
def test_tone_at_multiple_of_sampling_rate_is_notched(harmonic):
    peak = sinc_cds_weight(np.linspace(1e3, 1e7, 20001), TCH, T0).max()
    assert sinc_cds_weight(harmonic / TCH, TCH, T0) < 1e-12 * peak


def test_weight_at_half_the_sampling_rate():
    f = 1 / (2 * TCH)
    expected = (2 / np.pi) ** 2 * (2 * np.sin(np.pi * f * T0)) ** 2
    assert sinc_cds_weight(f, TCH, T0) == pytest.approx(expected, rel=1e-9)
    assert sinc_cds_weight(f, TCH) == pytest.approx((2 / np.pi) ** 2, rel=1e-9)


def test_cds_removes_dc():
    assert sinc_cds_weight(0.0, TCH, T0) == 0.0
    assert sinc_cds_weight(0.0, TCH) == 1.0


# ngspice .noise at 20 points a decade from 1 Hz to 1 GHz
NOISE_GRID = np.geomspace(1.0, 1e9, 181)
WHITE = 1e-16


@pytest.mark.parametrize("tch", [250e-9, 1e-6, 4e-6])
def test_white_noise_with_separate_windows(tch):
    # With T0 >= Tch the windows do not overlap, so the variance is S/Tch.
    t0 = tch + 21 * CLOCK
    psd = np.full(NOISE_GRID.size, WHITE)
    rms = input_referred_noise(NOISE_GRID, psd, tch, t0)
    assert rms ** 2 == pytest.approx(WHITE / tch, rel=0.01)


@pytest.mark.parametrize("tch", [250e-9, 1e-6, 4e-6])
def test_flicker_noise_on_coarse_grid(tch):
    # A .noise run at 5 points a decade misses the ripple of the weight, so
    # the result is compared with a dense integration of the same spectrum.
    t0 = tch + 21 * CLOCK
    corner = 1e5
    coarse = np.geomspace(1.0, 1e9, 46)
    rms = input_referred_noise(coarse, WHITE * (1 + corner / coarse), tch, t0)

    dense = np.unique(np.concatenate((np.geomspace(1.0, 1e9, 200001), np.arange(0.0, 1e9, 1 / (64 * t0))[1:])))
    integrand = WHITE * (1 + corner / dense) * np.sinc(dense * tch) ** 2 * (2 * np.sin(np.pi * dense * t0)) ** 2
    reference = np.sum(np.diff(dense) * (integrand[1:] + integrand[:-1]) / 2)
    assert rms ** 2 == pytest.approx(reference, rel=0.01)


def test_white_noise_with_overlapping_windows():
    psd = np.full(NOISE_GRID.size, WHITE)
    rms = input_referred_noise(NOISE_GRID, psd, TCH, 0.4 * TCH)
    assert rms ** 2 == pytest.approx(WHITE * 0.4 / TCH, rel=0.01)


def test_white_noise_of_one_window():
    psd = np.full(NOISE_GRID.size, WHITE)
    rms = input_referred_noise(NOISE_GRID, psd, TCH)
    assert rms ** 2 == pytest.approx(WHITE / (2 * TCH), rel=0.01)


def test_noise_from_amplitude_spectrum():
    amplitude = np.full(NOISE_GRID.size, np.sqrt(WHITE))
    rms = input_referred_noise(NOISE_GRID, amplitude, TCH, T0, amplitude=True)
    assert rms == pytest.approx(np.sqrt(WHITE / TCH), rel=0.01)
    unconverted = input_referred_noise(NOISE_GRID, amplitude, TCH, T0)
    assert unconverted > 100 * rms


def test_noise_from_wrdata_file():
    data = read_wrdata(CASES / "noise_good.txt", ["inoise_spectrum"])
    rms = input_referred_noise(data["frequency"], data["inoise_spectrum"], TCH, T0, amplitude=True)
    assert rms > 0


def test_noise_rejects_bad_spectrum():
    psd = np.full(NOISE_GRID.size, WHITE)
    psd[10] = np.nan
    with pytest.raises(MeasureError):
        input_referred_noise(NOISE_GRID, psd, TCH, T0)
    with pytest.raises(MeasureError):
        input_referred_noise(NOISE_GRID[::-1], np.full(NOISE_GRID.size, WHITE), TCH, T0)


# Loop stability

def two_pole(f, gain, first, second):
    return gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def two_pole_answer(gain, first, second):
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return unity, margin


@pytest.mark.parametrize("second", [300e3, 1e6, 10e6])
def test_phase_margin_of_two_pole_loop(second):
    f = np.geomspace(1.0, 1e9, 181)
    loop = two_pole(f, 1000.0, 1e3, second)
    unity, margin = two_pole_answer(1000.0, 1e3, second)
    assert phase_margin(f, loop) == pytest.approx(margin, abs=0.5)
    assert unity_gain_frequency(f, loop) == pytest.approx(unity, rel=0.01)


def test_phase_margin_of_inverted_loop_is_wrong():
    f = np.geomspace(1.0, 1e9, 181)
    _, margin = two_pole_answer(1000.0, 1e3, 1e6)
    assert abs(phase_margin(f, -two_pole(f, 1000.0, 1e3, 1e6)) - margin) > 90


def test_phase_margin_without_crossing_raises():
    f = np.geomspace(1.0, 1e9, 181)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 0.5, 1e3, 1e6))
    with pytest.raises(MeasureError):
        phase_margin(f[:40], two_pole(f[:40], 1000.0, 1e3, 1e6))


def test_phase_margin_with_two_crossings_raises():
    f = np.geomspace(1.0, 1e6, 7)
    loop = np.array([10.0, 3.0, 0.5, 2.0, 0.3, 0.1, 0.05]) * np.exp(-0.5j)
    with pytest.raises(MeasureError):
        phase_margin(f, loop)


# ngspice wrdata

def test_read_transient():
    data = read_wrdata(CASES / "tran_good.txt", ["v(in)", "V(OUT)"])
    assert data["time"].size == 9
    assert data["time"][0] == pytest.approx(6.4e-11)
    assert data["V(OUT)"][2] == pytest.approx(0.652594797)
    assert data["v(in)"][-1] == pytest.approx(0.96)


def test_read_complex_ac():
    data = read_wrdata(CASES / "ac_complex.txt", ["v(out)"])
    out = data["v(out)"]
    assert np.iscomplexobj(out)
    assert out[0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    corner = data["frequency"][np.argmin(np.abs(np.abs(out) - 1 / np.sqrt(2)))]
    assert corner == pytest.approx(1e8, rel=0.01)


def test_read_all_vectors():
    data = read_wrdata(CASES / "noise_good.txt")
    assert set(data) == {"frequency", "inoise_spectrum", "onoise_spectrum"}


@pytest.mark.parametrize("name, reason", [
    ("missing_file.txt", "cannot read"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data rows"),
    ("tran_truncated_row.txt", "2 cells, expected 3"),
    ("tran_text_cell.txt", "non-numeric"),
    ("tran_nan.txt", "NaN"),
    ("tran_time_repeated.txt", "not increasing"),
    ("tran_no_names.txt", "wr_vecnames"),
    ("tran_multiscale.txt", "wr_singlescale"),
])
def test_read_bad_file_raises(name, reason):
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(CASES / name, ["v(out)"])


def test_read_missing_vector_raises():
    with pytest.raises(MeasureError, match="v\\(fd\\)"):
        read_wrdata(CASES / "tran_good.txt", ["v(out)", "v(fd)"])
