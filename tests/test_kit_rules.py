# Kit rule figures on small layouts with known answers

import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_rules"
SCRIPT = ROOT / "layout" / "kit_rules.py"

# Counts printed by a layout with nothing to measure
NOTHING = {"lu_b_nplus_areas": 0, "lu_b_ties": 0, "metal1_wide_lines": 0, "metal1_10um_lines": 0,
           "metal2_5_wide_lines": 0, "metal2_5_10um_lines": 0, "topmetal2_wide_lines": 0}

# The distance may read high by up to this much, never low
RESOLUTION_UM = 0.01


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    target = tmp_path_factory.mktemp("kit_rules")
    result = subprocess.run([sys.executable, str(CASES / "cases.py"), str(target)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return target


def measure(path, top="top"):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"stray line on stdout: {line!r}"
        assert name not in values, f"{name} printed twice"
        values[name] = float(number)
    return values


def check(folder, case, expected, passes=True, rule=None):
    result = measure(folder / f"{case}.gds")
    assert (result.returncode == 0) == passes, result.stderr
    if rule:
        assert result.stderr.strip().splitlines()[-1].startswith(f"error: {rule}:"), result.stderr
    values = figures(result)
    wanted = dict(NOTHING, **expected)

    # Compare the distance within its resolution, every other figure exactly
    distance = wanted.pop("lu_b_distance_um", None)
    if distance is not None:
        assert distance <= values.pop("lu_b_distance_um") <= distance + RESOLUTION_UM
        assert 20 - distance - RESOLUTION_UM <= values.pop("lu_b_margin_um") <= 20 - distance
    assert values == pytest.approx(wanted, abs=1e-6)
    return result


# Latch-up distance to the nearest substrate tie

@pytest.mark.parametrize("case, distance, passes", [
    ("lu_inside", 19.8, True),
    ("lu_outside", 20.2, False),
    ("lu_diagonal_inside", 14.0 * math.sqrt(2), True),
    ("lu_diagonal_outside", 14.3 * math.sqrt(2), False),
])
def test_lu_strip_and_corner(folder, case, distance, passes):
    check(folder, case, {"lu_b_nplus_areas": 1, "lu_b_ties": 1, "lu_b_distance_um": distance}, passes,
          None if passes else "LU.b")


@pytest.mark.parametrize("case", ["lu_near_area_first", "lu_far_area_first"])
def test_lu_farthest_area_picked(folder, case):
    check(folder, case, {"lu_b_nplus_areas": 2, "lu_b_ties": 1, "lu_b_distance_um": 18.0})


def test_lu_ignores_nplus_in_nwell(folder):
    check(folder, "lu_nwell", {"lu_b_nplus_areas": 1, "lu_b_ties": 1, "lu_b_distance_um": 19.8})


def test_lu_needs_a_contacted_tie(folder):
    check(folder, "lu_uncontacted", {"lu_b_nplus_areas": 1, "lu_b_ties": 1, "lu_b_distance_um": 19.8})


def test_lu_without_tie_fails(folder):
    result = measure(folder / "lu_no_tie.gds")
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr.strip().splitlines()[-1]


# Space beside wide lines

def spaces(prefix, lines, space, rule_space):
    return {f"{prefix}_lines": lines, f"{prefix}_space_um": space, f"{prefix}_margin_um": space - rule_space}


@pytest.mark.parametrize("case, space, passes", [
    ("m1_inside", 0.23, True),
    ("m1_outside", 0.21, False),
    ("m1_at_rule", 0.22, True),
    ("m1_short_run", 0.25, True),
    ("m1_nearer_above", 0.24, True),
    ("m1_nearer_below", 0.24, True),
])
def test_metal1(folder, case, space, passes):
    check(folder, case, spaces("metal1_wide", 1, space, 0.22), passes, None if passes else "M1.e")


def test_metal1_narrow_line_is_legal(folder):
    check(folder, "m1_narrow", {})


def test_metal1_two_wide_lines(folder):
    check(folder, "m1_two_wide", spaces("metal1_wide", 2, 0.21, 0.22), False, "M1.e")


@pytest.mark.parametrize("case, space, passes", [("m1_10um_inside", 0.62, True), ("m1_10um_outside", 0.58, False)])
def test_metal1_10um(folder, case, space, passes):
    expected = dict(spaces("metal1_wide", 1, space, 0.22), **spaces("metal1_10um", 1, space, 0.6))
    check(folder, case, expected, passes, None if passes else "M1.f")


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("side, space, passes", [("inside", 0.25, True), ("outside", 0.23, False)])
def test_metal2_5(folder, layer, side, space, passes):
    result = check(folder, f"mn_{side}_{layer}", spaces("metal2_5_wide", 1, space, 0.24), passes,
                   None if passes else "Mn.e")
    assert passes or f"on {layer}" in result.stderr


@pytest.mark.parametrize("case, expected", [
    ("mn_narrow", {}),
    ("mn_short_run", spaces("metal2_5_wide", 1, 0.26, 0.24)),
    ("mn_nearer_metal2", spaces("metal2_5_wide", 2, 0.25, 0.24)),
    ("mn_nearer_metal4", spaces("metal2_5_wide", 2, 0.25, 0.24)),
    ("mn_layers_apart", {"metal2_5_wide_lines": 1}),
])
def test_metal2_5_cases(folder, case, expected):
    check(folder, case, expected)


def test_metal2_5_two_wide_lines(folder):
    check(folder, "mn_two_wide", spaces("metal2_5_wide", 2, 0.23, 0.24), False, "Mn.e")


@pytest.mark.parametrize("case, wide, huge, passes", [
    ("mn_10um_inside", 0.62, 0.62, True),
    ("mn_10um_outside", 0.58, 0.58, False),
    ("mn_10um_short_run", 0.5, 0.7, True),
])
def test_metal2_5_10um(folder, case, wide, huge, passes):
    expected = dict(spaces("metal2_5_wide", 1, wide, 0.24), **spaces("metal2_5_10um", 1, huge, 0.6))
    check(folder, case, expected, passes, None if passes else "Mn.f")


def test_metal2_5_under_10um_is_not_huge(folder):
    check(folder, "mn_10um_narrow", spaces("metal2_5_wide", 1, 0.5, 0.24))


@pytest.mark.parametrize("case, space, passes", [("tm2_inside", 5.2, True), ("tm2_outside", 4.8, False)])
def test_topmetal2(folder, case, space, passes):
    check(folder, case, spaces("topmetal2_wide", 1, space, 5.0), passes, None if passes else "TM2.bR")


@pytest.mark.parametrize("case, expected", [
    ("tm2_short_run", {"topmetal2_wide_lines": 1}),
    ("tm2_inductor", {}),
])
def test_topmetal2_exceptions(folder, case, expected):
    check(folder, case, expected)


# Help and bad input

def test_help_names_every_figure(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    for case in ("lu_inside", "m1_10um_inside", "mn_10um_inside", "tm2_inside"):
        for name in figures(measure(folder / f"{case}.gds")):
            assert name in result.stdout, name


@pytest.mark.parametrize("name, message", [
    ("missing.gds", "file is missing"),
    ("empty.gds", "file is empty"),
    ("garbled.gds", "not a GDS stream"),
    ("truncated.gds", "unreadable GDS"),
    ("zeroed.gds", "unreadable GDS"),
    ("empty_top.gds", "cell top is empty"),
])
def test_bad_layout_fails(folder, name, message):
    result = measure(folder / name)
    assert result.returncode != 0 and result.stdout == ""
    error = result.stderr.strip().splitlines()[-1]
    assert error.startswith("error:") and message in error and name in error, result.stderr


def test_missing_top_cell_fails(folder):
    result = measure(folder / "lu_inside.gds", "jolmir_array")
    assert result.returncode != 0 and result.stdout == ""
    assert "no cell jolmir_array" in result.stderr
