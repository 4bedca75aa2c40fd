import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import noise_transient

PERIOD = 2e-9


def random_walk_edges(rate, cycles, seed, floor=0.0):
    """Edges of a clock whose delay walks with the given variance rate (s^2 / s), plus white delay of rms floor."""
    generator = np.random.default_rng(seed)
    steps = generator.normal(0.0, np.sqrt(rate * PERIOD), cycles)
    return np.arange(cycles) * PERIOD + np.cumsum(steps) + generator.normal(0.0, floor, cycles)


# ACCUMULATED JITTER

def test_a_clean_clock_has_no_excess_delay():
    delays, period = noise_transient.excess(np.arange(100) * PERIOD + 1e-9)
    assert period == pytest.approx(PERIOD)
    assert np.max(np.abs(delays)) < 1e-20


def test_the_rate_of_a_random_walk_is_found_without_the_lines_bias():
    rate = 1e-15
    runs = [random_walk_edges(rate, 1000, seed) for seed in range(100)]
    found = noise_transient.measured(runs, noise_transient.LAGS)
    assert found["rate"] == pytest.approx(rate, rel=0.08)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-3)


def test_white_delay_goes_to_the_floor_and_not_the_rate():
    rate = 1e-15
    runs = [random_walk_edges(rate, 1000, seed, floor=50e-15) for seed in range(100)]
    found = noise_transient.measured(runs, noise_transient.LAGS)
    assert found["rate"] == pytest.approx(rate, rel=0.08)
    assert found["floor"] == pytest.approx(2 * (50e-15) ** 2, rel=0.5)


def test_the_walk_shape_is_the_lag_without_a_line_to_take_out():
    shape = noise_transient.walk_shape(1000, (1, 10, 100))
    assert shape[0] == pytest.approx(1, rel=0.01)
    assert shape[1] < 10 and shape[2] < 0.92 * 100


# PREDICTION

def test_a_flat_isf_predicts_its_square_times_half_the_density():
    isf = {"pair": np.full(32, 3e12)}
    counts = {"pair": 8}
    levels = {"pair": 4e-23}
    frequency = 480e6
    found = noise_transient.predicted_rate(isf, levels, frequency, 1e-15, counts)
    assert found == pytest.approx(8 * 9e24 * 2e-23 / (2 * np.pi * frequency) ** 2)


def test_the_sample_and_hold_rolls_off_the_harmonics_only():
    phases = np.arange(32) / 32
    isf = {"load": 1e12 * (1 + np.cos(2 * np.pi * 3 * phases))}
    levels = {"load": 1e-23}
    counts = {"load": 1}
    fine = noise_transient.predicted_rate(isf, levels, 480e6, 1e-15, counts)
    coarse = noise_transient.predicted_rate(isf, levels, 480e6, 100e-12, counts)
    third = np.sinc(3 * 480e6 * 100e-12) ** 4
    assert coarse / fine == pytest.approx((1 + 0.5 * third) / 1.5)


def test_the_estimator_rate_equals_the_prediction_for_a_constant_density():
    isf = {"tail": 1e12 * np.sin(2 * np.pi * np.arange(32) / 32)}
    counts = {"tail": 4}
    white = {"tail": np.full(32, 2e-23)}
    assert noise_transient.estimator_rate(isf, white, 480e6, counts) == pytest.approx(
        noise_transient.predicted_rate(isf, {"tail": 2e-23}, 480e6, 1e-15, counts), rel=1e-6)


def test_every_ring_device_gets_a_source():
    nodes = noise_transient.device_nodes()
    kinds = [kind for kind, *_ in nodes]
    assert (kinds.count("pair"), kinds.count("load"), kinds.count("tail")) == (8, 8, 4)
    assert len({tag for _, tag, _, _ in nodes}) == 20
