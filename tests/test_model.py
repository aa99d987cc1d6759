# Model bench, its fit and the model's testbench on known answers

import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import printed

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "model.py"
POST = ROOT / "benches" / "post" / "model.py"

# The known macro of tests/cases/model_macro.spice
LANE_I0 = [90e-6, 100e-6, 110e-6, 120e-6]
R_LANE = 20e6
V_KNEE = 0.06
K_VDD = 0.05
LEAKAGE_UA = [0.01, 0.02, 0.03, 0.04]


def lane_current(i0, v):
    return (i0 + (v - 0.6) / R_LANE) * math.tanh(v / V_KNEE) / math.tanh(0.6 / V_KNEE)


def knee_mv():
    # Bisect each lane for 99 % of its 0.6 V current
    knees = []
    for i0 in LANE_I0:
        low, high = 0.0, 0.6
        for _ in range(60):
            middle = (low + high) / 2
            if lane_current(i0, middle) < 0.99 * i0:
                low = middle
            else:
                high = middle
        knees.append(low)
    return 1000 * sum(knees) / len(knees)


def rout_mohm():
    # Average the small-signal conductance at 0.6 V, knee slope included
    slope = 1 / (V_KNEE * math.cosh(0.6 / V_KNEE) ** 2 * math.tanh(0.6 / V_KNEE))
    conductances = [1 / R_LANE + i0 * slope for i0 in LANE_I0]
    return len(conductances) / sum(conductances) / 1e6


MEAN_I0 = sum(LANE_I0) / 4
KNOWN = {
    "i0_ua": [MEAN_I0 * 1e6],
    "rout_mohm": [rout_mohm()],
    "knee_mv": [knee_mv()],
    "supply_pct_per_v": [100 * K_VDD],
    "off_ua": LEAKAGE_UA,
}
ERROR_PCT = [100 * abs(MEAN_I0 - i0) / i0 for i0 in LANE_I0]
TOLERANCE = {"i0_ua": 1e-5, "rout_mohm": 1e-4, "knee_mv": 5e-3, "supply_pct_per_v": 1e-4, "off_ua": 1e-3}


def environment(folder):
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "model_header.spice"),
                SIGNOFF_NETLIST=str(folder / "model_macro.spice"), SIGNOFF_VDD="1.2", OMP_NUM_THREADS="1")


parse = printed.figures


def run_bench(folder):
    for name in ("model_header.spice", "model_macro.spice"):
        shutil.copy(CASES / name, folder / name)
    print(f"running the model bench on the known macro in {folder}")
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment(folder),
                          capture_output=True, text=True, timeout=300)


def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = run_bench(folder)
    assert result.returncode == 0, result.stderr
    return folder, parse(result.stdout)


def copy_of(folder, tmp_path):
    target = tmp_path / "copy"
    shutil.copytree(folder, target, ignore=shutil.ignore_patterns("model_obj"))
    return target


def rewrite(path, change):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    change(rows)
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def reverse_lanes(rows):
    lanes = [rows[0].index(name) for name in ("i1", "i2", "i3", "i4")]
    for row in rows[1:]:
        values = [row[index] for index in lanes]
        for index, value in zip(lanes, reversed(values)):
            row[index] = value


# The whole bench on the known macro

def test_fit_of_known_macro(known):
    _, values = known
    for name, expected in KNOWN.items():
        assert values[name] == pytest.approx(expected, rel=TOLERANCE[name]), name


def test_error_of_known_macro(known):
    _, values = known
    assert values["error_pct"] == pytest.approx(ERROR_PCT, rel=1e-3)


