import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import osc, spice
from pllbench.measure import MeasurementError


# RUNS SIDE BY SIDE

def test_side_by_side_keeps_the_order_of_the_jobs():
    assert osc.side_by_side([lambda value=value: value * 2 for value in range(5)]) == [0, 2, 4, 6, 8]


def test_side_by_side_raises_a_failed_job():
    def failing():
        raise MeasurementError("no swing")

    with pytest.raises(MeasurementError, match="no swing"):
        osc.side_by_side([lambda: 1, failing, lambda: 3])


# BAND RUNS

def stopping_simulate(log_text):
    """A simulate that fails once, leaving log_text in the run's log, and then gives a 400 MHz sine."""
    steps = []

    def simulate(name, supply, control, band, stop, step, method):
        steps.append(step)
        if len(steps) == 1:
            folder = method.folder / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.log").write_text(log_text)
            raise spice.SimulationError(f"ngspice failed in {name}.sp")
        time = np.arange(0, stop, step / 10)
        return time, 0.4 * np.sin(2 * np.pi * 400e6 * time), time, time

    return simulate, steps


def test_band_run_stopped_by_the_time_step_runs_again_finer(tmp_path, monkeypatch):
    simulate, steps = stopping_simulate("doAnalyses: TRAN:  Timestep too small; time = 2.4e-07\n")
    monkeypatch.setattr(osc, "simulate", simulate)
    method = osc.Method(folder=tmp_path, curve_steps=20)
    osc.band_staircase(1.2, [0, 1], 300e6, 500e6, 0.0, method)
    assert steps == pytest.approx([1 / (500e6 * 20), 1 / (500e6 * osc.RETRY_STEPS)])


def test_band_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    simulate, steps = stopping_simulate("Error: no such vector\n")
    monkeypatch.setattr(osc, "simulate", simulate)
    with pytest.raises(spice.SimulationError):
        osc.band_staircase(1.2, [0, 1], 300e6, 500e6, 0.0, osc.Method(folder=tmp_path, curve_steps=20))
    assert len(steps) == 1


# METHOD

def test_current_method_follows_the_module_settings(tmp_path, monkeypatch):
    monkeypatch.setattr(osc, "FOLDER", tmp_path)
    monkeypatch.setattr(osc, "CURVE_STEPS", 17)
    monkeypatch.setattr(osc, "POINT_SETTLE", 5e-9)
    method = osc.current()
    assert (method.folder, method.curve_steps, method.point_settle, method.core) == (tmp_path, 17, 5e-9, "vco_core")
