import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from junco_level import rebuild
from junco_level.record import LSB_8BIT, TICK, RecordError, Sample

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
SINE_8BIT = CASES / "sine_8bit.txt"
SINE_6BIT = CASES / "sine_6bit.txt"

# budget_sndr_db(114.5, 250) and budget_sndr_db(28.5, 500), the amplitudes in LSB of each mode
KNOWN_8BIT_DB = 52.97
KNOWN_6BIT_DB = 38.70
TOLERANCE_DB = 0.1


def budget_sndr_db(amplitude, frequency):
    """SNDR of the linear rebuild of an ideal record of amplitude x sin(w t), amplitude in LSB of the mode.

    Between two crossings the rebuild is the chord of the sine, which lies below it by (x''/2)(t - t0)(t1 - t)
    and so misses it by x''^2 h^5 / 120 in energy and x'' h^3 / 12 in area over a segment of length h.
    The segments follow from the crossing phases asin(level / amplitude). The fit takes the area's part at
    the fundamental as amplitude. Rounding every crossing to the tick adds (amplitude w tick)^2 / 36.
    """
    w = 2 * math.pi * frequency
    period = 1 / frequency
    levels = np.arange(-math.floor(amplitude), math.floor(amplitude) + 1)

    # hysteresis: the top level is crossed only on the way up, the bottom one only on the way down
    rising = np.arcsin(levels[1:] / amplitude)
    falling = math.pi - np.arcsin(levels[:-1] / amplitude)
    phases = np.sort(np.concatenate([rising, falling]))
    phases = np.append(phases, phases[0] + 2 * math.pi)
    length = np.diff(phases) / w
    middle = (phases[1:] + phases[:-1]) / 2
    curvature = amplitude * w**2 * np.sin(middle)

    chord = np.sum(curvature**2 * length**5 / 120) / period
    timer = (amplitude * w * TICK) ** 2 / 36
    area = curvature * length**3 / 12
    in_phase = 2 / period * np.sum(area * np.sin(middle))
    quadrature = 2 / period * np.sum(area * np.cos(middle))
    noise = chord + timer - (in_phase**2 + quadrature**2) / 2
    signal = (amplitude - in_phase) ** 2 / 2
    return 10 * math.log10(signal / noise)


def measure(path, bits, frequency, **options):
    return rebuild.rebuild(rebuild.read_samples(path), bits, frequency, **options)


def altered(samples, **changes):
    return [dataclasses.replace(sample, **{key: change(sample) for key, change in changes.items()}) for sample in samples]


def record(lines):
    return [Sample(0.0, code, dt, bool(up)) for code, dt, up in lines]


def test_budget_gives_the_known_answers():
    assert budget_sndr_db(114.5, 250) == pytest.approx(KNOWN_8BIT_DB, abs=0.01)
    assert budget_sndr_db(28.5, 500) == pytest.approx(KNOWN_6BIT_DB, abs=0.01)


def test_sine_8bit_known_answer():
    result = measure(SINE_8BIT, 8, 250)
    assert result.sndr_db == pytest.approx(KNOWN_8BIT_DB, abs=TOLERANCE_DB)
    assert result.enob == pytest.approx((KNOWN_8BIT_DB - 1.76) / 6.02, abs=TOLERANCE_DB / 6.02)
    # the fit takes the chord's area at the fundamental as amplitude, 0.1 LSB here and 0.2 LSB in 6-bit mode
    assert result.amplitude == pytest.approx(114.5 * LSB_8BIT, rel=1e-2)
    assert result.periods == 1


def test_sine_6bit_known_answer():
    result = measure(SINE_6BIT, 6, 500)
    assert result.sndr_db == pytest.approx(KNOWN_6BIT_DB, abs=TOLERANCE_DB)
    assert result.amplitude == pytest.approx(28.5 * 4 * LSB_8BIT, rel=1e-2)


def test_dt_read_as_double_loses_the_sine():
    samples = altered(rebuild.read_samples(SINE_8BIT), dt=lambda sample: 2 * sample.dt)
    assert rebuild.rebuild(samples, 8, 250).sndr_db < KNOWN_8BIT_DB - 40


