import numpy as np
import pytest

from conftest import write_raw
from measure import MeasureError, RawFileError, event_settling, excursion, overshoot, worst_event
from model import range_records, records, ripple


# two first-order steps, up at 1 us and down at 3 us, in a 5 us record

def two_steps(rise_tau=100e-9, fall_tau=50e-9):
    time = np.linspace(0.0, 5e-6, 50001)
    up = np.where(time > 1e-6, 1.0 - np.exp(-(time - 1e-6) / rise_tau), 0.0)
    down = np.where(time > 3e-6, 1.0 - np.exp(-(time - 3e-6) / fall_tau), 0.0)
    return time, 0.30 + 0.25 * up - 0.20 * down


def test_each_event_settles_to_its_own_level():
    time, signal = two_steps()
    # within 2.5 mV after tau ln(250 / 2.5) and tau ln(200 / 2.5)
    first = event_settling(time, signal, 1e-6, 3e-6, 2.5e-3)
    second = event_settling(time, signal, 3e-6, 5e-6, 2.5e-3)
    assert first == pytest.approx(100e-9 * np.log(100.0), rel=0.01)
    assert second == pytest.approx(50e-9 * np.log(80.0), rel=0.01)


def test_swapped_time_constants_swap_the_answers():
    time, signal = two_steps(rise_tau=50e-9, fall_tau=100e-9)
    assert event_settling(time, signal, 1e-6, 3e-6, 2.5e-3) == pytest.approx(50e-9 * np.log(100.0), rel=0.01)
    assert event_settling(time, signal, 3e-6, 5e-6, 2.5e-3) == pytest.approx(100e-9 * np.log(80.0), rel=0.01)


def test_window_that_ends_before_settling_raises():
    time, signal = two_steps()
    with pytest.raises(MeasureError, match="still moves"):
        event_settling(time, signal, 1e-6, 1.2e-6, 2.5e-3)


def test_window_outside_the_record_or_empty_raises():
    time, signal = two_steps()
    with pytest.raises(MeasureError, match="outside the record"):
        event_settling(time, signal, 3e-6, 6e-6, 2.5e-3)
    with pytest.raises(MeasureError, match="empty"):
        event_settling(time, signal, 3e-6, 3e-6, 2.5e-3)


