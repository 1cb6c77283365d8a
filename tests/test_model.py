"""Known answers of the column model and of the model bench's parameter extraction."""

import json
import math

import numpy as np
import pytest

from discas import modelbench
from discas.model import (CDS_CLOCKS, CLOCK, ELECTRON, READ_CLOCKS, VRST, Column, ModelError, Noise,
                          cds_transfer, photon_transfer)

GM = 40e-6
CTOT = 2e-12
CFD = 50e-15


def ideal(**changes):
    values = dict(gm=GM, conductance=0.0, ctot=CTOT, asf=1.0, offset=0.0, cc=0.0, cfd=CFD)
    values.update(changes)
    return Column(**values)


def linear_tables(**changes):
    drop = np.linspace(-0.01, 0.1, 56)
    level = np.linspace(0.2, 1.0, 81)
    values = dict(fd_drop=tuple(drop), current=tuple(GM * drop),
                  col_level=tuple(level), col_current=tuple(np.zeros_like(level)),
                  cap_level=tuple(level), capacitance=tuple(np.full_like(level, CTOT)))
    values.update(changes)
    return ideal(**values)


# Transfer

def test_ideal_integrator_returns_gm_tch_over_cs():
    column = ideal()
    assert column.gain(1e-6, 1e-3) == pytest.approx(GM * 1e-6 / CTOT, rel=1e-9)
    assert column.linear_gain(1e-6) == pytest.approx(20.0, rel=1e-12)
    assert column.ideal_gain(1e-6) == pytest.approx(20.0, rel=1e-12)
    assert column.gain(4e-6, 1e-3) == pytest.approx(4 * column.gain(1e-6, 1e-3), rel=1e-9)


def test_follower_gain_scales_the_output():
    assert ideal(asf=0.9).gain(1e-6, 1e-3) == pytest.approx(18.0, rel=1e-9)


def test_tables_with_no_conductance_or_coupling_reduce_to_the_ideal():
    column = linear_tables()
    for tch in (250e-9, 1e-6, 4e-6):
        assert column.gain(tch, 2e-3) == pytest.approx(column.ideal_gain(tch), rel=1e-6)


def test_output_resistance_bends_the_ramp_as_the_closed_form():
    conductance = 50e-9
    column = ideal(conductance=conductance)
    tch = 4e-6
    expected = GM / conductance * -math.expm1(-conductance * tch / CTOT)
    assert column.gain(tch, 1e-3) == pytest.approx(expected, rel=1e-6)
    assert column.linear_gain(tch) == pytest.approx(expected, rel=1e-9)
    assert column.gain(tch, 1e-3) < column.ideal_gain(tch)


def test_col_to_fd_coupling_acts_as_a_conductance():
    cc = 0.1e-15
    column = linear_tables(cc=cc)
    total = GM * cc / CFD
    tch = 4e-6
    expected = GM / total * -math.expm1(-total * tch / CTOT)
    assert column.gain(tch, 1e-3) == pytest.approx(expected, rel=1e-5)
    assert column.linear_gain(tch) == pytest.approx(expected, rel=1e-9)
    # to first order A Cc / (2 Cfd) below the ideal, with A the ideal gain
    loss = 1 - column.gain(tch, 1e-3) / column.ideal_gain(tch)
    assert loss == pytest.approx(column.ideal_gain(tch) * cc / CFD / 2, rel=0.1)


def test_window_offset_lengthens_the_window():
    column = ideal(offset=10e-9)
    assert column.gain(250e-9, 1e-3) == pytest.approx(ideal().gain(250e-9, 1e-3) * 260 / 250, rel=1e-9)
    assert ideal(offset=-10e-9).gain(250e-9, 1e-3) == pytest.approx(ideal().gain(250e-9, 1e-3) * 240 / 250,
                                                                   rel=1e-9)


def test_secant_transconductance_sets_the_nonlinearity():
    drop = np.linspace(-0.01, 0.1, 111)
    straight = linear_tables()
    bent = linear_tables(fd_drop=tuple(drop), current=tuple(GM * drop * (1 + 5 * drop)))
    assert straight.nonlinearity_pct(1e-6) < 0.01
    assert bent.nonlinearity_pct(1e-6) > 0.5
    assert bent.transconductance(0.02) == pytest.approx(GM * 1.1, rel=1e-3)


def test_dark_current_cancels_in_the_cds_gain():
    drop = np.linspace(-0.01, 0.1, 111)
    column = linear_tables(fd_drop=tuple(drop), current=tuple(GM * drop + 20e-9))
    assert column.gain(1e-6, 2e-3) == pytest.approx(column.ideal_gain(1e-6), rel=1e-6)