def test_dt_read_as_half_is_too_short():
    samples = altered(rebuild.read_samples(SINE_8BIT), dt=lambda sample: sample.dt // 2)
    with pytest.raises(RecordError, match="less than one period"):
        rebuild.rebuild(samples, 8, 250)


def test_swapped_up_and_down_fails():
    samples = altered(rebuild.read_samples(SINE_8BIT), up=lambda sample: not sample.up)
    with pytest.raises(RecordError, match="marked down, which must end at"):
        rebuild.rebuild(samples, 8, 250)


def test_wrong_mode_fails():
    with pytest.raises(RecordError, match="not a code of the 6-bit mode"):
        measure(SINE_8BIT, 6, 250)


def test_skip_drops_start_up():
    # power-up at code 128 held for two keep-alives, then a walk to the sine's first code
    start_up = record([(128, 255, 1), (128, 255, 1)] + [(code, 0, 1) for code in range(129, 157)])
    samples = start_up + rebuild.read_samples(SINE_8BIT)
    assert rebuild.rebuild(samples, 8, 250).sndr_db < 30
    assert rebuild.rebuild(samples, 8, 250, skip=510e-6).sndr_db == pytest.approx(KNOWN_8BIT_DB, abs=TOLERANCE_DB)


def test_periods_beyond_the_record_fail():
    assert measure(SINE_8BIT, 8, 250, periods=1).periods == 1
    with pytest.raises(RecordError, match="2 periods asked for, but the record holds 1"):
        measure(SINE_8BIT, 8, 250, periods=2)
    with pytest.raises(RecordError, match="less than one period"):
        measure(SINE_8BIT, 8, 250, skip=300e-6)


def test_sample_time_is_the_running_sum_of_dt():
    samples = record([(128, 3, 1), (129, 0, 1), (130, 7, 1)])
    assert rebuild.sample_times(samples) == pytest.approx([3e-6, 3e-6, 10e-6])


def test_rebuild_is_linear_through_crossed_levels():
    samples = record([(128, 10, 1), (129, 10, 1), (128, 20, 0)])
    times, levels = rebuild.sample_times(samples), rebuild.sample_levels(samples)
    when = np.array([10e-6, 15e-6, 20e-6, 25e-6, 35e-6])
    expected = np.array([0, 0.5, 1, 0.75, 0.25]) * LSB_8BIT
    assert rebuild.interpolate(times, levels, when) == pytest.approx(expected, abs=1e-12)


def test_keep_alive_holds_the_level():
    samples = record([(129, 10, 1), (129, 255, 1), (128, 10, 0)])
    rebuild.check(samples, 8)
    times, levels = rebuild.sample_times(samples), rebuild.sample_levels(samples)
    assert rebuild.interpolate(times, levels, np.array([100e-6, 265e-6])) == pytest.approx([LSB_8BIT] * 2)


def test_crossings_in_one_tick_make_a_step():
    samples = record([(128, 10, 1), (129, 10, 1), (130, 0, 1), (131, 10, 1)])
    rebuild.check(samples, 8)
    times, levels = rebuild.sample_times(samples), rebuild.sample_levels(samples)
    result = rebuild.interpolate(times, levels, np.array([15e-6, 20e-6, 25e-6]))
    assert result == pytest.approx(np.array([0.5, 2, 2.5]) * LSB_8BIT)


def test_repeated_code_without_keep_alive_dt_fails():
    with pytest.raises(RecordError, match="code 129 repeats with dt 0"):
        rebuild.check(record([(128, 5, 1), (129, 5, 1), (129, 0, 1)]), 8)


def test_code_jump_fails():
    with pytest.raises(RecordError, match="sample 2: code goes from 128 to 130"):
        rebuild.check(record([(128, 5, 1), (130, 5, 1)]), 8)


def test_six_bit_steps_by_four():
    rebuild.check(record([(128, 5, 1), (132, 5, 1), (128, 5, 0), (128, 255, 0)]), 6)
    with pytest.raises(RecordError, match="code 129 is not a code of the 6-bit mode"):
        rebuild.check(record([(128, 5, 1), (129, 5, 1)]), 6)
    with pytest.raises(RecordError, match="code 256 is not a code of the 8-bit mode"):
        rebuild.check(record([(255, 5, 1), (256, 5, 1)]), 8)


def test_vcd_record_is_read():
    samples = rebuild.read_samples(CASES / "ramp_8bit.vcd")
    rebuild.check(samples, 8)
    assert [sample.code for sample in samples[:3]] == [128, 129, 130]
    assert [sample.dt for sample in samples[:3]] == [0, 10, 10]


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read the record"):
        rebuild.read_samples(tmp_path / "absent.txt")


def test_empty_record_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "comments.txt").write_text("# code dt up\n\n")
    for name in ("empty.txt", "comments.txt"):
        with pytest.raises(RecordError, match="holds no samples"):
            rebuild.read_samples(tmp_path / name)