def test_parameters_written(known):
    folder, _ = known
    parameters = dict(line.split() for line in (folder / "model_params.txt").read_text().splitlines())
    assert sorted(parameters) == ["I0", "KV", "ROUT", "VDD0", "VK"]
    assert float(parameters["I0"]) == pytest.approx(MEAN_I0, rel=1e-5)
    assert float(parameters["VDD0"]) == 1.2
    assert float(parameters["ROUT"]) == pytest.approx(rout_mohm() * 1e6, rel=1e-4)
    assert float(parameters["VK"]) == pytest.approx(knee_mv() / 1000 / math.atanh(0.99), rel=5e-3)
    assert float(parameters["KV"]) == pytest.approx(K_VDD, rel=1e-4)


def test_curves_written(known):
    folder, _ = known
    rows = [line.split() for line in (folder / "model_iv.txt").read_text().splitlines()]
    assert rows[0] == ["v", "lane1", "lane2", "lane3", "lane4", "model"]
    assert len(rows) == 1 + 106
    at_06 = [float(value) for value in rows[1 + 60]]
    assert at_06[0] == pytest.approx(0.6)
    assert at_06[1:5] == pytest.approx(LANE_I0, rel=1e-5)
    assert at_06[5] == pytest.approx(MEAN_I0, rel=1e-5)


def test_rout_across_swing_written(known):
    # Above 0.5 V the knee term adds under 1 % to the macro's conductance 1/R
    folder, _ = known
    rows = [line.split() for line in (folder / "sink_rout.txt").read_text().splitlines()]
    assert rows[0] == ["vout", "r1", "r2", "r3", "r4"]
    assert len(rows) == 1 + 16
    assert [float(row[0]) for row in rows[1:]] == pytest.approx([0.3 + 0.05 * k for k in range(16)])
    at_06 = [float(value) for value in rows[1 + 6]]
    assert at_06[1:] == pytest.approx([R_LANE] * 4, rel=1e-3)


# The fit and the comparison on changed copies of the known runs

