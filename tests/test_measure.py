# Known-answer tests of the measurement helpers

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "post"))

import measure  # noqa: E402


def write(folder, text):
    path = folder / "table.txt"
    path.write_text(text)
    return path


GOOD = """ v-sweep        i1             i2
 0.0000000e+00 -0.0000000e+00  2.5000000e-04
 5.0000000e-01  5.0000000e-04  2.5000000e-04
 1.0000000e+00  1.0000000e-03  2.4000000e-04
"""


# Table reader

def test_read_table_returns_scale_and_columns(tmp_path):
    table = measure.read_table(write(tmp_path, GOOD), ["i2", "i1"])
    assert list(table["v-sweep"]) == [0.0, 0.5, 1.0]
    assert list(table["scale"]) == [0.0, 0.5, 1.0]
    assert list(table["i1"]) == [0.0, 5e-4, 1e-3]
    assert list(table["i2"]) == [2.5e-4, 2.5e-4, 2.4e-4]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        measure.read_table(tmp_path / "absent.txt", ["i1"])


def test_read_table_missing_column(tmp_path):
    with pytest.raises(ValueError, match="lacks column i3"):
        measure.read_table(write(tmp_path, GOOD), ["i1", "i3"])


@pytest.mark.parametrize("bad, message", [
    (GOOD.replace("5.0000000e-04", "5.0000000e-O4"), "non-numeric"),
    (GOOD.replace("2.4000000e-04", ""), "fields"),
    (GOOD + " 1.5000000e+00  1.0000000e-03\n", "fields"),
    (GOOD.replace("5.0000000e-04", "nan"), "non-finite"),
    (GOOD.replace("2.4000000e-04", "inf"), "non-finite"),
    (GOOD.splitlines()[0] + "\n" + GOOD.splitlines()[1] + "\n", "1 data rows"),
    (GOOD.splitlines()[0] + "\n", "0 data rows"),
    ("", "empty"),
])
def test_read_table_garbled(tmp_path, bad, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(write(tmp_path, bad), ["i1", "i2"])


def test_read_table_single_row_when_allowed(tmp_path):
    text = "\n".join(GOOD.splitlines()[:2]) + "\n"
    table = measure.read_table(write(tmp_path, text), ["i2"], min_rows=1)
    assert list(table["i2"]) == [2.5e-4]


def test_read_table_skips_blank_lines(tmp_path):
    table = measure.read_table(write(tmp_path, GOOD.replace("\n 1.0", "\n\n 1.0")), ["i1"])
    assert len(table["i1"]) == 3


# Flatness

def sweep():
    return np.round(np.arange(0.30, 1.0501, 0.02), 10)


def test_flatness_linear_sink():
    v = sweep()
    i = 100e-6 + v / 1e6
    # Worst point is the 1.0 V end, 0.4 V above the reference
    assert measure.flatness_pct(v, i) == pytest.approx(100 * 0.4e-6 / 100.6e-6, rel=1e-9)


@pytest.mark.parametrize("low_drop, high_rise, expected", [(6, 4, 6), (4, 6, 6)])
def test_flatness_picks_worst_end(low_drop, high_rise, expected):
    v = sweep()
    # Drop towards the low end and rise towards the high end, 0.35 V lies between samples
    i = 100 - low_drop / 0.15 * np.maximum(0, 0.5 - v) + high_rise / 0.2 * np.maximum(0, v - 0.8)
    assert measure.flatness_pct(v, i) == pytest.approx(expected, rel=1e-9)


def test_flatness_ignores_points_outside_range():
    v = sweep()
    i = np.where(v < 0.33, 50.0, 100.0)
    i = np.where(v > 1.02, 200.0, i)
    assert measure.flatness_pct(v, i) == pytest.approx(0.0, abs=1e-12)


def test_flatness_of_negative_current_uses_magnitude():
    v = sweep()
    assert measure.flatness_pct(v, -(100e-6 + v / 1e6)) == pytest.approx(100 * 0.4 / 100.6, rel=1e-9)


@pytest.mark.parametrize("v, i", [
    (np.linspace(0.4, 1.05, 20), np.ones(20)),
    (np.linspace(0.3, 0.9, 20), np.ones(20)),
    (np.linspace(1.05, 0.3, 20), np.ones(20)),
    (np.linspace(0.3, 1.05, 20), np.zeros(20)),
    (np.linspace(0.3, 1.05, 20), np.ones(19)),
])
def test_flatness_rejects_bad_sweeps(v, i):
    with pytest.raises(ValueError):
        measure.flatness_pct(v, i)


# Knee

def saturation_knee(h, vt, drop_pct=1.0):
    # 1 % point of i = i0 (1 - exp(-v / vt)) below h, in closed form
    keep = 1 - drop_pct / 100
    return -vt * math.log(1 - keep + keep * math.exp(-h / vt))


def knee_sweep():
    return np.round(np.arange(0, 0.6005, 0.001), 10)


@pytest.mark.parametrize("h", [0.15, 0.2, 0.3, 0.6])
def test_knee_of_exponential_saturation(h):
    v = knee_sweep()
    i = 20e-6 * (1 - np.exp(-v / 0.03))
    assert measure.knee_v(v, i, h) == pytest.approx(saturation_knee(h, 0.03), abs=1e-5)


def test_knee_at_another_drop():
    v = knee_sweep()
    i = 20e-6 * (1 - np.exp(-v / 0.03))
    assert measure.knee_v(v, i, 0.3, drop_pct=10) == pytest.approx(saturation_knee(0.3, 0.03, 10), abs=1e-5)
    assert saturation_knee(0.3, 0.03, 10) < saturation_knee(0.3, 0.03) - 0.05


@pytest.mark.parametrize("h, slope, expected", [
    # The 1 % point lands on the slope above the saturation voltage
    (0.5, 0.1, 0.1 + (0.99 * 1.04 - 1) / 0.1),
    (0.3, 0.1, 0.1 + (0.99 * 1.02 - 1) / 0.1),
    # Or below it, on the linear rise
    (0.5, 0.02, 0.1 * 0.99 * 1.008),
])
def test_knee_of_law_with_slope(h, slope, expected):
    v = knee_sweep()
    # Linear up to 0.1 V, then rising with the slope, both exact under interpolation
    i = 10e-6 * np.where(v < 0.1, v / 0.1, 1 + slope * (v - 0.1))
    assert measure.knee_v(v, i, h) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("h, expected", [(0.5, 0.30 + 0.01 * 0.49 / 0.5), (0.2, 0.099)])
def test_knee_takes_crossing_nearest_below_operating_point(h, expected):
    v = knee_sweep()
    # Rise to 1 at 0.1 V, then a dip to 0.5 at 0.3 V
    i = np.minimum(v / 0.1, 1) - 0.5 * np.maximum(0, 1 - np.abs(v - 0.3) / 0.01)
    assert measure.knee_v(v, i, h) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("v, i, h, drop", [
    (knee_sweep(), np.ones(601), 0.3, 1.0),
    (knee_sweep(), np.minimum(knee_sweep() / 0.1, 1), 0.61, 1.0),
    (knee_sweep(), np.minimum(knee_sweep() / 0.1, 1), -0.01, 1.0),
    (knee_sweep(), np.minimum(knee_sweep() / 0.1, 1), 0.0, 1.0),
    (knee_sweep(), -np.minimum(knee_sweep() / 0.1, 1), 0.3, 1.0),
    (knee_sweep(), np.minimum(knee_sweep() / 0.1, 1), 0.3, 0.0),
    (knee_sweep(), np.minimum(knee_sweep() / 0.1, 1), 0.3, 100.0),
    (knee_sweep()[::-1], np.minimum(knee_sweep() / 0.1, 1), 0.3, 1.0),
    (knee_sweep(), np.ones(600), 0.3, 1.0),
])
def test_knee_rejects_bad_sweeps(v, i, h, drop):
    with pytest.raises(ValueError):
        measure.knee_v(v, i, h, drop_pct=drop)


# Output resistance, contrast, shift

def test_rout():
    assert measure.rout_mohm(1e-6) == pytest.approx(1.0)
    assert measure.rout_mohm(2e-6) == pytest.approx(0.5)
    assert measure.rout_mohm(-4e-7) == pytest.approx(2.5)
    assert measure.rout_mohm(1e-6, v_ac=2.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.rout_mohm(0.0)


def test_contrast_sign_and_scale():
    assert measure.contrast_pct(110, 90, 100, 100) == pytest.approx(10.0)
    assert measure.contrast_pct(90, 110, 100, 100) == pytest.approx(-10.0)
    assert measure.contrast_pct(1, 2, 3, 4) == pytest.approx(-40.0)
    assert measure.contrast_pct(100, 100, 130, 70) == pytest.approx(30.0)
    with pytest.raises(ValueError):
        measure.contrast_pct(1, 1, -1, -1)


def test_shift():
    assert measure.shift_pct(100, 105) == pytest.approx(5.0)
    assert measure.shift_pct(100, 95) == pytest.approx(5.0)
    assert measure.shift_pct(-100, -110) == pytest.approx(10.0)
    assert measure.shift_pct(50, 100) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        measure.shift_pct(0, 1)


# Window mean

def test_window_mean_on_uneven_grid():
    t = np.array([0.0, 1.0, 3.0, 4.0, 10.0])
    y = np.array([0.0, 2.0, 2.0, 6.0, 6.0])
    # Areas 0.75, 4 and 1.5 over a 3 s window
    assert measure.window_mean(t, y, 0.5, 3.5) == pytest.approx(6.25 / 3)
    assert measure.window_mean(t, y, 4.0, 10.0) == pytest.approx(6.0)
    assert measure.window_mean(t, y, 0.0, 10.0) == pytest.approx((1 + 4 + 4 + 36) / 10)


@pytest.mark.parametrize("start, stop", [(3.5, 0.5), (2.0, 2.0), (-1.0, 3.0), (5.0, 11.0)])
def test_window_mean_rejects_bad_windows(start, stop):
    t = np.array([0.0, 1.0, 3.0, 4.0, 10.0])
    with pytest.raises(ValueError):
        measure.window_mean(t, t, start, stop)


# Settling time

def test_t90_of_linear_rise():
    t = np.array([0, 1, 5, 10, 12]) * 1e-6
    y = np.array([0, 0, 10, 10, 10]) * 1e-6
    assert measure.t90_us(t, y, 0.0, 10e-6, 5e-6) == pytest.approx(4.6)
    # Measure from the segment start, not from time zero
    assert measure.t90_us(t, y, 0.5e-6, 10e-6, 5e-6) == pytest.approx(4.1)


def test_t90_takes_last_rising_crossing():
    t = np.array([0, 1, 2, 3, 4, 10]) * 1e-6
    y = np.array([0, 0, 10, 8, 10, 10]) * 1e-6
    assert measure.t90_us(t, y, 0.0, 10e-6, 5e-6) == pytest.approx(3.5)


def test_t90_uses_final_value_at_segment_end():
    t = np.array([0, 2, 4, 6, 8]) * 1e-6
    y = np.array([0, 10, 10, 20, 20]) * 1e-6
    # Final is 10 uA at 4 us, so the later rise is outside the segment
    assert measure.t90_us(t, y, 0.0, 4e-6, 5e-6) == pytest.approx(1.8)
    assert measure.t90_us(t, y, 0.0, 8e-6, 5e-6) == pytest.approx(5.6)


def test_t90_of_settled_and_stuck_references():
    t = np.array([0, 1, 2]) * 1e-6
    assert measure.t90_us(t, np.array([10, 9.5, 10]) * 1e-6, 0.0, 2e-6, 5e-6) == 0.0
    assert measure.t90_us(t, np.array([0, 4, 4.9]) * 1e-6, 0.0, 2e-6, 5e-6) == 1000.0
    assert measure.t90_us(t, np.array([0, 10, 4.9]) * 1e-6, 0.0, 2e-6, 5e-6) == 1000.0


@pytest.mark.parametrize("start, stop, floor", [(2e-6, 1e-6, 5e-6), (0.0, 3e-6, 5e-6), (0.0, 2e-6, 0.0)])
def test_t90_rejects_bad_segments(start, stop, floor):
    t = np.array([0, 1, 2]) * 1e-6
    with pytest.raises(ValueError):
        measure.t90_us(t, t, start, stop, floor)


# Overshoot

def test_overshoot_of_single_peak():
    t = np.array([0, 1, 2, 3, 10]) * 1e-6
    y = np.array([0, 0, 30, 20, 20]) * 1e-6
    assert measure.overshoot_pct(t, y, 0.0, 10e-6, 5e-6) == pytest.approx(50.0)
    # A peak of twice the final value reads 100 %
    assert measure.overshoot_pct(t, 2 * y - np.array([0, 0, 20, 20, 20]) * 1e-6, 0.0, 10e-6, 5e-6) == pytest.approx(100.0)


@pytest.mark.parametrize("first, second, expected", [(30, 25, 50.0), (25, 30, 50.0)])
def test_overshoot_takes_highest_peak(first, second, expected):
    t = np.array([0, 1, 2, 3, 4, 10]) * 1e-6
    y = np.array([0, first, 20, second, 20, 20]) * 1e-6
    assert measure.overshoot_pct(t, y, 0.0, 10e-6, 5e-6) == pytest.approx(expected)


def test_overshoot_ignores_undershoot_and_points_outside_segment():
    t = np.array([0, 1, 2, 3, 4, 5, 10]) * 1e-6
    y = np.array([90, 0, 20, 15, 20, 20, 60]) * 1e-6
    # The dip does not count, and the peaks before 1 us and after 5 us lie outside the segment
    assert measure.overshoot_pct(t, y, 1e-6, 5e-6, 5e-6) == pytest.approx(0.0, abs=1e-12)
    assert measure.overshoot_pct(t, y, 1e-6, 4.5e-6, 5e-6) == pytest.approx(0.0, abs=1e-12)


def test_overshoot_uses_final_value_at_segment_end():
    t = np.array([0, 1, 2, 4]) * 1e-6
    y = np.array([0, 30, 20, 10]) * 1e-6
    # Final is 15 uA at 3 us, interpolated
    assert measure.overshoot_pct(t, y, 0.0, 3e-6, 5e-6) == pytest.approx(100.0)


def test_overshoot_of_stuck_and_reversed_signals():
    t = np.array([0, 1, 2]) * 1e-6
    assert measure.overshoot_pct(t, np.array([0, 4, 4.9]) * 1e-6, 0.0, 2e-6, 5e-6) == 1000.0
    assert measure.overshoot_pct(t, np.array([0, -30, -20]) * 1e-6, 0.0, 2e-6, 5e-6) == 1000.0


@pytest.mark.parametrize("start, stop, floor", [(2e-6, 1e-6, 5e-6), (0.0, 3e-6, 5e-6), (0.0, 2e-6, 0.0)])
def test_overshoot_rejects_bad_segments(start, stop, floor):
    t = np.array([0, 1, 2]) * 1e-6
    with pytest.raises(ValueError):
        measure.overshoot_pct(t, t, start, stop, floor)


# Supply change and spread


# Peak deviation and settling

def test_peak_deviation_takes_the_larger_side():
    t = [0, 1, 2, 3, 4]
    assert measure.peak_deviation_pct(t, [100, 104, 100, 91, 100], 100, 0, 4) == pytest.approx(9)
    assert measure.peak_deviation_pct(t, [100, 91, 100, 104, 100], 100, 0, 4) == pytest.approx(9)
    assert measure.peak_deviation_pct(t, [100, 91, 100, 104, 100], 100, 2, 4) == pytest.approx(4)


@pytest.mark.parametrize("y, expected", [
    ([100, 80, 90, 100, 100], 2.9),
    ([100, 120, 110, 100, 100], 2.9),
    ([100, 100.5, 99.5, 100, 100], 0.0),
    ([100, 80, 90, 95, 97], 1000.0),
])
def test_settle_from_either_side(y, expected):
    assert measure.settle_us([0, 1e-6, 2e-6, 3e-6, 4e-6], y, 100, 1.0, 0, 4e-6) == pytest.approx(expected)


@pytest.mark.parametrize("reference, band", [(0, 1.0), (100, 0), (100, -1)])
def test_settle_rejects_bad_bands(reference, band):
    with pytest.raises(ValueError):
        measure.settle_us([0, 1, 2], [1, 2, 3], reference, band, 0, 2)

@pytest.mark.parametrize("values, expected", [
    ([100, 101, 102], 2.0),
    ([102, 101, 100], 2.0),
    ([101, 100, 103, 102], 3.0),
])
def test_change(values, expected):
    assert measure.change_pct(np.array(values)) == pytest.approx(expected)


def test_change_rejects_non_positive_current():
    with pytest.raises(ValueError):
        measure.change_pct([1.0, 0.0])


@pytest.mark.parametrize("values, expected", [
    ([1.2, 1.0, 0.7], 100 * 0.5 / (2.9 / 3)),
    ([0.7, 1.0, 1.2], 100 * 0.5 / (2.9 / 3)),
    ([0.9, 1.3, 0.7], 100 * 0.6 / (2.9 / 3)),
    ([2.0, 2.0], 0.0),
])
def test_spread(values, expected):
    assert measure.spread_pct(values) == pytest.approx(expected)


def test_spread_rejects_non_positive_values():
    with pytest.raises(ValueError):
        measure.spread_pct([1.0, -1.0, 2.0])


# Tian probe

def probe_runs(y11, y12, y21, y22):
    # Solve the probe and a two-port loop (currents into the circuit at x and y) for both runs
    runs = []
    for u in (1.0, 0.0):
        size = np.broadcast(y11, y12, y21, y22).shape
        vx, vy, ip = (np.zeros(size, dtype=complex) for _ in range(3))
        for index in np.ndindex(size):
            a = [np.broadcast_to(y, size)[index] for y in (y11, y12, y21, y22)]
            matrix = np.array([[1, -1, 0], [a[0], a[1], 1], [a[2], a[3], -1]], dtype=complex)
            vx[index], vy[index], ip[index] = np.linalg.solve(matrix, [u, 1 - u, 0])
        runs += [vx, vy, ip]
    return runs


def test_tian_unilateral_loop_is_positive_gain():
    f = np.logspace(0, 9, 91)
    gm, conductance, load, capacitance = 2e-3, 1e-6, 1e-6, 318.30989e-12
    y11 = conductance + 2j * np.pi * f * capacitance
    runs = probe_runs(y11, gm, 0.0, load)
    expected = gm / (conductance + load + 2j * np.pi * f * capacitance)
    assert np.allclose(measure.tian_loop_gain(*runs), expected, rtol=1e-9)
    assert measure.tian_loop_gain(*runs)[0].real == pytest.approx(1000, rel=1e-6)


def test_tian_bilateral_loop():
    y11, y12, y21, y22 = 3e-3, 5e-3, -1e-3, 2e-3
    runs = probe_runs(np.full(2, y11), y12, y21, y22)
    assert measure.tian_loop_gain(*runs) == pytest.approx(np.full(2, (y12 + y21) / (y11 + y22)), rel=1e-9)


def test_tian_one_plus_t_follows_closed_loop_admittance():
    # Closed-loop poles, where the joined node has zero admittance, are zeros of 1 + T
    f = np.logspace(0, 6, 7)
    y11 = 1e-3 + 2j * np.pi * f * 1e-9
    y12, y21, y22 = -2e-3, 0.5e-3, 1e-3
    runs = probe_runs(y11, y12, y21, y22)
    expected = (y11 + y12 + y21 + y22) / (y11 + y22)
    assert 1 + measure.tian_loop_gain(*runs) == pytest.approx(expected, rel=1e-9)


def test_tian_is_symmetric_in_probe_direction():
    y11, y12, y21, y22 = 3e-3, 5e-3, -1e-3, 2e-3
    forward = measure.tian_loop_gain(*probe_runs(np.full(2, y11), y12, y21, y22))
    backward = measure.tian_loop_gain(*probe_runs(np.full(2, y22), y21, y12, y11))
    assert backward == pytest.approx(forward, rel=1e-9)


def test_tian_positive_feedback_gives_negative_gain():
    runs = probe_runs(np.full(2, 1e-6), -1e-3, 0.0, 1e-6)
    assert measure.tian_loop_gain(*runs) == pytest.approx(np.full(2, -500.0), rel=1e-9)


def test_tian_rejects_reversed_voltage_source():
    vx_v, vy_v, ip_v, vx_i, vy_i, ip_i = probe_runs(np.full(2, 1e-6), 1e-3, 0.0, 1e-6)
    with pytest.raises(ValueError, match="reversed"):
        measure.tian_loop_gain(vy_v, vx_v, -ip_v, vx_i, vy_i, ip_i)


def test_tian_rejects_mismatched_lengths():
    runs = probe_runs(np.full(3, 1e-6), 1e-3, 0.0, 1e-6)
    runs[4] = runs[4][:2]
    with pytest.raises(ValueError):
        measure.tian_loop_gain(*runs)


# Phase margin

def test_margin_of_single_pole():
    f = np.logspace(0, 9, 451)
    loop_gain = 1000 / (1 + 1j * f / 1e3)
    unity, margin = measure.crossover(f, loop_gain)
    assert unity == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(999.9995)), abs=0.01)
    assert measure.phase_margin_deg(f, loop_gain) == margin


