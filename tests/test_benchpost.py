import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from discas import benchpost
from discas.measure import MeasureError

VDD = 1.8
VRST = 0.3
CLOCK = 25e-9
EDGE = 2e-9
GRID = 1e-9
LOOKAHEAD = 2e-9
BAND = 1e-3
CURRENT = 0.3e-3

FD_RESET = 1.20
FD_GAP = 1.17
FD_CLAMPED = 1.15
COUPLING = 5e-3
FEEDTHROUGH = 8e-3
SETTLING = 0.5e-3

SAMPLE_R = "v(xadcr.sample)"
SAMPLE_S = "v(xadcs.sample)"


# Synthetic rows

@dataclass
class RowSpec:
    step: float
    vr: float
    vs: float
    tch: int = 40
    hold: int = 80
    lag: tuple = (20e-3, 20e-3)
    tau: tuple = (20e-9, 20e-9)
    shift: float = 0.0


def phases(origin, tch):
    clocks = {"reset": 0, "gap": 16, "clamp_r": 18, "integrate_r": 24, "gap_r": 24 + tch,
              "clamp_s": 25 + tch, "transfer": 29 + tch, "settle": 41 + tch,
              "integrate_s": 45 + tch, "gap_s": 45 + 2 * tch, "hold": 46 + 2 * tch}
    return {name: origin + count * CLOCK for name, count in clocks.items()}


def logic(time, intervals, vdd, edge=EDGE):
    level = np.zeros(time.size)
    for rise, fall in intervals:
        level += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    return vdd * level


def tail_crossing(window_end, lag, tau, read):
    return window_end - tau * np.log(BAND / abs(lag) + np.exp(-(read - window_end) / tau))


def held(time, rows, timings, output):
    """Sample node that holds, is clamped to vrst, ramps while integrating and then settles."""
    index, clamp, begin, end = {"r": (0, "clamp_r", "integrate_r", "gap_r"),
                                "s": (1, "clamp_s", "integrate_s", "gap_s")}[output]
    level = np.full(time.size, VRST)
    for row, timing in zip(rows, timings):
        final = VRST + (row.vr, row.vs)[index]
        lag, tau = row.lag[index], row.tau[index]
        before = np.interp(timing[clamp], time, level)
        ramp = np.interp(time, [timing[clamp], timing[clamp] + EDGE, timing[begin], timing[end]],
                         [before, VRST, VRST, final - lag])
        settle = final - lag * np.exp(-np.clip(time - timing[end], 0, None) / tau)
        level = np.where(time < timing[clamp], level, np.where(time > timing[end], settle, ramp))
    return level


def build_rows(rows, vdd=VDD, current=CURRENT, first=4 * CLOCK, tg_edge=EDGE):
    """Waveforms of consecutive sequenced rows, with the start and settling times they imply."""
    timings = []
    origin = first
    for row in rows:
        timings.append(phases(origin, row.tch))
        origin = timings[-1]["hold"] + row.hold * CLOCK
    stop = origin

    # Row starts, reads and settling
    truth = []
    for number, (row, timing) in enumerate(zip(rows, timings)):
        end = timings[number + 1]["reset"] + EDGE / 2 if number + 1 < len(rows) else stop
        read = end - LOOKAHEAD
        settled = (tail_crossing(timing["gap_r"], row.lag[0], row.tau[0], read),
                   tail_crossing(timing["gap_s"], row.lag[1], row.tau[1], read))
        truth.append({"start": timing["reset"] + EDGE / 2, "settled": settled})

    # Time grid with every corner and crossing on it
    marks = [0.0, stop] + [value for timing in timings for value in timing.values()]
    marks += [value + offset for value in list(marks) for offset in (EDGE / 2, EDGE, tg_edge)]
    marks += [value for row in truth for value in row["settled"]]
    time = np.concatenate((np.arange(0, stop, GRID), marks))
    time = np.unique(np.round(time[time <= stop] * 1e13)) / 1e13

    # Sequencer outputs
    starts = [timing["reset"] for timing in timings]
    table = {"time": time}
    table["v(rst)"] = logic(time, [(t["reset"], t["gap"]) for t in timings], vdd)
    table["v(tg)"] = logic(time, [(t["transfer"], t["settle"]) for t in timings], vdd, tg_edge)
    table["v(shs)"] = logic(time, [(t["clamp_s"], t["gap_s"]) for t in timings], vdd)
    clamps = [(-np.inf, starts[0])]
    for number, t in enumerate(timings):
        following = starts[number + 1] if number + 1 < len(timings) else np.inf
        clamps += [(t["clamp_r"], t["integrate_r"]), (t["clamp_s"], t["integrate_s"]),
                   (t["hold"], following)]
    table["v(caprst)"] = logic(time, clamps, vdd)

    # Floating diffusion
    corners = [(0.0, FD_CLAMPED)]
    level = FD_CLAMPED
    for row, t in zip(rows, timings):
        after = FD_CLAMPED - row.step
        corners += [
            (t["reset"], level), (t["reset"] + EDGE, FD_RESET),
            (t["gap"], FD_RESET), (t["gap"] + EDGE, FD_GAP + row.shift),
            (t["clamp_r"], FD_GAP + row.shift), (t["clamp_r"] + EDGE, FD_CLAMPED),
            (t["integrate_r"], FD_CLAMPED), (t["gap_r"], FD_CLAMPED + COUPLING),
            (t["clamp_s"], FD_CLAMPED + COUPLING), (t["clamp_s"] + EDGE, FD_CLAMPED),
            (t["transfer"], FD_CLAMPED), (t["transfer"] + tg_edge, FD_CLAMPED + FEEDTHROUGH),
            (t["transfer"] + 4 * CLOCK, FD_CLAMPED + FEEDTHROUGH - row.step),
            (t["settle"], FD_CLAMPED + FEEDTHROUGH - row.step),
            (t["settle"] + EDGE, after + SETTLING), (t["settle"] + 2 * CLOCK, after),
            (t["integrate_s"], after), (t["gap_s"], after + COUPLING),
        ]
        level = after + COUPLING
    corners.append((stop, level))
    corner_times, corner_levels = np.array(corners).T
    table["v(fd)"] = np.interp(time, corner_times, corner_levels)

    # Held outputs and supply
    table["v(xcol.xcore.cr)"] = table[SAMPLE_R] = held(time, rows, timings, "r")
    table["v(xcol.xcore.cs)"] = table[SAMPLE_S] = held(time, rows, timings, "s")
    table["i(vdd)"] = np.full(time.size, -current)
    return table, truth


