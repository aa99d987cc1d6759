# The datasheet's plot script on a small out folder of known figures

import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "doc" / "plots.py"

ROUT_MOHM = {"tt": [10, 20, 40, 5], "slow_cold": [20, 40, 80, 10], "fast_hot": [5, 10, 20, 2.5]}
LANE_SIGMA_PCT = [1, 3, 2, 0]
SIGMA_PCT = math.sqrt(28 / 11)
PLOTS = ["iv", "rout", "startup", "spread", "layout", "layout_bias", "layout_bank", "noise", "coupling", "cout"]

# Lane 1 and source 1 at each corner, as make_run.py writes them
FREQUENCY_FIGURES = {
    "noise_1m_{}_pa": {"tt": (20, 25), "slow_cold": (10, 15), "fast_hot": (40, 35)},
    "coupling_1m_{}_ua_v": {"tt": (3, 7), "slow_cold": (2, 4.5), "fast_hot": (5, 9)},
    "cout_1g_{}_ff": {"tt": (80, 100), "slow_cold": (70, 85), "fast_hot": (90, 120)},
}

# Frequency bench files, each with a column that the plots need
FREQUENCY_FILES = [
    ("spec/noise/tt/noise_lane.txt", "onoise_spectrum"),
    ("spec/noise/fast_hot/noise_source.txt", "onoise_spectrum"),
    ("spec/coupling/slow_cold/coupling_ac.txt", "i1"),
    ("spec/coupling/fast_hot/coupling_ac.txt", "s1"),
    ("spec/cout/tt/cout_lane.txt", "yim"),
    ("spec/cout/slow_cold/cout_source.txt", "yim"),
]


