# Post scripts on ngspice data with known answers

import cmath
import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "post"

sys.path.insert(0, str(POST))

import measure  # noqa: E402
import printed  # noqa: E402


def simulate(deck, folder, replace=None):
    text = (CASES / deck).read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)

    # Keep ngspice to one thread because the benches share the machine
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # A missing ngspice fails every case here: these tests are never skipped
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def post(script, folder, *arguments):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST / script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(script, folder, *arguments):
    result = post(script, folder, *arguments)
    assert result.returncode == 0, result.stderr
    return printed.figures(result.stdout)


def approx(values):
    return pytest.approx(values, rel=1e-4, abs=1e-9)


def reverse_lanes(path, names=("i1", "i2", "i3", "i4")):
    # Swap the lane columns end for end and keep the header as it is
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    lanes = [rows[0].index(name) for name in names]
    for row in rows[1:]:
        values = [row[index] for index in lanes]
        for index, value in zip(lanes, reversed(values)):
            row[index] = value
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def negate_columns(path, names):
    # Flip the sign of the named columns, as a probe read the wrong way round would
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    columns = [rows[0].index(name) for name in names]
    for row in rows[1:]:
        for index in columns:
            row[index] = f"{-float(row[index]):.7e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def drop_column(path, name):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    column = rows[0].index(name)
    for row in rows:
        del row[column]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def garble_value(path, name, number=3):
    # Misread an exponent in one data row, as a damaged write would
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    rows[number][rows[0].index(name)] = "1.0e-O5"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def reverse_segments(values):
    # Reverse the four outputs within each of two segments
    return values[3::-1] + values[:3:-1]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cache = {}

    def run(deck, replace=None, tag=""):
        key = (deck, tag)
        if key not in cache:
            cache[key] = simulate(deck, tmp_path_factory.mktemp(deck.split(".")[0] + tag), replace)
        return cache[key]
    return run


def copy_of(folder, tmp_path):
    target = tmp_path / "copy"
    shutil.copytree(folder, target)
    return target


# Known answers

SINK = {
    "rout_mohm": [1, 2, 4, 0.5],
    "flat_pct": [100 * 0.4 / 100.6, 100 * 0.2 / 120.3, 100 * 0.1 / 80.15, 100 * 0.8 / 91.2],
    "contrast_pct": [100 * (100.6 - 120.3 + 80.15 - 91.2) / (2 * (100.6 + 120.3 + 80.15 + 91.2) / 4)],
    "sink_ua": [100.6, 120.3, 80.15, 91.2],
}


def test_sink(runs):
    values = figures("sink.py", runs("sink.sp"))
    assert sorted(values) == sorted(SINK)
    for name, expected in SINK.items():
        assert values[name] == approx(expected), name


def test_sink_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("sink.sp"), tmp_path)
    reverse_lanes(folder / "sink_ac.txt")
    reverse_lanes(folder / "sink_dc.txt")
    values = figures("sink.py", folder)
    for name in ("rout_mohm", "flat_pct", "sink_ua"):
        assert values[name] == approx(SINK[name][::-1]), name
    assert values["contrast_pct"] == approx([-SINK["contrast_pct"][0]])


def saturation_knee_mv(h):
    # 1 % point below h of the replica law ik = 20u (1 - exp(-v / 30m)) in the case deck
    return -30 * math.log(0.01 + 0.99 * math.exp(-h / 0.03))


SOURCE_UA = [50.6, 40.3, 60.15, 31.2]
SOURCE_XP_MV = [250, 200, 300, 150]
SOURCE = {
    "rout_mohm": [1, 2, 4, 0.5],
    "flat_pct": [100 * 0.4 / (rout * current) for rout, current in zip([1, 2, 4, 0.5], SOURCE_UA)],
    "contrast_pct": [100 * (50.6 - 40.3 + 60.15 - 31.2) / (2 * sum(SOURCE_UA) / 4)],
    "source_ua": SOURCE_UA,
    "xp_headroom_mv": SOURCE_XP_MV,
}
SOURCE_KNEE = {
    "knee_mv": [saturation_knee_mv(h / 1000) for h in SOURCE_XP_MV],
    "xp_margin_mv": [h - saturation_knee_mv(h / 1000) for h in SOURCE_XP_MV],
}


def check_source(values, order=slice(None), contrast_sign=1):
    assert sorted(values) == sorted([*SOURCE, *SOURCE_KNEE])
    for name, expected in SOURCE.items():
        if name == "contrast_pct":
            expected = [contrast_sign * expected[0]]
        else:
            expected = expected[order]
        assert values[name] == approx(expected), name

    # Allow 0.05 mV for the interpolation of the exponential on the 1 mV grid
    for name, expected in SOURCE_KNEE.items():
        assert values[name] == pytest.approx(expected[order], abs=0.05), name


def rewrite_column(path, name, value_of_row):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    column = rows[0].index(name)
    for number, row in enumerate(rows[1:]):
        row[column] = f"{value_of_row(number, float(row[column])):.7e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def test_source(runs):
    check_source(figures("source.py", runs("source.sp")))


def test_source_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("source.sp"), tmp_path)
    reverse_lanes(folder / "source_ac.txt")
    reverse_lanes(folder / "source_dc_down.txt")
    reverse_lanes(folder / "source_dc_up.txt")
    reverse_lanes(folder / "source_knee.txt", ("h1", "h2", "h3", "h4"))
    check_source(figures("source.py", folder), order=slice(None, None, -1), contrast_sign=-1)


