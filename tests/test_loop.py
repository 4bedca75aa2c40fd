import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import loop, measure, spice
from pllbench.measure import MeasurementError
from pllmodel.parameters import Filter, ParameterError

PERIOD = 1 / loop.REFERENCE_HZ
START = 20e-9
VDD = 1.2
EDGE = 100e-12


def watched_run(folder, errors):
    """REF from a pulse and FB from edges at the given errors after it, through the bench's watch."""
    points = [(0.0, 0.0)]
    for index, error in enumerate(errors):
        rise = START + index * PERIOD + error - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (rise + PERIOD / 2, VDD), (rise + PERIOD / 2 + EDGE, 0.0)]
    lines = ["* settling watch", f"vref ref 0 pulse(0 {VDD} {START - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} "
             f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "vfb fb 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")",
             "rref ref 0 1k", "rfb fb 0 1k", ".control", "save v(ref) v(fb)",
             *loop.settling_watch(VDD, START - EDGE / 2, 200e-12),
             "wrdata watch.dat v(ref) v(fb)", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "watch")
    table = measure.read_table(Path(folder) / "watch.dat", 4)
    reference = measure.crossings(table[:, 0], table[:, 1], VDD / 2)
    feedback = measure.crossings(table[:, 0], table[:, 3], VDD / 2)
    return measure.phase_errors(reference, feedback)


def stops_at(errors):
    """The cycle at which the model's stop rule first holds, taking the errors one cycle at a time."""
    for count in range(1, len(errors) + 1):
        if loop.stop_rule_holds(list(errors[:count])):
            return count
    return None


# SETTLING WATCH

def test_watch_and_model_rule_stop_a_settled_step_at_the_first_check_that_holds(tmp_path):
    errors = 1e-9 * np.exp(-np.arange(130) / 8.0)
    found = watched_run(tmp_path, errors)
    assert stops_at(errors) == 48
    assert len(found) == 48
    np.testing.assert_allclose(found, errors[:48], atol=2e-12)
    assert measure.settling(found, loop.SETTLE_SHARE * loop.PHASE_STEP, loop.HOLD_CYCLES) is not None


def test_watch_runs_a_loop_that_never_holds_to_the_longest_run(tmp_path):
    errors = 60e-12 * (-1.0) ** np.arange(130)
    found = watched_run(tmp_path, errors)
    assert len(found) == loop.LOOP_CYCLES
    np.testing.assert_allclose(found, errors[:loop.LOOP_CYCLES], atol=2e-12)


def test_watch_fails_when_the_feedback_stops(tmp_path):
    with pytest.raises(spice.SimulationError):
        watched_run(tmp_path, 1e-9 * np.exp(-np.arange(30) / 8.0))


def test_model_stop_rule_never_holds_an_oscillating_error():
    assert stops_at(60e-12 * (-1.0) ** np.arange(loop.LOOP_CYCLES)) is None


# HELD RUN

def edges_wave(frequency, stop, jitter=0.0, step=40e-12):
    """A wave from 0 to VDD with 100 ps ramps, its rising edges at a steady frequency, each moved by up to jitter,
    on a fixed time step."""
    seconds = np.arange(0.0, stop + step, step)
    count = int(stop * frequency) + 2
    rises = (np.arange(count) + 0.25) / frequency + jitter * np.sin(np.arange(count) * 2.4) - EDGE / 2
    index = np.clip(np.searchsorted(rises, seconds, side="right") - 1, 0, None)
    since = seconds - rises[index]
    falling = since - 0.5 / frequency
    level = np.where(falling < 0, np.clip(since / EDGE, 0, 1), 1 - np.clip(falling / EDGE, 0, 1))
    return seconds, VDD * level


def test_steady_frequency_reads_the_ring_within_a_few_khz():
    seconds, wave = edges_wave(480.0123e6, 320e-9, jitter=2e-12)
    found = loop.steady_frequency(seconds, wave, VDD / 2, loop.HELD_START, loop.HELD_STOP)
    assert found == pytest.approx(480.0123e6, abs=5e3)


def test_steady_frequency_reads_each_ring_alone():
    for frequency in (240e6, 479.9e6, 960e6):
        seconds, wave = edges_wave(frequency, 320e-9)
        assert loop.steady_frequency(seconds, wave, VDD / 2, 100e-9, 300e-9) == pytest.approx(frequency, rel=1e-7)


def test_steady_frequency_fails_on_a_cut_or_garbled_run():
    seconds, wave = edges_wave(480e6, 320e-9)
    cut = seconds <= 250e-9
    with pytest.raises(MeasurementError, match="does not cover"):
        loop.steady_frequency(seconds[cut], wave[cut], VDD / 2, 100e-9, 300e-9)
    late = seconds >= 120e-9
    with pytest.raises(MeasurementError, match="does not cover"):
        loop.steady_frequency(seconds[late], wave[late], VDD / 2, 100e-9, 300e-9)
    with pytest.raises(MeasurementError, match="empty"):
        loop.steady_frequency(seconds, wave, VDD / 2, 300e-9, 100e-9)
    with pytest.raises(MeasurementError, match="rising crossings"):
        loop.steady_frequency(seconds, np.zeros_like(wave), VDD / 2, 100e-9, 300e-9)
    garbled = wave.copy()
    garbled[4000] = np.nan
    with pytest.raises(MeasurementError):
        loop.steady_frequency(seconds, garbled, VDD / 2, 100e-9, 300e-9)
    with pytest.raises(MeasurementError):
        loop.steady_frequency(seconds, wave[:-1], VDD / 2, 100e-9, 300e-9)


# MODEL'S BAND CURVE

CURVE_POINTS = [0.70, 0.74, 0.82, 0.91, 0.95]
CURVE = [463.12e6, 474.70e6, 497.98e6, 524.25e6, 536.26e6]


