import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench.measure import (MeasurementError, covered, crossings, dynamic_sensitivity, frequency, periods,
                              phase_errors, read_table, settling, static_sensitivity, worst)

PERIOD = 2.5e-9
HIGH = 0.6e-9
EDGE = 0.1e-9
VDD = 1.2


def pulse_train(cycles=10, step=3.1e-12):
    """400 MHz clock with 100 ps linear edges and a 0.6 ns high time."""
    time = np.arange(0, cycles * PERIOD, step)
    corners = [0, EDGE, EDGE + HIGH, 2 * EDGE + HIGH, PERIOD]
    return time, np.interp(time % PERIOD, corners, [0, VDD, VDD, 0, 0])


def sine(f, cycles, points_per_cycle=100, offset=0.6, amplitude=0.5):
    time = np.linspace(0, cycles / f, cycles * points_per_cycle + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * f * time + 0.3)


def ngspice_text(table):
    """Rows as wrdata prints them with numdgt=10."""
    return "".join("".join(f" {x:.10e} " for x in row) + "\n" for row in table)


def written(path, time, value):
    """A waveform as ngspice's wrdata writes one vector, with its own time column."""
    path.write_text(ngspice_text(np.column_stack([time, value])))
    return path


def cut_after(path, time):
    """The file cut at the end of the last line at or before time."""
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if float(line.split()[0]) <= time))
    return path


def two_vectors(rows=6):
    time = np.arange(rows) * 1e-10
    return np.column_stack([time, np.linspace(0, 1.2, rows), time, np.linspace(1.2, 0, rows)])


# CROSSINGS

def test_rise_and_fall_on_asymmetric_duty():
    time, value = pulse_train()
    cycle = np.arange(10) * PERIOD
    np.testing.assert_allclose(crossings(time, value, VDD / 2, "rise"), cycle + EDGE / 2, rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(time, value, VDD / 2, "fall"), cycle + 1.5 * EDGE + HIGH, rtol=0, atol=1e-15)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(time, value, 0.25, "rise"), [0.25e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(time, value, 0.25, "fall"), [1.75e-9], rtol=1e-12)


def test_default_edge_is_rise():
    time, value = pulse_train(cycles=3)
    np.testing.assert_allclose(crossings(time, value, VDD / 2), crossings(time, value, VDD / 2, "rise"))


def test_unknown_edge_raises():
    time, value = pulse_train(cycles=3)
    with pytest.raises(MeasurementError, match="edge"):
        crossings(time, value, VDD / 2, "both")
    with pytest.raises(ValueError):
        periods(time, value, VDD / 2, "up")


def test_periods_of_sine():
    time, value = sine(400e6, 20)
    np.testing.assert_allclose(periods(time, value, 0.6), np.full(19, PERIOD), rtol=1e-6)
    np.testing.assert_allclose(periods(time, value, 0.6, "fall"), np.full(19, PERIOD), rtol=1e-6)


# FREQUENCY

def test_frequency_of_sine():
    time, value = sine(400e6, 20)
    assert frequency(time, value, 0.6) == pytest.approx(400e6, rel=1e-6)


def test_frequency_of_pulse_train_counts_one_edge_a_cycle():
    time, value = pulse_train()
    assert frequency(time, value, VDD / 2) == pytest.approx(400e6, rel=1e-9)


def test_frequency_inside_window():
    # 300 MHz up to 20 ns, then 450 MHz with continuous phase
    time = np.linspace(0, 60e-9, 60001)
    phase = 2 * np.pi * np.where(time < 20e-9, 300e6 * time, 300e6 * 20e-9 + 450e6 * (time - 20e-9))
    value = np.sin(phase)
    assert frequency(time, value, 0.0, stop=19e-9) == pytest.approx(300e6, rel=1e-5)
    assert frequency(time, value, 0.0, start=21e-9, stop=59e-9) == pytest.approx(450e6, rel=1e-5)
    assert frequency(time, value, 0.0, start=21e-9) == pytest.approx(450e6, rel=1e-5)


