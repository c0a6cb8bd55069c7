import dataclasses
from pathlib import Path

import pytest

from junco_level import record

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
WAVE = CASES / "ramp_8bit_wave.txt"


def run(vcd, start_us=1.0):
    return record.measure(CASES / vcd, WAVE, 8, start_us * 1e-6)


def test_ramp_known_answer():
    result = run("ramp_8bit.vcd")
    assert result.crossings == 19
    assert result.samples == 19
    assert (result.missed, result.extra) == (0, 0)
    assert result.code_error_lsb == 0
    assert result.dt_error_periods < 0.01


def test_ideal_crossing_times():
    times, values = record.read_wave(WAVE)
    crossings = record.ideal_record(times, values, 8, 128, 1e-6)
    assert [crossing.time * 1e6 for crossing in crossings[:3]] == pytest.approx([10, 20, 30])
    assert [crossing.code for crossing in crossings[:3]] == [129, 130, 131]
    assert crossings[10].time * 1e6 == pytest.approx(120)
    assert (crossings[10].code, crossings[10].up) == (137, False)


def test_six_bit_steps_by_four():
    times, values = record.read_wave(WAVE)
    crossings = record.ideal_record(times, values, 6, 128, 1e-6)
    assert [crossing.code for crossing in crossings] == [132, 136, 132]
    assert crossings[0].time * 1e6 == pytest.approx(40)


def test_swapped_up_and_down():
    result = run("ramp_8bit_swapped.vcd")
    assert result.missed == 19
    assert result.extra == 19


def test_time_twice_too_slow():
    result = run("ramp_8bit_slow.vcd")
    assert result.missed > 0
    assert result.extra > 0


def test_dt_twice_too_large():
    samples = record.read_vcd(CASES / "ramp_8bit.vcd", {})
    doubled = [dataclasses.replace(sample, dt=2 * sample.dt) for sample in samples]
    times, values = record.read_wave(WAVE)
    crossings = record.ideal_record(times, values, 8, 128, 1e-6)
    result = record.compare(crossings, doubled, 8, 1e-6, times[-1])
    # the longest ideal interval, across the peak, is 20 ticks
    assert result.dt_error_periods == pytest.approx(20, abs=0.01)


def test_ramp_summed_dt_known_answer():
    assert run("ramp_8bit.vcd").summed_dt_error_ticks < 0.01


def test_summed_dt_twice_too_large():
    samples = record.read_vcd(CASES / "ramp_8bit.vcd", {})
    doubled = [dataclasses.replace(sample, dt=2 * sample.dt) for sample in samples]
    times, values = record.read_wave(WAVE)
    crossings = record.ideal_record(times, values, 8, 128, 1e-6)
    result = record.compare(crossings, doubled, 8, 1e-6, times[-1])
    # doubled, the sum runs ahead by the whole elapsed time from the first sample to the last
    kept = [sample for sample in samples if sample.time >= 1e-6]
    elapsed = (kept[-1].time - kept[0].time) / record.TICK
    assert result.summed_dt_error_ticks == pytest.approx(elapsed, abs=0.01)


@pytest.mark.parametrize("order", [(3, 9), (9, 3)])
def test_worst_summed_dt_error_in_either_order(order):
    """A dt one sample early raised and the next lowered by the same amount, twice, 2 and 5 ticks."""
    samples = record.read_vcd(CASES / "ramp_8bit.vcd", {})
    times, values = record.read_wave(WAVE)
    crossings = record.ideal_record(times, values, 8, 128, 1e-6)
    changes = {}
    for index, size in zip(order, (2, 5)):
        changes[index] = {"dt": samples[index].dt + size}
        changes[index + 1] = {"dt": samples[index + 1].dt - size}
    result = record.compare(crossings, shifted(samples, changes), 8, 1e-6, times[-1])
    assert result.summed_dt_error_ticks == pytest.approx(5, abs=0.01)


def shifted(samples, changes):
    return [dataclasses.replace(sample, **changes[index]) if index in changes else sample for index, sample in enumerate(samples)]


def compare_altered(field, order, small, large):
    """The ramp record with one field of two samples raised, the smaller change at order[0]."""
    samples = record.read_vcd(CASES / "ramp_8bit.vcd", {})
    times, values = record.read_wave(WAVE)
    crossings = record.ideal_record(times, values, 8, 128, 1e-6)
    first, second = order
    changes = {first: {field: getattr(samples[first], field) + small}, second: {field: getattr(samples[second], field) + large}}
    return record.compare(crossings, shifted(samples, changes), 8, 1e-6, times[-1])


@pytest.mark.parametrize("order", [(3, 9), (9, 3)])
def test_worst_dt_error_in_either_order(order):
    assert compare_altered("dt", order, 2, 5).dt_error_periods == pytest.approx(5, abs=0.01)