def test_curve_through_the_held_point():
    frequencies = loop.curve_through(CURVE_POINTS, CURVE, 0.748, 480.0e6)
    scale = 480.0e6 / (474.70e6 + (497.98e6 - 474.70e6) * 0.1)
    assert np.interp(0.748, CURVE_POINTS, frequencies) == pytest.approx(480.0e6, rel=1e-12)
    np.testing.assert_allclose(frequencies, np.array(CURVE) * scale, rtol=1e-12)

    # a held point below the curve lowers it
    lowered = loop.curve_through(CURVE_POINTS, CURVE, 0.82, 497.48e6)
    assert lowered[2] == pytest.approx(497.48e6, rel=1e-12)
    assert lowered[0] == pytest.approx(463.12e6 * 497.48 / 497.98, rel=1e-12)


def test_curve_through_refuses_a_held_point_it_cannot_take():
    with pytest.raises(MeasurementError, match="outside"):
        loop.curve_through(CURVE_POINTS, CURVE, 0.69, 460e6)
    with pytest.raises(MeasurementError, match="differ by"):
        loop.curve_through(CURVE_POINTS, CURVE, 0.748, 240.0e6)
    with pytest.raises(MeasurementError, match="differ by"):
        loop.curve_through(CURVE_POINTS, CURVE, 0.748, float("nan"))
    with pytest.raises(MeasurementError, match="does not rise"):
        loop.curve_through(CURVE_POINTS, CURVE[::-1], 0.748, 480e6)
    with pytest.raises(MeasurementError, match="nan"):
        loop.curve_through(CURVE_POINTS, [463.12e6, np.nan, 497.98e6, 524.25e6, 536.26e6], 0.748, 480e6)
    with pytest.raises(MeasurementError, match="against"):
        loop.curve_through(CURVE_POINTS, CURVE[:4], 0.748, 480e6)


# MODEL OF THE STEP

def step_model(leakage=(0.0, 0.0), shift=0.0):
    """The step's parameters from block figures near those of tt."""
    frequencies = loop.curve_through(CURVE_POINTS, [value + shift for value in CURVE], 0.748, 480.0e6 + shift)
    currents = dict(up={3: np.linspace(31.6e-6, 37.3e-6, 6)}, down={3: np.linspace(31.6e-6, 37.4e-6, 6)},
                    leak_a=leakage[0], filter_leak_a=leakage[1])
    errors = [0.0, 20e-12, -20e-12, 50e-12, -50e-12, 100e-12, -100e-12, 300e-12, -300e-12, 1e-9, -1e-9]
    charge = dict(errors_s=errors, charge_c=[2e-15 + 32.7e-6 * error for error in errors], up_a=32.7e-6,
                  down_a=32.7e-6, code=3, band=7, vctrl_v=0.748, reset_delay_s=120e-12)
    return loop.step_parameters("tt", dict(temp=27, vdd=1.2), 7, (CURVE_POINTS, frequencies), currents, charge,
                                Filter(13e3, 43e-12, 1.4e-12), 246.8e6)


def test_step_parameters_take_the_block_figures():
    parameters = step_model(leakage=(86e-12, 2e-12))
    assert parameters.frequency_hz(7, 0.748) == pytest.approx(480.0e6, rel=1e-12)
    assert parameters.frequency_hz(2, 0.748) == pytest.approx(480.0e6, rel=1e-12)
    assert parameters.up_current_a(7, 3, 0.70) == pytest.approx(31.6e-6)
    assert parameters.down_current_a(7, 3, 0.95) == pytest.approx(37.4e-6)
    assert parameters.leakage_a == pytest.approx(88e-12)
    assert parameters.reset_delay_s == pytest.approx(120e-12)
    assert parameters.charge(0.0, 32.7e-6, 32.7e-6) == pytest.approx(2e-15)


def test_step_parameters_refuse_a_falling_charge_or_missing_currents():
    parameters = step_model()
    charge = dict(errors_s=parameters.charge_errors_s, charge_c=[-value for value in parameters.charge_c],
                  up_a=32.7e-6, down_a=32.7e-6, code=3, band=7, vctrl_v=0.748, reset_delay_s=120e-12)
    currents = dict(up={3: np.full(6, 33e-6)}, down={3: np.full(6, 33e-6)}, leak_a=0.0, filter_leak_a=0.0)
    with pytest.raises(ParameterError):
        loop.step_parameters("tt", dict(temp=27, vdd=1.2), 7, (CURVE_POINTS, CURVE), currents, charge,
                             parameters.filter, 246.8e6)
    with pytest.raises(KeyError):
        loop.step_parameters("tt", dict(temp=27, vdd=1.2), 7, (CURVE_POINTS, CURVE), dict(up={}, down={}), charge,
                             parameters.filter, 246.8e6)


def test_model_starts_at_the_phase_step():
    errors = loop.model_errors(step_model(), 7, 0.748, 10)
    assert errors[0] == pytest.approx(loop.PHASE_STEP, abs=5e-12)
    assert errors[1] < errors[0]


def test_model_overshoot_grows_with_a_faster_ring_at_the_preset():
    peaks = [loop.overshoot(loop.model_errors(step_model(shift=shift), 7, 0.748, loop.LOOP_CYCLES, True),
                            loop.HOLD_CYCLES) for shift in (-0.1e6, 0.0, 0.1e6)]
    assert peaks[0] < peaks[1] < peaks[2]


def test_leakage_moves_the_final_error_late():
    quiet, leaking = (loop.model_errors(step_model(leakage=(leak, 0.0)), 7, 0.748, 100) for leak in (0.0, 40e-9))
    assert np.mean(leaking[-20:]) > np.mean(quiet[-20:]) + 20e-12
