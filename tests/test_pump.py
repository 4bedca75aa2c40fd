import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import pump
from pllbench.measure import MeasurementError

VDD = 1.2
PERIOD = 25e-9


def square(time, start, width, height=VDD, edge=20e-12):
    """A pulse with linear edges whose mid-level crossings are at start and start + width."""
    corners = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    return np.interp(time, corners, [0, height, height, 0], left=0, right=0)


# RIPPLE AND SPUR

def test_fundamental_of_a_sine_on_a_ramp():
    time = np.linspace(0, 4 * PERIOD, 20001)
    amplitude = 30e-6
    wave = 0.82 + 2e3 * time + amplitude * np.sin(2 * np.pi * time / PERIOD + 0.4) + 10e-6 * np.sin(4 * np.pi * time / PERIOD)
    assert pump.fundamental(time, wave, 0.0, PERIOD, 4) == pytest.approx(amplitude, rel=2e-3)


def test_fundamental_of_a_pulse_train():
    time = np.linspace(0, 3 * PERIOD, 60001)
    height, width = 1e-3, 2.5e-9
    wave = sum(square(time, k * PERIOD + 1e-9, width, height, 1e-12) for k in range(3))
    expected = 2 * height / np.pi * np.sin(np.pi * width / PERIOD)
    assert pump.fundamental(time, wave, 0.0, PERIOD, 3) == pytest.approx(expected, rel=5e-3)


def test_fundamental_refuses_a_window_past_the_wave():
    time = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasurementError):
        pump.fundamental(time, np.zeros_like(time), 0.0, PERIOD, 3)


def test_fundamental_refuses_nan_and_short_input():
    time = np.linspace(0, 2 * PERIOD, 1001)
    wave = np.zeros_like(time)
    wave[10] = np.nan
    with pytest.raises(MeasurementError):
        pump.fundamental(time, wave, 0.0, PERIOD, 1)
    with pytest.raises(MeasurementError):
        pump.fundamental(time[:5], np.zeros(4), 0.0, PERIOD, 1)


def test_spur_is_half_the_modulation_index():
    # 250 MHz/V and 100 uV give a 25 kHz deviation, an index of 6.25e-4 at 40 MHz and a sideband of half that
    assert pump.spur_dbc(250e6, 100e-6, 40e6) == pytest.approx(20 * np.log10(3.125e-4), abs=1e-9)
    assert pump.spur_dbc(250e6, 200e-6, 40e6) - pump.spur_dbc(250e6, 100e-6, 40e6) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-4), (-2e8, 1e-4), (2e8, 0.0), (2e8, float("nan"))])
def test_spur_refuses_bad_inputs(gain, amplitude):
    with pytest.raises(MeasurementError):
        pump.spur_dbc(gain, amplitude, 40e6)


# PUMP CURRENTS

def test_mismatch_takes_the_largest_magnitude_in_both_orders():
    up = [20e-6, 20.4e-6, 19.9e-6]
    down = [20e-6, 20e-6, 20.3e-6]
    expected = 100 * 0.4 / 20.1
    assert pump.mismatch_pct(up, down) == pytest.approx(expected, rel=1e-9)
    assert pump.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(expected, rel=1e-9)
    assert pump.mismatch_pct(down, up) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("up, down", [([1e-6], [1e-6, 1e-6]), ([], []), ([1e-6, -1e-6], [1e-6, 1e-6]),
                                      ([1e-6, np.nan], [1e-6, 1e-6])])
def test_mismatch_refuses_bad_inputs(up, down):
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(up, down)


def fine_sweep(tmp_path, name, points):
    currents = 20e-6 + 4e-6 * (points - 0.7)
    band = 5e-6 + 1e-6 * (points - 0.7)
    rows = "".join(f" {v:.10e}  {i:.10e}  {v:.10e}  {b:.10e} \n" for v, i, b in zip(points, currents, band))
    (tmp_path / name).write_text(rows)
    return rows


