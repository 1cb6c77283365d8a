"""Known answers of the column model and of the model bench's parameter extraction."""

import json
import math
import re

import numpy as np
import pytest

from discas import modelbench
from discas.model import (CDS_CLOCKS, CLOCK, ELECTRON, FIT_RANGE, READ_CLOCKS, VRST, Column, ModelError,
                          Noise, cds_transfer, conductance_loss, photon_transfer)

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


# Coupling against col

def test_flat_coupling_curve_is_the_single_coupling():
    cc = 0.05e-15
    level = np.linspace(0.2, 1.0, 17)
    flat = linear_tables(cc=cc, coupling_level=tuple(level), coupling=tuple(np.full_like(level, cc)))
    single = linear_tables(cc=cc)
    assert flat.gain(4e-6, 1e-3) == pytest.approx(single.gain(4e-6, 1e-3), rel=1e-9)
    assert flat.window_coupling() == pytest.approx(cc, rel=1e-12)
    assert flat.feedback() == pytest.approx(GM * cc / CFD, rel=1e-12)


def test_coupling_curve_lifts_fd_by_its_area_and_takes_extra_coupling_at_every_level():
    low, slope = 0.02e-15, 0.1e-15    # F and F/V
    level = np.linspace(0.2, 1.0, 81)
    column = linear_tables(cc=low, coupling_level=tuple(level), coupling=tuple(low + slope * (level - VRST)))
    rise = 0.2
    assert column.coupled_lift(VRST + rise) == pytest.approx((low * rise + slope * rise ** 2 / 2) / CFD, rel=1e-9)
    assert column.coupled_lift(VRST) == pytest.approx(0.0, abs=1e-15)
    # the mean over the windows' col range
    middle = 0.5 * (FIT_RANGE[0] + FIT_RANGE[1]) - VRST
    assert column.window_coupling() == pytest.approx(low + slope * middle, rel=1e-9)
    # 0.01 fF more, as a drawn pixel adds it, moves fd by the same at every level
    more = column.replace(cc=low + 0.01e-15)
    assert more.coupled_lift(VRST + rise) - column.coupled_lift(VRST + rise) == pytest.approx(
        0.01e-15 * rise / CFD, rel=1e-9)


def test_coupling_curve_must_reach_vrst_and_col_must_stay_on_it():
    level = np.linspace(0.35, 1.0, 14)
    with pytest.raises(ModelError, match="does not reach vrst"):
        ideal(coupling_level=tuple(level), coupling=tuple(np.full_like(level, 1e-17)))
    level = np.linspace(0.25, 0.4, 4)
    column = ideal(cc=1e-17, coupling_level=tuple(level), coupling=tuple(np.full_like(level, 1e-17)))
    with pytest.raises(ModelError, match="outside the coupling curve"):
        column.coupled_lift(0.45)


# Losses of the 4 us gain

def test_conductance_loss_closed_form():
    assert conductance_loss(1e-6, 1e-12, 1e-6) == pytest.approx(math.exp(-1), rel=1e-12)
    assert conductance_loss(1e-15, 1e-12, 1e-6) == pytest.approx(0.5e-9, rel=1e-6)
    assert conductance_loss(0.0, 1e-12, 1e-6) == 0.0
    # a negative conductance gives the ramp back
    assert conductance_loss(-50e-9, 2e-12, 4e-6) < 0


@pytest.mark.parametrize("part", ["sink", "pixel", "off_rows"])
def test_loss_split_of_a_single_conductance_is_the_closed_form(part):
    conductance = 40e-9
    tch = 4e-6
    column = ideal(conductance=conductance, offset=2e-9, **{f"{part}_conductance": conductance})
    x = conductance * (tch + 2e-9) / CTOT
    closed = 1 - (1 - math.exp(-x)) / x
    terms = column.loss_terms(tch)
    assert terms[part] == pytest.approx(closed, rel=1e-12)
    assert sum(terms.values()) == pytest.approx(closed, rel=1e-12)
    assert column.loss(tch) == pytest.approx(closed, rel=1e-12)
    # the model's own gain falls by exactly that share
    assert column.gain(tch, 1e-3) == pytest.approx(ideal(offset=2e-9).gain(tch, 1e-3) * (1 - closed), rel=1e-6)
    assert column.parts_rest() == pytest.approx(0.0, abs=1e-18)


