# Bench measurement helpers

import math
import os
import sys

import numpy as np

# Current columns of the four lanes and of the four sources, in output order
LANES = ["i1", "i2", "i3", "i4"]
SOURCES = ["s1", "s2", "s3", "s4"]
HEADROOMS = ["h1", "h2", "h3", "h4"]


def read_table(path, columns, min_rows=2):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: file is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # Check the header
    header = lines[0]
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: header repeats a column name: {' '.join(header)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: header lacks column {', '.join(missing)} (has {' '.join(header)})")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a non-numeric value: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} holds a non-finite value: {' '.join(fields)}")
        rows.append(values)
    if len(rows) < min_rows:
        raise ValueError(f"{path}: table has {len(rows)} data rows, at least {min_rows} needed")

    # Pick the scale and the requested columns
    data = np.array(rows)
    table = {"scale": data[:, 0], header[0]: data[:, 0]}
    for name in columns:
        table[name] = data[:, header.index(name)]
    return table


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a list of at least 2 values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _pair(x, y, x_name, y_name, strict):
    x = _vector(x, x_name)
    y = _vector(y, y_name)
    if x.size != y.size:
        raise ValueError(f"{x_name} and {y_name} differ in length ({x.size} and {y.size})")
    steps = np.diff(x)
    if strict and np.any(steps <= 0):
        raise ValueError(f"{x_name} is not strictly increasing")
    if np.any(steps < 0):
        raise ValueError(f"{x_name} is not increasing")
    return x, y


def _check_window(t, t_start, t_stop, what):
    if not t_start < t_stop:
        raise ValueError(f"{what} [{t_start:g}, {t_stop:g}] is empty or reversed")

    # Allow for rounding of the last digit at both ends
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"{what} [{t_start:g}, {t_stop:g}] lies outside the data [{t[0]:g}, {t[-1]:g}]")


def _clip(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    edges = np.interp([t_start, t_stop], t, y)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([edges[0]], y[inside], [edges[1]]))
    return times, values


def value_at(x, y, x0):
    x, y = _pair(x, y, "sweep", "values", strict=True)
    if not x[0] <= x0 <= x[-1]:
        raise ValueError(f"point {x0:g} lies outside the sweep [{x[0]:g}, {x[-1]:g}]")
    return float(np.interp(x0, x, y))


def join_sweeps(down, up, columns, start):
    """Join a sweep run down from start and one run up from it into one rising table."""
    for name, table, sign in (("down", down, -1), ("up", up, 1)):
        scale = _vector(table["scale"], f"{name} sweep")
        if not math.isclose(scale[0], start, rel_tol=0, abs_tol=1e-9):
            raise ValueError(f"{name} sweep starts at {scale[0]:g}, not {start:g}")
        if np.any(sign * np.diff(scale) <= 0):
            raise ValueError(f"{name} sweep is not strictly {'decreasing' if sign < 0 else 'increasing'}")

    # Both sweeps start from the same operating point, so their first values agree
    joined = {"scale": np.concatenate((down["scale"][:0:-1], up["scale"]))}
    for name in columns:
        first_down, first_up = down[name][0], up[name][0]
        if not math.isclose(first_down, first_up, rel_tol=1e-6, abs_tol=1e-15):
            raise ValueError(f"{name} starts at {first_down:g} down and {first_up:g} up, not at one operating point")
        joined[name] = np.concatenate((down[name][:0:-1], up[name]))
    return joined


def flatness_pct(v, i, v_ref=0.6, v_low=0.35, v_high=1.0):
    v, i = _pair(v, i, "voltage", "current", strict=True)
    if not v_low <= v_ref <= v_high:
        raise ValueError(f"reference {v_ref:g} V lies outside [{v_low:g}, {v_high:g}] V")
    if v[0] > v_low or v[-1] < v_high:
        raise ValueError(f"sweep [{v[0]:g}, {v[-1]:g}] V does not cover [{v_low:g}, {v_high:g}] V")
    reference = float(np.interp(v_ref, v, i))
    if reference == 0:
        raise ValueError(f"current at {v_ref:g} V is zero")
    _, values = _clip(v, i, v_low, v_high)
    return 100 * float(np.max(np.abs(values - reference))) / abs(reference)


def knee_v(v, i, v_op, drop_pct=1.0):
    v, i = _pair(v, i, "voltage", "current", strict=True)
    if not 0 < drop_pct < 100:
        raise ValueError(f"drop {drop_pct!r} % must lie between 0 and 100")
    if not v[0] <= v_op <= v[-1]:
        raise ValueError(f"operating point {v_op:g} V lies outside the sweep [{v[0]:g}, {v[-1]:g}] V")
    operating = float(np.interp(v_op, v, i))
    if not operating > 0:
        raise ValueError(f"current {operating:g} A at the operating point {v_op:g} V is not positive")
    level = (1 - drop_pct / 100) * operating

    # Walk down from the operating point to the nearest sample at or below the level
    below = v < v_op
    voltages = np.append(v[below], v_op)
    currents = np.append(i[below], operating)
    under = np.nonzero(currents <= level)[0]
    if under.size == 0:
        raise ValueError(f"current stays above {100 - drop_pct:g} % of its value at {v_op:g} V down to {v[0]:g} V")
    last = under[-1]

    # Interpolate between it and the next sample up
    fraction = (level - currents[last]) / (currents[last + 1] - currents[last])
    return float(voltages[last] + fraction * (voltages[last + 1] - voltages[last]))