def test_sweep_currents_keep_only_the_control_points_of_a_fine_sweep(tmp_path):
    points = 0.70 + 0.01 * np.arange(26)
    fine_sweep(tmp_path, "fine.txt", points)
    found, found_band = pump.sweep_currents(tmp_path, "fine.txt")
    control = np.array(pump.CONTROL_POINTS)
    np.testing.assert_allclose(found, 20e-6 + 4e-6 * (control - 0.7))
    np.testing.assert_allclose(found_band, 5e-6 + 1e-6 * (control - 0.7))

    fine_sweep(tmp_path, "coarse.txt", control)
    with pytest.raises(MeasurementError):
        pump.sweep_currents(tmp_path, "coarse.txt")
    fine_sweep(tmp_path, "gap.txt", np.delete(points, 10))
    with pytest.raises(MeasurementError):
        pump.sweep_currents(tmp_path, "gap.txt")


def test_sweep_currents_refuse_control_points_off_the_grid(tmp_path, monkeypatch):
    fine_sweep(tmp_path, "fine.txt", 0.70 + 0.01 * np.arange(26))
    monkeypatch.setattr(pump, "CONTROL_POINTS", [0.70, 0.755, 0.95])
    with pytest.raises(MeasurementError):
        pump.sweep_currents(tmp_path, "fine.txt")


def test_sweep_currents_refuse_a_garbled_sweep(tmp_path):
    rows = fine_sweep(tmp_path, "good.txt", 0.70 + 0.01 * np.arange(26))
    currents = 20e-6 + 4e-6 * (0.70 + 0.01 * np.arange(26) - 0.7)

    (tmp_path / "garbled.txt").write_text(rows.replace("e-05", "e-0x", 1))
    with pytest.raises(MeasurementError):
        pump.sweep_currents(tmp_path, "garbled.txt")
    (tmp_path / "short.txt").write_text("".join(rows.splitlines(keepends=True)[:4]))
    with pytest.raises(MeasurementError):
        pump.sweep_currents(tmp_path, "short.txt")
    (tmp_path / "two.txt").write_text("".join(f" {v:.10e}  {i:.10e} \n" for v, i in zip(pump.CONTROL_POINTS, currents)))
    with pytest.raises(MeasurementError):
        pump.sweep_currents(tmp_path, "two.txt")
    with pytest.raises(MeasurementError):
        pump.sweep_currents(tmp_path, "missing.txt")


def test_printed_refuses_a_missing_value():
    assert pump.printed({"a": 1.0, "b": 2.0}, ["b", "a"]) == [2.0, 1.0]
    with pytest.raises(MeasurementError):
        pump.printed({"a": 1.0}, ["a", "b"])


def test_trip_in_both_directions():
    x = np.linspace(0.65, 1.0, 701)
    rising = VDD * np.clip((x - 0.9103) / 0.002 + 0.5, 0, 1)
    assert pump.trip(x, rising, VDD / 2) == pytest.approx(0.9103, abs=1e-6)
    assert pump.trip(x, VDD - rising, VDD / 2) == pytest.approx(0.9103, abs=1e-6)


def test_trip_refuses_two_crossings_and_none():
    x = np.linspace(0.65, 1.0, 701)
    with pytest.raises(MeasurementError):
        pump.trip(x, np.where((x > 0.75) & (x < 0.9), VDD, 0.0), VDD / 2)
    with pytest.raises(MeasurementError):
        pump.trip(x, np.zeros_like(x), VDD / 2)


# DETECTOR

def detector_waves(up_width, down_width, complement_lag):
    time = np.arange(0, 4e-9, 1e-12)
    start = 1e-9
    up = square(time, start, up_width)
    down = square(time, start + 3e-12, down_width)
    lagged = square(time, start + complement_lag, up_width)
    return time, dict(up=up, upb=VDD - lagged, dn=down, dnb=VDD - square(time, start + 3e-12, down_width))


def test_edge_figures_widths_and_skew():
    time, wave = detector_waves(240e-12, 250e-12, 12e-12)
    up, down, skew = pump.edge_figures(time, wave, VDD, 1e-9)
    assert up == pytest.approx(240e-12, abs=0.5e-12)
    assert down == pytest.approx(250e-12, abs=0.5e-12)
    assert skew == pytest.approx(13e-12, abs=0.5e-12)


