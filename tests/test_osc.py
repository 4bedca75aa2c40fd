import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import measure, osc, spice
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


# STATIC POINTS

SUPPLIES = [1.14, 1.17, 1.20, 1.23, 1.26]
STATIC_WINDOW = (50e-9, 80e-9)


def fixed_supply_run(path, level, exponent=0.15):
    """A run as the deck writes it, vdiff, v(VDD) and i(Vring) each with its time, to 80 ns. The ring runs at
    400 MHz times (level / 1.2) ** exponent, the supply sits 0.4 mV under its level and the ring draws 2 mA."""
    time = np.linspace(0, 80e-9, 8001)
    frequency = 400e6 * (level / 1.2) ** exponent
    table = np.column_stack([time, 0.4 * np.sin(2 * np.pi * frequency * time + 0.3), time,
                             np.full(time.size, level - 0.4e-3), time, np.full(time.size, 2e-3)])
    path.write_text("".join("".join(f" {x:.10e} " for x in row) + "\n" for row in table))
    return path


def cut_after(path, time):
    """The file cut at the end of the last line at or before time."""
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if float(line.split()[0]) <= time))
    return path


def static_point_of(path):
    table = measure.read_table(path, 6)
    return osc.static_point(table[:, 0], table[:, 1], table[:, 3], table[:, 5], *STATIC_WINDOW)


def static_of(points):
    return measure.static_sensitivity([point["supply"] for point in points], [point["frequency"] for point in points])


def test_static_point_of_a_run(tmp_path):
    point = static_point_of(fixed_supply_run(tmp_path / "run.txt", 1.26))
    assert point["supply"] == pytest.approx(1.2596, rel=1e-9)
    assert point["frequency"] == pytest.approx(400e6 * 1.05 ** 0.15, rel=1e-6)
    assert point["current"] == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("exponent", [0.15, -0.15])
def test_static_figure_from_runs(tmp_path, exponent):
    runs = [fixed_supply_run(tmp_path / f"run_{index}.txt", level, exponent) for index, level in enumerate(SUPPLIES)]
    assert static_of([static_point_of(path) for path in runs]) == pytest.approx(0.15, rel=1e-3)


@pytest.mark.parametrize("cut", [65e-9, 40e-9])
def test_static_figure_from_a_run_cut_at_a_line_fails(tmp_path, cut):
    # Cut before the window, the run has no swing there, and it must not read as a stopped ring
    runs = [fixed_supply_run(tmp_path / f"run_{index}.txt", level) for index, level in enumerate(SUPPLIES)]
    cut_after(runs[3], cut)
    assert measure.read_table(runs[3], 6)[-1, 0] <= cut
    with pytest.raises(MeasurementError, match="does not cover") as caught:
        static_of([static_point_of(path) for path in runs])
    assert not isinstance(caught.value, osc.Stopped)


def test_average_of_a_cut_run_fails():
    time = np.linspace(0, 60e-9, 601)
    assert osc.average(time, np.where(time < 30e-9, 1.0, 3.0), 20e-9, 40e-9) == pytest.approx(2.0, rel=1e-2)
    with pytest.raises(MeasurementError, match="does not cover"):
        osc.average(time, np.ones(601), 50e-9, 80e-9)


# BAND OVERLAP

def stepped_curves(steps, gains=None):
    """Straight bands from 200 MHz at 0.70 V, band b above band b - 1 by steps[b - 1] and rising by gains[b] MHz/V,
    300 by default, so that each band spans 51 MHz of a 0.74 to 0.91 V window."""
    gains = gains or [300.0] * osc.BANDS
    bottoms = np.concatenate([[200.0], 200.0 + np.cumsum(steps)])
    return {(band, vctrl): bottoms[band] + gains[band] * (vctrl - 0.70)
            for band in range(osc.BANDS) for vctrl in osc.CURVE_POINTS}


def test_overlap_of_each_pair():
    steps = [30.0] * (osc.BANDS - 1)
    steps[4], steps[9] = 40.0, 60.0
    shares = osc.overlaps(stepped_curves(steps), 0.74, 0.91)
    assert len(shares) == osc.BANDS - 1
    assert shares[0] == pytest.approx(100 * 21 / 51)
    assert shares[4] == pytest.approx(100 * 11 / 51)
    assert shares[9] == pytest.approx(-100 * 9 / 51)


def test_overlap_is_a_share_of_the_narrower_band():
    # Band 6 rises at 250 MHz/V, so it spans 42.5 MHz and shares 23 with band 5 and 10.5 with band 7
    gains = [300.0] * osc.BANDS
    gains[6] = 250.0
    shares = osc.overlaps(stepped_curves([30.0] * (osc.BANDS - 1), gains), 0.74, 0.91)
    assert shares[5] == pytest.approx(100 * 23 / 42.5)
    assert shares[6] == pytest.approx(100 * 10.5 / 42.5)


@pytest.mark.parametrize("low_step, high_step", [(40.0, 35.0), (35.0, 40.0)])
def test_least_overlap_in_either_order(low_step, high_step):
    steps = [30.0] * (osc.BANDS - 1)
    steps[2], steps[12] = low_step, high_step
    curves = stepped_curves(steps)
    assert osc.least_overlap(curves, 0.74, 0.91) == pytest.approx(100 * 11 / 51)
    assert osc.window_figures(curves, 0.74, 0.91)["overlap_min_pct"] == pytest.approx(100 * 11 / 51)


# TRIP POINTS

def comparator_run(path, low=(0.745, 0.737), high=(0.912, 0.904)):
    """The trip deck's sweep from 0.66 to 0.98 V and back, VC_LOW high under its trip and VC_HIGH high over its
    trip, each trip given for the rising and the falling sweep."""
    path.parent.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0, 31e-6, 3101)
    control = np.interp(time, [0, 1e-6, 16e-6, 31e-6], [0.66, 0.66, 0.98, 0.66])
    rising = time <= 16e-6
    low_flag = np.where(control < np.where(rising, low[0], low[1]), 1.2, 0.0)
    high_flag = np.where(control > np.where(rising, high[0], high[1]), 1.2, 0.0)
    table = np.column_stack([time, control, time, low_flag, time, high_flag])
    path.write_text("".join("".join(f" {x:.10e} " for x in row) + "\n" for row in table))
    return path


def test_trip_points_of_both_sweeps(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: comparator_run(folder / f"{name}.txt"))
    trips = osc.trip_sweeps(1.2, osc.Method(folder=tmp_path))
    assert trips["up"] == pytest.approx((0.745, 0.912), abs=5e-4)
    assert trips["down"] == pytest.approx((0.737, 0.904), abs=5e-4)


def test_trip_points_of_a_cut_run_fail(tmp_path, monkeypatch):
    # Cut after both trips of the falling sweep, the run still holds one of each
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: cut_after(comparator_run(folder / f"{name}.txt"),
                                                                           29e-6))
    with pytest.raises(MeasurementError, match="does not cover"):
        osc.trip_sweeps(1.2, osc.Method(folder=tmp_path))
