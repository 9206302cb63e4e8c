import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"

SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12, "f": 1e-15}


def merge(source, output):
    """Runs layout/merge_fingers.py; returns (exit code, stderr)."""
    result = subprocess.run(
        [sys.executable, "layout/merge_fingers.py", str(source), str(output)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    return result.returncode, result.stderr


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([upf]?)", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def devices(path):
    """MOS instances of a netlist by name: (drain, gate, source, bulk, model) and their sizes."""
    found = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[5].startswith("sg13_"):
            sizes = {key: number(value) for key, value in (token.split("=") for token in tokens[6:])}
            found[tokens[0]] = (tuple(tokens[1:6]), sizes)
    return found


@pytest.fixture
def merged(tmp_path):
    output = tmp_path / "cell.spice"
    status, stderr = merge(CASES / "fingers.spice", output)
    assert status == 0, stderr
    return output


def test_three_fingers_one_reversed(merged):
    nets, sizes = devices(merged)["X0"]
    assert nets == ("Y", "A", "VSS", "VSS", "sg13_lv_nmos")
    assert sizes["ng"] == 3
    assert sizes["w"] == pytest.approx(9e-6)
    assert sizes["l"] == pytest.approx(0.3e-6)

    # X2 runs from VSS to Y, so its as joins the drain side and its ad the source side
    assert sizes["ad"] == pytest.approx(1.05e-12)
    assert sizes["as"] == pytest.approx(1.27e-12)
    assert sizes["pd"] == pytest.approx(10.5e-6)
    assert sizes["ps"] == pytest.approx(12.7e-6)


def test_other_length_width_and_gate_stay_apart(merged):
    found = devices(merged)
    assert sorted(found) == ["X0", "X1", "X3", "X4", "X7"]

    nets, sizes = found["X1"]
    assert sizes["l"] == pytest.approx(0.5e-6)
    assert (sizes["ng"], sizes["w"], sizes["ad"]) == (1, pytest.approx(3e-6), pytest.approx(0.13e-12))

    nets, sizes = found["X3"]
    assert nets == ("Y", "A", "VSS", "VSS", "sg13_lv_nmos")
    assert (sizes["ng"], sizes["w"]) == (2, pytest.approx(4e-6))
    assert (sizes["ad"], sizes["as"]) == (pytest.approx(0.64e-12), pytest.approx(0.78e-12))

    nets, sizes = found["X4"]
    assert nets[1] == "B"
    assert (sizes["ng"], sizes["w"], sizes["as"]) == (1, pytest.approx(3e-6), pytest.approx(0.43e-12))

    assert sum(sizes["ng"] for nets, sizes in found.values()) == 8


def test_zero_source_area_is_turned_round(merged):
    # the kit's model would replace all four sizes with its own estimate if as were zero
    nets, sizes = devices(merged)["X7"]
    assert nets == ("VDD", "B", "Y", "VDD", "sg13_lv_pmos")
    assert (sizes["as"], sizes["ad"]) == (pytest.approx(0.5e-12), 0)
    assert (sizes["ps"], sizes["pd"]) == (pytest.approx(3e-6), 0)


def fringes(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("Cfringe_"):
            name, gate, net, text = line.split()
            found[name] = (gate, net, number(text))
    return found


def test_fringe_of_the_other_fingers(merged):
    # three 3 um NMOS fingers: two more fingers' outer fringe, 0.6 fF each, on each side
    added = fringes(merged)
    assert added["Cfringe_X0_d"] == ("A", "Y", pytest.approx(1.2e-15))
    assert added["Cfringe_X0_s"] == ("A", "VSS", pytest.approx(1.2e-15))
    single = [name for name, (sizes) in devices(merged).items() if sizes[1]["ng"] == 1]
    assert single and not any(f"Cfringe_{name}_d" in added for name in single)


def test_passive_and_parasitic_lines_kept(merged):
    def kept(path):
        return [line for line in path.read_text().splitlines() if re.match(r"(C(?!fringe)|R|X8 |X9 |\.)", line)]

    assert kept(merged) == kept(CASES / "fingers.spice")

    capacitance = sum(number(line.split()[3]) for line in kept(merged) if line.startswith("C"))
    assert capacitance == pytest.approx(2.71299e-15)


def test_first_line_names_the_script(merged):
    first = merged.read_text().splitlines()[0]
    assert first.startswith("* cell, extracted by Magic")
    assert "layout/merge_fingers.py" in first


@pytest.mark.parametrize(
    "case, line",
    [
        ("truncated", 4),
        ("bad_number", 3),
        ("three_nodes", 3),
        ("no_area", 3),
        ("unknown_element", 3),
        ("short_capacitor", 3),
        ("not_magic", 1),
    ],
)
def test_garbled_input_fails(tmp_path, case, line):
    output = tmp_path / "cell.spice"
    output.write_text("* an older netlist\n")
    status, stderr = merge(CASES / f"{case}.spice", output)
    assert status == 1
    assert f"line {line}" in stderr
    assert not output.exists()


def test_missing_input_fails(tmp_path):
    status, stderr = merge(tmp_path / "none.spice", tmp_path / "cell.spice")
    assert status == 1
    assert "none.spice" in stderr