def test_edge_figures_keep_each_side_in_either_order():
    time, wave = detector_waves(260e-12, 230e-12, -5e-12)
    up, down, skew = pump.edge_figures(time, wave, VDD, 1e-9)
    assert (up, down) == (pytest.approx(260e-12, abs=0.5e-12), pytest.approx(230e-12, abs=0.5e-12))
    assert skew == pytest.approx(27e-12, abs=0.5e-12)


def test_edge_figures_refuse_a_missing_pulse():
    time, wave = detector_waves(240e-12, 250e-12, 0.0)
    wave["dn"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        pump.edge_figures(time, wave, VDD, 1e-9)


def test_pulse_that_never_falls_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        pump.pulses(time, np.where(time > 1e-9, VDD, 0.0), VDD / 2, 0, 2e-9)


def test_levels_at_reads_each_flag_and_refuses_a_mid_level():
    time = np.linspace(0, 100e-9, 1001)
    flag = square(time, 30e-9, 25e-9)
    assert pump.levels_at(time, flag, VDD, [20e-9, 40e-9, 70e-9]) == [0, 1, 0]
    with pytest.raises(MeasurementError):
        pump.levels_at(time, np.full_like(time, VDD / 2), VDD, [50e-9])


def test_cycle_flags_read_before_the_next_edge():
    reference = [27e-9 + k * PERIOD for k in range(3)]
    time = np.linspace(0, 110e-9, 11001)
    late = square(time, reference[1] + 3e-9, PERIOD)
    early = np.zeros_like(time)
    assert pump.cycle_flags(time, dict(early=early, late=late), VDD, reference) == ([0, 0, 0], [0, 1, 0])


def test_window_edge_is_midway_in_either_order():
    errors = [0.4e-9 + 0.1e-9 * k for k in range(13)]
    flags = [int(error > 0.95e-9) for error in errors]
    assert pump.window_edge(errors, flags) == pytest.approx(0.95e-9, abs=1e-15)
    assert pump.window_edge(errors[::-1], flags[::-1]) == pytest.approx(0.95e-9, abs=1e-15)
    shifted = [int(error > 1.25e-9) for error in errors]
    assert pump.window_edge(errors, shifted) == pytest.approx(1.25e-9, abs=1e-15)


@pytest.mark.parametrize("flags", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 2, 1, 1]])
def test_window_edge_refuses_flags_that_do_not_step_once(flags):
    with pytest.raises(MeasurementError):
        pump.window_edge([0.5e-9, 0.8e-9, 1.1e-9, 1.4e-9], flags)


def test_window_edge_refuses_unequal_lengths_and_repeats():
    with pytest.raises(MeasurementError):
        pump.window_edge([0.5e-9, 1.5e-9], [0, 1, 1])
    with pytest.raises(MeasurementError):
        pump.window_edge([0.5e-9, 0.5e-9, 1.5e-9], [0, 0, 1])


# OSCILLATOR GAIN

def fake_oscillator(frequencies):
    def run(folder, vdd, steps, name):
        assert steps == [(0, 0.78), (0, 0.86), (11, 0.78), (11, 0.86)]
        return list(frequencies)
    return run


def test_gain_at_target_interpolates_by_band(monkeypatch):
    # band 0 at 280 and 300 MHz (250 MHz/V), band 11 at 544 and 568 MHz (300 MHz/V), 24.73 MHz a band at 0.82 V
    monkeypatch.setattr(pump, "oscillator_frequencies", fake_oscillator([280e6, 300e6, 544e6, 568e6]))
    band, vctrl, gain = pump.gain_at_target("unused", VDD)
    assert band == 8
    share = 8 / 11
    assert gain == pytest.approx(250e6 + share * 50e6, rel=1e-9)
    middle = 290e6 + share * (556e6 - 290e6)
    assert vctrl == pytest.approx(0.82 + (480e6 - middle) / gain, rel=1e-9)


def test_gain_at_target_extrapolates_past_the_upper_band(monkeypatch):
    # 20 MHz a band from 290 MHz reaches 480 MHz at band 9.5, which rounds to 10, and a slower corner to band 15
    monkeypatch.setattr(pump, "oscillator_frequencies", fake_oscillator([280e6, 300e6, 500e6, 520e6]))
    assert pump.gain_at_target("unused", VDD)[0] == 10
    monkeypatch.setattr(pump, "oscillator_frequencies", fake_oscillator([150e6, 160e6, 280e6, 290e6]))
    band, vctrl, _ = pump.gain_at_target("unused", VDD)
    assert band == 15 and vctrl == pytest.approx(0.95)