def write_wrdata(path, table, names=None, rename=None):
    names = benchpost.ROW_SIGNALS if names is None else names
    rename = rename or {}
    header = ["time"] + [rename.get(name, name) for name in names]
    data = np.column_stack([table["time"]] + [table[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(header) + "\n")
        np.savetxt(file, data, fmt="%.12e")
    return path


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_bench(bench, folder, capsys):
    bench(folder)
    return figures(capsys.readouterr().out)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


# Column bench

GAIN = 25.0
DARK = RowSpec(step=2e-3, vr=20e-3, vs=80e-3)
LIT = RowSpec(step=12e-3, vr=21e-3, vs=21e-3 + 60e-3 + GAIN * 10e-3)


def column_file(folder, dark=DARK, lit=LIT, **options):
    table, truth = build_rows([dark, lit], **options)
    write_wrdata(folder / "column.txt", table)
    return table, truth


def spec_gain(row):
    return (row.vs - row.vr) / row.step


def test_column_gain(tmp_path, capsys):
    column_file(tmp_path)
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["gain"] == pytest.approx(spec_gain(LIT), rel=1e-5)
    assert values["gain_dark"] == pytest.approx(GAIN, rel=1e-5)
    black = (DARK.vs - DARK.vr) - spec_gain(LIT) * DARK.step
    assert values["black_level_mv"] == pytest.approx(black * 1e3, rel=1e-5)
    assert values["lit_fd_step_mv"] == pytest.approx(12.0, rel=1e-5)
    assert values["dark_fd_step_mv"] == pytest.approx(2.0, rel=1e-5)
    assert values["dark_mv"] == pytest.approx(60.0, rel=1e-5)
    assert values["reset_offset_mv"] == pytest.approx(20.0, rel=1e-5)
    assert values["lit_vs_mv"] == pytest.approx(LIT.vs * 1e3, rel=1e-5)
    assert values["cfd_implied_ff"] == pytest.approx(benchpost.COLUMN_PACKET / 10e-3 * 1e15, rel=1e-5)


# The tg line takes 10 ns to rise, so it crosses half the supply 5 ns after it
# starts to lift fd; a read 2 ns before the crossing would take 30 % of the
# feedthrough into the step.
@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_column_step_read_before_the_tg_edge_begins(tmp_path, capsys, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    column_file(tmp_path, vdd=vdd, tg_edge=10e-9)
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["lit_fd_step_mv"] == pytest.approx(LIT.step * 1e3, abs=1e-6)
    assert values["dark_fd_step_mv"] == pytest.approx(DARK.step * 1e3, abs=1e-6)
    assert values["gain"] == pytest.approx(spec_gain(LIT), rel=1e-5)


def test_column_step_with_a_dip_before_the_tg_edge(tmp_path, capsys):
    table, _ = build_rows([DARK, LIT], tg_edge=10e-9)
    time = table["time"]
    # the driver's output dips by 3 % of the supply as its input switches, and fd follows
    for rise in benchpost.crossings(time, table["v(tg)"], VDD / 2, True):
        dip = np.clip(1 - np.abs(time - (rise - 7e-9)) / 1e-9, 0, None)
        table["v(tg)"] = table["v(tg)"] - 0.03 * VDD * dip
        table["v(fd)"] = table["v(fd)"] - 0.2e-3 * dip
    write_wrdata(tmp_path / "column.txt", table)
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["lit_fd_step_mv"] == pytest.approx(LIT.step * 1e3, abs=1e-6)


def test_edge_start_of_a_line_that_never_moves():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="moves by less"):
        benchpost.edge_start(time, np.zeros(time.size), 50e-9, 0.018)


def test_column_fd_levels_after_reset_and_clamp(tmp_path, capsys):
    column_file(tmp_path)
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["fd_reset_end"] == pytest.approx(FD_RESET, abs=1e-6)
    assert values["fd_gap_end"] == pytest.approx(FD_GAP, abs=1e-6)
    assert values["fd_clamp_r_end"] == pytest.approx(FD_CLAMPED, abs=1e-6)
    assert values["clamp_r_residual_mv"] == pytest.approx(0.0, abs=1e-6)


def test_column_swapped_outputs_give_negative_gain(tmp_path, capsys):
    table, _ = build_rows([DARK, LIT])
    write_wrdata(tmp_path / "column.txt", table, rename={SAMPLE_R: SAMPLE_S, SAMPLE_S: SAMPLE_R})
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["gain"] == pytest.approx(-spec_gain(LIT), rel=1e-5)
    assert values["gain_dark"] == pytest.approx(-GAIN, rel=1e-5)


def test_column_fd_rising_in_transfer_gives_negative_gain(tmp_path, capsys):
    dark = RowSpec(step=-DARK.step, vr=DARK.vr, vs=DARK.vs)
    lit = RowSpec(step=-LIT.step, vr=LIT.vr, vs=LIT.vs)
    column_file(tmp_path, dark, lit)
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["gain"] == pytest.approx(-spec_gain(LIT), rel=1e-5)
    assert values["gain_dark"] == pytest.approx(-GAIN, rel=1e-5)


@pytest.mark.parametrize("lag, tau, slower", [
    ((-50e-3, 20e-3), (500e-9, 20e-9), 0),
    ((20e-3, 50e-3), (20e-9, 200e-9), 1),
], ids=["vr_slower", "vs_slower"])
@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_column_row_time_is_the_slower_output(tmp_path, capsys, monkeypatch, lag, tau, slower, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    lit = RowSpec(step=LIT.step, vr=LIT.vr, vs=LIT.vs, lag=lag, tau=tau)
    _, truth = column_file(tmp_path, lit=lit, vdd=vdd)
    row = truth[1]
    settled = [value - row["start"] for value in row["settled"]]
    assert settled[slower] - settled[1 - slower] > 0.2e-6

    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["row_time_us"] == pytest.approx(settled[slower] * 1e6, abs=2e-5)


# An output that ends its ramp within the band and does not move after the
# sample switch opens has settled at that edge, not where the ramp entered
# the band some nanoseconds earlier.
def test_column_row_time_starts_at_the_sample_edge(tmp_path, capsys):
    lit = RowSpec(step=LIT.step, vr=LIT.vr, vs=LIT.vs, lag=(1e-6, 1e-6), tau=(20e-9, 20e-9))
    table, truth = column_file(tmp_path, lit=lit)
    shs_open = benchpost.crossings(table["time"], table["v(shs)"], VDD / 2, False)[-1]
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["row_time_us"] == pytest.approx((shs_open - truth[1]["start"]) * 1e6, abs=1e-5)


@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_column_power(tmp_path, capsys, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    column_file(tmp_path, vdd=vdd)
    values = run_bench(benchpost.column, tmp_path, capsys)
    # one grid step before the row start falls inside the averaging window
    assert values["power_mw"] == pytest.approx(vdd * CURRENT * 1e3, rel=1e-3)


def test_power_window_starts_at_row_start(tmp_path, capsys):
    column_file(tmp_path)
    values = run_bench(benchpost.column, tmp_path, capsys)
    assert values["power_mw"] == pytest.approx(VDD * CURRENT * 1e3, rel=1e-5)


def test_column_main(tmp_path, monkeypatch, capsys):
    column_file(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["gain"] == pytest.approx(spec_gain(LIT), rel=1e-5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["column"]) == 0


# Bad column data

def truncate_lines(path, keep):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:keep]))


def cut_last_line(path):
    text = path.read_text().rstrip("\n")
    path.write_text(text[:text.rfind(" ")])


def test_missing_file(tmp_path, capsys):
    with pytest.raises(MeasureError):
        benchpost.column(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) != 0


@pytest.mark.parametrize("missing", ["i(vdd)", SAMPLE_S, "v(fd)"])
def test_missing_column(tmp_path, capsys, missing):
    table, _ = build_rows([DARK, LIT])
    names = [name for name in benchpost.ROW_SIGNALS if name != missing]
    write_wrdata(tmp_path / "column.txt", table, names=names)
    with pytest.raises(MeasureError):
        benchpost.column(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) != 0


def test_truncated_last_line(tmp_path, capsys):
    column_file(tmp_path)
    cut_last_line(tmp_path / "column.txt")
    with pytest.raises(MeasureError):
        benchpost.column(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) != 0


def test_truncated_before_hold(tmp_path, capsys):
    table, truth = column_file(tmp_path)
    integrate_s = truth[1]["start"] + phases(0, LIT.tch)["integrate_s"] + 10 * CLOCK
    truncate_lines(tmp_path / "column.txt", int(np.searchsorted(table["time"], integrate_s)) + 1)
    with pytest.raises(MeasureError):
        benchpost.column(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) != 0


def test_truncated_while_outputs_settle(tmp_path, capsys):
    lit = RowSpec(step=LIT.step, vr=LIT.vr, vs=LIT.vs, hold=8, lag=(-50e-3, 20e-3),
                  tau=(500e-9, 20e-9))
    column_file(tmp_path, lit=lit)
    with pytest.raises(MeasureError):
        benchpost.column(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) != 0


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_number_of_rows(tmp_path, capsys, count):
    table, _ = build_rows([DARK, LIT, LIT][:count])
    write_wrdata(tmp_path / "column.txt", table)
    with pytest.raises(MeasureError, match="rows"):
        benchpost.column(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) != 0


def test_supply_not_set(tmp_path, monkeypatch, capsys):
    column_file(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        benchpost.column(tmp_path)
    assert benchpost.main(["column", "--folder", str(tmp_path)]) != 0


# Linearity bench

def linearity_file(folder, slope, curvature, vr=20e-3, count=benchpost.LINEARITY_ROWS, unit=5e-3,
                   slow=()):
    steps = unit * np.arange(1, count + 1)
    rows = [RowSpec(step=step, vr=vr, vs=vr + slope * step + curvature * step ** 2,
                    tch=40, hold=20, lag=(5e-3, 5e-3),
                    tau=(10e-9, 300e-9) if number in slow else (10e-9, 10e-9))
            for number, step in enumerate(steps)]
    table, _ = build_rows(rows)
    write_wrdata(folder / "linearity.txt", table)
    return steps, np.array([row.vs for row in rows])


def quadratic_fit(slope, curvature, steps):
    """Best-line slope and nonlinearity of y = a x + b x^2 on at least six evenly spaced x."""
    count = steps.size
    middle = (steps[0] + steps[-1]) / 2
    half = (steps[-1] - steps[0]) / 2
    line = slope + 2 * curvature * middle
    residual = abs(curvature) * half ** 2 * (2 * count - 4) / (3 * (count - 1))
    return line, 100 * residual / (2 * half * line)


def test_linearity_of_quadratic_transfer(tmp_path, capsys):
    steps, levels = linearity_file(tmp_path, slope=12.0, curvature=-60.0)
    inside = steps[levels <= benchpost.SWING]
    assert inside.size == 7
    line, nonlinearity = quadratic_fit(12.0, -60.0, inside)
    everything = quadratic_fit(12.0, -60.0, steps)[1]
    assert abs(everything - nonlinearity) > 0.5

    values = run_bench(benchpost.linearity, tmp_path, capsys)
    assert values["rows_fitted"] == 7
    assert values["swing_mv"] == pytest.approx(levels[6] * 1e3, rel=1e-5)
    assert values["gain"] == pytest.approx(line, rel=1e-5)
    assert values["nonlinearity_pct"] == pytest.approx(nonlinearity, rel=1e-4)


def test_linearity_unsettled_row_past_swing_is_left_out(tmp_path, capsys):
    steps, levels = linearity_file(tmp_path, slope=12.0, curvature=-60.0, slow=(8,))
    assert levels[8] > benchpost.SWING
    values = run_bench(benchpost.linearity, tmp_path, capsys)
    inside = steps[levels <= benchpost.SWING]
    assert values["rows_fitted"] == 7
    assert values["nonlinearity_pct"] == pytest.approx(quadratic_fit(12.0, -60.0, inside)[1], rel=1e-4)


def test_linearity_unsettled_row_inside_swing(tmp_path, capsys):
    linearity_file(tmp_path, slope=12.0, curvature=-60.0, slow=(2,))
    with pytest.raises(MeasureError, match="still moves"):
        benchpost.linearity(tmp_path)
    assert benchpost.main(["linearity", "--folder", str(tmp_path)]) != 0


def test_linearity_of_straight_transfer(tmp_path, capsys):
    linearity_file(tmp_path, slope=8.0, curvature=0.0)
    values = run_bench(benchpost.linearity, tmp_path, capsys)
    assert values["gain"] == pytest.approx(8.0, rel=1e-5)
    assert values["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-4)


def test_linearity_too_few_rows_inside_swing(tmp_path, capsys):
    steps, levels = linearity_file(tmp_path, slope=40.0, curvature=-60.0)
    assert np.count_nonzero(levels <= benchpost.SWING) < 5
    with pytest.raises(MeasureError, match="inside the swing"):
        benchpost.linearity(tmp_path)
    assert benchpost.main(["linearity", "--folder", str(tmp_path)]) != 0


def test_linearity_wrong_number_of_rows(tmp_path, capsys):
    linearity_file(tmp_path, slope=8.0, curvature=0.0, count=12, unit=3.5e-3)
    with pytest.raises(MeasureError, match="rows in"):
        benchpost.linearity(tmp_path)
    assert benchpost.main(["linearity", "--folder", str(tmp_path)]) != 0


def test_linearity_rows_short_of_swing(tmp_path, capsys):
    linearity_file(tmp_path, slope=2.0, curvature=0.0)
    with pytest.raises(MeasureError, match="of the swing"):
        benchpost.linearity(tmp_path)
    assert benchpost.main(["linearity", "--folder", str(tmp_path)]) != 0


# Ratio bench

SHORT_GAIN = 6.0
LONG_GAIN = 24.0
SHORT_DARK = RowSpec(step=1e-3, vr=10e-3, vs=25e-3, tch=10)
SHORT_LIT = RowSpec(step=11e-3, vr=11e-3, vs=11e-3 + 15e-3 + SHORT_GAIN * 10e-3, tch=10)
LONG_DARK = RowSpec(step=2e-3, vr=20e-3, vs=100e-3, tch=160)
LONG_LIT = RowSpec(step=12e-3, vr=21e-3, vs=21e-3 + 80e-3 + LONG_GAIN * 10e-3, tch=160)
RATIO_ROWS = [SHORT_DARK, SHORT_LIT, LONG_DARK, LONG_LIT]


def ratio_file(folder, rows=RATIO_ROWS):
    table, truth = build_rows(rows)
    write_wrdata(folder / "ratio.txt", table)
    return truth


def corrected(row, dark):
    return ((row.vs - row.vr) - (dark.vs - dark.vr)) / (row.step - dark.step)


def test_ratio_gains(tmp_path, capsys):
    truth = ratio_file(tmp_path)
    values = run_bench(benchpost.ratio, tmp_path, capsys)
    assert values["gain_250ns"] == pytest.approx(75e-3 / 11e-3, rel=1e-5)
    assert values["gain_4us"] == pytest.approx(320e-3 / 12e-3, rel=1e-5)
    assert values["ratio"] == pytest.approx((320e-3 / 12e-3) / (75e-3 / 11e-3), rel=1e-5)
    assert values["gain_250ns_dark"] == pytest.approx(SHORT_GAIN, rel=1e-5)
    assert values["gain_4us_dark"] == pytest.approx(LONG_GAIN, rel=1e-5)
    assert values["ratio_dark"] == pytest.approx(LONG_GAIN / SHORT_GAIN, rel=1e-5)
    assert values["black_level_4us_mv"] == pytest.approx(80 - 2 * 320 / 12, rel=1e-5)
    assert values["reset_offset_mv"] == pytest.approx(20.0, rel=1e-5)
    assert values["dark_step_pct"] == pytest.approx(100 * 2 / 12, rel=1e-5)
    assert values["short_dark_cds_mv"] == pytest.approx(15.0, rel=1e-5)
    assert values["long_vs_mv"] == pytest.approx(LONG_LIT.vs * 1e3, rel=1e-5)

    settled = max(truth[3]["settled"]) - truth[3]["start"]
    assert values["row_time_us"] == pytest.approx(settled * 1e6, abs=2e-5)


def test_ratio_dark_correction_uses_own_period(tmp_path, capsys):
    crossed = (corrected(SHORT_LIT, LONG_DARK), corrected(LONG_LIT, SHORT_DARK))
    assert crossed[0] < 0
    assert crossed[1] > 1.1 * LONG_GAIN

    ratio_file(tmp_path)
    values = run_bench(benchpost.ratio, tmp_path, capsys)
    assert values["gain_250ns_dark"] == pytest.approx(corrected(SHORT_LIT, SHORT_DARK), rel=1e-5)
    assert values["gain_4us_dark"] == pytest.approx(corrected(LONG_LIT, LONG_DARK), rel=1e-5)


def test_ratio_long_rows_first_raise(tmp_path, capsys):
    ratio_file(tmp_path, [LONG_DARK, LONG_LIT, SHORT_DARK, SHORT_LIT])
    with pytest.raises(MeasureError, match="integrates for"):
        benchpost.ratio(tmp_path)
    assert benchpost.main(["ratio", "--folder", str(tmp_path)]) != 0


def test_ratio_short_row_under_minimum_output(tmp_path, capsys):
    # 45 mV of packet signal on top of the dark row's 15 mV
    short = RowSpec(step=11e-3, vr=11e-3, vs=11e-3 + 15e-3 + 45e-3, tch=10)
    ratio_file(tmp_path, [SHORT_DARK, short, LONG_DARK, LONG_LIT])
    with pytest.raises(MeasureError, match="CDS output"):
        benchpost.ratio(tmp_path)
    assert benchpost.main(["ratio", "--folder", str(tmp_path)]) != 0


def test_ratio_long_row_past_swing(tmp_path, capsys):
    long = RowSpec(step=20e-3, vr=21e-3, vs=0.41, tch=160)
    ratio_file(tmp_path, [SHORT_DARK, SHORT_LIT, LONG_DARK, long])
    with pytest.raises(MeasureError, match="past the swing"):
        benchpost.ratio(tmp_path)
    assert benchpost.main(["ratio", "--folder", str(tmp_path)]) != 0


@pytest.mark.parametrize("count", [3, 5])
def test_ratio_wrong_number_of_rows(tmp_path, capsys, count):
    ratio_file(tmp_path, (RATIO_ROWS + [LONG_LIT])[:count])
    with pytest.raises(MeasureError, match="rows"):
        benchpost.ratio(tmp_path)
    assert benchpost.main(["ratio", "--folder", str(tmp_path)]) != 0


# Swing bench

SMALL_GAIN = 20.0
SWING_DARK = RowSpec(step=1e-3, vr=20e-3, vs=60e-3, tch=160, hold=20)
SWING_SMALL = RowSpec(step=3e-3, vr=20e-3, vs=60e-3 + SMALL_GAIN * 2e-3, tch=160, hold=20)


def large_row(level, gain):
    """Row whose held signal sits level above vrst, with the given dark-corrected gain."""
    signal = level - SWING_DARK.vs
    return RowSpec(step=SWING_DARK.step + signal / gain, vr=SWING_DARK.vr, vs=level,
                   tch=160, hold=20)


def swing_file(folder, large):
    table, _ = build_rows([SWING_DARK, SWING_SMALL] + large)
    write_wrdata(folder / "swing.txt", table)


def test_swing_compression(tmp_path, capsys):
    top_gain = SMALL_GAIN * 0.8
    large = [large_row(level, top_gain) for level in (0.20, 0.28, 0.33, 0.38)]
    swing_file(tmp_path, large)
    values = run_bench(benchpost.swing, tmp_path, capsys)
    half = (SWING_SMALL.vs - SWING_SMALL.vr) / SWING_SMALL.step
    top = large[-1]
    full = (top.vs - top.vr) / top.step
    assert values["gain_half_swing"] == pytest.approx(half, rel=1e-5)
    assert values["gain_full_swing"] == pytest.approx(full, rel=1e-5)
    assert values["gain_half_swing_dark"] == pytest.approx(SMALL_GAIN, rel=1e-5)
    assert values["gain_full_swing_dark"] == pytest.approx(top_gain, rel=1e-5)
    assert values["compression_pct"] == pytest.approx(100 * (1 - full / half), rel=1e-4)
    assert values["reach_mv"] == pytest.approx(380.0, rel=1e-5)
    assert values["reset_offset_mv"] == pytest.approx(20.0, rel=1e-5)


def test_swing_picks_highest_row_inside(tmp_path, capsys):
    # the last row is out of the swing and the row after the top one is lower, so
    # picking the last row or the last one inside shows as a wrong gain
    levels = (0.25, 0.38, 0.30, 0.41)
    gains = (19.0, 17.0, 18.0, 14.0)
    swing_file(tmp_path, [large_row(level, gain) for level, gain in zip(levels, gains)])
    values = run_bench(benchpost.swing, tmp_path, capsys)
    top = large_row(0.38, 17.0)
    assert values["reach_mv"] == pytest.approx(380.0, rel=1e-5)
    assert values["gain_full_swing_dark"] == pytest.approx(17.0, rel=1e-5)
    assert values["gain_full_swing"] == pytest.approx((top.vs - top.vr) / top.step, rel=1e-5)


def test_swing_every_row_above_swing(tmp_path, capsys):
    swing_file(tmp_path, [large_row(level, 16.0) for level in (0.41, 0.45, 0.50, 0.55)])
    with pytest.raises(MeasureError, match="passes"):
        benchpost.swing(tmp_path)
    assert benchpost.main(["swing", "--folder", str(tmp_path)]) != 0


def test_swing_top_row_short_of_swing(tmp_path, capsys):
    swing_file(tmp_path, [large_row(level, 16.0) for level in (0.10, 0.35, 0.30, 0.45)])
    with pytest.raises(MeasureError, match="reaches only"):
        benchpost.swing(tmp_path)
    assert benchpost.main(["swing", "--folder", str(tmp_path)]) != 0


# Dark benches

DARK_STEP = -0.3e-3
LIT_STEP = 2.7e-3
DARK_SHIFT = 1.2e-3
RESET_NOISE = 0.3e-3
MISMATCH = 0.2e-3
GATE_SIGMA = 80e-6
GATE_LEVEL = 0.5
GATE_SHIFT = 0.3e-3
GATE_NAME = "v(xcol.xcore.xsink.ng)"


def dark_pair(vr, offset, gain, shift):
    dark = RowSpec(step=DARK_STEP, vr=vr, vs=vr + offset, tch=160, hold=20, shift=shift)
    lit = RowSpec(step=LIT_STEP, vr=vr, vs=vr + offset + gain * (LIT_STEP - DARK_STEP),
                  tch=160, hold=20, shift=shift)
    return [dark, lit]


WARM = RowSpec(step=DARK_STEP, vr=-40e-3, vs=-40e-3, tch=4, hold=20, shift=-3e-3)


def dark_file(folder, vr=(60e-3, 110e-3, 10e-3), offset=-15e-3, gains=(50.0, 51.0, 48.0),
              shift=DARK_SHIFT, warm=WARM, gate_vr=30e-3, gate_shift=GATE_SHIFT, gate_name=GATE_NAME):
    """Dark and lit rows nominal, with fd high and low, then a dark row with the gates high."""
    rows = [warm]
    for level, gain, sign in zip(vr, gains, (0, 1, -1)):
        rows += dark_pair(level, offset, gain, sign * shift)
    rows.append(RowSpec(step=DARK_STEP, vr=gate_vr, vs=gate_vr + offset, tch=160, hold=20))
    table, truth = build_rows(rows)
    gates = np.full(table["time"].size, GATE_LEVEL)
    held = table["time"] > truth[-1]["start"] + 17 * CLOCK
    gates[held] += gate_shift
    table[GATE_NAME] = gates
    names = benchpost.ROW_SIGNALS + [GATE_NAME]
    write_wrdata(folder / "dark.txt", table, names, rename={GATE_NAME: gate_name})


def run_dark(folder, capsys, reset_noise=RESET_NOISE, mismatch=MISMATCH, gate_sigma=GATE_SIGMA):
    benchpost.dark(folder, reset_noise, mismatch, gate_sigma)
    return figures(capsys.readouterr().out)


def spec(vr, vs, step):
    return (vs - vr) / step


# the rows are shifted by 1.2 mV and 3 sigma is 1.0817 mV, the gates by 0.3 mV for 0.24 mV
SCALE = 3 * np.hypot(RESET_NOISE, MISMATCH) / DARK_SHIFT
GATE_SCALE = 3 * GATE_SIGMA / GATE_SHIFT


@pytest.mark.parametrize("gate_name", [GATE_NAME, "v(xcol.xcore.xsink_ng)"], ids=["schematic", "drawn"])
def test_dark_levels_and_gain_change(tmp_path, capsys, gate_name):
    dark_file(tmp_path, gate_name=gate_name)
    values = run_dark(tmp_path, capsys)
    fd_term = SCALE * 50.0
    gate_term = GATE_SCALE * (30.0 - 60.0)
    high = 60.0 + np.hypot(fd_term, gate_term)
    low = 60.0 - np.hypot(fd_term, gate_term)
    nominal = spec(60e-3, 60e-3 - 15e-3 + 50.0 * 3e-3, LIT_STEP)
    plus = spec(110e-3, 110e-3 - 15e-3 + 51.0 * 3e-3, LIT_STEP)
    minus = spec(10e-3, 10e-3 - 15e-3 + 48.0 * 3e-3, LIT_STEP)
    assert values["reset_offset_mv"] == pytest.approx(60.0, rel=1e-5)
    assert values["gain_4us"] == pytest.approx(nominal, rel=1e-5)
    assert values["gain_4us_dark"] == pytest.approx(50.0, rel=1e-5)
    assert values["plus_gain_change_pct"] == pytest.approx(100 * (plus / nominal - 1), rel=1e-4)
    assert values["minus_gain_change_pct"] == pytest.approx(100 * (minus / nominal - 1), rel=1e-4)
    assert values["gain_change_pct"] == pytest.approx(100 * (minus / nominal - 1) * SCALE, rel=1e-4)
    assert values["plus_fd_shift_mv"] == pytest.approx(1.2, rel=1e-5)
    assert values["minus_fd_shift_mv"] == pytest.approx(-1.2, rel=1e-5)
    assert values["dark_vr_per_fd"] == pytest.approx(100.0 / 2.4, rel=1e-5)
    assert values["gate_shift_uv"] == pytest.approx(300.0, rel=1e-5)
    assert values["dark_vr_per_gate"] == pytest.approx(-30.0 / 0.3, rel=1e-5)
    assert values["plus_dark_vr_mv"] == pytest.approx(110.0, rel=1e-5)
    assert values["vr_high_mv"] == pytest.approx(high, rel=1e-5)
    assert values["vr_low_mv"] == pytest.approx(low, rel=1e-5)
    assert values["vs_high_mv"] == pytest.approx(high - 15.0, rel=1e-5)
    assert values["vs_low_mv"] == pytest.approx(low - 15.0, rel=1e-5)
    assert values["dark_high_mv"] == pytest.approx(high, rel=1e-5)
    assert values["dark_low_mv"] == pytest.approx(low - 15.0, rel=1e-5)
    assert values["fd_reset_noise_uv"] == pytest.approx(300.0, rel=1e-5)
    assert values["fd_mismatch_uv"] == pytest.approx(200.0, rel=1e-5)
    assert values["fd_sigma_uv"] == pytest.approx(1e6 * np.hypot(RESET_NOISE, MISMATCH), rel=1e-5)


def test_dark_gate_term_alone(tmp_path, capsys):
    # no fd effect on the dark level, as with a settled Zero: the gates set the spread
    dark_file(tmp_path, vr=(60e-3, 60e-3, 60e-3), gains=(50.0, 50.0, 50.0), gate_vr=100e-3)
    values = run_dark(tmp_path, capsys)
    assert values["vr_high_mv"] == pytest.approx(60.0 + GATE_SCALE * 40.0, rel=1e-5)
    assert values["vr_low_mv"] == pytest.approx(60.0 - GATE_SCALE * 40.0, rel=1e-5)
    assert values["gain_change_pct"] == pytest.approx(0.0, abs=1e-6)


def test_spread_takes_the_root_sum_of_each_side():
    high, low = benchpost.spread(0.0, [(3.0, -1.0), (-4.0, 2.0)])
    assert high == pytest.approx(np.hypot(3.0, 2.0))
    assert low == pytest.approx(-np.hypot(1.0, 4.0))
    high, low = benchpost.spread(10.0, [(-1.0, -2.0)])
    assert (high, low) == (10.0, pytest.approx(8.0))


def test_dark_unsettled_short_first_row(tmp_path, capsys):
    dark_file(tmp_path, warm=RowSpec(step=DARK_STEP, vr=-40e-3, vs=-40e-3, tch=4, hold=20,
                                     shift=-3e-3, tau=(20e-9, 300e-9)))
    with pytest.raises(MeasureError, match="still moves"):
        benchpost.read_rows(tmp_path / "dark.txt", 8)
    values = run_dark(tmp_path, capsys)
    assert values["reset_offset_mv"] == pytest.approx(60.0, rel=1e-5)


def test_dark_unsettled_nominal_row(tmp_path, capsys):
    rows = [WARM] + dark_pair(60e-3, -15e-3, 50.0, 0.0)
    rows[1] = RowSpec(step=DARK_STEP, vr=60e-3, vs=45e-3, tch=160, hold=20, tau=(20e-9, 300e-9))
    rows += dark_pair(110e-3, -15e-3, 51.0, DARK_SHIFT) + dark_pair(10e-3, -15e-3, 48.0, -DARK_SHIFT)
    rows.append(RowSpec(step=DARK_STEP, vr=30e-3, vs=15e-3, tch=160, hold=20))
    table, _ = build_rows(rows)
    table[GATE_NAME] = np.full(table["time"].size, GATE_LEVEL)
    write_wrdata(tmp_path / "dark.txt", table, benchpost.ROW_SIGNALS + [GATE_NAME])
    with pytest.raises(MeasureError, match="still moves"):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_dark_shift_short_of_three_sigma(tmp_path, capsys):
    # 3 sigma is 1.08 mV, so a 1.0 mV shift does not cover it
    dark_file(tmp_path, shift=1.0e-3)
    with pytest.raises(MeasureError, match="short of 3 sigma"):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_dark_shift_with_swapped_sign(tmp_path, capsys):
    dark_file(tmp_path, shift=-DARK_SHIFT)
    with pytest.raises(MeasureError, match="short of 3 sigma"):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_dark_reserve_follows_its_sigma(tmp_path, capsys):
    # with 0.5 mV of reset noise 3 sigma is 1.62 mV, so the 1.2 mV rows no longer cover it
    dark_file(tmp_path)
    with pytest.raises(MeasureError, match="short of 3 sigma"):
        benchpost.dark(tmp_path, 0.5e-3, MISMATCH, GATE_SIGMA)


@pytest.mark.parametrize("gate_shift", [0.2e-3, -0.3e-3])
def test_dark_gate_shift_short_of_three_sigma(tmp_path, capsys, gate_shift):
    dark_file(tmp_path, gate_shift=gate_shift)
    with pytest.raises(MeasureError, match="gate row"):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_dark_without_gate_signal(tmp_path, capsys):
    dark_file(tmp_path, gate_name="v(xcol.xcore.ng)")
    with pytest.raises(MeasureError, match="gate signal"):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_dark_worst_in_other_order(tmp_path, capsys):
    dark_file(tmp_path, vr=(60e-3, 5e-3, 120e-3), offset=20e-3, gains=(50.0, 53.0, 49.0), gate_vr=60e-3)
    values = run_dark(tmp_path, capsys)
    high = 60.0 + SCALE * 60.0
    low = 60.0 - SCALE * 55.0
    nominal = spec(60e-3, 80e-3 + 50.0 * 3e-3, LIT_STEP)
    plus = spec(5e-3, 25e-3 + 53.0 * 3e-3, LIT_STEP)
    assert values["gain_change_pct"] == pytest.approx(100 * (plus / nominal - 1) * SCALE, rel=1e-4)
    assert values["vr_high_mv"] == pytest.approx(high, rel=1e-5)
    assert values["vr_low_mv"] == pytest.approx(low, rel=1e-5)
    assert values["dark_high_mv"] == pytest.approx(high + 20.0, rel=1e-5)
    assert values["dark_low_mv"] == pytest.approx(low, rel=1e-5)


def test_dark_nominal_row_sets_the_worst(tmp_path, capsys):
    # rows shifted the wrong way round on the dark level leave the nominal row highest
    dark_file(tmp_path, vr=(60e-3, 40e-3, 50e-3), offset=-15e-3, gains=(50.0, 50.0, 50.0), gate_vr=60e-3)
    values = run_dark(tmp_path, capsys)
    assert values["vr_high_mv"] == pytest.approx(60.0, rel=1e-5)
    assert values["vr_low_mv"] == pytest.approx(60.0 - SCALE * 20.0, rel=1e-5)


@pytest.mark.parametrize("values, worst", [((2.0, -4.0), -4.0), ((-6.0, 4.0), -6.0),
                                           ((6.0, -2.0), 6.0), ((1.0, 3.0), 3.0)])
def test_signed_worst(values, worst):
    assert benchpost.signed_worst(values) == worst


@pytest.mark.parametrize("values", [(), (1.0, float("nan"))])
def test_signed_worst_without_values(values):
    with pytest.raises(MeasureError):
        benchpost.signed_worst(values)


@pytest.mark.parametrize("count", [4, 9])
def test_dark_wrong_number_of_rows(tmp_path, capsys, count):
    rows = [WARM] + (dark_pair(0.05, 0.0, 50.0, 0.0) * 5)[:count]
    table, _ = build_rows(rows)
    table[GATE_NAME] = np.full(table["time"].size, GATE_LEVEL)
    write_wrdata(tmp_path / "dark.txt", table, benchpost.ROW_SIGNALS + [GATE_NAME])
    with pytest.raises(MeasureError, match="rows"):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_dark_without_short_first_row(tmp_path, capsys):
    rows = [dark_pair(0.05, 0.0, 50.0, 0.0)[0]] + dark_pair(0.05, 0.0, 50.0, 0.0) * 3 + [WARM]
    table, _ = build_rows(rows)
    table[GATE_NAME] = np.full(table["time"].size, GATE_LEVEL)
    write_wrdata(tmp_path / "dark.txt", table, benchpost.ROW_SIGNALS + [GATE_NAME])
    with pytest.raises(MeasureError, match="integrates for"):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_dark_missing_file(tmp_path, capsys):
    with pytest.raises(MeasureError):
        benchpost.dark(tmp_path, RESET_NOISE, MISMATCH, GATE_SIGMA)


def test_darkmc_levels(tmp_path, capsys):
    table, _ = build_rows([WARM, RowSpec(step=DARK_STEP, vr=45e-3, vs=30e-3, tch=160, hold=20)])
    write_wrdata(tmp_path / "darkmc.txt", table)
    values = run_bench(benchpost.darkmc, tmp_path, capsys)
    assert values["vr_mv"] == pytest.approx(45.0, rel=1e-5)
    assert values["vs_mv"] == pytest.approx(30.0, rel=1e-5)


def test_darkmc_short_period(tmp_path, capsys):
    table, _ = build_rows([WARM, RowSpec(step=DARK_STEP, vr=45e-3, vs=30e-3, tch=40, hold=20)])
    write_wrdata(tmp_path / "darkmc.txt", table)
    with pytest.raises(MeasureError, match="integrates for"):
        benchpost.darkmc(tmp_path)
    assert benchpost.main(["darkmc", "--folder", str(tmp_path)]) != 0


def test_darkmc_without_short_first_row(tmp_path, capsys):
    row = RowSpec(step=DARK_STEP, vr=45e-3, vs=30e-3, tch=160, hold=20)
    table, _ = build_rows([row, row])
    write_wrdata(tmp_path / "darkmc.txt", table)
    with pytest.raises(MeasureError, match="integrates for"):
        benchpost.darkmc(tmp_path)


def test_darkmc_missing_file(tmp_path, capsys):
    with pytest.raises(MeasureError):
        benchpost.darkmc(tmp_path)
    assert benchpost.main(["darkmc", "--folder", str(tmp_path)]) != 0


# Skew bench

SKEW_ROW = RowSpec(step=12e-3, vr=20e-3, vs=200e-3, hold=20)
SKEW_DELAY = 0.3e-9
LATE_NAMES = list(benchpost.LATE_SIGNALS.values())


def skew_file(folder, late_vs, delay=SKEW_DELAY, rows=1, names=None, late_tau=SKEW_ROW.tau):
    table, _ = build_rows([SKEW_ROW] * rows)
    late_row = RowSpec(step=SKEW_ROW.step, vr=SKEW_ROW.vr, vs=late_vs, hold=SKEW_ROW.hold,
                       tau=late_tau)
    late, _ = build_rows([late_row] * rows)
    time = table["time"]
    for name, other in benchpost.LATE_SIGNALS.items():
        table[other] = np.interp(time, late["time"], late[name])
    table["v(shs_late)"] = np.interp(time - delay, time, table["v(shs)"])
    names = benchpost.ROW_SIGNALS + LATE_NAMES if names is None else names
    write_wrdata(folder / "skew.txt", table, names=names)


@pytest.mark.parametrize("late_vs", [200.1e-3, 199.9e-3], ids=["late_higher", "late_lower"])
def test_skew_change(tmp_path, capsys, late_vs):
    skew_file(tmp_path, late_vs)
    values = run_bench(benchpost.skew, tmp_path, capsys)
    assert values["vs_mv"] == pytest.approx(200.0, rel=1e-6)
    assert values["vs_late_mv"] == pytest.approx(late_vs * 1e3, rel=1e-6)
    assert values["vs_shift_uv"] == pytest.approx((late_vs - 0.2) * 1e6, rel=1e-3)
    assert values["vs_change_pct"] == pytest.approx(0.05, rel=1e-3)
    assert values["shs_delay_ps"] == pytest.approx(300.0, rel=1e-3)


def test_skew_late_column_unsettled(tmp_path, capsys):
    skew_file(tmp_path, 200.1e-3, late_tau=(20e-9, 300e-9))
    with pytest.raises(MeasureError, match="still moves"):
        benchpost.skew(tmp_path)
    assert benchpost.main(["skew", "--folder", str(tmp_path)]) != 0


def test_skew_late_edge_first(tmp_path, capsys):
    skew_file(tmp_path, 200.1e-3, delay=-SKEW_DELAY)
    with pytest.raises(MeasureError, match="before the normal"):
        benchpost.skew(tmp_path)
    assert benchpost.main(["skew", "--folder", str(tmp_path)]) != 0


def test_skew_dark_row(tmp_path, capsys):
    table, _ = build_rows([RowSpec(step=2e-3, vr=20e-3, vs=30e-3, hold=20)])
    for name, other in benchpost.LATE_SIGNALS.items():
        table[other] = table[name]
    table["v(shs_late)"] = np.interp(table["time"] - SKEW_DELAY, table["time"], table["v(shs)"])
    write_wrdata(tmp_path / "skew.txt", table, names=benchpost.ROW_SIGNALS + LATE_NAMES)
    with pytest.raises(MeasureError, match="holds only"):
        benchpost.skew(tmp_path)
    assert benchpost.main(["skew", "--folder", str(tmp_path)]) != 0


def test_skew_two_rows(tmp_path, capsys):
    skew_file(tmp_path, 200.1e-3, rows=2)
    with pytest.raises(MeasureError, match="rows"):
        benchpost.skew(tmp_path)
    assert benchpost.main(["skew", "--folder", str(tmp_path)]) != 0


def test_skew_missing_late_column(tmp_path, capsys):
    skew_file(tmp_path, 200.1e-3, names=benchpost.ROW_SIGNALS + LATE_NAMES[1:])
    with pytest.raises(MeasureError):
        benchpost.skew(tmp_path)
    assert benchpost.main(["skew", "--folder", str(tmp_path)]) != 0


def test_skew_missing_file(tmp_path, capsys):
    with pytest.raises(MeasureError):
        benchpost.skew(tmp_path)
    assert benchpost.main(["skew", "--folder", str(tmp_path)]) != 0


# Noise bench

BENCHPOST_CASES = Path(__file__).parent / "cases" / "benchpost"
SPECTRUM = Path(__file__).parent / "cases" / "measure" / "noise_good.txt"


def admittance_file(path, capacitance, frequency=1e6, name="i(vfd)"):
    current = -2j * np.pi * frequency * capacitance
    path.write_text(f"frequency {name} {name}\n{frequency:.10e} {current.real:.10e} {current.imag:.10e}\n")


# A core as its schematic gives it, and the same core as an extraction names it
SCHEMATIC_CORE = """\
.subckt sink col ibias vbp az azhold vdd vss
xo1 no ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5
xoc col vcn no vss sky130_fd_pr__nfet_01v8 w=40
+ l=1
xr1 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5
xp1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2.5
xcp vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
xcd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xaz col az ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xazd ng az_b ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xref ibias azhold_b ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xih azhold_b azhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sink
.subckt buffer in out vbp vdd vss
xf vss in out out sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7
.ends buffer
.subckt colcore col ibias az azhold vr_out vdd vss
xsink col ibias vbp az azhold vdd vss sink
xbufr cr vr_out vbp vdd vss buffer
.ends colcore
"""
EXTRACTED_CORE = """\
.subckt colcore col ibias az azhold vr_out vdd vss
X0 xsink_no xsink_ng vss vss sky130_fd_pr__nfet_01v8 ad=1 w=16 l=2.5
X1 col xsink_vcn xsink_no vss sky130_fd_pr__nfet_01v8 w=40 l=1
X2 xsink_nr ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5
X3 xsink_vcn xsink_vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X4 vss cr vr_out vr_out sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7
X5 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2.5
X6 vdd vbp xsink_vcn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
X7 xsink_ng az col vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X8 xsink_ng xsink_az_b xsink_ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 ibias xsink_azhold_b xsink_ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X10 xsink_azhold_b azhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends colcore
"""
DECK = """\
* noise deck
.include cells.spice
.subckt gmcell col fd vdd vss
xcs x fd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5
.ends gmcell
"""
# white output noise power of each part, shared evenly by its transistors in each netlist
NOISE_POWER = {"pixel": 1.0, "sink_output": 2.0, "sink_reference_vbp": 0.5, "sink_reference_vcn": 0.375,
               "sink_reference_switch": 0.0625, "sink_zero_switch": 0.03125, "followers": 0.25,
               "rest": 0.125}
REFERENCE_PATHS = ("sink_reference_vbp", "sink_reference_vcn", "sink_reference_switch")
SCHEMATIC_DEVICES = {"xpix.xcs": "pixel", "xcore.xsink.xo1": "sink_output",
                     "xcore.xsink.xoc": "sink_output", "xcore.xsink.xr1": "sink_reference_vbp",
                     "xcore.xsink.xp1": "sink_reference_vbp", "xcore.xsink.xcp": "sink_reference_vcn",
                     "xcore.xsink.xcd": "sink_reference_vcn", "xcore.xsink.xref": "sink_reference_switch",
                     "xcore.xsink.xaz": "sink_zero_switch", "xcore.xsink.xazd": "sink_zero_switch",
                     "xcore.xbufr.xf": "followers", "xcore.xsink.xih": "rest", "xref.xpix.xcs": "rest"}
EXTRACTED_DEVICES = {"xpix.xcs": "pixel", "xcore.x0": "sink_output",
                     "xcore.x1": "sink_output", "xcore.x2": "sink_reference_vbp",
                     "xcore.x5": "sink_reference_vbp", "xcore.x6": "sink_reference_vcn",
                     "xcore.x3": "sink_reference_vcn", "xcore.x9": "sink_reference_switch",
                     "xcore.x7": "sink_zero_switch", "xcore.x8": "sink_zero_switch",
                     "xcore.x4": "followers", "xcore.x10": "rest", "xref.xpix.xcs": "rest"}


def noise_spectra_file(path, devices, resistors=0.125, referral=1e-4):
    """A wrdata of all vectors of a .noise run, white spectra, the pixel's listed twice as ngspice does."""
    frequency = np.logspace(0, 10, 201)
    power = {}
    for name, part in devices.items():
        count = sum(1 for other in devices.values() if other == part)
        power[name] = NOISE_POWER[part] / count
    total = sum(power.values()) + resistors
    columns = {"frequency": frequency,
               "inoise_spectrum": np.full(frequency.size, np.sqrt(total * referral)),
               "onoise_spectrum": np.full(frequency.size, np.sqrt(total))}
    for name, value in power.items():
        model = "pfet_01v8_lvt" if any(key in name for key in ("buf", "x4", "x6", "xcp")) else "nfet_01v8"
        key = f"onoise.m.{name}.msky130_fd_pr__{model}"
        columns[key] = np.full(frequency.size, np.sqrt(value))
        columns[key + ".id"] = columns[key]
    columns["onoise_rvrst_thermal"] = np.full(frequency.size, np.sqrt(resistors))
    header = ["frequency"] + list(columns)
    data = np.column_stack([frequency] + list(columns.values()))
    with open(path, "w") as file:
        file.write(" ".join(header) + "\n")
        np.savetxt(file, data, fmt="%.10e")
    return total * referral


def gates_file(path, zero, held, extracted=False):
    names = ["v(xzcore.xsink_ng)", "v(xcore.xsink_ng)"] if extracted else ["v(xzcore.xsink.ng)", "v(xcore.xsink.ng)"]
    path.write_text(f"vdd {' '.join(names)}\n1.8 {zero} {held}\n")


def noise_folder(folder, capacitance=50e-15, extracted=False):
    devices = EXTRACTED_DEVICES if extracted else SCHEMATIC_DEVICES
    gates_file(folder / "noise_gates.txt", 0.5059, 0.5059, extracted)
    total = noise_spectra_file(folder / "noise.txt", devices)
    (folder / "cells.spice").write_text(EXTRACTED_CORE if extracted else SCHEMATIC_CORE)
    (folder / "run.sp").write_text(DECK)
    admittance_file(folder / "noise_fd.txt", capacitance)
    return total


@pytest.mark.parametrize("extracted", [False, True], ids=["schematic", "extracted"])
def test_noise_shares(tmp_path, capsys, extracted):
    density = noise_folder(tmp_path, extracted=extracted)
    values = run_bench(benchpost.noise, tmp_path, capsys)
    # white noise through the sinc and CDS weight: density over Tch for T0 well above Tch
    tch = 160 * CLOCK
    assert values["noise_uv"] == pytest.approx(np.sqrt(density / tch) * 1e6, rel=0.02)
    total = sum(NOISE_POWER.values()) + 0.125
    for part, power in NOISE_POWER.items():
        expected = power + (0.125 if part == "rest" else 0.0)
        assert values[f"noise_{part}_pct"] == pytest.approx(100 * expected / total, rel=1e-4)
    assert values["noise_sink_output_uv"] == pytest.approx(values["noise_uv"] * np.sqrt(2 / total), rel=1e-4)
    reference = sum(NOISE_POWER[path] for path in REFERENCE_PATHS)
    assert values["noise_sink_reference_pct"] == pytest.approx(100 * reference / total, rel=1e-4)


# gates left floating settle far from the Zero replica's, and the bench must not read on
@pytest.mark.parametrize("held", [0.1, 0.5079])
def test_noise_with_gates_off_the_zero_level(tmp_path, capsys, held):
    noise_folder(tmp_path)
    gates_file(tmp_path / "noise_gates.txt", 0.5059, held)
    with pytest.raises(MeasureError, match="held gates"):
        benchpost.noise(tmp_path)


def test_noise_without_the_gates(tmp_path, capsys):
    noise_folder(tmp_path)
    (tmp_path / "noise_gates.txt").write_text("vdd v(xzcore.xsink.ng) v(xcore.xsink.gates)\n1.8 0.5 0.5\n")
    with pytest.raises(MeasureError, match="no single vector"):
        benchpost.noise(tmp_path)


def test_noise_shares_swapped_between_parts(tmp_path, capsys):
    devices = dict(SCHEMATIC_DEVICES)
    devices["xcore.xsink.xo1"] = devices["xcore.xsink.xoc"] = "sink_reference_vbp"
    devices["xcore.xsink.xr1"] = devices["xcore.xsink.xp1"] = "sink_output"
    noise_folder(tmp_path)
    noise_spectra_file(tmp_path / "noise.txt", devices)
    values = run_bench(benchpost.noise, tmp_path, capsys)
    total = sum(NOISE_POWER.values()) + 0.125
    assert values["noise_sink_output_pct"] == pytest.approx(100 * 0.5 / total, rel=1e-4)
    assert values["noise_sink_reference_vbp_pct"] == pytest.approx(100 * 2.0 / total, rel=1e-4)


def test_noise_device_missing_from_the_netlist(tmp_path, capsys):
    noise_folder(tmp_path)
    devices = dict(SCHEMATIC_DEVICES, **{"xcore.xsink.xo9": "sink_output"})
    noise_spectra_file(tmp_path / "noise.txt", devices)
    with pytest.raises(MeasureError, match="xo9"):
        benchpost.noise(tmp_path)


def test_noise_without_the_core_netlist(tmp_path, capsys):
    noise_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        benchpost.noise(tmp_path)
    assert benchpost.main(["noise", "--folder", str(tmp_path)]) != 0


def test_noise_spectrum_without_devices(tmp_path, capsys):
    noise_folder(tmp_path)
    shutil.copy(SPECTRUM, tmp_path / "noise.txt")
    with pytest.raises(MeasureError, match="no device noise"):
        benchpost.noise(tmp_path)


def test_noise_in_electrons(tmp_path, capsys):
    noise_folder(tmp_path)
    values = run_bench(benchpost.noise, tmp_path, capsys)
    conversion = 1.602176634e-19 / 50e-15
    assert values["cfd_ff"] == pytest.approx(50.0, rel=1e-5)
    assert values["conversion_uv_per_e"] == pytest.approx(conversion * 1e6, rel=1e-5)
    assert values["noise_e"] == pytest.approx(values["noise_uv"] * 1e-6 / conversion, rel=1e-5)


def test_fd_capacitance_of_a_noise_run():
    # 3.6156544196e-07 A of quadrature current at 1 MHz and 1 V
    capacitance = benchpost.fd_capacitance(BENCHPOST_CASES / "noise_fd.txt", "i(vfd)")
    assert capacitance == pytest.approx(57.545e-15, rel=1e-4)


def test_fd_capacitance_at_other_frequency(tmp_path):
    admittance_file(tmp_path / "fd.txt", 70e-15, frequency=10e6)
    assert benchpost.fd_capacitance(tmp_path / "fd.txt", "i(vfd)") == pytest.approx(70e-15, rel=1e-9)


def test_fd_capacitance_with_swapped_sign(tmp_path):
    admittance_file(tmp_path / "fd.txt", -50e-15)
    with pytest.raises(MeasureError, match="capacitive"):
        benchpost.fd_capacitance(tmp_path / "fd.txt", "i(vfd)")


def test_fd_capacitance_of_real_current(tmp_path):
    (tmp_path / "fd.txt").write_text("frequency i(vfd)\n1e6 -3.6e-07\n")
    with pytest.raises(MeasureError, match="not an ac current"):
        benchpost.fd_capacitance(tmp_path / "fd.txt", "i(vfd)")


def test_noise_without_admittance(tmp_path, capsys):
    noise_folder(tmp_path)
    (tmp_path / "noise_fd.txt").unlink()
    with pytest.raises(MeasureError, match="noise_fd"):
        benchpost.noise(tmp_path)
    assert benchpost.main(["noise", "--folder", str(tmp_path)]) != 0


# Zero loop bench

def zloop_file(path, unity_guess, second, gates="v(xcore.xsink.ng)"):
    """A loop of an integrator and one more pole, written as the deck writes it."""
    frequency = np.logspace(3, 10, 281)
    loop = unity_guess / (1j * frequency) / (1 + 1j * frequency / second)
    rows = [f"{f:.10e} {-t.real:.10e} {-t.imag:.10e} 1.0 0.0" for f, t in zip(frequency, loop)]
    header = f"frequency v(xret.ng) v(xret.ng) {gates} {gates}"
    path.write_text("\n".join([header] + rows) + "\n")


@pytest.mark.parametrize("second", [4e6, 20e6])
@pytest.mark.parametrize("gates", ["v(xcore.xsink.ng)", "v(xcore.xsink_ng)"], ids=["schematic", "drawn"])
def test_zloop_margin_of_integrator_and_pole(tmp_path, capsys, second, gates):
    zloop_file(tmp_path / "zloop.txt", 5e6, second, gates)
    values = run_bench(benchpost.zloop, tmp_path, capsys)
    squared = second ** 2 / 2 * (np.sqrt(1 + 4 * 5e6 ** 2 / second ** 2) - 1)
    unity = np.sqrt(squared)
    assert values["unity_mhz"] == pytest.approx(unity / 1e6, rel=1e-2)
    assert values["phase_margin_deg"] == pytest.approx(90 - np.degrees(np.arctan(unity / second)), abs=0.5)


def test_zloop_without_return_node(tmp_path, capsys):
    (tmp_path / "zloop.txt").write_text("frequency v(xcore.xsink.ng) v(xcore.xsink.ng)\n1e3 1 0\n")
    assert benchpost.main(["zloop", "--folder", str(tmp_path)]) != 0