def test_source_currents_with_swapped_sign_fail(runs, tmp_path):
    folder = copy_of(runs("source.sp"), tmp_path)
    negate_columns(folder / "source_dc_down.txt", ["i3"])
    negate_columns(folder / "source_dc_up.txt", ["i3"])
    result = post("source.py", folder)
    assert result.returncode != 0 and "i3" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("name, value_of_row, message", [
    ("h2", lambda number, value: value + 1e-3 * (number == 300), "h2 changes"),
    ("h1", lambda number, value: 0.65, "outside the sweep"),
    ("h4", lambda number, value: 0.0, "not positive"),
    ("ik", lambda number, value: -value, "not positive"),
    ("ik", lambda number, value: 20e-6, "stays above"),
])
def test_source_rejects_bad_knee_data(runs, tmp_path, name, value_of_row, message):
    folder = copy_of(runs("source.sp"), tmp_path)
    rewrite_column(folder / "source_knee.txt", name, value_of_row)
    result = post("source.py", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "source_knee.txt" in result.stderr and message in result.stderr


@pytest.mark.parametrize("tag, old, new, message", [
    ("_ac10", "ac dec 1 1 10", "ac dec 1 10 100", "not 1 Hz"),
    ("_dc04", "dc VH 0.6 0.3 -0.01", "dc VH 0.6 0.4 -0.01", "does not cover"),
    ("_dc10", "dc VH 0.6 1.05 0.01", "dc VH 0.6 0.95 0.01", "does not cover"),
    ("_dcdown", "dc VH 0.6 0.3 -0.01", "dc VH 0.3 0.6 0.01", "down sweep starts at 0.3, not 0.6"),
    ("_dcup", "dc VH 0.6 1.05 0.01", "dc VH 0.5 1.05 0.01", "up sweep starts at 0.5, not 0.6"),
    ("_knee02", "dc VSD 0 0.6 1m", "dc VSD 0.2 0.6 1m", "h1: current stays above 99 %"),
    ("_knee025", "dc VSD 0 0.6 1m", "dc VSD 0 0.25 1m", "h3: operating point"),
])
def test_source_rejects_short_sweeps(runs, tag, old, new, message):
    result = post("source.py", runs("source.sp", {old: new}, tag=tag))
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr, result.stderr


def test_source_sweeps_swapped_fail(runs, tmp_path):
    # The down sweep read as the up one and the other way round
    folder = copy_of(runs("source.sp"), tmp_path)
    down, up = folder / "source_dc_down.txt", folder / "source_dc_up.txt"
    text = down.read_text()
    down.write_text(up.read_text())
    up.write_text(text)
    result = post("source.py", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "down sweep is not strictly decreasing" in result.stderr, result.stderr


def test_source_sweeps_from_two_operating_points_fail(runs, tmp_path):
    # One source's current at 0.6 V differs by 0.1 % between the two sweeps
    folder = copy_of(runs("source.sp"), tmp_path)
    rewrite_column(folder / "source_dc_up.txt", "i2", lambda number, value: value * 1.001)
    result = post("source.py", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "i2 starts at" in result.stderr, result.stderr


def rout_loop():
    # Take the model bench's own loop, as it writes it into its deck
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return "\n".join(bench.rout_loop()) + "\n"


SINK_ROUT_MOHM_AT_HALF_VOLT = [1, 2, 4, 0.5]


def test_sink_rout_loop(runs):
    folder = runs("sink_rout.sp", {"* rout loop\n": rout_loop()})
    table = measure.read_table(str(folder / "sink_rout.txt"), ["r1", "r2", "r3", "r4"])
    voltages = 0.3 + 0.05 * np.arange(16)
    assert table["vout"] == pytest.approx(voltages, abs=1e-9)
    for name, rout in zip(["r1", "r2", "r3", "r4"], SINK_ROUT_MOHM_AT_HALF_VOLT):
        assert table[name] == pytest.approx(rout * 1e6 * 0.5 / voltages, rel=1e-5), name


TOP = {"lane_ua": [108.75, 196, 56.1, 80], "data_shift_pct": [8.75, 2, 10, 0]}
TOP_WINDOWS = ["--static", "100e-9:200e-9", "--data", "350e-9:450e-9"]


def test_top(runs):
    values = figures("top.py", runs("top.sp"), *TOP_WINDOWS)
    assert values == {name: approx(expected) for name, expected in TOP.items()}


def test_top_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("top.sp"), tmp_path)
    reverse_lanes(folder / "top_tran.txt")
    values = figures("top.py", folder, *TOP_WINDOWS)
    assert values == {name: approx(expected[::-1]) for name, expected in TOP.items()}


@pytest.mark.parametrize("windows", [
    ["--static", "100e-9:200e-9", "--data", "350e-9:550e-9"],
    ["--static", "200e-9:100e-9", "--data", "350e-9:450e-9"],
    ["--static", "100e-9", "--data", "350e-9:450e-9"],
    ["--data", "350e-9:450e-9"],
])
def test_top_rejects_bad_windows(runs, windows):
    result = post("top.py", runs("top.sp"), *windows)
    assert result.returncode != 0 and result.stderr


TOP_SOURCES = {"source_ua": [50, 43, 61.5, 28], "src_headroom_mv": [250, 180, 320, 150]}


def test_top_sources(runs):
    values = figures("top.py", runs("top.sp"), "--sources", *TOP_WINDOWS)
    assert values == {name: approx(expected) for name, expected in {**TOP, **TOP_SOURCES}.items()}


def test_top_sources_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("top.sp"), tmp_path)
    reverse_lanes(folder / "top_tran.txt", measure.SOURCES)
    reverse_lanes(folder / "top_tran.txt", measure.HEADROOMS)
    values = figures("top.py", folder, "--sources", *TOP_WINDOWS)
    reversed_sources = {name: expected[::-1] for name, expected in TOP_SOURCES.items()}
    assert values == {name: approx(expected) for name, expected in {**TOP, **reversed_sources}.items()}


STARTUP_ARGUMENTS = ["--ramp", "0:10e-6", "--enable", "10e-6:20e-6", "--floor", "5e-6"]


def test_startup(runs):
    values = figures("startup.py", runs("startup.sp"), *STARTUP_ARGUMENTS)
    assert values == {
        "ramp_t90_us": approx([4.6]),
        "enable_t90_us": approx([2.8]),
        "lane_t90_us": approx([4.6, 3.5, 1000, 3.337647, 2.8, 0, 1000, 3.337647]),
        "overshoot_pct": approx([50, 40, 1000, 0, 25, 20, 1000, 0]),
    }


def test_startup_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("startup.sp"), tmp_path)
    reverse_lanes(folder / "startup_tran.txt")
    values = figures("startup.py", folder, *STARTUP_ARGUMENTS)
    assert values["lane_t90_us"] == approx([3.337647, 1000, 3.5, 4.6, 3.337647, 1000, 0, 2.8])
    assert values["overshoot_pct"] == approx([0, 1000, 40, 50, 0, 1000, 20, 25])


def test_startup_floor_applies_to_lanes(runs):
    # A floor above every final current fails every row
    arguments = STARTUP_ARGUMENTS[:-1] + ["50e-6"]
    values = figures("startup.py", runs("startup.sp"), *arguments)
    assert values["lane_t90_us"] == [1000.0] * 8
    assert values["overshoot_pct"] == [1000.0] * 8
    assert values["ramp_t90_us"] == [1000.0]


def test_startup_segments_swapped(runs):
    # Each segment takes its own peak and final value
    arguments = ["--ramp", "10e-6:20e-6", "--enable", "0:10e-6", "--floor", "5e-6"]
    values = figures("startup.py", runs("startup.sp"), *arguments)
    assert values["overshoot_pct"] == approx([25, 20, 1000, 0, 50, 40, 1000, 0])


def test_startup_lanes_with_swapped_sign(runs, tmp_path):
    # A lane read with the wrong sign ends below the floor and fails its row
    folder = copy_of(runs("startup.sp"), tmp_path)
    negate_columns(folder / "startup_tran.txt", ["i1", "i2", "i3", "i4"])
    values = figures("startup.py", folder, *STARTUP_ARGUMENTS)
    assert values["overshoot_pct"] == [1000.0] * 8
    assert values["ramp_t90_us"] == approx([4.6])


LANE_T90_US = [4.6, 3.5, 1000, 3.337647, 2.8, 0, 1000, 3.337647]
LANE_OVERSHOOT_PCT = [50, 40, 1000, 0, 25, 20, 1000, 0]
SOURCE_T90_US = [2.8, 3.44, 1000, 1.09, 20 / 11, 1.7, 6.4, 0.29]
SOURCE_OVERSHOOT_PCT = [0, 25, 1000, 20, 10, 50, 0, 0]


def by_segment(lanes, sources):
    # List the lanes and then the sources of the ramp segment, then those of the enable segment
    return lanes[:4] + sources[:4] + lanes[4:] + sources[4:]


def test_startup_sources(runs):
    values = figures("startup.py", runs("startup.sp"), "--sources", *STARTUP_ARGUMENTS)
    assert values == {
        "ramp_t90_us": approx([4.6]),
        "enable_t90_us": approx([2.8]),
        "lane_t90_us": approx(LANE_T90_US),
        "source_t90_us": approx(SOURCE_T90_US),
        "overshoot_pct": approx(by_segment(LANE_OVERSHOOT_PCT, SOURCE_OVERSHOOT_PCT)),
    }