def test_gain_at_target_refuses_a_falling_band(monkeypatch):
    monkeypatch.setattr(pump, "oscillator_frequencies", fake_oscillator([300e6, 280e6, 620e6, 644e6]))
    with pytest.raises(MeasurementError):
        pump.gain_at_target("unused", VDD)


def test_measure_refuses_codes_out_of_range():
    with pytest.raises(MeasurementError):
        pump.measure(VDD, "unused", [3, 8])
    with pytest.raises(MeasurementError):
        pump.measure(VDD, "unused", [])


def test_read_falling_turns_a_falling_sweep_and_refuses_a_garbled_one(tmp_path):
    x = np.linspace(1.0, 0.65, 8)
    rows = "".join(f" {v:.10e}  {v * 2:.10e}  {v:.10e}  {v * 3:.10e} \n" for v in x)
    (tmp_path / "falling.txt").write_text(rows)
    table = pump.read_falling(tmp_path / "falling.txt", 4)
    np.testing.assert_allclose(table[:, 0], x[::-1])
    np.testing.assert_allclose(table[:, 3], 3 * x[::-1])

    (tmp_path / "rising.txt").write_text("".join(rows.splitlines(keepends=True)[::-1]))
    with pytest.raises(MeasurementError):
        pump.read_falling(tmp_path / "rising.txt", 4)
    (tmp_path / "cut.txt").write_text(rows[:-20])
    with pytest.raises(MeasurementError):
        pump.read_falling(tmp_path / "cut.txt", 4)
    with pytest.raises(MeasurementError):
        pump.read_falling(tmp_path / "missing.txt", 4)


def test_read_transient_drops_a_repeated_last_point_only(tmp_path):
    rows = [(k * 1e-10, 0.1 * k) for k in range(6)]
    text = "".join(f" {t:.10e}  {v:.10e} \n" for t, v in rows)
    (tmp_path / "repeated.txt").write_text(text + text.splitlines(keepends=True)[-1])
    table = pump.read_transient(tmp_path / "repeated.txt", 2)
    assert table.shape == (6, 2)
    np.testing.assert_allclose(table[:, 1], [0.1 * k for k in range(6)])

    backwards = text + f" {2e-10:.10e}  {0.5:.10e} \n"
    (tmp_path / "backwards.txt").write_text(backwards)
    with pytest.raises(MeasurementError):
        pump.read_transient(tmp_path / "backwards.txt", 2)
    (tmp_path / "garbled.txt").write_text(text.replace("e-01", "e-0!", 1))
    with pytest.raises(MeasurementError):
        pump.read_transient(tmp_path / "garbled.txt", 2)
    with pytest.raises(MeasurementError):
        pump.read_transient(tmp_path / "missing.txt", 2)


# CHARGE PER CYCLE

def test_charge_between_integrates_a_pulse_with_edges_inside_and_outside():
    time = np.linspace(0, 10e-9, 1001)
    current = square(time, 2e-9, 1e-9, 40e-6, 20e-12)
    assert pump.charge_between(time, current, 0.0, 10e-9) == pytest.approx(40e-15, rel=1e-3)
    assert pump.charge_between(time, current, 0.0, 2.5e-9) == pytest.approx(20e-15, rel=2e-3)
    assert pump.charge_between(time, -current, 1e-9, 4e-9) == pytest.approx(-40e-15, rel=1e-3)


def test_charge_between_refuses_a_window_outside_the_wave():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        pump.charge_between(time, np.zeros_like(time), -1e-9, 5e-9)
    with pytest.raises(MeasurementError):
        pump.charge_between(time, np.zeros_like(time), 5e-9, 5e-9)


def test_cycle_charges_count_each_cycle_from_its_lead():
    reference = [27e-9 + k * PERIOD for k in range(3)]
    time = np.linspace(0, 110e-9, 110001)
    # an up pulse just before the second reference edge belongs to the second cycle
    current = square(time, reference[1] - 1e-9, 2e-9, 30e-6, 20e-12) - square(time, reference[2] + 1e-9, 1e-9, 20e-6, 20e-12)
    charges = pump.cycle_charges(time, current, reference)
    np.testing.assert_allclose(charges, [0.0, 60e-15, -20e-15], atol=0.05e-15)