def value_at_log(f, y, f0):
    """Value of a positive spectrum at f0, interpolated on log-log axes."""
    f, y = _pair(f, y, "frequency", "spectrum", strict=True)
    if not f[0] > 0 or np.any(y <= 0):
        raise ValueError("frequency and spectrum must be positive for log-log interpolation")
    if not f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9):
        raise ValueError(f"frequency {f0:g} Hz lies outside the sweep [{f[0]:g}, {f[-1]:g}] Hz")
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(y))))


def integrated_rms(f, density, f_start, f_stop):
    """RMS of a noise density (unit per root hertz) over [f_start, f_stop], each
    segment taken as a power law between its two points, as ngspice integrates."""
    f, density = _pair(f, density, "frequency", "density", strict=True)
    if not f[0] > 0 or np.any(density <= 0):
        raise ValueError("frequency and density must be positive")
    if not f_start < f_stop:
        raise ValueError(f"band [{f_start:g}, {f_stop:g}] Hz is empty or reversed")
    if f_start < f[0] * (1 - 1e-9) or f_stop > f[-1] * (1 + 1e-9):
        raise ValueError(f"band [{f_start:g}, {f_stop:g}] Hz lies outside the sweep [{f[0]:g}, {f[-1]:g}] Hz")
    inside = (f > f_start) & (f < f_stop)
    grid = np.concatenate(([f_start], f[inside], [f_stop]))
    power = np.concatenate(([value_at_log(f, density, f_start)], density[inside],
                            [value_at_log(f, density, f_stop)])) ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def capacitance_ff(f, y_imag, f0):
    """Capacitance in fF from the imaginary part of an admittance at f0."""
    f, y_imag = _pair(f, y_imag, "frequency", "susceptance", strict=True)
    if not f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9):
        raise ValueError(f"frequency {f0:g} Hz lies outside the sweep [{f[0]:g}, {f[-1]:g}] Hz")
    return float(np.interp(math.log(f0), np.log(f), y_imag)) / (2 * math.pi * f0) * 1e15


def rout_mohm(i_ac_magnitude, v_ac=1.0):
    current = abs(float(i_ac_magnitude))
    if not math.isfinite(current) or current == 0:
        raise ValueError(f"AC current {i_ac_magnitude!r} gives no output resistance")
    return v_ac / current / 1e6


def contrast_pct(i1, i2, i3, i4):
    currents = _vector([i1, i2, i3, i4], "lane currents")
    mean = float(np.mean(currents))
    if mean == 0:
        raise ValueError("lane currents average to zero")
    return 100 * (i1 - i2 + i3 - i4) / (2 * mean)


def window_mean(t, y, t_start, t_stop):
    t, y = _pair(t, y, "time", "signal", strict=False)
    _check_window(t, t_start, t_stop, "window")
    times, values = _clip(t, y, t_start, t_stop)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area) / (t_stop - t_start)


def shift_pct(reference, value):
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(value):
        raise ValueError(f"no relative shift from {reference!r} to {value!r}")
    return 100 * abs(value - reference) / abs(reference)


def last_rise(t, y, t_start, t_stop, level):
    t, y = _pair(t, y, "time", "signal", strict=False)
    _check_window(t, t_start, t_stop, "segment")
    times, values = _clip(t, y, t_start, t_stop)

    # Find the last sample below the level
    below = np.nonzero(values < level)[0]
    if below.size == 0:
        return t_start
    last = below[-1]
    if last == values.size - 1:
        return None

    # Interpolate between it and the next sample
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def t90_us(t, y, t_start, t_stop, floor):
    if not floor > 0:
        raise ValueError(f"floor {floor!r} must be positive")
    t, y = _pair(t, y, "time", "signal", strict=False)
    _check_window(t, t_start, t_stop, "segment")
    final = float(np.interp(t_stop, t, y))
    if final < floor:
        return 1000.0
    crossing = last_rise(t, y, t_start, t_stop, 0.9 * final)
    if crossing is None:
        raise ValueError("signal ends below 90 % of its final value")
    return (crossing - t_start) * 1e6


def peak_deviation_pct(t, y, reference, t_start, t_stop):
    t, y = _pair(t, y, "time", "signal", strict=False)
    _check_window(t, t_start, t_stop, "window")
    if reference == 0 or not math.isfinite(reference):
        raise ValueError(f"reference {reference!r} gives no relative deviation")
    _, values = _clip(t, y, t_start, t_stop)
    return 100 * float(np.max(np.abs(values - reference))) / abs(reference)