def test_startup_sources_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("startup.sp"), tmp_path)
    reverse_lanes(folder / "startup_tran.txt")
    reverse_lanes(folder / "startup_tran.txt", measure.SOURCES)
    values = figures("startup.py", folder, "--sources", *STARTUP_ARGUMENTS)
    assert values["lane_t90_us"] == approx(reverse_segments(LANE_T90_US))
    assert values["source_t90_us"] == approx(reverse_segments(SOURCE_T90_US))
    assert values["overshoot_pct"] == approx(by_segment(reverse_segments(LANE_OVERSHOOT_PCT),
                                                        reverse_segments(SOURCE_OVERSHOOT_PCT)))


def test_startup_floor_applies_to_sources(runs):
    # Only source 3 ends above 50 uA, and only after enable
    arguments = STARTUP_ARGUMENTS[:-1] + ["50e-6"]
    values = figures("startup.py", runs("startup.sp"), "--sources", *arguments)
    assert values["source_t90_us"] == approx([1000] * 6 + [6.4, 1000])
    assert values["overshoot_pct"] == [1000.0] * 14 + [0.0, 1000.0]


def test_startup_sources_segments_swapped(runs):
    arguments = ["--ramp", "10e-6:20e-6", "--enable", "0:10e-6", "--floor", "5e-6"]
    values = figures("startup.py", runs("startup.sp"), "--sources", *arguments)
    assert values["source_t90_us"] == approx(SOURCE_T90_US[4:] + SOURCE_T90_US[:4])
    assert values["overshoot_pct"] == approx(by_segment(LANE_OVERSHOOT_PCT[4:] + LANE_OVERSHOOT_PCT[:4],
                                                        SOURCE_OVERSHOOT_PCT[4:] + SOURCE_OVERSHOOT_PCT[:4]))


def test_startup_source_with_swapped_sign(runs, tmp_path):
    folder = copy_of(runs("startup.sp"), tmp_path)
    negate_columns(folder / "startup_tran.txt", ["s2"])
    values = figures("startup.py", folder, "--sources", *STARTUP_ARGUMENTS)
    assert values["source_t90_us"] == approx([2.8, 1000, 1000, 1.09, 20 / 11, 1000, 6.4, 0.29])
    assert values["overshoot_pct"] == approx(by_segment(LANE_OVERSHOOT_PCT, [0, 1000, 1000, 20, 10, 1000, 0, 0]))


def test_ramp(runs):
    values = figures("ramp.py", runs("ramp.sp"), "--ramp-end", "10e-6", "--floor", "5e-6")
    assert values == {"slow_t90_us": approx([5.6])}


def test_ramp_settled_before_ramp_end(runs):
    values = figures("ramp.py", runs("ramp.sp"), "--ramp-end", "20e-6", "--floor", "5e-6")
    assert values == {"slow_t90_us": [0.0]}


def test_ramp_stuck_reference(runs):
    values = figures("ramp.py", runs("ramp_stuck.sp"), "--ramp-end", "10e-6", "--floor", "5e-6")
    assert values == {"slow_t90_us": [1000.0]}


def test_ramp_end_outside_data(runs):
    result = post("ramp.py", runs("ramp.sp"), "--ramp-end", "40e-6", "--floor", "5e-6")
    assert result.returncode != 0 and "outside" in result.stderr


BIAS_ARGUMENTS = ["--ramp", "0:20e-6", "--settled", "19e-6:20e-6", "--floor", "5e-6"]


def test_bias(runs):
    values = figures("bias.py", runs("bias.sp"), *BIAS_ARGUMENTS)
    assert values == {"ramp_t90_us": approx([4.96]), "im_ua": approx([21]), "ip_ua": approx([12.5]),
                      "r1_mv": approx([45])}


def test_bias_windows_swapped(runs):
    arguments = ["--ramp", "19e-6:20e-6", "--settled", "0:20e-6", "--floor", "5e-6"]
    values = figures("bias.py", runs("bias.sp"), *arguments)
    assert values["ramp_t90_us"] == [0.0] and values["im_ua"] != approx([21])


def test_bias_reference_below_floor(runs):
    arguments = ["--ramp", "0:20e-6", "--settled", "19e-6:20e-6", "--floor", "30e-6"]
    values = figures("bias.py", runs("bias.sp"), *arguments)
    assert values["ramp_t90_us"] == [1000.0] and values["im_ua"] == approx([21])


@pytest.mark.parametrize("column", ["iref", "ip", "r1"])
def test_bias_swapped_sign_fails(runs, tmp_path, column):
    folder = copy_of(runs("bias.sp"), tmp_path)
    negate_columns(folder / "bias_tran.txt", [column])
    result = post("bias.py", folder, *BIAS_ARGUMENTS)
    assert result.returncode != 0 and "not a positive" in result.stderr and result.stdout == ""


SUPPLY = [100 * 0.24 / 101.08, 100 * 2.4 / 86.8, 100 * 2.4 / 60.8, 0]


def test_supply(runs):
    assert figures("supply.py", runs("supply.sp")) == {"change_pct": approx(SUPPLY)}


def test_supply_named_columns(runs):
    values = figures("supply.py", runs("supply.sp"), "--columns", "i3,i1", "--figure", "ref_change_pct")
    assert values == {"ref_change_pct": approx([SUPPLY[2], SUPPLY[0]])}


def test_supply_unknown_column_fails(runs):
    result = post("supply.py", runs("supply.sp"), "--columns", "im")
    assert result.returncode != 0
    assert "im" in result.stderr


def test_supply_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("supply.sp"), tmp_path)
    reverse_lanes(folder / "supply_dc.txt")
    assert figures("supply.py", folder) == {"change_pct": approx(SUPPLY[::-1])}


SOURCE_SUPPLY = [100 * 0.48 / 52.16, 0, 100 * 4.8 / 81.6, 100 * 4.8 / 18.6]
SOURCE_SUPPLY_ARGUMENTS = ["--columns", "s1,s2,s3,s4", "--figure", "source_change_pct"]


def test_supply_sources(runs):
    values = figures("supply.py", runs("supply.sp"), *SOURCE_SUPPLY_ARGUMENTS)
    assert values == {"source_change_pct": approx(SOURCE_SUPPLY)}


def test_supply_sources_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("supply.sp"), tmp_path)
    reverse_lanes(folder / "supply_dc.txt", measure.SOURCES)
    values = figures("supply.py", folder, *SOURCE_SUPPLY_ARGUMENTS)
    assert values == {"source_change_pct": approx(SOURCE_SUPPLY[::-1])}


def test_supply_source_with_swapped_sign_fails(runs, tmp_path):
    folder = copy_of(runs("supply.sp"), tmp_path)
    negate_columns(folder / "supply_dc.txt", ["s3"])
    result = post("supply.py", folder, *SOURCE_SUPPLY_ARGUMENTS)
    assert result.returncode != 0 and "not positive" in result.stderr


ENABLE_WINDOWS = ["--full", "1e-6:2e-6", "--high", "3e-6:4e-6", "--low", "5e-6:6e-6", "--floor", "5e-6"]
ENABLE = {"vih_shift_pct": [0.5, 1, 0, 3], "vil_ua": [0.5]}


def test_enable(runs):
    values = figures("enable.py", runs("enable.sp"), *ENABLE_WINDOWS)
    assert values == {name: approx(expected) for name, expected in ENABLE.items()}


def test_enable_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("enable.sp"), tmp_path)
    reverse_lanes(folder / "enable_tran.txt")
    values = figures("enable.py", folder, *ENABLE_WINDOWS)
    assert values == {"vih_shift_pct": approx(ENABLE["vih_shift_pct"][::-1]), "vil_ua": approx(ENABLE["vil_ua"])}