def test_held_gates_following_col_act_as_a_conductance_only_with_the_zero():
    conductance = 30e-9
    held = ideal(held_conductance=conductance)
    assert held.gain(4e-6, 1e-3) == pytest.approx(ideal(conductance=conductance).gain(4e-6, 1e-3), rel=1e-9)
    assert held.linear_gain(4e-6) == pytest.approx(ideal(conductance=conductance).linear_gain(4e-6), rel=1e-12)
    assert held.replace(zero=False).gain(4e-6, 1e-3) == pytest.approx(ideal().gain(4e-6, 1e-3), rel=1e-9)


# Zero and the dark row

def test_zero_holds_the_dark_row_against_a_frozen_fd_error():
    tch = 4e-6
    frozen = 2e-3
    # fd frozen 2 mV low when Mrst opens, and still there when the windows open
    shifted = ideal(fd_offset=frozen, zero_offset=frozen)
    assert shifted.held_levels(tch, 0.0) == pytest.approx((0.0, 0.0), abs=1e-12)
    assert shifted.held_levels(tch, 0.0) == pytest.approx(ideal().held_levels(tch, 0.0), abs=1e-12)
    # without the Zero the sink stays on its reference and both levels carry gm dz Tch / Ctot
    unzeroed = shifted.replace(zero=False)
    assert unzeroed.held_levels(tch, 0.0) == pytest.approx((0.16, 0.16), rel=1e-9)
    # CDS takes it off the gain either way
    assert unzeroed.gain(tch, 1e-3) == pytest.approx(shifted.gain(tch, 1e-3), rel=1e-9)


def test_zero_current_raises_both_levels_and_cancels():
    column = ideal(zero_current=5e-9, held_offset=-1e-3)
    vr, vs = column.held_levels(1e-6, 0.0)
    assert vr == pytest.approx(5e-9 * 1e-6 / CTOT - 1e-3, rel=1e-9)
    assert vs == pytest.approx(vr, rel=1e-9)
    assert column.black_level(1e-6) == pytest.approx(0.0, abs=1e-12)
    assert column.gain(1e-6, 1e-3) == pytest.approx(20.0, rel=1e-9)


def test_fd_droop_between_the_windows_is_the_black_level():
    droop = 50.0    # V/s, 50 uV/us
    tch = 4e-6
    column = ideal(fd_droop=droop)
    # the signal window sees fd lower by the droop of the T0 - 16 clocks that the step leaves out
    unread = droop * (tch + (CDS_CLOCKS - READ_CLOCKS) * CLOCK)
    black = GM * unread * tch / CTOT
    assert column.black_level(tch) == pytest.approx(black, rel=1e-6)
    assert column.black_level(tch) == pytest.approx(16.5e-3, rel=1e-6)
    step = 4e-3
    assert column.gain(tch, step) == pytest.approx(column.dark_gain(tch, step) + black / step, rel=1e-6)
    assert column.dark_gain(tch, step) == pytest.approx(column.ideal_gain(tch), rel=1e-6)
    # a dark row whose fd reads a step of its own is referred to it
    assert column.dark_gain(tch, step, -0.3e-3) == pytest.approx(column.ideal_gain(tch), rel=1e-6)


def test_sink_droop_lowers_the_signal_window():
    droop = 0.2e-9 / 1e-6    # the held sink current rises by 0.2 nA/us
    tch = 1e-6
    column = ideal(sink_droop=droop)
    spacing = tch + CDS_CLOCKS * CLOCK
    assert column.black_level(tch) == pytest.approx(-droop * spacing * tch / CTOT, rel=1e-6)
    assert column.replace(zero=False).black_level(tch) == pytest.approx(0.0, abs=1e-12)


def test_step_outside_the_pixel_curve_fails():
    with pytest.raises(ModelError, match="outside the pixel curve"):
        linear_tables().gain(1e-6, 0.2)


# Sinc and CDS

def test_tone_at_one_over_tch_falls_into_a_notch():
    tch = 1e-6
    assert cds_transfer(1 / tch, tch) < 1e-12
    assert cds_transfer(2 / tch, tch) < 1e-12
    assert cds_transfer(0.5 / tch, tch) > 0.1


def test_cds_transfer_peaks_at_half_the_inverse_spacing():
    tch = 10e-9
    t0 = 1e-6
    assert cds_transfer(1 / (2 * t0), tch, t0) == pytest.approx(2 * np.sinc(tch / (2 * t0)), rel=1e-9)
    assert cds_transfer(1 / t0, tch, t0) < 1e-9