def test_loss_split_of_the_held_gates_and_the_coupling():
    tch = 4e-6
    held = ideal(held_conductance=70e-9)
    closed = conductance_loss(70e-9, CTOT, tch)
    assert held.loss_terms(tch)["held"] == pytest.approx(closed, rel=1e-12)
    assert held.loss(tch) == pytest.approx(closed, rel=1e-12)
    assert held.replace(zero=False).loss_terms(tch)["held"] == 0.0
    coupled = ideal(cc=0.02e-15)
    closed = conductance_loss(GM * 0.02e-15 / CFD, CTOT, tch)
    assert coupled.loss_terms(tch)["coupling"] == pytest.approx(closed, rel=1e-12)
    assert coupled.loss(tch) == pytest.approx(closed, rel=1e-12)


def test_loss_terms_add_to_about_the_whole_and_the_column_keeps_a_rest():
    tch = 4e-6
    column = ideal(conductance=14e-9, sink_conductance=9e-9, pixel_conductance=4e-9, off_rows_conductance=0.2e-9,
                   held_conductance=60e-9, cc=0.013e-15, cfd=17e-15)
    terms = column.loss_terms(tch)
    assert set(terms) == {"sink", "pixel", "off_rows", "held", "coupling"}
    # each term alone is its own closed form, so their sum exceeds the whole by a second-order amount
    assert sum(terms.values()) > column.loss(tch)
    assert sum(terms.values()) == pytest.approx(column.loss(tch), rel=0.05)
    assert column.parts_rest() == pytest.approx(0.8e-9, rel=1e-9)


def test_expansion_of_a_straight_and_a_bent_pixel():
    assert linear_tables().expansion(1e-6, 5e-3) == pytest.approx(0.0, abs=1e-6)
    drop = np.linspace(-0.01, 0.1, 111)
    bent = linear_tables(fd_drop=tuple(drop), current=tuple(GM * drop * (1 + 5 * drop)))
    # the secant gm over a step s from the reset level is gm (1 + 5 s)
    assert bent.expansion(1e-6, 0.01) == pytest.approx(0.05, rel=1e-3)


def test_black_level_part_of_the_expansion():
    tch = 4e-6
    step = 4e-3
    column = ideal(fd_droop=50.0)
    # 16.5 mV of black level on a 4 mV step at an ideal gain of 80
    assert column.black_expansion(tch, step) == pytest.approx(16.5e-3 / (step * 80), rel=1e-6)
    assert column.expansion(tch, step) == pytest.approx(column.black_expansion(tch, step), rel=1e-6)
    assert ideal().black_expansion(tch, step) == pytest.approx(0.0, abs=1e-12)


def test_black_level_of_the_fd_droop():
    tch = 4e-6
    column = ideal(fd_droop=50.0, zero_current=5e-9)
    assert column.black_level_of_droop(tch) == pytest.approx(16.5e-3, rel=1e-6)
    assert ideal(zero_current=5e-9).black_level_of_droop(tch) == pytest.approx(0.0, abs=1e-12)


# Row-to-row gain noise from reset noise

def bent_pixel(**changes):
    drop = np.linspace(-0.02, 0.12, 1401)
    return linear_tables(fd_drop=tuple(drop), current=tuple(GM * drop + 5 * GM * drop ** 2), **changes)


def test_gain_noise_of_a_square_law_pixel():
    # I = gm d + a d^2 gives a signal gm s + a (2 dz s + s^2) for a frozen shift dz,
    # so the relative change is 2 a sigma / (gm + a s) at dz = 0
    sigma = 0.5e-3
    step = 0.01
    column = bent_pixel(reset_noise=sigma)
    expected = 2 * 5 * sigma / (1 + 5 * step)
    assert column.gain_noise(1e-6, step) == pytest.approx(expected, rel=1e-3)
    # the same at 4 us for an ideal integrator, and twice the noise gives twice the change
    assert column.gain_noise(4e-6, 0.002) == pytest.approx(2 * 5 * sigma / (1 + 5 * 0.002), rel=1e-3)
    assert bent_pixel(reset_noise=2 * sigma).gain_noise(1e-6, step) == pytest.approx(2 * expected, rel=1e-3)


def test_gain_noise_is_zero_without_reset_noise_or_for_a_straight_pixel():
    assert bent_pixel().gain_noise(1e-6, 0.01) == 0.0
    assert linear_tables(reset_noise=0.5e-3).gain_noise(1e-6, 0.01) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ModelError, match="reset_noise"):
        ideal(reset_noise=-1e-3)


def test_photon_transfer_without_reset_noise_has_no_gain_noise():
    frequency = np.geomspace(1, 1e10, 50)
    noise = Noise(tuple(frequency), {"white": tuple(np.full_like(frequency, 1e-14))})
    curves = photon_transfer(bent_pixel(), noise, 1e-6, [100.0, 1000.0])
    assert curves["gain_sigma"] == 0.0
    assert np.all(curves["gain"] == 0.0)
    assert curves["total"] == pytest.approx(np.hypot(curves["shot"], curves["read"]), rel=1e-12)


