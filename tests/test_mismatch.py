# Mismatch report on typed runs of known sigma

import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
SCRIPT = ROOT / "doc" / "mismatch.py"

# Exact chi-square quantiles at 2.5, 5 and 97.5 % for 39 and 29 degrees of freedom
QUANTILES = {39: (23.6543, 25.6954, 58.1201), 29: (16.0471, 17.7084, 45.7223)}


def bounds(samples, mean, sigma):
    low, one_sided, high = QUANTILES[samples - 1]
    degrees = samples - 1
    return {"samples": samples, "mean": mean, "sigma": sigma, "low": sigma * math.sqrt(degrees / high),
            "high": sigma * math.sqrt(degrees / low), "upper": sigma * math.sqrt(degrees / one_sided)}


KNOWN = {"sink": bounds(40, 0.5, 0.8), "source": bounds(40, -0.2, 0.4), "short": bounds(30, 0.0, 0.6)}


@pytest.fixture(scope="module")
def source(tmp_path_factory):
    target = tmp_path_factory.mktemp("mismatch_run")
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


def report(run, benches, samples, output):
    print(f"running {SCRIPT.name} on {' '.join(benches)}, {samples} samples")
    return subprocess.run([sys.executable, str(SCRIPT), str(run), *benches, "--samples", str(samples),
                           "--report", str(output)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


def check_known(values, bench):
    for name, expected in KNOWN[bench].items():
        assert values[f"{bench}.{name}"] == pytest.approx(expected, rel=5e-4, abs=1e-9), (bench, name)


def sample_log(run, bench, number):
    return run / bench / "spec" / bench / f"slow_cold_sample_{number}" / "post.log"


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_sigma_and_bounds(run, tmp_path):
    result = report(run, ["sink"], 40, tmp_path / "report.md")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    check_known(values, "sink")

    # Check that the interval holds sigma and the one-sided bound lies inside it
    assert values["sink.low"] < values["sink.sigma"] < values["sink.upper"] < values["sink.high"]


def test_known_bounds_at_thirty_samples(run, tmp_path):
    result = report(run, ["short"], 30, tmp_path / "report.md")
    assert result.returncode == 0, result.stderr
    check_known(figures(result), "short")


@pytest.mark.parametrize("benches", [["sink", "source"], ["source", "sink"]])
def test_each_bench_keeps_its_own_figures(run, tmp_path, benches):
    output = tmp_path / "report.md"
    result = report(run, benches, 40, output)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    for bench in benches:
        check_known(values, bench)

    # Check the report's rows, in the order asked
    rows = [line.split(" | ") for line in output.read_text().splitlines() if line.startswith(("| sink", "| source"))]
    assert [row[0].strip("| ") for row in rows] == benches
    for row, bench in zip(rows, benches):
        assert row[1] == "40"
        assert float(row[3]) == pytest.approx(KNOWN[bench]["sigma"], abs=1e-4)
        low, high = (float(edge) for edge in row[4].split(" to "))
        assert (low, high) == pytest.approx((KNOWN[bench]["low"], KNOWN[bench]["high"]), abs=5e-4)


def test_fewer_samples_than_asked_fails(run, tmp_path):
    result = report(run, ["sink", "short"], 40, tmp_path / "report.md")
    assert result.returncode == 1
    assert "holds 30 slow_cold sample folders, samples 1 to 40 expected" in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_gap_in_the_samples_fails(run, tmp_path):
    shutil.rmtree(sample_log(run, "sink", 17).parent)
    result = report(run, ["sink"], 39, tmp_path / "report.md")
    assert result.returncode == 1
    assert "samples 1 to 39 expected" in result.stderr


def test_too_few_samples_fail(run, tmp_path):
    result = report(run, ["few"], 5, tmp_path / "report.md")
    assert result.returncode == 1
    assert "5 samples give no trustworthy bound" in result.stderr


def test_missing_post_log_fails(run, tmp_path):
    sample_log(run, "sink", 23).unlink()
    result = report(run, ["sink"], 40, tmp_path / "report.md")
    assert result.returncode == 1
    assert "post log is missing" in result.stderr


def test_missing_bench_fails(run, tmp_path):
    result = report(run, ["sink", "nothing"], 40, tmp_path / "report.md")
    assert result.returncode == 1
    assert "nothing: bench folder is missing" in result.stderr


@pytest.mark.parametrize("garbled", ["contrast_pct = 0.31x", "contrast_pct =", "contrast_pct = nan",
                                     "contrast_pct 0.31"])
def test_garbled_line_fails(run, tmp_path, garbled):
    path = sample_log(run, "sink", 8)
    line = next(line for line in path.read_text().splitlines() if line.startswith("contrast_pct"))
    replace_line(path, line, garbled)
    result = report(run, ["sink"], 40, tmp_path / "report.md")
    assert result.returncode == 1
    assert "slow_cold_sample_8" in result.stderr


def test_lost_figure_fails(run, tmp_path):
    path = sample_log(run, "sink", 8)
    line = next(line for line in path.read_text().splitlines() if line.startswith("contrast_pct"))
    replace_line(path, line, "")
    result = report(run, ["sink"], 40, tmp_path / "report.md")
    assert result.returncode == 1
    assert "holds 0 values of contrast_pct" in result.stderr


def test_repeated_figure_fails(run, tmp_path):
    path = sample_log(run, "sink", 8)
    line = next(line for line in path.read_text().splitlines() if line.startswith("contrast_pct"))
    replace_line(path, line, line + "\n" + line)
    result = report(run, ["sink"], 40, tmp_path / "report.md")
    assert result.returncode == 1
    assert "holds 2 values of contrast_pct" in result.stderr