def test_garbled_record_raises():
    time, signal = two_steps()
    signal[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        event_settling(time, signal, 1e-6, 3e-6, 2.5e-3)
    with pytest.raises(MeasureError, match="one length"):
        event_settling(time, signal[:-1], 1e-6, 3e-6, 2.5e-3)


# excursions beyond a 0.5 V to 0.75 V band

def bumps(above, below, above_first=True):
    """Flat 0.6 V with a triangular bump above 0.75 V and one below 0.5 V, at 1.5 us and 2.5 us."""
    time = np.linspace(0.0, 4e-6, 4001)
    signal = np.full_like(time, 0.6)
    high_at, low_at = (1.5e-6, 2.5e-6) if above_first else (2.5e-6, 1.5e-6)
    for centre, peak in ((high_at, 0.75 + above), (low_at, 0.5 - below)):
        signal += np.maximum(0.0, 1.0 - np.abs(time - centre) / 0.1e-6) * (peak - 0.6)
    return time, signal


@pytest.mark.parametrize("above_first", [True, False])
def test_excursion_takes_the_larger_side(above_first):
    time, signal = bumps(0.012, 0.005, above_first)
    found = excursion(time, signal, 0.0, 4e-6, 0.5, 0.75)
    assert found.side == "above"
    assert found.volts == pytest.approx(0.012, abs=1e-6)
    assert found.time == pytest.approx(1.5e-6 if above_first else 2.5e-6, abs=2e-9)

    time, signal = bumps(0.005, 0.012, above_first)
    found = excursion(time, signal, 0.0, 4e-6, 0.5, 0.75)
    assert found.side == "below"
    assert found.volts == pytest.approx(0.012, abs=1e-6)
    assert found.time == pytest.approx(2.5e-6 if above_first else 1.5e-6, abs=2e-9)


def test_excursion_only_inside_its_window():
    time, signal = bumps(0.012, 0.005)
    found = excursion(time, signal, 2e-6, 4e-6, 0.5, 0.75)
    assert found.side == "below" and found.volts == pytest.approx(0.005, abs=1e-6)
    inside = excursion(time, signal, 0.0, 1e-6, 0.5, 0.75)
    assert inside.side == "none" and inside.volts == 0.0


def test_excursion_band_must_not_be_empty():
    time, signal = bumps(0.012, 0.005)
    with pytest.raises(MeasureError, match="band"):
        excursion(time, signal, 0.0, 4e-6, 0.75, 0.5)


# overshoot past the final level

def second_order_step(before, after, zeta=0.5, frequency=5e6):
    time = np.linspace(0.0, 3e-6, 30001)
    omega = 2.0 * np.pi * frequency
    damped = omega * np.sqrt(1.0 - zeta**2)
    since = np.maximum(time - 1e-6, 0.0)
    response = 1.0 - np.exp(-zeta * omega * since) * (
        np.cos(damped * since) + zeta / np.sqrt(1.0 - zeta**2) * np.sin(damped * since)
    )
    return time, before + (after - before) * response


@pytest.mark.parametrize("before, after", [(0.60, 0.85), (0.85, 0.60)])
def test_overshoot_of_a_step_either_way(before, after):
    time, signal = second_order_step(before, after)
    expected = 0.25 * np.exp(-np.pi * 0.5 / np.sqrt(0.75))
    assert overshoot(time, signal, 1e-6, 3e-6) == pytest.approx(expected, rel=0.01)


def test_monotonic_step_and_wrong_way_start_give_no_overshoot():
    time, signal = two_steps()
    assert overshoot(time, signal, 1e-6, 3e-6) == pytest.approx(0.0, abs=1e-9)
    early = 0.02 * np.maximum(0.0, 1.0 - np.abs(time - 3.02e-6) / 0.02e-6)
    assert overshoot(time, signal + early, 3e-6, 5e-6) == pytest.approx(0.0, abs=1e-9)
    late = 0.02 * np.maximum(0.0, 1.0 - np.abs(time - 3.5e-6) / 0.02e-6)
    assert overshoot(time, signal - late, 3e-6, 5e-6) == pytest.approx(0.02, abs=2e-5)
    assert overshoot(time, signal + late, 3e-6, 5e-6) == pytest.approx(0.0, abs=1e-9)


# picking the worst event

def test_worst_event_in_both_orders():
    slow = {"event": 7, "settle_us": 0.50}
    fast = {"event": 3, "settle_us": 0.30}
    assert worst_event([slow, fast], "settle_us") is slow
    assert worst_event([fast, slow], "settle_us") is slow


def test_worst_event_tie_goes_to_the_earliest():
    first = {"event": 1, "overshoot_mv": 2.0}
    second = {"event": 2, "overshoot_mv": 2.0}
    assert worst_event([first, second], "overshoot_mv") is first


@pytest.mark.parametrize("value", [float("nan"), "", None, "fast"])
def test_worst_event_refuses_unmeasured_values(value):
    with pytest.raises(MeasureError):
        worst_event([{"settle_us": 0.4}, {"settle_us": value}], "settle_us")


def test_worst_event_needs_events_and_keys():
    with pytest.raises(MeasureError, match="no events"):
        worst_event([], "settle_us")
    with pytest.raises(MeasureError, match="no number"):
        worst_event([{"settle_us": 0.4}, {"other": 1.0}], "settle_us")


# supply rejection sweeps

def test_rejection_of_the_divider_case(cases):
    frequency, decibels, spot = ripple.rejection(cases / "records" / "ripple_rc.raw")
    assert spot == pytest.approx(60.0 - 10.0 * np.log10(1.01), abs=0.01)
    state, lowest, at = ripple.lowest({"dark": (frequency, decibels, spot)})
    assert lowest == pytest.approx(40.0 - 10.0 * np.log10(1.01), abs=0.01)
    assert at == pytest.approx(10e6, rel=1e-6)


def write_sweep(path, frequency, gain=1e-3):
    write_raw(path, {"frequency": frequency, "v(out)": np.full(frequency.shape, gain, dtype=complex),
                     "v(vdd)": np.ones(frequency.shape, dtype=complex)}, "AC Analysis")


def test_rejection_needs_the_band_and_the_points(tmp_path):
    write_sweep(tmp_path / "sparse.raw", np.logspace(4, 7, 31))
    with pytest.raises(MeasureError, match="20 a decade"):
        ripple.rejection(tmp_path / "sparse.raw")
    write_sweep(tmp_path / "short.raw", np.logspace(4.3, 7, 61))
    with pytest.raises(MeasureError, match="misses the band"):
        ripple.rejection(tmp_path / "short.raw")
    write_sweep(tmp_path / "flat.raw", np.logspace(4, 7, 61), gain=0.0)
    with pytest.raises(MeasureError, match="does not move"):
        ripple.rejection(tmp_path / "flat.raw")


def test_rejection_of_a_truncated_or_missing_file_raises(cases, tmp_path):
    blob = (cases / "records" / "ripple_rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        ripple.rejection(tmp_path / "cut.raw")
    with pytest.raises(RawFileError):
        ripple.rejection(tmp_path / "absent.raw")


def flat_curve(level, low_at=None, low=None):
    frequency = np.logspace(4, 7, 61)
    decibels = np.full(frequency.shape, level)
    if low_at is not None:
        decibels[np.argmin(np.abs(frequency - low_at))] = low
    return frequency, decibels, level


def test_lowest_rejection_in_both_orders():
    curves = {"dark": flat_curve(50.0, 1e6, 30.0), "full": flat_curve(48.0, 1e7, 25.0)}
    for ordered in (curves, dict(reversed(list(curves.items())))):
        state, value, at = ripple.lowest(ordered)
        assert (state, value) == ("full", 25.0) and at == pytest.approx(1e7)
        assert ripple.lowest_spot(ordered) == ("full", 48.0)
    with pytest.raises(MeasureError):
        ripple.lowest({})


PSRR_LOG = """100 kOhm, Iph 0 A: OUT 51.0305 dB, SENSE 51.8731 dB
100 kOhm, Iph 1.25e-6 A: OUT 52.9789 dB, SENSE 52.0221 dB
100 kOhm, Iph 2.5e-6 A: OUT 53.0767 dB, SENSE 52.2068 dB
psrr_100k_db = 51.0305
10 kOhm, Iph 0 A: OUT 51.1466 dB, SENSE 54.4275 dB
10 kOhm, Iph 12.5e-6 A: OUT 52.8147 dB, SENSE 54.7005 dB
10 kOhm, Iph 25e-6 A: OUT 49.0601 dB, SENSE 54.9567 dB
psrr_10k_db = 49.0601
"""


def psrr_runs(tmp_path, monkeypatch, text):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(text)
    monkeypatch.setattr(ripple, "PSRR_RUNS", tmp_path)


def test_transistor_points_from_the_run_log(tmp_path, monkeypatch):
    psrr_runs(tmp_path, monkeypatch, PSRR_LOG)
    points = ripple.transistor_points("tt")
    assert points["100k"] == 51.0305 and points["10k"] == 49.0601
    assert points["100k", "mid"] == 52.9789 and points["10k", "full"] == 49.0601
    assert points["10k", "dark"] == 51.1466


@pytest.mark.parametrize(
    "old, new",
    [
        ("psrr_10k_db = 49.0601\n", ""),
        ("100 kOhm, Iph 1.25e-6 A: OUT 52.9789 dB, SENSE 52.0221 dB\n", ""),
        ("Iph 12.5e-6", "Iph 1.25e-6"),
    ],
)
def test_garbled_run_log_raises(tmp_path, monkeypatch, old, new):
    psrr_runs(tmp_path, monkeypatch, PSRR_LOG.replace(old, new))
    with pytest.raises(records.RecordError):
        ripple.transistor_points("tt")


def test_missing_run_log_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple, "PSRR_RUNS", tmp_path)
    with pytest.raises(records.RecordError, match="no transistor psrr run at tt"):
        ripple.transistor_points("tt")


# fitted model folders, decks and logs

FINISHED = "bw_error_100k_pct = 0.9557\nbw_error_10k_pct = 4.686\n"


def model_folder(tmp_path, monkeypatch, deck=".param vdd=1.08\n.temp -20.0\n.include model.inc\n", log=FINISHED):
    folder = tmp_path / "ss_cold" / "model"
    folder.mkdir(parents=True)
    (folder / "model.inc").write_text(".subckt risefalltia VDD VSS IN VREF IREF RANGE OUT\n.ends risefalltia\n")
    (folder / "risefalltia.osdi").write_bytes(b"\0")
    (folder / "ac.sp").write_text(deck)
    (tmp_path / "ss_cold" / "command.log").write_text(log)
    monkeypatch.setattr(records, "MODEL_RUNS", tmp_path)
    return folder


def test_corner_model_reads_supply_and_temperature(tmp_path, monkeypatch):
    folder = model_folder(tmp_path, monkeypatch)
    model = records.corner_model("ss_cold")
    assert (model.vdd, model.temperature) == (1.08, -20.0)
    assert model.card == folder / "model.inc" and model.compiled == folder / "risefalltia.osdi"


def test_corner_model_without_a_fit_names_the_reason(tmp_path, monkeypatch):
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "command.log").write_text("model bench failed: buffer gain: the fit misses\n")
    monkeypatch.setattr(records, "MODEL_RUNS", tmp_path)
    with pytest.raises(records.RecordError, match="no fitted model at ss_cold.*buffer gain"):
        records.corner_model("ss_cold")


