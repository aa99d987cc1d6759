# Operating point figures on known logs and data files, and on one ngspice case

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

import printed

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "post" / "dcop.py"
DECK = ROOT / "benches" / "dcop.sp"

MARKERS = ["dcop: enable high", "dcop: enable low", "dcop: supply ramp", "dcop: done"]
COLUMNS = ["i1", "i2", "i3", "i4", "s1", "s2", "s3", "s4"]
LANE_UA = [100.6, 120.3, 80.15, 91.2]
SOURCE_UA = [50.4, 40.2, 60.8, 30.1]
OFF_UA = 0.35
SHIFTS_PCT = [0.02, -0.01, 0.005, 0, -0.03, 0.015, 0.01, -0.025]

PWL_NOTE = "Note: vdd: dc value used for op instead of transient time=0 value."
FALLBACK = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
            "Note: Starting source stepping", "Warning: source stepping failed",
            "Note: Transient op started", "Note: Transient op finished successfully"]


def write_table(path, scale, rows, columns=COLUMNS):
    lines = [" ".join([scale, *columns])]
    lines += [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_log(path, high=(), low=(), ramp=()):
    lines = ["Note: No compatibility mode selected!", "", "Circuit: dcop case", ""]
    ramp = [PWL_NOTE, *ramp]
    for marker, notes, rows in zip(MARKERS, (high, low, ramp), (1, 1, 612)):
        lines += [marker, "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                  "Using SPARSE 1.3 as Direct Linear Solver", *notes, "", f"No. of Data Rows : {rows}"]
    lines += [MARKERS[-1], "Note: Simulation executed from .control section "]
    path.write_text("\n".join(lines) + "\n")


def bench(folder, shifts=SHIFTS_PCT, high=(), low=(), ramp=()):
    folder.mkdir(parents=True, exist_ok=True)
    write_log(folder / "run.log", high, low, ramp)
    currents = [value * 1e-6 for value in LANE_UA + SOURCE_UA]
    write_table(folder / "dcop_high.txt", "supply", [[1.2, *currents]])
    write_table(folder / "dcop_low.txt", "supply", [[1.2, OFF_UA * 1e-6]], ["ipin"])

    # Settle at 6 us by the given shift, then drift, so that a read after 6 us is wrong
    settled = [current * (1 + shift / 100) for current, shift in zip(currents, shifts)]
    rows = [[0.0] + [0.0] * 8,
            [3e-6] + [0.5 * current for current in currents],
            [6e-6] + settled,
            [6.2e-6] + [1.01 * current for current in currents]]
    write_table(folder / "dcop_ramp.txt", "time", rows)
    return folder


def post(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), "--at", "6e-6"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    return printed.figures(result.stdout)


def passes(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    return figures(result), result.stderr


def fails(folder, message):
    result = post(folder)
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr
    return figures(result)


def approx(values):
    return pytest.approx(values, rel=1e-6, abs=1e-12)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# Figures from a log without fallback

def test_figures(tmp_path):
    values, notes = passes(bench(tmp_path))
    assert sorted(values) == ["agreement_pct", "lane_ua", "off_ua", "source_ua"]
    assert values["lane_ua"] == approx(LANE_UA)
    assert values["source_ua"] == approx(SOURCE_UA)
    assert values["off_ua"] == approx([OFF_UA])
    assert values["agreement_pct"] == approx([0.03])
    assert notes.count("converged by direct Newton iteration") == 2


@pytest.mark.parametrize("notes, method", [
    (["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"], "dynamic gmin stepping"),
    (["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
      "Note: Starting true gmin stepping", "Note: True gmin stepping completed"], "true gmin stepping"),
    (FALLBACK[:5] + ["Note: Source stepping completed"], "source stepping"),
])
def test_method_is_recorded(tmp_path, notes, method):
    values, log = passes(bench(tmp_path, high=notes))
    assert f"enable high: converged by {method}" in log
    assert "enable low: converged by direct Newton iteration" in log
    assert values["lane_ua"] == approx(LANE_UA)


# Transient fallback

def test_enable_high_fallback_is_refused(tmp_path):
    values = fails(bench(tmp_path, high=FALLBACK), "enable high: refused")
    assert sorted(values) == ["off_ua"]
    assert values["off_ua"] == approx([OFF_UA])


def test_enable_high_failed_fallback_is_refused(tmp_path):
    # A failed fallback writes no data, and the log says why
    folder = bench(tmp_path, high=FALLBACK[:-1] + ["Error: Transient op failed, timestep too small"])
    (folder / "dcop_high.txt").unlink()
    values = fails(folder, "Error: Transient op failed, timestep too small")
    assert "lane_ua" not in values and "source_ua" not in values


def test_enable_low_fallback_is_refused(tmp_path):
    values = fails(bench(tmp_path, low=FALLBACK), "enable low: refused")
    assert sorted(values) == ["agreement_pct", "lane_ua", "source_ua"]


def test_ramp_fallback_keeps_both_operating_points(tmp_path):
    values, notes = passes(bench(tmp_path, ramp=FALLBACK))
    assert values["lane_ua"] == approx(LANE_UA)
    assert values["source_ua"] == approx(SOURCE_UA)
    assert values["off_ua"] == approx([OFF_UA])
    assert "supply ramp: operating point at 0 V by the transient fallback" in notes


# Worst agreement

@pytest.mark.parametrize("shifts", [
    [-0.08, 0.01, 0.005, 0, -0.03, 0.015, 0.01, 0.03],
    [0.03, 0.01, 0.005, 0, -0.03, 0.015, 0.01, -0.08],
    [0.08, 0.01, 0.005, 0, -0.03, 0.015, 0.01, -0.03],
    [-0.03, 0.01, 0.005, 0, -0.03, 0.015, 0.01, 0.08],
])
def test_agreement_takes_the_worst(tmp_path, shifts):
    values, _ = passes(bench(tmp_path, shifts))
    assert values["agreement_pct"] == approx([0.08])


@pytest.mark.parametrize("factor, expected", [(2, 100), (0.5, 50)])
def test_agreement_catches_a_factor_of_two(tmp_path, factor, expected):
    shifts = [0] * 5 + [100 * (factor - 1)] + [0] * 2
    values, _ = passes(bench(tmp_path, shifts))
    assert values["agreement_pct"] == approx([expected])


# Wrong signs

def negate(path, column):
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(column)
    for row in rows[1:]:
        row[index] = f"{-float(row[index]):.7e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("name, column, message", [
    ("dcop_high.txt", "i3", "i3 carries -8.015e-05 A with EN high"),
    ("dcop_high.txt", "s2", "s2 carries -4.02e-05 A with EN high"),
    ("dcop_ramp.txt", "s4", "at 6 us of the ramp"),
    ("dcop_low.txt", "ipin", "VDD pin carries -3.5e-07 A with EN low"),
])
def test_swapped_sign_fails(tmp_path, name, column, message):
    folder = bench(tmp_path)
    negate(folder / name, column)
    fails(folder, message)


# Broken logs

def test_missing_log_fails(tmp_path):
    folder = bench(tmp_path)
    (folder / "run.log").unlink()
    assert fails(folder, "run.log: file is missing") == {}


def test_unset_folder_fails():
    assert post(None).returncode != 0


@pytest.mark.parametrize("marker", MARKERS)
def test_missing_marker_fails(tmp_path, marker):
    folder = bench(tmp_path)
    edit(folder / "run.log", marker + "\n", "dcop\n")
    assert fails(folder, f"marker '{marker}' appears 0 times") == {}


def test_repeated_marker_fails(tmp_path):
    folder = bench(tmp_path)
    edit(folder / "run.log", "dcop: done\n", "dcop: enable low\ndcop: done\n")
    assert fails(folder, "marker 'dcop: enable low' appears 2 times") == {}


def test_markers_out_of_order_fail(tmp_path):
    folder = bench(tmp_path)
    edit(folder / "run.log", "dcop: enable high\n", "dcop: marker\n")
    edit(folder / "run.log", "dcop: enable low\n", "dcop: enable high\n")
    edit(folder / "run.log", "dcop: marker\n", "dcop: enable low\n")
    assert fails(folder, "markers are out of order") == {}


def test_notes_before_the_first_marker_fail(tmp_path):
    # A fully buffered stdout puts every note ahead of the echoed markers
    folder = bench(tmp_path)
    edit(folder / "run.log", "Circuit: dcop case\n", "Circuit: dcop case\nNote: Transient op started\n")
    assert fails(folder, "comes before the first marker") == {}


def test_notes_lost_from_the_log_fail(tmp_path):
    folder = bench(tmp_path)
    edit(folder / "run.log", PWL_NOTE + "\n", "")
    assert fails(folder, "so the notes are lost or out of order") == {}


def test_error_in_an_operating_point_fails(tmp_path):
    assert fails(bench(tmp_path, high=["Error: no such vector i1"]), "enable high: analysis failed") == {}


def test_unfinished_analysis_fails(tmp_path):
    folder = bench(tmp_path)
    text = (folder / "run.log").read_text()
    low = text.index(MARKERS[1])
    (folder / "run.log").write_text(text[:low] + text[low:].replace("No. of Data Rows : 1\n", "", 1))
    assert fails(folder, "enable low: the log shows no finished analysis") == {}


def test_error_in_the_ramp_fails(tmp_path):
    assert fails(bench(tmp_path, ramp=["Error: Transient op failed, timestep too small"]),
                 "supply ramp: analysis failed") == {}


# Broken data files

@pytest.mark.parametrize("name", ["dcop_high.txt", "dcop_low.txt", "dcop_ramp.txt"])
def test_missing_data_fails(tmp_path, name):
    folder = bench(tmp_path)
    (folder / name).unlink()
    values = fails(folder, f"{name}: file is missing")
    assert "agreement_pct" not in values and "off_ua" not in values


@pytest.mark.parametrize("name, old, new, message", [
    ("dcop_high.txt", "1.0060000e-04", "1.0060000e-O4", "non-numeric value"),
    ("dcop_high.txt", "1.0060000e-04", "nan", "non-finite value"),
    ("dcop_ramp.txt", "3.0000000e-06 ", "", "fields, header has"),
    ("dcop_low.txt", "ipin\n", "ipin ipin2\n", "fields, header has"),
    ("dcop_ramp.txt", "time", "supply", "not time i1"),
    ("dcop_ramp.txt", "6.2000000e-06", "5.9000000e-06", "not strictly increasing"),
])
def test_garbled_data_fails(tmp_path, name, old, new, message):
    folder = bench(tmp_path)
    edit(folder / name, old, new)
    fails(folder, message)


@pytest.mark.parametrize("columns", [COLUMNS + ["s5"], COLUMNS[:-1], ["i2", "i1"] + COLUMNS[2:]])
def test_wrong_columns_fail(tmp_path, columns):
    folder = bench(tmp_path)
    write_table(folder / "dcop_high.txt", "supply", [[1.2] + [1e-4] * len(columns)], columns)
    fails(folder, "dcop_high.txt: ")
    assert "lane_ua" not in figures(post(folder))


def test_extra_operating_point_row_fails(tmp_path):
    folder = bench(tmp_path)
    path = folder / "dcop_low.txt"
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    fails(folder, "dcop_low.txt: 2 data rows, not 1")


def test_ramp_short_of_the_settling_time_fails(tmp_path):
    folder = bench(tmp_path)
    path = folder / "dcop_ramp.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    fails(folder, "lies outside the sweep")


# The bench deck

def control_block():
    text = DECK.read_text()
    start, stop = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:stop]