def test_photon_transfer_gain_noise_follows_the_signal():
    frequency = np.geomspace(1, 1e10, 50)
    noise = Noise(tuple(frequency), {"white": tuple(np.full_like(frequency, 1e-14))})
    column = bent_pixel(reset_noise=0.5e-3)
    curves = photon_transfer(column, noise, 1e-6, [100.0, 1000.0, 1e7])
    assert curves["gain_sigma"] == pytest.approx(column.gain_noise(1e-6), rel=1e-12)
    assert curves["gain"][:2] == pytest.approx(curves["gain_sigma"] * curves["signal"][:2], rel=1e-12)
    # beyond the full well the row is clipped and carries neither shot nor gain noise
    assert curves["gain"][2] == 0.0
    total = np.sqrt(curves["shot"] ** 2 + curves["read"] ** 2 + curves["gain"] ** 2)
    assert curves["total"] == pytest.approx(total, rel=1e-12)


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
    column = linear_tables(fd_offset=1e-3, zero_offset=0.9e-3, fd_droop=50.0, sink_droop=-1e-4, offset=1e-9)
    known = column.replace(zero_current=current)
    start = modelbench.WINDOW_OPEN[1] - modelbench.WINDOW_OPEN[0]
    drop = known.fd_offset + known.fd_droop * start
    rise = np.subtract(*[known.window(after - known.offset, start, drop) for after in modelbench.RISE[::-1]])
    end = known.window(modelbench.WINDOWS[1], start, drop) - VRST + held
    found = modelbench.zero_residual(column, rise, end)
    assert found.zero_current == pytest.approx(current, rel=1e-4)
    assert found.held_offset == pytest.approx(held, rel=1e-4)
    # an ideal column rises by i0 over the span on Ctot
    ideal_rise = current * (modelbench.RISE[1] - modelbench.RISE[0]) / CTOT
    assert modelbench.zero_residual(ideal(), ideal_rise, 0.0).zero_current == pytest.approx(current, rel=1e-6)


def test_part_conductances_read_the_current_into_each_part():
    level = np.linspace(0.2, 1.0, 161)
    sweep = {"v-sweep": level,
             "i(vsink)": 9e-9 * (level - VRST) + 2.5e-6,
             "i(vpixel)": 4e-9 * (level - VRST) - 2.5e-6,
             "i(vrows)": np.full_like(level, 1e-12)}
    parts = modelbench.part_conductances(sweep)
    assert parts == pytest.approx({"sink_conductance": 9e-9, "pixel_conductance": 4e-9,
                                   "off_rows_conductance": 0.0}, abs=1e-15)


def test_held_curve_with_and_without_the_drains_loop():
    level = np.linspace(0.2, 1.0, 161)
    drains = 0.13 + 0.01 * (level - VRST)
    open_loop, loop = modelbench.held_curve(level, drains, 60e-6, 0.12, 0.0)
    assert loop == 1.0
    assert np.interp(0.5, level, open_loop) == pytest.approx(-60e-6 * 0.12 * 0.01 * 0.2, rel=1e-9)
    # the gates rise by following * drains and pull the drains down by 0.8 of their own rise
    closed, loop = modelbench.held_curve(level, drains, 60e-6, 0.12, -0.8)
    assert loop == pytest.approx(1.096, rel=1e-12)
    assert np.interp(0.5, level, closed) == pytest.approx(np.interp(0.5, level, open_loop) / 1.096, rel=1e-9)
    assert np.interp(VRST, level, closed) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(modelbench.BenchError, match="loop factor"):
        modelbench.held_curve(level, drains, 60e-6, 2.0, 0.6)


def test_guide_puts_breakpoints_over_each_opening(tmp_path):
    path = tmp_path / "guide.spice"
    modelbench.guide(path, (1e-6, 3e-6))
    text = path.read_text()
    times = [float(value[:-1]) * 1e-9 for value in re.findall(r"(\d+\.\d+n) 0", text)]
    assert text.count("vguide guide 0 pwl(") == 1 and text.rstrip().endswith("rguide guide 0 1meg")
    span = modelbench.GUIDE_SPAN
    points = round((span[1] - span[0]) / modelbench.GUIDE_SPACING) + 1
    assert len(times) == 2 * points
    assert times[0] == pytest.approx(1e-6 + span[0]) and times[points - 1] == pytest.approx(1e-6 + span[1])
    assert times[points] == pytest.approx(3e-6 + span[0])
    assert np.diff(times[:points]) == pytest.approx(modelbench.GUIDE_SPACING, rel=1e-6)
    with pytest.raises(modelbench.BenchError, match="overlap"):
        modelbench.guide(path, (1e-6, 1.03e-6))