def test_white_noise_of_a_cds_row():
    # two independent window means of one-sided white noise S0: S0 / Tch
    density = 1e-14
    frequency = np.geomspace(1, 1e10, 400)
    noise = Noise(tuple(frequency), {"white": tuple(np.full_like(frequency, density))})
    tch = 1e-6
    assert noise.rms(tch) == pytest.approx(math.sqrt(density / tch), rel=0.02)
    assert noise.rms(tch, "white") == noise.rms(tch)


def test_noise_parts_add_in_power():
    frequency = np.geomspace(1, 1e10, 400)
    noise = Noise(tuple(frequency), {"pixel": tuple(np.full_like(frequency, 1e-14)),
                                     "sink": tuple(np.full_like(frequency, 3e-14))})
    tch = 1e-6
    assert noise.rms(tch) == pytest.approx(math.hypot(noise.rms(tch, "pixel"), noise.rms(tch, "sink")),
                                           rel=1e-9)


def test_photon_transfer_shot_noise():
    column = ideal()
    frequency = np.geomspace(1, 1e10, 50)
    noise = Noise(tuple(frequency), {"white": tuple(np.full_like(frequency, 1e-14))})
    curves = photon_transfer(column, noise, 1e-6, [100.0, 400.0])
    conversion = ELECTRON / CFD
    assert curves["shot"] == pytest.approx(20 * conversion * np.sqrt([100, 400]), rel=1e-9)
    assert curves["signal"] == pytest.approx(20 * conversion * np.array([100, 400]), rel=1e-6)
    assert curves["full_well"] == pytest.approx(0.4 / 20 / conversion, rel=1e-6)


# Parameters

def test_missing_parameter_fails_by_name():
    values = dict(gm=GM, conductance=0.0, ctot=CTOT, asf=1.0, offset=0.0, cc=0.0)
    with pytest.raises(ModelError, match="missing parameter cfd"):
        Column.from_dict(values)


@pytest.mark.parametrize("name, value", [("gm", "40u"), ("ctot", float("nan")), ("ctot", -1e-12),
                                         ("asf", None), ("cc", -1e-18), ("zero", "yes"),
                                         ("fd_droop", "fast"), ("held_conductance", -1e-9)])
def test_garbled_parameter_fails(name, value):
    values = dict(gm=GM, conductance=0.0, ctot=CTOT, asf=1.0, offset=0.0, cc=0.0, cfd=CFD)
    values[name] = value
    with pytest.raises(ModelError, match=name):
        Column.from_dict(values)


def test_unknown_parameter_fails():
    values = dict(gm=GM, conductance=0.0, ctot=CTOT, asf=1.0, offset=0.0, cc=0.0, cfd=CFD, gain=3)
    with pytest.raises(ModelError, match="unknown parameter gain"):
        Column.from_dict(values)


def test_tables_of_unequal_length_fail():
    with pytest.raises(ModelError, match="differ in length"):
        ideal(fd_drop=(0.0, 0.01), current=(0.0,))


def test_parameter_file_round_trip_and_garbled_file(tmp_path):
    column = linear_tables(offset=3e-9, cc=0.01e-15)
    path = tmp_path / "column.json"
    column.save(path)
    assert Column.load(path) == column
    path.write_text("{not json")
    with pytest.raises(ModelError, match="not JSON"):
        Column.load(path)
    with pytest.raises(ModelError, match="cannot read"):
        Column.load(tmp_path / "missing.json")


def test_noise_of_unequal_length_fails():
    with pytest.raises(ModelError, match="points for"):
        Noise((1.0, 10.0, 100.0), {"pixel": (1e-14, 1e-14)})


# Parameter extraction of the model bench

@pytest.mark.parametrize("ctot, offset", [(2.8e-12, -5e-9), (3.1e-12, 2e-9), (2.5e-12, 0.0)])
def test_ramp_returns_ctot_and_offset(ctot, offset):
    conductance = 15e-9
    outputs = [modelbench.WINDOW_CURRENT / conductance * -math.expm1(-conductance * (window + offset) / ctot)
               for window in modelbench.WINDOWS]
    found_ctot, found_offset = modelbench.ramp(*outputs, conductance)
    assert found_ctot == pytest.approx(ctot, rel=1e-6)
    assert found_offset == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("current, held", [(12e-9, -0.9e-3), (-3e-9, 0.4e-3)])