def test_margin_with_second_pole_at_crossover():
    f = np.logspace(0, 9, 451)
    gain = math.sqrt(2) * math.sqrt(1 + 1e6)
    loop_gain = gain / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
    unity, margin = measure.crossover(f, loop_gain)
    assert unity == pytest.approx(1e6, rel=2e-3)
    assert margin == pytest.approx(45 + 90 - math.degrees(math.atan(1000)), abs=0.1)


def test_margin_unwraps_past_minus_180():
    f = np.logspace(3, 9, 301)
    loop_gain = 100 / (1 + 1j * f / 1e6) ** 3
    # Unity where (1 + x^2)^1.5 = 100
    x = math.sqrt(100 ** (2 / 3) - 1)
    assert measure.phase_margin_deg(f, loop_gain) == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)


def test_margin_takes_first_crossing():
    f = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    loop_gain = np.array([10.0, 0.1j, 5.0, 0.5, 0.1])
    unity, _ = measure.crossover(f, loop_gain)
    assert unity == pytest.approx(10 ** 0.5)


@pytest.mark.parametrize("loop_gain, message", [
    (np.array([0.9, 0.5, 0.1]), "not above 1"),
    (np.array([10.0, 5.0, 2.0]), "never falls"),
    (np.array([-10.0, -1.0, -0.1]), "not negative feedback"),
])
def test_margin_rejects_unusable_loops(loop_gain, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_margin_deg(np.array([1.0, 10.0, 100.0]), loop_gain)


# Joining a sweep down and a sweep up from one operating point

def half(scale, **columns):
    return {"scale": np.array(scale), **{name: np.array(values) for name, values in columns.items()}}


def test_join_sweeps_known_answer():
    down = half([0.6, 0.5, 0.4], a=[3.0, 2.0, 1.0], b=[7.0, 8.0, 9.0])
    up = half([0.6, 0.7], a=[3.0, 5.0], b=[7.0, 6.0])
    joined = measure.join_sweeps(down, up, ["a", "b"], 0.6)
    assert list(joined["scale"]) == [0.4, 0.5, 0.6, 0.7]
    assert list(joined["a"]) == [1.0, 2.0, 3.0, 5.0]
    assert list(joined["b"]) == [9.0, 8.0, 7.0, 6.0]


@pytest.mark.parametrize("down, up, message", [
    (half([0.4, 0.5, 0.6], a=[1.0, 2.0, 3.0]), half([0.6, 0.7], a=[3.0, 5.0]), "down sweep starts at 0.4"),
    (half([0.6, 0.5], a=[3.0, 2.0]), half([0.5, 0.6, 0.7], a=[2.0, 3.0, 5.0]), "up sweep starts at 0.5"),
    (half([0.6, 0.5, 0.55], a=[3.0, 2.0, 1.0]), half([0.6, 0.7], a=[3.0, 5.0]), "down sweep is not strictly decreasing"),
    (half([0.6, 0.7, 0.7], a=[3.0, 5.0, 6.0]), half([0.6, 0.7], a=[3.0, 5.0]), "down sweep is not strictly decreasing"),
    (half([0.6, 0.5], a=[3.0, 2.0]), half([0.6, 0.7, 0.7], a=[3.0, 5.0, 6.0]), "up sweep is not strictly increasing"),
    (half([0.6, 0.5], a=[3.0, 2.0]), half([0.6, 0.7], a=[3.003, 5.0]), "a starts at 3 down and 3.003 up"),
    (half([0.6, 0.5], a=[3.003, 2.0]), half([0.6, 0.7], a=[3.0, 5.0]), "a starts at 3.003 down and 3 up"),
    (half([0.6], a=[3.0]), half([0.6, 0.7], a=[3.0, 5.0]), "at least 2 values"),
])
def test_join_sweeps_rejects_bad_sweeps(down, up, message):
    with pytest.raises(ValueError, match=message):
        measure.join_sweeps(down, up, ["a"], 0.6)


# Spectra: log-log values, integrated noise and capacitance

FREQUENCIES = np.logspace(3, 9, 61)


@pytest.mark.parametrize("exponent", [0.0, -0.5, -1.0, 0.5])
def test_integrated_rms_of_power_laws(exponent):
    # Density 2 pA/rtHz at 1 kHz, rising or falling as f to the exponent
    density = 2e-12 * (FREQUENCIES / 1e3) ** exponent
    power = 4e-24 * 1e3 ** (-2 * exponent)
    order = 2 * exponent + 1
    expected = power * (math.log(1e8 / 1e4) if order == 0 else (1e8 ** order - 1e4 ** order) / order)
    assert measure.integrated_rms(FREQUENCIES, density, 1e4, 1e8) == pytest.approx(math.sqrt(expected), rel=1e-9)


def test_integrated_rms_between_grid_points():
    density = np.full(FREQUENCIES.size, 3e-12)
    assert measure.integrated_rms(FREQUENCIES, density, 1.5e3, 2.5e5) == pytest.approx(3e-12 * math.sqrt(2.5e5 - 1.5e3))


@pytest.mark.parametrize("band, message", [
    ((1e9, 1e3), "empty or reversed"), ((5e2, 1e6), "outside the sweep"), ((1e3, 2e9), "outside the sweep"),
])
def test_integrated_rms_rejects_bad_band(band, message):
    with pytest.raises(ValueError, match=message):
        measure.integrated_rms(FREQUENCIES, np.full(FREQUENCIES.size, 1e-12), *band)


def test_integrated_rms_rejects_zero_density():
    density = np.full(FREQUENCIES.size, 1e-12)
    density[7] = 0
    with pytest.raises(ValueError, match="positive"):
        measure.integrated_rms(FREQUENCIES, density, 1e3, 1e9)


def test_value_at_log_interpolates_power_law():
    density = 5e-12 * (FREQUENCIES / 1e3) ** -0.5
    assert measure.value_at_log(FREQUENCIES, density, 3e6) == pytest.approx(5e-12 * 3e3 ** -0.5, rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.value_at_log(FREQUENCIES, density, 2e9)


def test_capacitance_ff_from_susceptance():
    susceptance = 2 * math.pi * FREQUENCIES * 80e-15
    assert measure.capacitance_ff(FREQUENCIES, susceptance, 1e8) == pytest.approx(80, rel=1e-6)
    assert measure.capacitance_ff(FREQUENCIES, -susceptance, 1e9) == pytest.approx(-80, rel=1e-6)
    with pytest.raises(ValueError, match="outside"):
        measure.capacitance_ff(FREQUENCIES, susceptance, 1e2)