def test_corner_model_whose_own_bench_failed_is_refused(tmp_path, monkeypatch):
    log = "model bench failed: ac.sp failed (Error: Transient op failed, timestep too small)\n"
    model_folder(tmp_path, monkeypatch, log=log)
    with pytest.raises(records.RecordError, match="ac.sp failed"):
        records.corner_model("ss_cold")


@pytest.mark.parametrize("log", ["", "fit_r100_kohm = 100.06\n"])
def test_corner_model_with_an_unfinished_bench_is_refused(tmp_path, monkeypatch, log):
    model_folder(tmp_path, monkeypatch, log=log)
    with pytest.raises(records.RecordError, match="no bandwidth error"):
        records.corner_model("ss_cold")


def test_corner_model_with_a_missing_card_is_refused(tmp_path, monkeypatch):
    folder = model_folder(tmp_path, monkeypatch)
    (folder / "model.inc").unlink()
    with pytest.raises(records.RecordError, match="model.inc missing"):
        records.corner_model("ss_cold")


def test_corner_model_with_a_garbled_deck_raises(tmp_path, monkeypatch):
    model_folder(tmp_path, monkeypatch, deck=".param vdd=1.08\n.include model.inc\n")
    with pytest.raises(records.RecordError, match=".temp"):
        records.corner_model("ss_cold")