def test_deck_solves_with_default_options():
    deck = DECK.read_text().lower()
    for word in ("rshunt", "nodeset", ".ic ", "gmin", "optran", ".lib", ".option"):
        assert word not in deck, word

    # Set nothing but the printed digits before both operating points
    ahead = control_block().lower().split('echo "dcop: supply ramp"')[0]
    assert re.findall(r"^option .*$", ahead, re.MULTILINE) == ["option numdgt=7"]
    assert re.findall(r"^op$", ahead, re.MULTILINE) == ["op", "op"]


# The bench's control sequence on a case deck of controlled sources

def simulate(folder, replace=None):
    text = (CASES / "dcop.sp").read_text()
    assert ".control" not in text
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dcop.sp").write_text(text.replace("\n.end\n", "\n" + control_block() + "\n.end\n"))

    # Run as signoff does, with stdout line-buffered and both streams in run.log
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("stdbuf"), "stdbuf is not on PATH"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "dcop.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=60)
    assert result.returncode == 0, (folder / "run.log").read_text()
    return folder


FORCE_FALLBACK = {"\n.end\n": "\n.option noopiter gminsteps=0 srcsteps=0\n.end\n"}


def test_case_deck(tmp_path):
    folder = simulate(tmp_path)
    values, _ = passes(folder)
    assert values["lane_ua"] == approx([120, 100, 80, 96])
    assert values["source_ua"] == approx([50, 40, 60, 30])
    assert values["off_ua"] == approx([0.3])
    assert values["agreement_pct"] == pytest.approx([0.0703], rel=0.01)

    # Check that the ramp starts unpowered
    first = (folder / "dcop_ramp.txt").read_text().splitlines()[1].split()
    assert [float(value) for value in first] == [0.0] * 9


def test_case_deck_fallback_lands_in_each_section(tmp_path):
    folder = simulate(tmp_path, FORCE_FALLBACK)
    lines = [line.strip() for line in (folder / "run.log").read_text().splitlines()]
    places = [lines.index(marker) for marker in MARKERS]
    for start, stop in zip(places, places[1:]):
        assert "Note: Transient op finished successfully" in lines[start:stop]
    values = fails(folder, "enable high: refused")
    assert values == {}


def test_case_deck_fallback_follows_a_pwl(tmp_path):
    # With a PWL from the start, the fallback solves the op with the supply at 0 V
    replace = dict(FORCE_FALLBACK)
    replace["VDD SUPPLY 0 DC {vdd}\n"] = "VDD SUPPLY 0 DC {vdd} PWL(0 0 1u {vdd})\n"
    folder = simulate(tmp_path, replace)
    row = (folder / "dcop_high.txt").read_text().splitlines()[1].split()
    assert float(row[0]) == 0.0