@pytest.mark.parametrize("line, message", [
    ("130 5", "garbled line"),
    ("130 5 1 0", "garbled line"),
    ("130 five 1", "garbled line"),
    ("130 5.0 1", "garbled line"),
    ("130 256 1", "dt 256 lies outside 0 to 255"),
    ("130 -1 1", "dt -1 lies outside"),
    ("130 5 2", "up is 2"),
])
def test_garbled_line_fails(tmp_path, line, message):
    (tmp_path / "bad.txt").write_text(f"# code dt up\n128 4 1\n129 6 1\n{line}\n")
    with pytest.raises(RecordError, match=f"bad.txt:4: {message}"):
        rebuild.read_samples(tmp_path / "bad.txt")


def test_single_sample_fails():
    with pytest.raises(RecordError, match="1 sample cannot span a period"):
        rebuild.rebuild(record([(128, 5, 1)]), 8, 250)


def test_flat_record_fails():
    with pytest.raises(RecordError, match="rebuilt signal stays at 4.6875 mV"):
        rebuild.rebuild(record([(129, 5, 1)] + [(129, 255, 1)] * 20), 8, 1000)


def run(arguments, capsys):
    status = rebuild.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_line_prints_figures(capsys):
    status, out, err = run([SINE_8BIT, "--bits", "8", "--frequency", "250"], capsys)
    assert (status, err) == (0, "")
    figures = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert set(figures) == {"samples", "periods", "amplitude_mv", "amplitude_dbfs", "sndr_db", "enob"}
    assert float(figures["sndr_db"]) == pytest.approx(KNOWN_8BIT_DB, abs=TOLERANCE_DB)
    assert int(figures["samples"]) == 456


@pytest.mark.parametrize("arguments, message", [
    (["absent.txt", "--bits", "8", "--frequency", "250"], "error: cannot read the record"),
    ([SINE_8BIT, "--bits", "6", "--frequency", "250"], "error: sample 1: code 157 is not a code"),
    ([SINE_8BIT, "--bits", "8", "--frequency", "100"], "error: the record spans"),
    ([SINE_8BIT, "--bits", "8", "--frequency", "0"], "error: frequency 0 Hz is not positive"),
    ([SINE_8BIT, "--bits", "8", "--frequency", "250", "--periods", "0"], "error: --periods 0"),
    ([SINE_8BIT, "--bits", "8", "--frequency", "250", "--skip-us", "-1"], "error: --skip-us -1 is negative"),
])
def test_command_line_reports_errors(capsys, arguments, message):
    status, out, err = run(arguments, capsys)
    assert (status, out) == (2, "")
    assert err.startswith(message)


def test_command_line_reports_empty_record(tmp_path, capsys):
    (tmp_path / "empty.txt").write_text("# nothing\n")
    status, out, err = run([tmp_path / "empty.txt", "--bits", "8", "--frequency", "250"], capsys)
    assert (status, out) == (2, "")
    assert "holds no samples" in err


def test_command_line_refuses_garbled_names(capsys):
    with pytest.raises(SystemExit) as stop:
        rebuild.main([str(SINE_8BIT), "--bits", "8", "--frequency", "250", "--names", "valid"])
    assert stop.value.code == 2
    assert "is not of the form key=name" in capsys.readouterr().err
