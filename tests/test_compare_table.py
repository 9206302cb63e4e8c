import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "compare"))

import table  # noqa: E402

CASE = Path(__file__).parent / "cases" / "compare" / "run.log"


def place(root, version, corner, text):
    folder = root / "spec" / version / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def changed(text, old, new):
    assert old in text
    return text.replace(old, new)


def build(tmp_path, sample_texts):
    """Nominal runs from the case log, and one sample folder a text for every version and corner."""
    base = CASE.read_text()
    for version in table.VERSIONS:
        for corner in table.CORNERS:
            place(tmp_path / "nominal" / version, version, corner, base)
            for number, text in enumerate(sample_texts, start=1):
                place(tmp_path / "samples" / version, version, f"{corner}_sample_{number}", text)
    return tmp_path / "nominal", tmp_path / "samples"


def test_reads_every_point_and_the_power():
    points, power = table.read_log(CASE)
    assert power == pytest.approx(352.845)
    assert points["100k", "dark", 100e3] == pytest.approx(60.0)
    assert points["100k", "dark", 10e6] == pytest.approx(57.0)
    assert points["10k", "full", 3e6] == pytest.approx(38.0)
    assert points["100k", "full", 1e6] == pytest.approx(51.0)
    assert len(points) == 24


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_sample_wins_in_either_order(tmp_path, order):
    base = CASE.read_text()
    low = changed(base, "rejection 10k 1.25E-05 10000000 = 41.0000", "rejection 10k 1.25E-05 10000000 = 20.5000")
    high = changed(base, "rejection 10k 1.25E-05 10000000 = 41.0000", "rejection 10k 1.25E-05 10000000 = 45.0000")
    texts = [(low, high)[index] for index in order]
    nominal, samples = build(tmp_path, texts)
    results = table.collect(nominal, samples)
    result = results["differential", "ss_cold"]
    assert result["samples"] == 2
    assert result["lowest"]["10k", "mid", 10e6] == pytest.approx(20.5)
    assert result["nominal"]["10k", "mid", 10e6] == pytest.approx(41.0)
    assert result["lowest"]["100k", "dark", 100e3] == pytest.approx(60.0)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("rejection 100k 1.25E-06 3000000 = 54.0000\n", "", "missing"),
        ("= 54.0000", "= 5x4.0", "unreadable"),
        ("rejection 100k 0 3000000", "rejection 100k 0 2000000", "not in the table"),
        ("power_uw = 352.845\n", "", "power_uw"),
        ("power_uw = 352.845\n", "power_uw = 352.845\npower_uw = 1.0\n", "power_uw"),
    ],
)
def test_broken_log_fails(tmp_path, old, new, message):
    path = tmp_path / "run.log"
    path.write_text(changed(CASE.read_text(), old, new))
    with pytest.raises(table.TableError, match=message):
        table.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(table.TableError, match="missing"):
        table.read_log(tmp_path / "run.log")


def test_corner_without_samples_fails(tmp_path):
    nominal, samples = build(tmp_path, [CASE.read_text()])
    shutil.rmtree(samples / "pair" / "spec" / "pair" / "tt_sample_1")
    with pytest.raises(table.TableError, match="no mismatch samples of pair at tt"):
        table.collect(nominal, samples)


def test_main_fails_without_runs(tmp_path, capsys):
    assert table.main(["--nominal", str(tmp_path / "a"), "--samples", str(tmp_path / "b"), "--csv", str(tmp_path / "c.csv")]) == 1
    assert "missing" in capsys.readouterr().err


def test_markdown_row_takes_the_lower_range(tmp_path):
    base = CASE.read_text()
    low_10k = changed(base, "rejection 10k 0 100000 = 48.0000", "rejection 10k 0 100000 = 70.0000")
    nominal, samples = build(tmp_path, [low_10k])
    rows = table.markdown_rows(table.collect(nominal, samples))
    dark_tt = rows[0]
    assert dark_tt.startswith("| tt | fully differential | 352.8 | dark | ")
    # 100 kOhm at 60 dB against 10 kOhm at 48 dB nominal, 70 dB in the sample
    assert "| 48.0 / 60.0 |" in dark_tt
    assert dark_tt.endswith("| 45.0 / 45.0 |")