@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_worst_code_error_in_either_order(order):
    result = compare_altered("code", order, 2, 5)
    assert result.code_error_lsb == 5
    assert (result.missed, result.extra) == (2, 2)


def test_start_outside_hysteresis_counts_as_code_error():
    times, values = record.read_wave(WAVE)
    assert record.check_start(times, values, 128, 8, 1e-6) == 0
    assert record.check_start(times, values, 124, 8, 1e-6) == pytest.approx(3.1, abs=0.01)


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="cannot read"):
        record.measure(tmp_path / "absent.vcd", WAVE, 8, 1e-6)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(record.RecordError, match="cannot read"):
        record.measure(CASES / "ramp_8bit.vcd", tmp_path / "absent.txt", 8, 1e-6)


def test_garbled_record_fails(tmp_path):
    text = (CASES / "ramp_8bit.vcd").read_text().replace("#10600", "#10x600")
    (tmp_path / "bad.vcd").write_text(text)
    with pytest.raises(record.RecordError, match="garbled time"):
        record.measure(tmp_path / "bad.vcd", WAVE, 8, 1e-6)


def test_record_without_signals_fails(tmp_path):
    text = (CASES / "ramp_8bit.vcd").read_text().replace(" dt3 ", " other ")
    (tmp_path / "bad.vcd").write_text(text)
    with pytest.raises(record.RecordError, match="lacks the signals dt3"):
        record.measure(tmp_path / "bad.vcd", WAVE, 8, 1e-6)


def test_unknown_bits_fail(tmp_path):
    text = (CASES / "ramp_8bit.vcd").read_text()
    symbol = next(line.split()[3] for line in text.split("\n") if line.endswith(" code0 $end"))
    text = text.replace("#20725", f"x{symbol}\n#20725", 1)
    (tmp_path / "bad.vcd").write_text(text)
    with pytest.raises(record.RecordError, match="unknown output bits"):
        record.measure(tmp_path / "bad.vcd", WAVE, 8, 1e-6)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "bad.txt").write_text(" 0 0\n 1e-6 nope\n")
    with pytest.raises(record.RecordError, match="garbled line"):
        record.measure(CASES / "ramp_8bit.vcd", tmp_path / "bad.txt", 8, 1e-6)


def test_command_line_reports_error(capsys):
    assert record.main(["--vcd", "absent.vcd", "--wave", str(WAVE), "--bits", "8", "--from-us", "1"]) == 2
    assert "error: cannot read the record" in capsys.readouterr().err


def test_input_already_past_levels_crosses_at_once():
    times, values = [0.0, 10e-6], [10.2 * record.LSB_8BIT, 10.2 * record.LSB_8BIT]
    crossings = record.ideal_record(times, values, 8, 128, 1e-6)
    assert [crossing.code for crossing in crossings] == list(range(129, 139))
    assert all(crossing.time == pytest.approx(1e-6) for crossing in crossings)


def test_park_edges_are_counted(tmp_path):
    text = (CASES / "ramp_8bit.vcd").read_text()
    text = text.replace("$enddefinitions", "$var wire 1 ~ d_park $end\n$enddefinitions", 1)
    text = text.replace("#20725", "1~\n#20725", 1).replace("#30725", "0~\n#30725", 1)
    (tmp_path / "park.vcd").write_text(text)
    assert record.rising_edges(tmp_path / "park.vcd", "d_park") == pytest.approx([20.6e-6])
    with pytest.raises(record.RecordError, match="no signal"):
        record.rising_edges(tmp_path / "park.vcd", "absent")


def test_comparison_starts_at_the_first_refresh_after(tmp_path, capsys):
    text = (CASES / "ramp_8bit.vcd").read_text()
    text = text.replace("$enddefinitions", "$var wire 1 ~ d_park $end\n$enddefinitions", 1)
    text = text.replace("#20725", "1~\n#20725", 1).replace("#30725", "0~\n#30725", 1)
    (tmp_path / "park.vcd").write_text(text)
    arguments = ["--vcd", str(tmp_path / "park.vcd"), "--wave", str(WAVE), "--bits", "8", "--park", "d_park"]
    assert record.main(arguments + ["--from-us", "1", "--from-refresh"]) == 0
    from_refresh = capsys.readouterr().out
    assert record.main(arguments + ["--from-us", "20.6"]) == 0
    assert from_refresh == capsys.readouterr().out
    assert "refreshes = 1" in from_refresh
    assert record.main(arguments + ["--from-us", "21", "--from-refresh"]) == 2
    assert "never rises after 21 us" in capsys.readouterr().err