def test_frequency_needs_three_crossings():
    time, value = pulse_train()
    with pytest.raises(MeasurementError, match="crossings"):
        frequency(time, value, VDD / 2, start=1e-9, stop=6e-9)


def test_frequency_of_a_file_cut_inside_the_window_fails(tmp_path):
    path = written(tmp_path / "ring.txt", *sine(400e6, 128))
    table = read_table(path, 2)
    assert frequency(table[:, 0], table[:, 1], 0.6, 100e-9, 300e-9) == pytest.approx(400e6, rel=1e-6)

    cut_after(path, 130e-9)
    table = read_table(path, 2)
    assert 129e-9 < table[-1, 0] <= 130e-9
    with pytest.raises(MeasurementError, match="does not cover"):
        frequency(table[:, 0], table[:, 1], 0.6, 100e-9, 300e-9)


def test_frequency_of_a_file_cut_after_the_window_reads_whole(tmp_path):
    path = cut_after(written(tmp_path / "ring.txt", *sine(400e6, 128)), 301e-9)
    table = read_table(path, 2)
    assert frequency(table[:, 0], table[:, 1], 0.6, 100e-9, 300e-9) == pytest.approx(400e6, rel=1e-6)


# WINDOWS

def test_window_inside_the_data():
    time = np.linspace(0, 300e-9, 3001)
    assert covered(time, 100e-9, 300e-9) == (100e-9, 300e-9)
    assert covered(time) == (0.0, 300e-9)
    assert covered(time, stop=200e-9) == (0.0, 200e-9)


def test_window_may_end_at_a_stop_time_rounded_to_six_digits():
    # a deck gives 1.23456e-07 for a stop of 1.2345649e-07, so its data ends 49 fs before the window
    time = np.linspace(0, 1.23456e-07, 1001)
    assert covered(time, 100e-9, 1.2345649e-07) == (100e-9, 1.2345649e-07)


@pytest.mark.parametrize("start, stop", [(100e-9, 301e-9), (-1e-9, 200e-9), (350e-9, 400e-9), (200e-9, 200e-9),
                                         (200e-9, 100e-9), (100e-9, float("nan"))])
def test_window_outside_the_data_fails(start, stop):
    with pytest.raises(MeasurementError, match="window"):
        covered(np.linspace(0, 300e-9, 3001), start, stop)


# STATIC SENSITIVITY

def power_law(supplies, exponents, f0=400e6, v0=1.2):
    """Frequency points rising as supply**exponent on each stretch, matched at v0."""
    supplies = np.asarray(supplies)
    low, high = exponents
    return np.where(supplies < v0, f0 * (supplies / v0) ** low, f0 * (supplies / v0) ** high)


@pytest.mark.parametrize("slope", [0.15, -0.15])
def test_static_sensitivity_of_straight_line(slope):
    supplies = [1.14, 1.17, 1.2, 1.23, 1.26]
    assert static_sensitivity(supplies, power_law(supplies, (slope, slope))) == pytest.approx(0.15, rel=1e-3)


def test_static_sensitivity_of_proportional_line_is_one():
    supplies = np.array([1.14, 1.2, 1.26])
    assert static_sensitivity(supplies, 350e6 * supplies) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("exponents", [(0.3, 0.1), (0.1, 0.3), (-0.3, 0.1), (0.1, -0.3)])
def test_static_sensitivity_takes_worst_pair(exponents):
    supplies = [1.14, 1.2, 1.26]
    assert static_sensitivity(supplies, power_law(supplies, exponents)) == pytest.approx(0.3, rel=1e-3)


def test_static_sensitivity_sorts_by_supply():
    supplies = np.array([1.26, 1.14, 1.2])
    assert static_sensitivity(supplies, power_law(supplies, (0.1, -0.3))) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("supplies, frequencies", [
    ([1.2], [400e6]),
    ([1.14, 1.2, 1.26], [390e6, 400e6]),
    ([1.14, 1.2, 1.2], [390e6, 400e6, 401e6]),
    ([1.14, 1.2], [0.0, 400e6]),
    ([1.14, 1.2], [-390e6, 400e6]),
])
def test_static_sensitivity_rejects(supplies, frequencies):
    with pytest.raises(MeasurementError):
        static_sensitivity(supplies, frequencies)