def test_enable_levels_swapped(runs):
    # Taking VIH as the reference gives each shift over the other level
    windows = ["--full", "3e-6:4e-6", "--high", "1e-6:2e-6"] + ENABLE_WINDOWS[4:]
    values = figures("enable.py", runs("enable.sp"), *windows)
    assert values["vih_shift_pct"] == approx([100 * 0.5 / 100.5, 100 * 1.2 / 118.8, 0, 100 * 2.7 / 92.7])


@pytest.mark.parametrize("windows, message", [
    (["--full", "5e-6:6e-6", "--high", "3e-6:4e-6", "--low", "5e-6:6e-6"], "never started"),
    (["--full", "1e-6:2e-6", "--high", "3e-6:4e-6", "--low", "1e-6:2e-6"], "did not turn off"),
    (["--full", "1e-6:2e-6", "--high", "3e-6:4e-6", "--low", "5e-6:7e-6"], "outside"),
    (["--full", "1e-6:2e-6", "--high", "4e-6:3e-6", "--low", "5e-6:6e-6"], "reversed"),
    (["--full", "1e-6:2e-6", "--high", "3e-6:4e-6"], "--low"),
])
def test_enable_rejects_states_not_reached(runs, windows, message):
    result = post("enable.py", runs("enable.sp"), *windows, "--floor", "5e-6")
    assert result.returncode != 0 and message in result.stderr


def test_enable_lanes_with_swapped_sign(runs, tmp_path):
    folder = copy_of(runs("enable.sp"), tmp_path)
    negate_columns(folder / "enable_tran.txt", ["i2"])
    result = post("enable.py", folder, *ENABLE_WINDOWS)
    assert result.returncode != 0 and "lane i2" in result.stderr and "never started" in result.stderr


SOURCE_VIH_SHIFT_PCT = [2, 0.5, 0, 4]


def test_enable_sources(runs):
    values = figures("enable.py", runs("enable.sp"), "--sources", *ENABLE_WINDOWS)
    known = {**ENABLE, "source_vih_shift_pct": SOURCE_VIH_SHIFT_PCT}
    assert values == {name: approx(expected) for name, expected in known.items()}


def test_enable_sources_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("enable.sp"), tmp_path)
    reverse_lanes(folder / "enable_tran.txt", measure.SOURCES)
    values = figures("enable.py", folder, "--sources", *ENABLE_WINDOWS)
    assert values["source_vih_shift_pct"] == approx(SOURCE_VIH_SHIFT_PCT[::-1])
    assert values["vih_shift_pct"] == approx(ENABLE["vih_shift_pct"])


def test_enable_sources_levels_swapped(runs):
    windows = ["--full", "3e-6:4e-6", "--high", "1e-6:2e-6"] + ENABLE_WINDOWS[4:]
    values = figures("enable.py", runs("enable.sp"), "--sources", *windows)
    assert values["source_vih_shift_pct"] == approx([100 * 1 / 51, 100 * 0.2 / 39.8, 0, 100 * 1.2 / 28.8])


@pytest.mark.parametrize("name, value_of_row", [
    ("s2", lambda number, value: -value),
    ("s3", lambda number, value: 4.9e-6),
])
def test_enable_source_below_floor_fails(runs, tmp_path, name, value_of_row):
    folder = copy_of(runs("enable.sp"), tmp_path)
    rewrite_column(folder / "enable_tran.txt", name, value_of_row)
    result = post("enable.py", folder, "--sources", *ENABLE_WINDOWS)
    assert result.returncode != 0
    assert f"source {name}" in result.stderr and "never started" in result.stderr


def test_enable_source_on_at_vil_fails(runs, tmp_path):
    folder = copy_of(runs("enable.sp"), tmp_path)
    rewrite_column(folder / "enable_tran.txt", "s2", lambda number, value: 6e-6)
    result = post("enable.py", folder, "--sources", *ENABLE_WINDOWS)
    assert result.returncode != 0
    assert "source s2" in result.stderr and "did not turn off" in result.stderr


IQ_WINDOWS = ["--on", "1e-6:2e-6", "--off", "3e-6:4e-6"]


def test_iq(runs):
    values = figures("iq.py", runs("iq.sp"), *IQ_WINDOWS)
    assert values == {"iq_ua": approx([55]), "off_ua": approx([0.4])}


@pytest.mark.parametrize("subtract, expected", [
    ("s1,s2,s3,s4", [15, 0.22]),
    ("s4,s3,s2,s1", [15, 0.22]),
    ("s3,s1", [27, 0.34]),
    ("s4", [53, 0.38]),
    ("", [55, 0.4]),
])
def test_iq_subtracts_sources(runs, subtract, expected):
    values = figures("iq.py", runs("iq.sp"), "--subtract", subtract, *IQ_WINDOWS)
    assert values == {"iq_ua": approx(expected[:1]), "off_ua": approx(expected[1:])}


@pytest.mark.parametrize("subtract, message", [
    ("s1,s1", "repeat"),
    ("s1,s2,s3,s1", "repeat"),
    ("ivdd", "ivdd"),
    ("s2,ivdd", "ivdd"),
    ("s5", "lacks column s5"),
])
def test_iq_rejects_bad_subtract(runs, subtract, message):
    result = post("iq.py", runs("iq.sp"), "--subtract", subtract, *IQ_WINDOWS)
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""


@pytest.mark.parametrize("parameters, expected", [
    (None, [1.2, 1.0, 0.7, 100 * 0.5 / (2.9 / 3)]),
    ({"gcold=1.2m groom=1.0m ghot=0.7m": "gcold=0.7m groom=1.3m ghot=0.9m"}, [0.7, 1.3, 0.9, 100 * 0.6 / (2.9 / 3)]),
])
def test_gm(runs, parameters, expected):
    folder = runs("gm.sp", parameters, tag="b" if parameters else "")
    values = figures("gm.py", folder)
    assert values == {
        "gm_cold_ms": approx(expected[:1]),
        "gm_room_ms": approx(expected[1:2]),
        "gm_hot_ms": approx(expected[2:3]),
        "spread_pct": approx(expected[3:]),
    }


# Loop gain of ideal loops

def analytic_margin(loop_gain):
    # Bisect |T| = 1 on a log frequency axis
    low, high = 0.0, 9.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(loop_gain(10 ** middle)) > 1 else (low, middle)
    unity = 10 ** low
    return unity, 180 + math.degrees(cmath.phase(loop_gain(unity)))


def one_pole(f):
    return 1000 / (1 + 1j * f / 1e3)


def two_poles(f):
    return 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))


@pytest.mark.parametrize("name, loop_gain", [("one", one_pole), ("two", two_poles)])
def test_loop(runs, name, loop_gain):
    unity, margin = analytic_margin(loop_gain)
    values = figures("loop.py", runs(f"loop_{name}.sp"), name)
    assert values["pm_deg"] == pytest.approx([margin], abs=0.05)
    assert values[f"pm_{name}_deg"] == values["pm_deg"]
    assert values["ugf_mhz"] == pytest.approx([unity / 1e6], rel=1e-3)


def test_loop_several_names(runs, tmp_path):
    folder = tmp_path / "both"
    folder.mkdir()
    for name in ("one", "two"):
        shutil.copy(runs(f"loop_{name}.sp") / f"loop_{name}.txt", folder)
    values = figures("loop.py", folder, "one", "two")
    assert values["pm_deg"] == pytest.approx([analytic_margin(one_pole)[1], analytic_margin(two_poles)[1]], abs=0.05)
    assert sorted(values) == ["pm_deg", "pm_one_deg", "pm_two_deg", "ugf_mhz"]