@pytest.fixture(scope="module")
def source(tmp_path_factory):
    target = tmp_path_factory.mktemp("plots_run")
    result = subprocess.run([sys.executable, str(CASES / "make_run.py"), str(target)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return target


@pytest.fixture
def run(source, tmp_path):
    # A fresh copy for each test, which may garble it
    target = tmp_path / "run"
    shutil.copytree(source, target)
    return target


def plot(run, output, *arguments):
    environment = dict(os.environ, OMP_NUM_THREADS="1", MPLBACKEND="Agg", MPLCONFIGDIR=str(output / "mpl"))
    pictures = ["--layout", str(run / "array.png"), "--layout-bias", str(run / "bias.png"),
                "--layout-bank", str(run / "bank.png")]
    return subprocess.run([sys.executable, str(SCRIPT), str(run), *pictures,
                           "--output", str(output), "--samples", "3", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values.setdefault(name, []).append(float(number))
    return values


def written(output):
    return sorted(path.stem for path in output.glob("*.png"))


def rewrite_rows(path, change):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    change(rows)
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def reverse_columns(path, names):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    columns = [rows[0].index(name) for name in names]
    for row in rows[1:]:
        values = [row[index] for index in columns]
        for index, value in zip(columns, reversed(values)):
            row[index] = value
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def test_known_figures_and_every_plot(run, tmp_path):
    output = tmp_path / "plots"
    result = plot(run, output)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    for corner, routs in ROUT_MOHM.items():
        assert values[f"rout_{corner}_mohm"] == pytest.approx(routs, rel=1e-5), corner
    assert values["lane_sigma_pct"] == pytest.approx(LANE_SIGMA_PCT, abs=1e-6)
    assert values["sigma_pct"] == pytest.approx([SIGMA_PCT], rel=1e-5)
    for name, corners in FREQUENCY_FIGURES.items():
        for corner, (lane, source) in corners.items():
            assert values[name.format(corner)] == pytest.approx([lane], rel=1e-5), name.format(corner)
            assert values["source_" + name.format(corner)] == pytest.approx([source], rel=1e-5), name.format(corner)
    assert written(output) == sorted(PLOTS)
    for path in output.glob("*.png"):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", path.name
        assert path.stat().st_size < 200_000, path.name


def test_lanes_in_reverse_order(run, tmp_path):
    for corner in ROUT_MOHM:
        reverse_columns(run / "spec" / "model" / corner / "sink_rout.txt", ["r1", "r2", "r3", "r4"])
    for number in (1, 2, 3):
        reverse_columns(run / "spec" / "sink" / f"slow_cold_sample_{number}" / "sink_dc.txt",
                        ["i1", "i2", "i3", "i4"])
    result = plot(run, tmp_path / "plots", "--only", "rout,spread")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    for corner, routs in ROUT_MOHM.items():
        assert values[f"rout_{corner}_mohm"] == pytest.approx(routs[::-1], rel=1e-5), corner
    assert values["lane_sigma_pct"] == pytest.approx(LANE_SIGMA_PCT[::-1], abs=1e-6)
    assert written(tmp_path / "plots") == ["rout", "spread"]


def test_frequency_plots_alone(run, tmp_path):
    output = tmp_path / "plots"
    result = plot(run, output, "--only", "noise,coupling,cout")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert len(values) == 2 * 3 * len(FREQUENCY_FIGURES)
    assert written(output) == ["coupling", "cout", "noise"]
    for name in ("noise", "coupling", "cout"):
        picture = output / f"{name}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", name
        assert picture.stat().st_size < 100_000, name


def test_lane_and_source_columns_swapped(run, tmp_path):
    for corner in ROUT_MOHM:
        reverse_columns(run / "spec" / "coupling" / corner / "coupling_ac.txt", ["i1", "s1"])
    result = plot(run, tmp_path / "plots", "--only", "coupling")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    for corner, (lane, source) in FREQUENCY_FIGURES["coupling_1m_{}_ua_v"].items():
        assert values[f"coupling_1m_{corner}_ua_v"] == pytest.approx([source], rel=1e-5), corner
        assert values[f"source_coupling_1m_{corner}_ua_v"] == pytest.approx([lane], rel=1e-5), corner


def failure(run, tmp_path, *arguments):
    output = tmp_path / "plots"
    result = plot(run, output, *arguments)
    assert result.returncode != 0, result.stdout
    # Every file is read before any plot is drawn
    assert written(output) == []
    return result.stderr


def test_missing_rout_file_fails(run, tmp_path):
    (run / "spec" / "model" / "fast_hot" / "sink_rout.txt").unlink()
    assert "fast_hot/sink_rout.txt: file is missing" in failure(run, tmp_path)


def test_garbled_model_table_fails(run, tmp_path):
    path = run / "spec" / "model" / "tt" / "model_iv.txt"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "non-numeric" in failure(run, tmp_path)


def test_model_table_without_model_column_fails(run, tmp_path):
    path = run / "spec" / "model" / "slow_cold" / "model_iv.txt"
    path.write_text(path.read_text().replace(" model\n", " fit\n", 1))
    assert "lacks column model" in failure(run, tmp_path)


def test_sink_current_of_wrong_sign_fails(run, tmp_path):
    path = run / "spec" / "model" / "fast_hot" / "model_iv.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        row[2] = row[2].lstrip("-") if row[2].startswith("-") else "-" + row[2]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert "not a positive sink current" in failure(run, tmp_path)


def test_short_rout_sweep_fails(run, tmp_path):
    path = run / "spec" / "model" / "tt" / "sink_rout.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    assert "not 0.3 to 1.05" in failure(run, tmp_path)


def test_missing_sample_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "sink" / "slow_cold_sample_2")
    assert "samples 1 to 3 expected" in failure(run, tmp_path)


def test_startup_files_on_different_time_points_fail(run, tmp_path):
    path = run / "spec" / "startup" / "tt" / "startup_vdd.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    assert "differ in their time points" in failure(run, tmp_path)


def missing(path, column):
    path.unlink()
    return "file is missing"


def garbled(path, column):
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    return "non-numeric"


def without_column(path, column):
    lines = path.read_text().splitlines()
    lines[0] = " ".join("other" if name == column else name for name in lines[0].split())
    path.write_text("\n".join(lines) + "\n")
    return f"lacks column {column}"


def short(path, column):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    return "Hz, not"


def unordered(path, column):
    rewrite_rows(path, lambda rows: rows.insert(10, rows.pop(12)))
    return "not positive and strictly increasing"


@pytest.mark.parametrize("damage", [missing, garbled, without_column, short, unordered], ids=lambda damage: damage.__name__)
@pytest.mark.parametrize(("name", "column"), FREQUENCY_FILES, ids=[name for name, _ in FREQUENCY_FILES])
def test_damaged_frequency_file_fails(run, tmp_path, name, column, damage):
    expected = damage(run / name, column)
    error = failure(run, tmp_path)
    assert name in error and expected in error, error


def test_zero_noise_density_fails(run, tmp_path):
    def zero(rows):
        rows[40][1] = "0"
    rewrite_rows(run / "spec" / "noise" / "slow_cold" / "noise_source.txt", zero)
    assert "noise_source.txt: onoise_spectrum holds a noise density that is not positive" in failure(run, tmp_path)


def test_negative_coupling_fails(run, tmp_path):
    def negative(rows):
        rows[5][1] = "-" + rows[5][1]
    rewrite_rows(run / "spec" / "coupling" / "tt" / "coupling_ac.txt", negative)
    assert "coupling_ac.txt: i1 holds a magnitude that is not positive" in failure(run, tmp_path)


def test_reversed_admittance_fails(run, tmp_path):
    def reverse(rows):
        for row in rows[1:]:
            row[2] = "-" + row[2]
    rewrite_rows(run / "spec" / "cout" / "fast_hot" / "cout_lane.txt", reverse)
    assert "fast_hot/cout_lane.txt: capacitance is -90 fF" in failure(run, tmp_path)


@pytest.mark.parametrize("cell", ["array", "bias", "bank"])
def test_missing_layout_picture_fails(run, tmp_path, cell):
    (run / f"{cell}.png").unlink()
    assert f"{cell}.png: {cell} picture is missing" in failure(run, tmp_path)


def test_garbled_layout_picture_fails(run, tmp_path):
    (run / "array.png").write_text("not a picture\n")
    assert "not a readable PNG" in failure(run, tmp_path)


def test_missing_out_folder_fails(tmp_path):
    result = plot(tmp_path / "nothing", tmp_path / "plots")
    assert result.returncode != 0
    assert "out folder is missing" in result.stderr


def test_unknown_plot_fails(run, tmp_path):
    assert "unknown plot" in failure(run, tmp_path, "--only", "bode")
