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
PLOTS = ["iv", "rout", "startup", "spread", "layout"]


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
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--layout", str(run / "array.png"),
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


def test_missing_layout_picture_fails(run, tmp_path):
    (run / "array.png").unlink()
    assert "array picture is missing" in failure(run, tmp_path)


def test_garbled_layout_picture_fails(run, tmp_path):
    (run / "array.png").write_text("not a picture\n")
    assert "not a readable PNG" in failure(run, tmp_path)


def test_missing_out_folder_fails(tmp_path):
    result = plot(tmp_path / "nothing", tmp_path / "plots")
    assert result.returncode != 0
    assert "out folder is missing" in result.stderr


def test_unknown_plot_fails(run, tmp_path):
    assert "unknown plot" in failure(run, tmp_path, "--only", "bode")