def test_lanes_in_reverse_order(known, tmp_path):
    folder = copy_of(known[0], tmp_path)
    for name in ("op", "ac", "knee", "supply", "off"):
        rewrite(folder / f"model_{name}.txt", reverse_lanes)
    result = post(folder, "fit", "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["off_ua"] == pytest.approx(LEAKAGE_UA[::-1], rel=1e-3)
    assert values["i0_ua"] == pytest.approx(KNOWN["i0_ua"], rel=1e-5)

    # Swap the transistor sweeps end for end
    for first, last in ((1, 4), (2, 3)):
        a = (folder / f"model_iv{first}.txt").read_text().replace(f"i{first}", f"i{last}")
        b = (folder / f"model_iv{last}.txt").read_text().replace(f"i{last}", f"i{first}")
        (folder / f"model_iv{last}.txt").write_text(a)
        (folder / f"model_iv{first}.txt").write_text(b)
    result = post(folder, "compare")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["error_pct"] == pytest.approx(ERROR_PCT[::-1], rel=1e-3)


def test_supply_falling_gives_negative_coefficient(known, tmp_path):
    folder = copy_of(known[0], tmp_path)

    def swap_rows(rows):
        rows[1][1:], rows[2][1:] = rows[2][1:], rows[1][1:]
    rewrite(folder / "model_supply.txt", swap_rows)
    result = post(folder, "fit", "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["supply_pct_per_v"] == pytest.approx([-100 * K_VDD], rel=1e-4)


def test_source_current_of_wrong_sign_fails(known, tmp_path):
    folder = copy_of(known[0], tmp_path)

    def negate(rows):
        for row in rows[1:]:
            row[1:] = [f"{-float(value):.9e}" for value in row[1:]]
    rewrite(folder / "model_op.txt", negate)
    result = post(folder, "fit", "--vdd", "1.2")
    assert result.returncode != 0
    assert "not a sink current" in result.stderr


@pytest.mark.parametrize("name", ["op", "ac", "knee", "supply", "off"])
def test_missing_block_run_fails(known, tmp_path, name):
    folder = copy_of(known[0], tmp_path)
    (folder / f"model_{name}.txt").unlink()
    result = post(folder, "fit", "--vdd", "1.2")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_knee_fails(known, tmp_path):
    folder = copy_of(known[0], tmp_path)
    with open(folder / "model_knee.txt", "a") as handle:
        handle.write("0.605 garbled\n")
    result = post(folder, "fit", "--vdd", "1.2")
    assert result.returncode != 0


def test_knee_sweep_short_of_reference_fails(known, tmp_path):
    folder = copy_of(known[0], tmp_path)
    rewrite(folder / "model_knee.txt", lambda rows: rows.__delitem__(slice(-10, None)))
    result = post(folder, "fit", "--vdd", "1.2")
    assert result.returncode != 0
    assert "knee sweep" in result.stderr


def test_missing_model_sweep_fails(known, tmp_path):
    folder = copy_of(known[0], tmp_path)
    (folder / "model_sweep.txt").unlink()
    result = post(folder, "compare")
    assert result.returncode != 0


def test_sweeps_on_other_steps_fail(known, tmp_path):
    folder = copy_of(known[0], tmp_path)
    rewrite(folder / "model_iv2.txt", lambda rows: rows.__delitem__(-1))
    result = post(folder, "compare")
    assert result.returncode != 0
    assert "different voltages" in result.stderr


def test_sweep_short_of_range_fails(known, tmp_path):
    folder = copy_of(known[0], tmp_path)
    for name in ["model_sweep.txt"] + [f"model_iv{lane}.txt" for lane in range(1, 5)]:
        rewrite(folder / name, lambda rows: rows.__delitem__(slice(-10, None)))
    result = post(folder, "compare")
    assert result.returncode != 0
    assert "short of" in result.stderr


def test_bench_without_tools_fails(tmp_path):
    folder = tmp_path / "bare"
    folder.mkdir()
    for name in ("model_header.spice", "model_macro.spice"):
        shutil.copy(CASES / name, folder / name)
    environment_without_tools = dict(environment(folder), PATH=os.path.dirname(sys.executable))
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment_without_tools,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0


def test_bench_without_netlist_fails(tmp_path):
    folder = tmp_path / "empty"
    folder.mkdir()
    environment_without_netlist = environment(folder)
    del environment_without_netlist["SIGNOFF_NETLIST"]
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment_without_netlist,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "must be set" in result.stderr


# The model's own testbench, on the model and on two wrong copies of it

def build_testbench(folder, source):
    assert shutil.which("verilator"), "verilator is not on PATH"
    command = ["verilator", "--binary", "--timing", "-Wall", "-j", "1", "--build-jobs", "1",
               "--Mdir", str(folder / "obj"), "--top-module", "jolmir_model_tb", "-o", "tb",
               str(source), str(ROOT / "model" / "jolmir_model_tb.sv")]
    print(f"building the model testbench in {folder}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OBJCACHE=""))
    assert result.returncode == 0, result.stdout + result.stderr
    return subprocess.run([str(folder / "obj" / "tb")], cwd=folder, capture_output=True, text=True, timeout=60)


def test_testbench_passes_the_model(tmp_path):
    result = build_testbench(tmp_path, ROOT / "model" / "jolmir_model.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "all checks passed" in result.stdout


@pytest.mark.parametrize("old, new", [
    ("+ (v - VREF) / ROUT", "- (v - VREF) / ROUT"),
    ("$tanh(v / VK)", "$tanh(v / (2.0 * VK))"),
], ids=["output_conductance_sign", "knee_twice_as_wide"])
def test_testbench_fails_a_wrong_model(tmp_path, old, new):
    text = (ROOT / "model" / "jolmir_model.sv").read_text()
    assert old in text
    source = tmp_path / "jolmir_model.sv"
    source.write_text(text.replace(old, new))
    result = build_testbench(tmp_path, source)
    assert result.returncode != 0
    assert "FAIL" in result.stdout