def test_loop_apart_stays_out_of_pm_deg(runs, tmp_path):
    folder = tmp_path / "apart"
    folder.mkdir()
    for name in ("one", "two"):
        shutil.copy(runs(f"loop_{name}.sp") / f"loop_{name}.txt", folder)
    values = figures("loop.py", folder, "one", "--apart", "two")
    unity, margin = analytic_margin(two_poles)
    assert sorted(values) == ["pm_deg", "pm_one_deg", "pm_two_deg", "ugf_mhz", "ugf_two_mhz"]
    assert values["pm_deg"] == pytest.approx([analytic_margin(one_pole)[1]], abs=0.05)
    assert values["pm_two_deg"] == pytest.approx([margin], abs=0.05)
    assert values["ugf_two_mhz"] == pytest.approx([unity / 1e6], rel=1e-3)


@pytest.mark.parametrize("arguments", [[], ["one", "--apart", "one"]])
def test_loop_rejects_bad_names(runs, tmp_path, arguments):
    result = post("loop.py", runs("loop_one.sp"), *arguments)
    assert result.returncode != 0 and result.stderr and result.stdout == ""

@pytest.mark.xfail(strict=True, reason="Tian's loop gain, (y12 + y21) / (y11 + y22) in admittance terms, is symmetric "
                   "in the two probe nodes, so a probe facing backwards measures the same margin")
def test_loop_probed_backwards_differs(runs, tmp_path):
    folder = tmp_path / "both"
    folder.mkdir()
    shutil.copy(runs("loop_two.sp") / "loop_two.txt", folder)
    shutil.copy(runs("loop_back.sp") / "loop_back.txt", folder)
    result = post("loop.py", folder, "back")
    if result.returncode == 0:
        back = figures("loop.py", folder, "back")["pm_deg"][0]
        forward = figures("loop.py", folder, "two")["pm_deg"][0]
        assert abs(back - forward) > 1


def test_loop_probed_backwards_keeps_margin(runs, tmp_path):
    folder = tmp_path / "both"
    folder.mkdir()
    shutil.copy(runs("loop_two.sp") / "loop_two.txt", folder)
    shutil.copy(runs("loop_back.sp") / "loop_back.txt", folder)
    values = figures("loop.py", folder, "two", "back")
    assert values["pm_deg"] == pytest.approx([analytic_margin(two_poles)[1]] * 2, abs=0.05)


def test_loop_rejects_swapped_probe_columns(runs, tmp_path):
    folder = copy_of(runs("loop_two.sp"), tmp_path)
    path = folder / "loop_two.txt"
    header, *rest = path.read_text().splitlines()
    header = header.replace("vx_v", "tmp").replace("vy_v", "vx_v").replace("tmp", "vy_v")
    path.write_text("\n".join([header] + rest) + "\n")
    result = post("loop.py", folder, "two")
    assert result.returncode != 0 and "reversed" in result.stderr


LOOP_GAINS = {"one": one_pole, "two": two_poles, "back": two_poles}


def loop_folder(runs, tmp_path, names=("one", "two", "back")):
    folder = tmp_path / "loops"
    folder.mkdir()
    for name in names:
        shutil.copy(runs(f"loop_{name}.sp") / f"loop_{name}.txt", folder)
    return folder


def check_loops(values, figure, names):
    margins = [analytic_margin(LOOP_GAINS[name]) for name in names]
    assert values[f"pm_{figure}deg"] == pytest.approx([margin for _, margin in margins], abs=0.05)
    assert values[f"ugf_{figure}mhz"] == pytest.approx([unity / 1e6 for unity, _ in margins], rel=1e-3)


@pytest.mark.parametrize("names", [("one", "two"), ("two", "one")])
def test_loop_group(runs, tmp_path, names):
    values = figures("loop.py", loop_folder(runs, tmp_path), "--group", "source=" + ",".join(names))
    assert sorted(values) == ["pm_source_deg", "ugf_source_mhz"]
    check_loops(values, "source_", names)


def test_loop_group_beside_list_and_apart(runs, tmp_path):
    folder = loop_folder(runs, tmp_path)
    values = figures("loop.py", folder, "two", "--apart", "back", "--group", "source=one")
    assert sorted(values) == ["pm_back_deg", "pm_deg", "pm_source_deg", "pm_two_deg",
                              "ugf_back_mhz", "ugf_mhz", "ugf_source_mhz"]
    check_loops(values, "", ["two"])
    check_loops(values, "source_", ["one"])
    check_loops(values, "back_", ["back"])


def test_loop_two_groups(runs, tmp_path):
    folder = loop_folder(runs, tmp_path)
    values = figures("loop.py", folder, "--group", "fast=two,back", "--group", "slow=one")
    assert sorted(values) == ["pm_fast_deg", "pm_slow_deg", "ugf_fast_mhz", "ugf_slow_mhz"]
    check_loops(values, "fast_", ["two", "back"])
    check_loops(values, "slow_", ["one"])


@pytest.mark.parametrize("arguments, message", [
    (["one", "--group", "source=two,one"], "named twice"),
    (["--apart", "one", "--group", "source=one"], "named twice"),
    (["--group", "fast=two", "--group", "slow=one,two"], "two groups"),
    (["--group", "source=one,one"], "two groups"),
    (["--group", "source"], "FIGURE=NAME"),
    (["--group", "=one,two"], "FIGURE=NAME"),
    (["--group", "source="], "FIGURE=NAME"),
    (["--group", "source=,"], "FIGURE=NAME"),
    (["--group", "source-bank=one"], "FIGURE=NAME"),
    (["--group", "source=one;two"], "letters, digits and underscores"),
    (["--group", "source=three,one"], "loop_three.txt"),
])
def test_loop_rejects_bad_groups(runs, tmp_path, arguments, message):
    result = post("loop.py", loop_folder(runs, tmp_path), *arguments)
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""


def test_loop_group_figure_clashing_with_a_loop_fails(runs, tmp_path):
    result = post("loop.py", loop_folder(runs, tmp_path), "one", "--group", "one=two")
    assert result.returncode != 0 and result.stdout == "" and "also a loop's own figure" in result.stderr


COLLAPSE_ARGUMENTS = ["--settled", "1e-6:2e-6", "--collapse", "2e-6", "--release", "3e-6"]


def test_collapse(runs):
    values = figures("collapse.py", runs("collapse.sp"), *COLLAPSE_ARGUMENTS)
    assert values == {"victim_pct": approx([10, 7.5, 2.5]), "recover_us": approx([0.5])}


def test_collapse_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("collapse.sp"), tmp_path)
    reverse_lanes(folder / "collapse_tran.txt")
    values = figures("collapse.py", folder, *COLLAPSE_ARGUMENTS, "--lane", "4")
    assert values == {"victim_pct": approx([2.5, 7.5, 10]), "recover_us": approx([0.5])}


def test_collapse_of_another_lane(runs):
    # Lane 4 never leaves its band after the release, lane 1 is then a victim
    values = figures("collapse.py", runs("collapse.sp"), *COLLAPSE_ARGUMENTS, "--lane", "4")
    assert values == {"victim_pct": approx([100, 10, 7.5]), "recover_us": [0.0]}


