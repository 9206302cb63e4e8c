import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("rule_cases", ROOT / "tests" / "cases" / "rules" / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def check(path, *arguments):
    """Runs layout/rules.py; returns (exit code, figures, plain lines by rule, stderr)."""
    result = subprocess.run(
        [sys.executable, "layout/rules.py", str(path), *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures, lines = {}, {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
        else:
            lines[line.split()[0]] = line
    return result.returncode, figures, lines, result.stderr


def place(line):
    match = re.search(r"at \((-?[\d.]+), (-?[\d.]+)\)", line)
    return float(match.group(1)), float(match.group(2))


@pytest.fixture
def run_case(tmp_path):
    def run(name, *arguments):
        return check(generate.write(name, tmp_path), *arguments)

    return run


# latch-up distance

@pytest.mark.parametrize("name, distance, code", [("lu_19_9", 19.9, 0), ("lu_20_1", 20.1, 1)])
def test_lu_b_diagonal_to_the_far_corner(run_case, name, distance, code):
    returncode, figures, lines, _ = run_case(name)
    assert returncode == code
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.005)
    assert lines["LU.b"].startswith("LU.b met" if code == 0 else "LU.b violated")
    assert place(lines["LU.b"]) == pytest.approx((0.0, 0.0), abs=0.01)


@pytest.mark.parametrize("name, far_x", [("lu_near_first", 80.0), ("lu_far_first", 0.0)])
def test_lu_b_takes_the_farther_of_two_areas(run_case, name, far_x):
    returncode, figures, lines, _ = run_case(name)
    assert returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(17.0, abs=0.005)
    assert place(lines["LU.b"]) == pytest.approx((far_x, 0.0), abs=0.01)


def test_lu_b_skips_wells_blocks_and_p_plus_in_n_well(run_case):
    returncode, figures, lines, _ = run_case("lu_ignored")
    assert returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(17.0, abs=0.005)
    assert place(lines["LU.b"])[0] == pytest.approx(0.0, abs=0.01)


def test_lu_b_without_a_tie_fails(run_case):
    returncode, figures, lines, _ = run_case("no_tie")
    assert returncode == 1
    assert "lu_b_max_um" not in figures
    assert "no substrate tie" in lines["LU.b"]


# wide-metal spacing

SPACES = [
    ("m1_e_0_21", "M1.e", 0.21, 1),
    ("m1_e_0_23", "M1.e", 0.23, 0),
    ("m1_e_width_0_31", "M1.e", 0.20, 1),
    ("m1_e_run_1_1", "M1.e", 0.20, 1),
    ("m1_f_0_59", "M1.f", 0.59, 1),
    ("m1_f_0_61", "M1.f", 0.61, 0),
    ("m2_e_0_23", "M2.e", 0.23, 1),
    ("m2_e_0_25", "M2.e", 0.25, 0),
    ("m2_f_0_59", "M2.f", 0.59, 1),
    ("m2_f_0_61", "M2.f", 0.61, 0),
    ("tm2_4_9", "TM2.bR", 4.9, 1),
    ("tm2_5_1", "TM2.bR", 5.1, 0),
]


@pytest.mark.parametrize("name, rule, space, code", SPACES)
def test_space_beside_a_wide_line(run_case, name, rule, space, code):
    returncode, figures, lines, _ = run_case(name)
    figure = rule.lower().replace(".", "_") + "_space_um"
    assert returncode == code
    assert figures[figure] == pytest.approx(space, abs=0.0005)
    assert lines[rule].startswith(f"{rule} met" if code == 0 else f"{rule} violated")
    assert figures["lu_b_max_um"] == pytest.approx(2.0, abs=0.005)


@pytest.mark.parametrize("name", ["m1_f_0_59", "m1_f_0_61"])
def test_very_wide_pair_also_counts_for_the_narrower_rule(run_case, name):
    _, figures, lines, _ = run_case(name)
    assert figures["m1_e_space_um"] == pytest.approx(figures["m1_f_space_um"], abs=0.0005)
    assert lines["M1.e"].startswith("M1.e met")


@pytest.mark.parametrize("name, row_y", [("m1_pairs", 0.625), ("m1_pairs_swapped", 10.625)])
def test_smallest_of_two_spaces(run_case, name, row_y):
    returncode, figures, lines, _ = run_case(name)
    assert returncode == 0
    assert figures["m1_e_space_um"] == pytest.approx(0.25, abs=0.0005)
    assert place(lines["M1.e"])[1] == pytest.approx(row_y, abs=0.01)


@pytest.mark.parametrize(
    "name, rule, reason",
    [
        ("m1_e_width_0_30", "M1.e", "has no line wider than 0.3 um"),
        ("m1_e_run_1_0", "M1.e", "no Metal1 within 0.66 um"),
        ("m1_f_run_9", "M1.f", "no Metal1 within 1.8 um"),
        ("tm2_run_40", "TM2.bR", "no TopMetal2 within 15 um"),
        ("tm2_in_ind", "TM2.bR", "has no line wider than 5 um"),
    ],
)
def test_rule_not_applying(run_case, name, rule, reason):
    returncode, figures, lines, _ = run_case(name)
    assert returncode == 0
    assert rule.lower().replace(".", "_") + "_space_um" not in figures
    assert lines[rule].startswith(f"{rule} met")
    assert reason in lines[rule]


def test_short_run_still_counts_where_the_run_is_long_enough(run_case):
    _, figures, _, _ = run_case("m1_f_run_9")
    assert figures["m1_e_space_um"] == pytest.approx(0.50, abs=0.0005)


def test_unused_metals_are_not_drawn(run_case):
    returncode, figures, lines, _ = run_case("context_only")
    assert returncode == 0
    assert figures == pytest.approx({"lu_b_max_um": 2.0}, abs=0.005)
    for rule in ["M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]:
        assert lines[rule].startswith(f"{rule} not drawn")
    assert "has no line wider" in lines["M1.e"]


# inputs that must fail

@pytest.mark.parametrize(
    "name, layer", [("no_activ", "Activ"), ("no_psd", "pSD"), ("no_nwell", "NWell"), ("no_metal1", "Metal1")]
)
def test_missing_layer_fails(run_case, name, layer):
    returncode, figures, _, stderr = run_case(name)
    assert returncode == 1
    assert figures == {}
    assert f"{layer} (" in stderr


def test_missing_file_fails(tmp_path):
    returncode, figures, _, stderr = check(tmp_path / "absent.gds")
    assert returncode == 1
    assert figures == {}
    assert "does not exist" in stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout\n" * 10)
    returncode, figures, _, stderr = check(path)
    assert returncode == 1
    assert figures == {}
    assert "cannot read" in stderr


def test_missing_cell_fails(run_case):
    returncode, figures, _, stderr = run_case("context_only", "--cell", "nothing")
    assert returncode == 1
    assert figures == {}
    assert "no cell nothing" in stderr


def test_named_cell(run_case):
    returncode, figures, _, _ = run_case("context_only", "--cell", generate.CELL)
    assert returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(2.0, abs=0.005)