def falling_rst(falls, vdd=1.8):
    time = np.linspace(0, 5e-6, 50001)
    rst = np.full_like(time, vdd)
    for fall in falls:
        rst = np.where((time > fall) & (time < fall + 1e-6), 0.0, rst)
    return time, rst


def test_openings_must_lie_in_their_fine_step_spans(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, rst = falling_rst([1.0e-6, 3.0e-6])
    modelbench.check_openings(time, rst, (1.0e-6, 3.0e-6), "rows.sp")
    with pytest.raises(modelbench.BenchError, match="outside the fine steps"):
        modelbench.check_openings(time, rst, (1.0e-6, 3.03e-6), "rows.sp")
    with pytest.raises(modelbench.BenchError, match="falls 2 times, expected 1"):
        modelbench.check_openings(time, rst, (1.0e-6,), "rows.sp")


def test_ramp_that_does_not_grow_fails():
    with pytest.raises(modelbench.BenchError, match="do not grow"):
        modelbench.ramp(0.05, 0.04, 0.0)


def test_capacitance_lines_are_read_and_checked():
    text = "capacitance 0.3 2.86E-12\ncapacitance 0.4 2.77E-12\ncapacitance 0.5 2.75E-12\n"
    levels, values = modelbench.level_curve(text, "capacitance", positive=True)
    assert list(levels) == [0.3, 0.4, 0.5]
    assert values[0] == pytest.approx(2.86e-12)
    with pytest.raises(modelbench.BenchError, match="capacitance lines"):
        modelbench.level_curve(text.splitlines()[0], "capacitance")
    with pytest.raises(modelbench.BenchError, match="not increasing"):
        modelbench.level_curve(text.replace("0.4 ", "0.2 "), "capacitance")
    with pytest.raises(modelbench.BenchError, match="not positive"):
        modelbench.level_curve(text.replace("2.77E-12", "-2.77E-12"), "capacitance", positive=True)
    # a coupling may be of either sign, and other lines are not read as its own
    coupling = text + "coupling 0.3 1.0E-17\ncoupling 0.4 -2.0E-18\ncoupling 0.5 1.2E-17\n"
    levels, values = modelbench.level_curve(coupling, "coupling")
    assert list(values) == pytest.approx([1.0e-17, -2.0e-18, 1.2e-17])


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


def test_gain_noise_table_against_shot_noise(tmp_path):
    from discas import curves
    frequency = np.geomspace(1, 1e10, 50)
    noise = Noise(tuple(frequency), {"white": tuple(np.full_like(frequency, 1e-14))})
    quiet = bent_pixel()
    noisy = bent_pixel(reset_noise=0.5e-3)
    rows = curves.gain_noise_table({"tt": (quiet, noise, {}), "ss_cold": (noisy, noise, {})})
    assert [row[:2] for row in rows] == [("tt", "250ns"), ("tt", "1us"), ("tt", "4us"),
                                         ("ss_cold", "250ns"), ("ss_cold", "1us"), ("ss_cold", "4us")]
    fields = dict(zip(curves.GAIN_NOISE_FIELDS, rows[0]))
    assert fields["gain_noise_pct"] == 0.0 and fields["gain_noise_full_well_e"] == 0.0
    assert fields["gain_equals_shot_e"] == float("inf")
    fields = dict(zip(curves.GAIN_NOISE_FIELDS, rows[4]))
    sigma = noisy.gain_noise(40 * CLOCK)
    full_well = noisy.full_scale_step(40 * CLOCK) / noisy.conversion
    assert fields["reset_noise_uv"] == pytest.approx(500.0)
    assert fields["gain_noise_pct"] == pytest.approx(100 * sigma, rel=1e-12)
    assert fields["shot_full_well_e"] == pytest.approx(math.sqrt(full_well), rel=1e-12)
    assert fields["gain_over_shot_full_well"] == pytest.approx(sigma * math.sqrt(full_well), rel=1e-12)
    assert fields["gain_equals_shot_e"] == pytest.approx(1 / sigma ** 2, rel=1e-12)
    path = tmp_path / "gain_noise.csv"
    curves.write_gain_noise(rows, path, "abc1234")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 -m discas.curves") and lines[0].endswith("version abc1234")
    assert lines[1] == ",".join(curves.GAIN_NOISE_FIELDS) and len(lines) == 8
