import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import bias, buffer, divider
from pllbench.measure import MeasurementError

RAMP = 1e-6
VDD = 1.2


def approach(tau, final=10e-6, start=0.0, stop=5e-6, points=5001):
    """A current that is zero up to the end of the ramp and then approaches its final value from start."""
    time = np.linspace(0, stop, points)
    after = np.clip(time - RAMP, 0, None)
    current = final + (start - final) * np.exp(-after / tau)
    current[time < RAMP] = start
    return time, current


def square(period, duty, cycles=12, step=1e-12, edge=20e-12):
    time = np.arange(0, cycles * period, step)
    high = duty * period
    corners = [0, edge, high, high + edge, period]
    return time, np.interp(time % period, corners, [0, VDD, VDD, 0, 0])


# BIAS SETTLING

@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6, 0.4e-6])
def test_settling_of_exponential(tau):
    time, current = approach(tau)
    assert bias.settling(time, current, RAMP) == pytest.approx(tau * np.log(20), rel=0.01)


def test_settling_from_overshoot_counts_the_same():
    time, current = approach(0.2e-6, start=20e-6)
    assert bias.settling(time, current, RAMP) == pytest.approx(0.2e-6 * np.log(20), rel=0.01)


def test_settled_at_ramp_end_is_zero():
    time = np.linspace(0, 5e-6, 501)
    assert bias.settling(time, np.full(time.size, 10e-6), RAMP) == 0.0


def test_settling_of_dead_reference_raises():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasurementError, match="not started"):
        bias.settling(time, np.zeros(time.size), RAMP)


def test_settling_still_moving_raises():
    time, current = approach(3e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        bias.settling(time, current, RAMP)


@pytest.mark.parametrize("spoil", ["nan", "short", "ramp"])
def test_settling_rejects_bad_input(spoil):
    time, current = approach(0.2e-6)
    ramp = RAMP
    if spoil == "nan":
        current[100] = np.nan
    elif spoil == "short":
        time, current = time[:2], current[:2]
    else:
        ramp = 6e-6
    with pytest.raises(MeasurementError):
        bias.settling(time, current, ramp)


@pytest.mark.parametrize("taus", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_bias_figures_take_worse_temperature(monkeypatch, taus):
    waves = dict(zip(bias.TEMPERATURES, taus))
    monkeypatch.setattr(bias, "ramp_up", lambda vdd, temperature, folder: approach(waves[temperature]))
    sweep = {column: np.linspace(1, 2, 5) for column in bias.STATIC}
    sweep["x"] = np.linspace(-40, 125, 5)
    monkeypatch.setattr(bias, "static_sweeps", lambda vdd, folder: (sweep, sweep))
    results = bias.figures(VDD, 27, "/nonexistent")
    assert results["settle_us"] == pytest.approx(0.3 * np.log(20), rel=0.01)
    assert results["settle_us_m40c"] == pytest.approx(1e6 * taus[0] * np.log(20), rel=0.01)
    assert results["settle_us_125c"] == pytest.approx(1e6 * taus[1] * np.log(20), rel=0.01)


# DIVIDER COUNTING

def divided(schedule, period=0.5e-9, delay_periods=0.3, lead=3):
    """Input edges and the FB edges of a divider counting the schedule, each FB edge a fixed delay after its input edge."""
    clock = period * np.arange(lead + sum(schedule) + 3)
    marks = lead + np.concatenate([[0], np.cumsum(schedule)])
    return clock, clock[marks] + delay_periods * period


@pytest.mark.parametrize("delay_periods", [0.1, 0.5, 0.95])
def test_edge_counts_follow_schedule(delay_periods):
    clock, feedback = divided(divider.SCHEDULE, delay_periods=delay_periods)
    assert divider.edge_counts(clock, feedback, 0.5e-9) == divider.SCHEDULE


def test_edge_counts_see_a_miscount():
    clock, feedback = divided([8, 10, 10, 11, 12])
    assert divider.edge_counts(clock, feedback, 0.5e-9) == [8, 10, 10, 11, 12]


def test_edge_counts_need_feedback_edges():
    clock, feedback = divided(divider.SCHEDULE)
    with pytest.raises(MeasurementError):
        divider.edge_counts(clock, feedback[:1], 0.5e-9)


def test_delays_of_known_lag():
    clock, feedback = divided(divider.SCHEDULE, delay_periods=0.4)
    assert divider.delays(clock, feedback, 0.5e-9) == pytest.approx(np.full(feedback.size, 0.2e-9))


def test_delay_before_any_input_edge_raises():
    with pytest.raises(MeasurementError):
        divider.delays(np.array([1e-9, 2e-9]), np.array([0.5e-9]), 1e-9)


def test_delay_beyond_a_period_raises():
    with pytest.raises(MeasurementError):
        divider.delays(np.array([0.0, 1e-9]), np.array([2.5e-9]), 1e-9)


@pytest.mark.parametrize("limit, expected, bound", [(1.5, (1.414, 1.682), False), (3.0, (2.0, 2.0), True),
                                                   (1.05, (1.0, 1.0), False), (0.9, (0.0, 0.0), False)])
def test_highest_frequency_search(monkeypatch, limit, expected, bound):
    monkeypatch.setattr(divider, "counts_right", lambda frequency, vdd, folder: frequency <= limit)
    fastest, top = divider.highest_frequency(1.0, VDD, "/nonexistent")
    assert expected[0] - 1e-3 <= fastest <= expected[1] + 1e-3
    assert fastest <= limit
    assert top == bound


# BUFFER DUTY CYCLE

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.55])
def test_duty_cycle_of_square_wave(duty):
    time, value = square(2.08e-9, duty)
    assert buffer.duty_cycle(time, value, VDD / 2, 2e-9, 24e-9) == pytest.approx(100 * duty, abs=0.1)


def test_duty_cycle_of_inverted_wave():
    time, value = square(2.08e-9, 0.3)
    assert buffer.duty_cycle(time, VDD - value, VDD / 2, 2e-9, 24e-9) == pytest.approx(70, abs=0.1)


def test_duty_cycle_needs_three_rising_edges():
    time, value = square(2.08e-9, 0.5)
    with pytest.raises(MeasurementError):
        buffer.duty_cycle(time, value, VDD / 2, 2e-9, 5e-9)


def test_duty_cycle_rejects_glitch():
    time, value = square(2.08e-9, 0.5)
    value[(time > 10.7e-9) & (time < 10.75e-9)] = 0
    with pytest.raises(MeasurementError, match="period"):
        buffer.duty_cycle(time, value, VDD / 2, 2e-9, 24e-9)


def test_duty_cycle_rejects_nan():
    time, value = square(2.08e-9, 0.5)
    value[500] = np.nan
    with pytest.raises(MeasurementError):
        buffer.duty_cycle(time, value, VDD / 2, 2e-9, 24e-9)


def test_header_by_hand_draws_mismatch_from_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    lines = buffer.header()
    assert any(line.endswith("cornerMOSlv.lib mos_tt_mismatch") for line in lines)
    assert ".option seed=7" in lines
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not any("mismatch" in line or "seed" in line for line in buffer.header())