def test_collapse_recovery_counts_from_the_release(runs):
    arguments = COLLAPSE_ARGUMENTS[:-1] + ["3.2e-6"]
    assert figures("collapse.py", runs("collapse.sp"), *arguments)["recover_us"] == approx([0.3])
    arguments = COLLAPSE_ARGUMENTS[:-1] + ["2.5e-6"]
    assert figures("collapse.py", runs("collapse.sp"), *arguments)["recover_us"] == approx([1.0])


def test_collapse_lane_that_never_recovers(runs):
    # Settled while collapsing, so lane 1 ends far outside its band
    arguments = ["--settled", "2e-6:2.1e-6", "--collapse", "2.1e-6", "--release", "3e-6"]
    assert figures("collapse.py", runs("collapse.sp"), *arguments)["recover_us"] == [1000.0]


@pytest.mark.parametrize("arguments", [
    ["--settled", "1e-6:2.5e-6", "--collapse", "2e-6", "--release", "3e-6"],
    ["--settled", "1e-6:2e-6", "--collapse", "3e-6", "--release", "2e-6"],
    ["--settled", "1e-6:2e-6", "--collapse", "2e-6", "--release", "6e-6"],
    ["--settled", "1e-6:2e-6", "--collapse", "2e-6", "--release", "3e-6", "--lane", "5"],
    ["--settled", "1e-6:2e-6", "--collapse", "2e-6"],
])
def test_collapse_rejects_bad_arguments(runs, arguments):
    result = post("collapse.py", runs("collapse.sp"), *arguments)
    assert result.returncode != 0 and result.stderr and result.stdout == ""


@pytest.mark.parametrize("end, victims, recover", [
    ("5e-6", [10, 7.5, 2.5], 0.5),
    ("3.6e-6", [10, 7.5, 2.5], 0.5),
    ("3.2e-6", [10, 7.5, 2.5], 1000),
    ("3.02e-6", [10, 5, 2.5], 1000),
])
def test_collapse_judged_to_an_end(runs, end, victims, recover):
    values = figures("collapse.py", runs("collapse.sp"), *COLLAPSE_ARGUMENTS, "--end", end)
    assert values == {"victim_pct": approx(victims), "recover_us": approx([recover])}


COLLAPSE_SOURCE_ARGUMENTS = ["--table", "collapse_source.txt", "--prefix", "source_",
                             "--settled", "3.5e-6:4e-6", "--collapse", "4e-6", "--release", "4.3e-6"]


def test_collapse_sources(runs):
    values = figures("collapse.py", runs("collapse.sp"), *COLLAPSE_SOURCE_ARGUMENTS)
    assert values == {"source_victim_pct": approx([5, 6, 3]), "source_recover_us": approx([0.4])}


def test_collapse_sources_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("collapse.sp"), tmp_path)
    reverse_lanes(folder / "collapse_source.txt")
    values = figures("collapse.py", folder, *COLLAPSE_SOURCE_ARGUMENTS, "--lane", "4")
    assert values == {"source_victim_pct": approx([3, 6, 5]), "source_recover_us": approx([0.4])}


@pytest.mark.parametrize("end, victims, recover", [
    ("4.6e-6", [5, 6, 3], 1000),
    ("4.32e-6", [5, 2.4, 3], 1000),
])
def test_collapse_sources_judged_to_an_end(runs, end, victims, recover):
    values = figures("collapse.py", runs("collapse.sp"), *COLLAPSE_SOURCE_ARGUMENTS, "--end", end)
    assert values == {"source_victim_pct": approx(victims), "source_recover_us": approx([recover])}


@pytest.mark.parametrize("options, message", [
    (["--prefix", "source-"], "letters and underscores"),
    (["--prefix", "source_1_"], "letters and underscores"),
    (["--prefix", "source._"], "letters and underscores"),
    (["--prefix", "source _"], "letters and underscores"),
    (["--end", "4.2e-6"], "out of order"),
    (["--end", "4.3e-6"], "out of order"),
    (["--end", "5.1e-6"], "out of order"),
    (["--table", "collapse_sources.txt"], "collapse_sources.txt"),
])
def test_collapse_sources_reject_bad_options(runs, options, message):
    result = post("collapse.py", runs("collapse.sp"), *COLLAPSE_SOURCE_ARGUMENTS, *options)
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""

# Noise, supply coupling and output admittance

FOUR_KT = 4 * 1.38064852e-23 * 300.15


def noise_density_pa(*resistances):
    return 1e12 * math.sqrt(FOUR_KT * sum(1 / r for r in resistances))


NOISE_LANE_UA = 1e6 * (1 / 10e3 + 1 / 20e3 + 1 / 40e3)
NOISE_SOURCE_UA = 1e6 * (1 / 5e3 + 1 / 50e3)
NOISE = {
    **{f"noise_{suffix}_pa": [noise_density_pa(10e3, 20e3, 40e3)] for suffix in ("10k", "1m", "100m")},
    "noise_pct": [100 * noise_density_pa(10e3, 20e3, 40e3) * 1e-12 * math.sqrt(1e9 - 1e3) / (NOISE_LANE_UA * 1e-6)],
    "noise_top_pct": [100 * 4 / 7],
    **{f"source_noise_{suffix}_pa": [noise_density_pa(5e3, 50e3)] for suffix in ("10k", "1m", "100m")},
    "source_noise_pct": [100 * noise_density_pa(5e3, 50e3) * 1e-12 * math.sqrt(1e9 - 1e3) / (NOISE_SOURCE_UA * 1e-6)],
    "source_noise_top_pct": [100 * 10 / 11],
}


def test_noise(runs):
    values = figures("noise.py", runs("noise.sp"))
    assert values == {name: approx(expected) for name, expected in NOISE.items()}


def test_noise_names_the_largest_contributors(runs):
    result = post("noise.py", runs("noise.sp"))
    lines = [line for line in result.stderr.splitlines() if "share at 1 MHz" in line]
    assert lines[:3] == ["noise share at 1 MHz: 57.1 % r1", "noise share at 1 MHz: 28.6 % r2",
                         "noise share at 1 MHz: 14.3 % r3"]
    assert lines[5:7] == ["source_noise share at 1 MHz: 90.9 % r5", "source_noise share at 1 MHz: 9.1 % r4"]


def test_noise_with_outputs_swapped(runs, tmp_path):
    # Lane and source data exchanged, so every figure moves to the other name
    folder = copy_of(runs("noise.sp"), tmp_path)
    for lane, source in (("noise_lane.txt", "noise_source.txt"), ("noise_lane_1m.raw", "noise_source_1m.raw")):
        text = (folder / lane).read_text()
        (folder / lane).write_text((folder / source).read_text())
        (folder / source).write_text(text)
    values = figures("noise.py", folder)
    assert values["noise_top_pct"] == approx([100 * 10 / 11])
    assert values["source_noise_top_pct"] == approx([100 * 4 / 7])
    assert values["noise_1m_pa"] == approx([noise_density_pa(5e3, 50e3)])