def test_model_deck_puts_the_model_in_the_surroundings(tmp_path, monkeypatch):
    model_folder(tmp_path, monkeypatch)
    model = records.corner_model("ss_cold")
    deck = records.model_deck("bench/records/ripple.sp", model)
    lines = deck.splitlines()
    assert lines[0].startswith("ripple:")
    assert lines[lines.index(".control") + 1] == f"pre_osdi {model.compiled}"
    assert f".include {model.card}" in lines and ".param vdd=1.08" in lines
    assert "circuit/risefalltia.spice" not in deck and "bench/channel.inc" not in deck
    assert "Rrange range_source range 1k" in lines


def test_model_deck_refuses_a_template_without_the_surroundings(tmp_path, monkeypatch):
    model_folder(tmp_path, monkeypatch)
    template = tmp_path / "bare.sp"
    template.write_text("bare\n.control\nop\n.endc\n.end\n")
    with pytest.raises(records.RecordError, match="bench/channel.inc"):
        records.model_deck(template, records.corner_model("ss_cold"))


def test_faults_in_an_ngspice_log():
    stopped = (
        "No. of Data Rows : 1\n"
        'doAnalyses: TRAN:  Timestep too small; time = 7.00003e-05, timestep = 6.25e-21: trouble with node "vdd#branch"\n'
        "run simulation(s) aborted\n"
    )
    assert len(records.faults(stopped)) == 2
    assert records.faults("Error: no such vector v(out)\n")
    clean = "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 121\nbinary raw file \"ripple.raw\"\n"
    assert records.faults(clean) == []


def test_csv_names_its_generator(tmp_path):
    path = tmp_path / "out.csv"
    records.write_csv(path, "model/ripple.py", ("corner", "note"), [{"corner": "tt", "note": "a, b"}])
    assert path.read_text().splitlines() == ["# generated by model/ripple.py", "corner,note", 'tt,"a, b"']


# range-switch schedule

def test_schedule_switches_both_ways_at_every_level():
    events, stop = range_records.switch_schedule()
    switches = [event for event in events if event.kind == "switch"]
    steps = [event for event in events if event.kind == "step"]
    assert len(switches) >= 40
    for current in range_records.LEVELS.values():
        for target in ("10k", "100k"):
            assert any(event.current_from == current and event.range_to == target for event in switches)
    taken = {(event.range_from, event.current_from, event.current_to) for event in steps}
    assert len(taken) == 12
    times = np.array([event.time for event in events])
    assert np.allclose(np.diff(times), range_records.DWELL) and stop == pytest.approx(times[-1] + range_records.DWELL)


def test_schedule_include_edges(tmp_path):
    events, stop = range_records.switch_schedule(repeats=1)
    text = range_records.schedule_include(events, stop, 10e-9)
    assert text.startswith("* generated by model/range_records.py")
    sources = text.split("Iph", 1)
    range_values = sources[0].split("pwl(", 1)[1].replace("+", " ").replace(")", " ").split()
    current_values = sources[1].split("pwl(", 1)[1].split(")")[0].replace("+", " ").split()
    switches = sum(event.kind == "switch" for event in events)
    steps = sum(event.kind == "step" for event in events)
    assert len(range_values) == 2 * (1 + 2 * switches)
    assert len(current_values) == 2 * (1 + 2 * steps)
    range_times = [float(value) for value in range_values[0::2]]
    current_times = [float(value) for value in current_values[0::2]]
    assert range_times[2] - range_times[1] == pytest.approx(10e-9)
    assert current_times[2] - current_times[1] == pytest.approx(1e-9)
    assert f".tran 1n {stop:.9g}" in text