def settle_us(t, y, reference, band_pct, t_start, t_stop):
    if not band_pct > 0:
        raise ValueError(f"band {band_pct!r} % must be positive")
    t, y = _pair(t, y, "time", "signal", strict=False)
    _check_window(t, t_start, t_stop, "segment")
    if reference == 0 or not math.isfinite(reference):
        raise ValueError(f"reference {reference!r} gives no band")
    times, values = _clip(t, y, t_start, t_stop)

    # Find the last sample outside the band, 1000 us when the segment ends there
    outside = np.nonzero(np.abs(values - reference) > band_pct / 100 * abs(reference))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        return 1000.0

    # Interpolate the return into the band
    edge = reference + np.sign(values[last] - reference) * band_pct / 100 * abs(reference)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return (float(times[last] + fraction * (times[last + 1] - times[last])) - t_start) * 1e6


def overshoot_pct(t, y, t_start, t_stop, floor):
    if not floor > 0:
        raise ValueError(f"floor {floor!r} must be positive")
    t, y = _pair(t, y, "time", "signal", strict=False)
    _check_window(t, t_start, t_stop, "segment")
    _, values = _clip(t, y, t_start, t_stop)

    # Print 1000 for a signal that ends below the floor, as t90_us does, because its peak has no reference
    final = values[-1]
    if final < floor:
        return 1000.0
    return 100 * (float(np.max(values)) / final - 1)


def change_pct(i):
    i = _vector(i, "current")
    low = float(np.min(i))
    if low <= 0:
        raise ValueError(f"smallest current {low:g} A is not positive")
    return 100 * (float(np.max(i)) - low) / low


def spread_pct(values):
    values = _vector(values, "values")
    if np.any(values <= 0):
        raise ValueError("values must all be positive")
    return 100 * float(np.max(values) - np.min(values)) / float(np.mean(values))


def tian_loop_gain(vx_v, vy_v, ip_v, vx_i, vy_i, ip_i):
    arrays = [np.asarray(array, dtype=complex) for array in (vx_v, vy_v, ip_v, vx_i, vy_i, ip_i)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise ValueError("probe responses must be 1-D arrays of one length, at least 2 points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("probe responses hold a non-finite value")
    vx_v, vy_v, ip_v, vx_i, vy_i, ip_i = arrays

    # Check the probe wiring before trusting the result
    scale = np.maximum(np.abs(vx_v), np.abs(vy_v))
    if np.any(np.abs(vx_v - vy_v - 1) > 1e-4 + 1e-6 * scale):
        raise ValueError("voltage run does not show v(x) - v(y) = 1, so the probe is reversed or not driven")
    scale = np.maximum(np.abs(vx_i), np.abs(vy_i))
    if np.any(np.abs(vx_i - vy_i) > 1e-12 + 1e-6 * scale):
        raise ValueError("current run shows a voltage across the probe source")

    # Combine both runs as in Tian's method
    # The probe is VPROBE x y (x on the driving side) and IPROBE into x, ip is i(VPROBE) from x to y.
    # For the circuit seen from x and y this gives T = (y12 + y21) / (y11 + y22) (M. Tian et al.,
    # "Striving for small-signal stability"), so T does not change if the probe faces backwards.
    d = 2 * (ip_v * vx_i - vx_v * ip_i) + vx_v + ip_i
    if np.any(d == 1):
        raise ValueError("loop gain is infinite at some frequency")
    return d / (1 - d)


def crossover(f, loop_gain):
    f = _vector(f, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != f.shape:
        raise ValueError("frequency and loop gain differ in length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    magnitude = np.abs(loop_gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("loop gain holds a zero or non-finite value")

    # Require a negative-feedback loop with gain at the lowest frequency
    if magnitude[0] <= 1:
        raise ValueError(f"|T| = {magnitude[0]:.3g} at {f[0]:g} Hz is not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise ValueError(f"T has phase {phase[0]:.1f} deg at {f[0]:g} Hz, so the loop is not negative feedback")

    # Locate the first fall through unity
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"|T| never falls below 1 up to {f[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    log_f = np.log10(f[lower:upper + 1])
    log_m = np.log10(magnitude[lower:upper + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    margin = 180 + phase[lower] + fraction * (phase[upper] - phase[lower])
    return float(unity), float(margin)


def phase_margin_deg(f, loop_gain):
    return crossover(f, loop_gain)[1]


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise ValueError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def load(name, columns, min_rows=2):
    path = os.path.join(signoff_dir(), name)
    print(f"reading {path}", file=sys.stderr)
    return read_table(path, columns, min_rows)


def window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise ValueError(f"window {text!r} is not START:STOP in seconds") from None
    return start, stop


def emit(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