# DYNAMIC SENSITIVITY

def frequency_modulated(deviation, f0=400e6, modulation=4e6, modulation_cycles=3):
    """Carrier whose rising zero crossings span whole modulation cycles, the first at time 0."""
    time = np.linspace(-0.25 / f0, modulation_cycles / modulation + 0.25 / f0, modulation_cycles * 100 * 100 + 11)
    phase = 2 * np.pi * f0 * time + (deviation / modulation) * np.sin(2 * np.pi * modulation * time)
    return time, np.sin(phase)


@pytest.mark.parametrize("deviation", [0.4e6, -0.4e6])
def test_dynamic_sensitivity_of_known_deviation(deviation):
    # 0.1 % peak frequency deviation from a 4 mV tone on 1.2 V gives 0.3 %/%
    time, value = frequency_modulated(deviation)
    result = dynamic_sensitivity(time, value, 0.0, supply_amplitude=0.004, supply=1.2)
    assert result == pytest.approx(0.3, rel=2e-3)


def test_dynamic_sensitivity_inside_window():
    time, value = frequency_modulated(0.4e6)
    result = dynamic_sensitivity(time, value, 0.0, 0.004, 1.2, start=249e-9, stop=501e-9)
    assert result == pytest.approx(0.3, rel=2e-3)


def test_dynamic_sensitivity_needs_eight_periods():
    time, value = frequency_modulated(0.4e6)
    with pytest.raises(MeasurementError, match="periods"):
        dynamic_sensitivity(time, value, 0.0, 0.004, 1.2, stop=7.5 * PERIOD)


def supply_tone_run(path):
    """400 MHz under a 24 mV, 10 MHz tone on 1.2 V at 0.2 %/%, a peak deviation of 1.6 MHz, for 320 ns. A window
    from 99 to 301 ns holds two whole tone cycles."""
    time = np.linspace(0, 320e-9, 128 * 100 + 1)
    phase = 2 * np.pi * 400e6 * time + (1.6e6 / 10e6) * np.sin(2 * np.pi * 10e6 * time)
    return written(path, time, np.sin(phase))


def test_dynamic_sensitivity_of_a_file_cut_inside_the_window_fails(tmp_path):
    path = supply_tone_run(tmp_path / "tone.txt")
    table = read_table(path, 2)
    whole = dynamic_sensitivity(table[:, 0], table[:, 1], 0.0, 0.024, 1.2, 99e-9, 301e-9)
    assert whole == pytest.approx(0.2, rel=5e-3)

    cut_after(path, 130e-9)
    table = read_table(path, 2)
    with pytest.raises(MeasurementError, match="does not cover"):
        dynamic_sensitivity(table[:, 0], table[:, 1], 0.0, 0.024, 1.2, 99e-9, 301e-9)


# PHASE ERRORS

REFERENCE = np.arange(20) * 25e-9


@pytest.mark.parametrize("offset", [0.3e-9, -0.3e-9])
def test_phase_error_sign(offset):
    errors = phase_errors(REFERENCE, REFERENCE + offset)
    np.testing.assert_allclose(errors, np.full(20, offset), rtol=0, atol=1e-15)


def test_phase_error_takes_nearest_feedback_edge():
    offsets = np.linspace(-10e-9, 10e-9, 20)
    feedback = np.concatenate([[-40e-9, -20e-9], REFERENCE + offsets, [520e-9]])
    np.testing.assert_allclose(phase_errors(REFERENCE, feedback), offsets, rtol=0, atol=1e-15)


def test_phase_error_without_feedback_edge_raises():
    with pytest.raises(MeasurementError, match="half a period"):
        phase_errors(REFERENCE, REFERENCE[:10] + 1e-9)
    with pytest.raises(MeasurementError, match="half a period"):
        phase_errors(REFERENCE, REFERENCE + 13e-9)


# SETTLING

def ringing(cycles):
    """Error settling to 50 ps, ringing from 2 ns at -0.8 a cycle, so only cycle 21 onwards is inside 20 ps."""
    return 50e-12 + 2e-9 * (-0.8) ** np.arange(cycles)