@pytest.mark.parametrize("tag, old, new, message", [
    ("_lin", "noise v(NLANE) VIN dec 10 1k 1g", "noise v(NLANE) VIN dec 10 1k 100meg", "outside the sweep"),
    ("_band", "noise v(NSOURCE) VIN dec 10 1k 1g", "noise v(NSOURCE) VIN dec 10 10k 1g", "outside the sweep"),
    ("_point", "noise v(NLANE) VIN lin 1 1meg 1meg 1", "noise v(NLANE) VIN lin 1 2meg 2meg 1", "not 1 MHz"),
    ("_sign", "let lane = i(VO1)", "let lane = -i(VO1)", "not a positive current"),
])
def test_noise_rejects_wrong_runs(runs, tag, old, new, message):
    result = post("noise.py", runs("noise.sp", {old: new}, tag=tag))
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr, result.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "2 points"),
    (lambda text: text.replace("\tonoise_r2\t", "\tonoise_r2 "), "garbled"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "values for"),
    (lambda text: text.replace("Values:", "Valuse:"), "no Values"),
    (lambda text: text.replace("onoise_spectrum", "onoise_spectra"), "no positive onoise_spectrum"),
])
def test_noise_rejects_damaged_summary(runs, tmp_path, damage, message):
    folder = copy_of(runs("noise.sp"), tmp_path)
    path = folder / "noise_lane_1m.raw"
    path.write_text(damage(path.read_text()))
    result = post("noise.py", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "noise_lane_1m.raw" in result.stderr and message in result.stderr, result.stderr


def test_noise_rejects_summary_that_does_not_add_up(runs, tmp_path):
    # One device's own total cut to half, as a misread generator would give
    folder = copy_of(runs("noise.sp"), tmp_path)
    path = folder / "noise_lane_1m.raw"
    lines = path.read_text().splitlines()
    index = next(int(line.split("\t")[1]) for line in lines if line.split("\t")[2:3] == ["onoise_r1"])
    values = lines.index("Values:") + 1 + index
    field = lines[values].split()[-1]
    lines[values] = lines[values].replace(field, f"{float(field) / 2:.10e}")
    path.write_text("\n".join(lines) + "\n")
    result = post("noise.py", folder)
    assert result.returncode != 0 and "add up" in result.stderr, result.stderr


@pytest.mark.parametrize("name", ["noise_op.txt", "noise_lane.txt", "noise_source.txt"])
@pytest.mark.parametrize("damage", ["missing file", "non-numeric", "missing column"])
def test_noise_rejects_damaged_table(runs, tmp_path, name, damage):
    folder = copy_of(runs("noise.sp"), tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    if damage == "missing file":
        path.unlink()
    elif damage == "non-numeric":
        lines[1] = lines[1].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join([lines[0].replace(lines[0].split()[-1], "spare")] + lines[1:]) + "\n")
    result = post("noise.py", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert name in result.stderr.strip().splitlines()[-1], result.stderr


def test_noise_missing_summary_fails(runs, tmp_path):
    folder = copy_of(runs("noise.sp"), tmp_path)
    (folder / "noise_source_1m.raw").unlink()
    result = post("noise.py", folder)
    assert result.returncode != 0 and "noise_source_1m.raw: file is missing" in result.stderr


COUPLING_LANES = [[math.hypot(1, 2 * math.pi * frequency * 1e-6), 2, 0.5, 4] for frequency in (1e3, 1e6, 1e8, 1e9)]


@pytest.mark.parametrize("tag, replace, ratio", [
    ("", {}, 1.0),
    ("_hot", {"VB B 0 0.25 ac 1": "VB B 0 0.25 ac 1\n.temp 105"}, 1.0),
    ("_quiet", {"R1 A 0 12k": "R1 A 0 12k noisy=0\nR2 A 0 48k"}, 0.2),
])
def test_rppd_noise_ratio(runs, tag, replace, ratio):
    values = figures("rppd.py", runs("rppd.sp", replace, tag=tag))
    resistance = 12.0 if tag != "_quiet" else 12.0 * 48 / 60
    assert values == {"resistance_kohm": approx([resistance]), "noise_ratio": approx([ratio])}


@pytest.mark.parametrize("tag, old, new, message", [
    ("_sign", "let current = i(VA)", "let current = -i(VA)", "must both be positive"),
    ("_kelvin", "let celsius = v(TEMP)", "let celsius = v(TEMP) + 273.15", "not a circuit temperature"),
    ("_band", "noise v(OUT) VB dec 10 1meg 1g", "noise v(OUT) VB dec 10 1meg 10meg", "outside the sweep"),
])
def test_rppd_rejects_wrong_runs(runs, tag, old, new, message):
    result = post("rppd.py", runs("rppd.sp", {old: new}, tag=tag))
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""


def test_coupling(runs):
    values = figures("coupling.py", runs("coupling.sp"))
    for (suffix, lanes) in zip(("1k", "1m", "100m", "1g"), COUPLING_LANES):
        assert values[f"coupling_{suffix}_ua_v"] == approx(lanes), suffix
        assert values[f"source_coupling_{suffix}_ua_v"] == approx([10]), suffix
    assert len(values) == 8


def test_coupling_lanes_in_reverse_order(runs, tmp_path):
    folder = copy_of(runs("coupling.sp"), tmp_path)
    reverse_lanes(folder / "coupling_ac.txt")
    values = figures("coupling.py", folder)
    assert values["coupling_1m_ua_v"] == approx(COUPLING_LANES[1][::-1])


def test_coupling_rejects_short_sweep(runs):
    result = post("coupling.py", runs("coupling.sp", {"ac dec 10 1k 1g": "ac dec 10 1k 100meg"}, tag="_short"))
    assert result.returncode != 0 and "outside the sweep" in result.stderr and result.stdout == ""


COUT = {"cout_100m_ff": [80], "cout_1g_ff": [80], "gout_1g_us": [100],
        "source_cout_100m_ff": [45], "source_cout_1g_ff": [45], "source_gout_1g_us": [1]}


def test_cout(runs):
    assert figures("cout.py", runs("cout.sp")) == {name: approx(expected) for name, expected in COUT.items()}


def test_cout_outputs_swapped(runs, tmp_path):
    folder = copy_of(runs("cout.sp"), tmp_path)
    text = (folder / "cout_lane.txt").read_text()
    (folder / "cout_lane.txt").write_text((folder / "cout_source.txt").read_text())
    (folder / "cout_source.txt").write_text(text)
    values = figures("cout.py", folder)
    assert values["cout_1g_ff"] == approx([45]) and values["source_gout_1g_us"] == approx([100])


def test_cout_probe_the_wrong_way_round_fails(runs):
    result = post("cout.py", runs("cout.sp", {"let yim = imag(-i(VO1))": "let yim = imag(i(VO1))"}, tag="_sign"))
    assert result.returncode != 0 and "not a capacitance" in result.stderr and result.stdout == ""


def test_cout_rejects_short_sweep(runs):
    result = post("cout.py", runs("cout.sp", {"ac dec 10 1meg 10g": "ac dec 10 1meg 500meg"}, tag="_short"))
    assert result.returncode != 0 and "outside the sweep" in result.stderr and result.stdout == ""


# Missing and garbled input

SCRIPTS = {
    "sink.py": ([], {"sink_ac.txt": ["frequency", "i1", "i2", "i3", "i4"],
                     "sink_dc.txt": ["v-sweep", "i1", "i2", "i3", "i4"]}),
    "top.py": (["--static", "0:1e-9", "--data", "1e-9:2e-9"], {"top_tran.txt": ["time", "i1", "i2", "i3", "i4"]}),
    "startup.py": (["--ramp", "0:1e-9", "--enable", "1e-9:2e-9", "--floor", "5e-6"],
                   {"startup_tran.txt": ["time", "iref", "i1", "i2", "i3", "i4"]}),
    "ramp.py": (["--ramp-end", "1e-9", "--floor", "5e-6"], {"ramp_tran.txt": ["time", "iref"]}),
    "bias.py": (["--ramp", "0:1e-9", "--settled", "1e-9:2e-9", "--floor", "5e-6"],
                {"bias_tran.txt": ["time", "iref", "ip", "r1"]}),
    "enable.py": (["--full", "0:1e-9", "--high", "1e-9:2e-9", "--low", "1e-9:2e-9", "--floor", "5e-6"],
                  {"enable_tran.txt": ["time", "i1", "i2", "i3", "i4", "ivdd"]}),
    "source.py": ([], {"source_ac.txt": ["frequency", "i1", "i2", "i3", "i4"],
                       "source_dc_down.txt": ["v-sweep", "i1", "i2", "i3", "i4"],
                       "source_dc_up.txt": ["v-sweep", "i1", "i2", "i3", "i4"],
                       "source_knee.txt": ["v-sweep", "ik", "h1", "h2", "h3", "h4"]}),
    "supply.py": ([], {"supply_dc.txt": ["v-sweep", "i1", "i2", "i3", "i4"]}),
    "iq.py": (["--on", "0:1e-9", "--off", "1e-9:2e-9"], {"iq_tran.txt": ["time", "ivdd"]}),
    "collapse.py": (["--settled", "0:0.5e-9", "--collapse", "0.5e-9", "--release", "1e-9"],
                    {"collapse_tran.txt": ["time", "i1", "i2", "i3", "i4"]}),
    "gm.py": ([], {f"gm_{corner}.txt": ["frequency", "gm"] for corner in ("cold", "room", "hot")}),
    "rppd.py": ([], {"rppd_op.txt": ["bias", "current", "celsius"], "rppd_noise.txt": ["frequency", "onoise_spectrum"]}),
    "coupling.py": ([], {"coupling_ac.txt": ["frequency", "i1", "i2", "i3", "i4", "s1"]}),
    "cout.py": ([], {"cout_lane.txt": ["frequency", "yre", "yim"], "cout_source.txt": ["frequency", "yre", "yim"]}),
    "loop.py": (["probe"], {"loop_probe.txt": ["frequency"] + [f"{signal}_{part}" for signal in
                            ("vx_v", "vy_v", "ip_v", "vx_i", "vy_i", "ip_i") for part in ("re", "im")]}),
}

# Run the same scripts with the options that read the sources, whose columns end each header
SOURCE_OPTIONS = {
    "top.py": (["--sources", "--static", "0:1e-9", "--data", "1e-9:2e-9"],
               {"top_tran.txt": ["time", *measure.LANES, *measure.SOURCES, *measure.HEADROOMS]}),
    "startup.py": (["--sources", "--ramp", "0:1e-9", "--enable", "1e-9:2e-9", "--floor", "5e-6"],
                   {"startup_tran.txt": ["time", "iref", *measure.LANES, *measure.SOURCES]}),
    "enable.py": (["--sources", "--full", "0:1e-9", "--high", "1e-9:2e-9", "--low", "1e-9:2e-9", "--floor", "5e-6"],
                  {"enable_tran.txt": ["time", *measure.LANES, "ivdd", *measure.SOURCES]}),
    "supply.py": (SOURCE_SUPPLY_ARGUMENTS, {"supply_dc.txt": ["v-sweep", *measure.LANES, *measure.SOURCES]}),
    "iq.py": (["--subtract", "s1,s2,s3,s4", "--on", "0:1e-9", "--off", "1e-9:2e-9"],
              {"iq_tran.txt": ["time", "ivdd", *measure.SOURCES]}),
    "collapse.py": (["--table", "collapse_source.txt", "--prefix", "source_", "--settled", "0:0.5e-9",
                     "--collapse", "0.5e-9", "--release", "1e-9", "--end", "1.5e-9"],
                    {"collapse_source.txt": ["time", *measure.LANES]}),
    "loop.py": (["--group", "source=probe"], SCRIPTS["loop.py"][1]),
}

DAMAGE = ["missing file", "missing column", "non-numeric", "truncated", "non-finite", "header only"]


def write_table(path, header, damage):
    rows = [[f"{0.5e-9 * row:.7e}"] + [f"{1e-5 * (column + 1):.7e}" for column in range(len(header) - 1)]
            for row in range(5)]
    if damage == "missing column":
        header = header[:-1] + ["spare"]
    if damage == "non-numeric":
        rows[2][-1] = "1.0e-O5"
    if damage == "truncated":
        rows[-1] = rows[-1][:len(header) // 2]
    if damage == "non-finite":
        rows[1][1] = "nan"
    if damage == "header only":
        rows = []
    path.write_text("\n".join(" ".join(fields) for fields in [header] + rows) + "\n")


def check_damage(tmp_path, script, arguments, files, damage):
    for broken in files:
        folder = tmp_path / broken
        folder.mkdir()
        for name, header in files.items():
            if name == broken and damage == "missing file":
                continue
            write_table(folder / name, header, damage if name == broken else "")
        result = post(script, folder, *arguments)
        assert result.returncode != 0, f"{broken}: {result.stdout}"
        error = result.stderr.strip().splitlines()[-1]
        assert error.startswith("error:") and broken in error, result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("damage", DAMAGE)
@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_damaged_input_fails(tmp_path, script, damage):
    check_damage(tmp_path, script, *SCRIPTS[script], damage)


@pytest.mark.parametrize("damage", DAMAGE)
@pytest.mark.parametrize("script", sorted(SOURCE_OPTIONS))
def test_damaged_input_with_source_options_fails(tmp_path, script, damage):
    check_damage(tmp_path, script, *SOURCE_OPTIONS[script], damage)


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_unset_folder_fails(script):
    result = post(script, None, *SCRIPTS[script][0])
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# Drop or garble one source column of each known-answer case
SOURCE_CASES = {
    "top.py": ("top.sp", "top_tran.txt", ["--sources", *TOP_WINDOWS], ["s3", "h2"]),
    "startup.py": ("startup.sp", "startup_tran.txt", ["--sources", *STARTUP_ARGUMENTS], ["s1", "s4"]),
    "enable.py": ("enable.sp", "enable_tran.txt", ["--sources", *ENABLE_WINDOWS], ["s2"]),
    "supply.py": ("supply.sp", "supply_dc.txt", SOURCE_SUPPLY_ARGUMENTS, ["s4"]),
    "iq.py": ("iq.sp", "iq_tran.txt", ["--subtract", "s1,s2,s3,s4", *IQ_WINDOWS], ["s3"]),
    "collapse.py": ("collapse.sp", "collapse_source.txt", COLLAPSE_SOURCE_ARGUMENTS, ["i2"]),
    "loop.py": ("loop_two.sp", "loop_two.txt", ["--group", "source=two"], ["ip_v_im"]),
}
BROKEN_SOURCE_COLUMNS = [(script, column) for script, case in sorted(SOURCE_CASES.items()) for column in case[3]]


@pytest.mark.parametrize("script, column", BROKEN_SOURCE_COLUMNS)
def test_source_options_reject_missing_column(runs, tmp_path, script, column):
    deck, table, arguments, _ = SOURCE_CASES[script]
    folder = copy_of(runs(deck), tmp_path)
    drop_column(folder / table, column)
    result = post(script, folder, *arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert table in result.stderr and f"lacks column {column}" in result.stderr


@pytest.mark.parametrize("script, column", BROKEN_SOURCE_COLUMNS)
def test_source_options_reject_garbled_value(runs, tmp_path, script, column):
    deck, table, arguments, _ = SOURCE_CASES[script]
    folder = copy_of(runs(deck), tmp_path)
    garble_value(folder / table, column)
    result = post(script, folder, *arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert table in result.stderr and "non-numeric" in result.stderr
