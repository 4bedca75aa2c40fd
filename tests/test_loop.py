import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import loop, measure, spice
from pllbench.measure import MeasurementError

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


# LOCK POINT

def test_lock_point_of_a_steady_ring():
    seconds = np.linspace(0, 1e-6, 20001)
    control = 0.8 + 0.01 * (seconds > 0.6e-6)
    edges = np.arange(1, 40) * 25e-9
    vctrl, frequency = loop.lock_point(seconds, control, edges, 20)
    assert frequency == pytest.approx(480e6, rel=1e-9)
    assert vctrl == pytest.approx(0.8 + 0.01 * (975e-9 - 600e-9) / 500e-9, abs=1e-6)


def test_lock_point_needs_the_hold():
    seconds = np.linspace(0, 1e-6, 2001)
    with pytest.raises(MeasurementError, match="more than 20 feedback edges"):
        loop.lock_point(seconds, np.full(seconds.size, 0.8), np.arange(1, 20) * 25e-9, 20)