def test_zero_residual_returns_current_and_held_step(current, held):
    column = linear_tables(fd_offset=1e-3, zero_offset=0.9e-3, fd_droop=50.0, sink_droop=-1e-4)
    known = column.replace(zero_current=current)
    starts = np.subtract(modelbench.WINDOW_OPEN, modelbench.WINDOW_OPEN[0])
    dark = [known.window(length, start, known.fd_offset + known.fd_droop * start) - VRST + held
            for length, start in zip(modelbench.WINDOWS, starts)]
    found = modelbench.zero_residual(column, dark)
    assert found.zero_current == pytest.approx(current, rel=1e-4)
    assert found.held_offset == pytest.approx(held, rel=1e-4)


def test_ramp_that_does_not_grow_fails():
    with pytest.raises(modelbench.BenchError, match="do not grow"):
        modelbench.ramp(0.05, 0.04, 0.0)


def test_capacitance_lines_are_read_and_checked():
    text = "capacitance 0.3 2.86E-12\ncapacitance 0.4 2.77E-12\ncapacitance 0.5 2.75E-12\n"
    levels, values = modelbench.capacitance_curve(text)
    assert list(levels) == [0.3, 0.4, 0.5]
    assert values[0] == pytest.approx(2.86e-12)
    with pytest.raises(modelbench.BenchError, match="capacitance lines"):
        modelbench.capacitance_curve(text.splitlines()[0])
    with pytest.raises(modelbench.BenchError, match="not increasing"):
        modelbench.capacitance_curve(text.replace("0.4 ", "0.2 "))


def test_echoed_figure_must_be_single():
    assert modelbench.echoed("fd_level = 0.748\n", "fd_level", "blocks.sp") == 0.748
    with pytest.raises(modelbench.BenchError, match="0 lines"):
        modelbench.echoed("", "fd_level", "blocks.sp")
    with pytest.raises(modelbench.BenchError, match="2 lines"):
        modelbench.echoed("fd_level = 1\nfd_level = 2\n", "fd_level", "blocks.sp")


def write_noise(path, rows, header):
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_noise_parts_are_grouped_and_referred_to_fd(tmp_path):
    header = ["frequency", "inoise_spectrum", "onoise_spectrum",
              "onoise.m.xn.xpix.xcs.msky130_fd_pr__pfet_01v8",
              "onoise.m.xn.xpix.xcs.msky130_fd_pr__pfet_01v8.id",
              "onoise.m.xn.xcore.x13.msky130_fd_pr__nfet_01v8"]
    # output gain of 10 from fd; pixel 3 and core 4 uV/sqrt(Hz) at the output, total 5
    rows = [[frequency, 0.5e-6, 5e-6, 3e-6, 3e-6, 4e-6] for frequency in (1.0, 10.0, 100.0)]
    path = tmp_path / "model_noise.txt"
    write_noise(path, rows, header)
    noise = modelbench.noise_parts(path)
    assert noise.parts["pixel"][0] == pytest.approx((0.3e-6) ** 2, rel=1e-6)
    assert noise.parts["core"][0] == pytest.approx((0.4e-6) ** 2, rel=1e-6)
    assert noise.parts["resistors"][0] == pytest.approx(0.0, abs=1e-20)


def test_noise_parts_larger_than_the_total_fail(tmp_path):
    header = ["frequency", "inoise_spectrum", "onoise_spectrum",
              "onoise.m.xn.xpix.xcs.msky130_fd_pr__pfet_01v8"]
    path = tmp_path / "model_noise.txt"
    write_noise(path, [[1.0, 1e-6, 1e-6, 2e-6], [10.0, 1e-6, 1e-6, 2e-6]], header)
    with pytest.raises(modelbench.BenchError, match="exceeds the total"):
        modelbench.noise_parts(path)


def test_noise_file_without_spectra_fails(tmp_path):
    path = tmp_path / "model_noise.txt"
    write_noise(path, [[1.0, 1e-6], [10.0, 1e-6]], ["frequency", "inoise_spectrum"])
    with pytest.raises(modelbench.BenchError, match="onoise_spectrum"):
        modelbench.noise_parts(path)


def test_model_bench_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert modelbench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_largest_coupling_meets_the_lower_ratio_limit():
    from discas import curves
    column = ideal(conductance=5e-9, cc=0.01e-15)
    steps = {"250ns": 18e-3, "4us": 4e-3}
    largest = curves.largest_coupling(column, steps)
    at_limit = column.replace(cc=largest, cfd=CFD + largest - 0.01e-15)
    assert curves.ratio(at_limit, steps) == pytest.approx(curves.RATIO_LIMITS[0], rel=1e-6)
    assert curves.ratio(column, steps) > curves.RATIO_LIMITS[0]