def ideal_curve(up, down, lost=0.0):
    errors = np.array(pump.CHARGE_ERRORS)
    charges = np.where(errors > 0, up * errors, down * errors) * (1 - lost) + 1e-15
    return errors, charges


def test_charge_slopes_of_an_ideal_pump_are_100_on_each_side():
    errors, charges = ideal_curve(40e-6, 36e-6)
    slopes = pump.charge_slopes(errors, charges, 40e-6, 36e-6)
    assert len(slopes) == 8
    np.testing.assert_allclose(slopes, 100.0, rtol=1e-9)


def test_charge_slopes_see_a_weak_side_and_a_swapped_sign():
    errors, charges = ideal_curve(40e-6, 40e-6, lost=0.5)
    assert max(pump.charge_slopes(errors, charges, 40e-6, 40e-6)) == pytest.approx(50.0, rel=1e-9)
    errors, charges = ideal_curve(40e-6, 40e-6)
    assert max(pump.charge_slopes(errors, -charges, 40e-6, 40e-6)) == pytest.approx(-100.0, rel=1e-9)
    # a curve that is flat from 20 to 50 ps on the late side
    charges[list(errors).index(50e-12)] = charges[list(errors).index(20e-12)]
    assert min(pump.charge_slopes(errors, charges, 40e-6, 40e-6)) == pytest.approx(0.0, abs=1e-9)


def test_charge_slopes_refuse_missing_points_and_bad_currents():
    errors, charges = ideal_curve(40e-6, 40e-6)
    keep = np.abs(errors) < 0.5e-9
    with pytest.raises(MeasurementError):
        pump.charge_slopes(errors[keep], charges[keep], 40e-6, 40e-6)
    with pytest.raises(MeasurementError):
        pump.charge_slopes(errors, charges[:-1], 40e-6, 40e-6)
    with pytest.raises(MeasurementError):
        pump.charge_slopes(errors, charges, 0.0, 40e-6)
    charges[3] = np.nan
    with pytest.raises(MeasurementError):
        pump.charge_slopes(errors, charges, 40e-6, 40e-6)


def test_turn_on_time_of_a_ramp():
    time = np.linspace(0, 2e-9, 2001)
    current = np.interp(time, [0.5e-9, 0.6e-9], [0, 40e-6])
    assert pump.turn_on_time(time, current, 0.0, 40e-6) == pytest.approx(80e-12, abs=1e-12)
    assert pump.turn_on_time(time, current, 0.0, 20e-6) == pytest.approx(40e-12, abs=1e-12)
    # a feedthrough blip through 10% well ahead of the turn-on does not count
    blip = current + np.interp(time, [0.2e-9, 0.21e-9, 0.22e-9], [0, 8e-6, 0])
    assert pump.turn_on_time(time, blip, 0.0, 40e-6) == pytest.approx(80e-12, abs=1e-12)


def test_turn_on_time_refuses_a_current_that_never_arrives():
    time = np.linspace(0, 2e-9, 2001)
    current = np.interp(time, [0.5e-9, 0.6e-9], [0, 30e-6])
    with pytest.raises(MeasurementError):
        pump.turn_on_time(time, current, 0.0, 40e-6)
    with pytest.raises(MeasurementError):
        pump.turn_on_time(time, -current, 0.0, 30e-6)
    with pytest.raises(MeasurementError):
        pump.turn_on_time(time, current, 0.0, -30e-6)


def test_cycle_charges_follow_a_wider_spacing():
    spacing = 4 * PERIOD
    reference = [27e-9 + k * spacing for k in range(2)]
    time = np.linspace(0, 240e-9, 240001)
    # a pulse late in the first cycle's window still counts to it at the wider spacing
    current = square(time, reference[0] + 60e-9, 1e-9, 30e-6, 20e-12)
    np.testing.assert_allclose(pump.cycle_charges(time, current, reference, spacing), [30e-15, 0.0], atol=0.05e-15)
    np.testing.assert_allclose(pump.cycle_charges(time, current, reference), [0.0, 0.0], atol=0.05e-15)