def test_settling_of_decaying_oscillation():
    assert settling(ringing(80), 20e-12, 20) == 21


def test_settling_counts_hold_cycles_inclusive():
    assert settling(ringing(41), 20e-12, 20) == 21
    assert settling(ringing(40), 20e-12, 20) is None


def test_settling_measures_from_mean_of_hold():
    # tail dithers 10 ps about 50 ps, so its last value alone is no final value
    errors = np.concatenate([[500e-12, 300e-12], 50e-12 + 10e-12 * (-1.0) ** np.arange(20)])
    assert settling(errors, 15e-12, 20) == 2


def test_settling_of_growing_error_is_none():
    errors = 1e-12 * 1.2 ** np.arange(60)
    assert settling(errors, 20e-12, 20) is None


def test_settled_from_start():
    assert settling(np.full(30, 1e-9), 1e-12, 20) == 0


def test_settling_needs_hold_values():
    with pytest.raises(MeasurementError):
        settling(ringing(10), 20e-12, 20)


# WORST

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_in_either_order(values):
    assert worst(values, "max") == 3.0
    assert worst(values, "min") == 1.0


def test_worst_of_negative_values():
    assert worst([-3.0, -1.0], "max") == -1.0
    assert worst(np.array([-1.0, -3.0]), "min") == -3.0


@pytest.mark.parametrize("values, kind", [([], "max"), ([1.0, float("nan")], "max"), ([float("nan"), 1.0], "min"),
                                          ([1.0], "mean")])
def test_worst_rejects(values, kind):
    with pytest.raises(MeasurementError):
        worst(values, kind)


# TABLES

def test_read_good_table(tmp_path):
    table = two_vectors()
    path = tmp_path / "good.txt"
    path.write_text(ngspice_text(table))
    result = read_table(path, 4)
    assert result.shape == (6, 4)
    np.testing.assert_allclose(result, table, rtol=1e-10, atol=0)


def test_read_table_accepts_string_path(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(ngspice_text(two_vectors()))
    assert read_table(str(path), 4).shape == (6, 4)


def truncated(text):
    return text[:text.rindex("\n", 0, len(text) - 1) + 30]


def replace_field(text, line, column, field):
    lines = text.splitlines()
    fields = lines[line].split()
    fields[column] = field
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


def garbled(text):
    return replace_field(text, 3, 1, "7.2O00000000e-01")


def underscored(text):
    return replace_field(text, 3, 1, "7_2e-01")


def time_repeated(text):
    lines = text.splitlines(keepends=True)
    lines[3] = lines[2]
    return "".join(lines)


def second_scale_backwards(text):
    table = two_vectors()
    table[4, 2] = table[2, 2]
    return ngspice_text(table)


def with_nan(text):
    return replace_field(text, 3, 1, "nan")


def short_row(text):
    lines = text.splitlines(keepends=True)
    lines[2] = " ".join(lines[2].split()[:3]) + "\n"
    return "".join(lines)


def two_rows(text):
    return "".join(text.splitlines(keepends=True)[:2])


@pytest.mark.parametrize("spoil, message", [
    (truncated, "truncated"),
    (garbled, "not a number"),
    (underscored, "not a number"),
    (lambda text: "", "empty"),
    (time_repeated, "does not increase"),
    (second_scale_backwards, "column 3"),
    (with_nan, "not a number"),
    (short_row, "line 3"),
    (two_rows, "at least 3"),
])
def test_bad_table_raises_naming_file(tmp_path, spoil, message):
    path = tmp_path / "spoiled_run.txt"
    path.write_text(spoil(ngspice_text(two_vectors())))
    with pytest.raises(MeasurementError, match=message) as caught:
        read_table(path, 4)
    assert "spoiled_run.txt" in str(caught.value)


def test_missing_table_raises_naming_file(tmp_path):
    with pytest.raises(MeasurementError) as caught:
        read_table(tmp_path / "absent_run.txt", 4)
    assert "absent_run.txt" in str(caught.value)
