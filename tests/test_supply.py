import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import measure, osc, supply

POINTS = [0.74, 0.825, 0.91]


def linear_curves(bottom=251.0, band_step=30.0, gain=300.0):
    """Bands 0 to 15 rising by band_step at the window's low end and by gain MHz/V along it."""
    return {(band, point): bottom + band * band_step + gain * (point - POINTS[0])
            for band in range(osc.BANDS) for point in POINTS}


def runs_at(curves, offset=0.0):
    """A fake fixed-supply run that reads the band's line, offset by some MHz."""
    def fixed_supply(name, vdd, level, band, vctrl, target, tone=False, method=None):
        return {"frequency": (np.interp(vctrl, POINTS, [curves[(band, point)] for point in POINTS]) + offset) * 1e6}
    return fixed_supply


# SETTINGS

def test_parabola_gives_the_control_voltage():
    frequencies = [400 + 300 * (point - 0.74) + 200 * (point - 0.74) ** 2 for point in POINTS]
    vctrl = supply.control_for(POINTS, frequencies, 430.0)
    assert 400 + 300 * (vctrl - 0.74) + 200 * (vctrl - 0.74) ** 2 == pytest.approx(430.0)


def test_every_band_that_reaches_the_target_inside_the_window():
    found = supply.reaching(linear_curves(), POINTS, 480.0)
    assert [band for band, _ in found] == [6, 7]
    assert found[0][1] == pytest.approx(0.74 + 49 / 300)
    assert found[1][1] == pytest.approx(0.74 + 19 / 300)


def test_highest_and_lowest_band_per_target(monkeypatch, tmp_path):
    curves = linear_curves()
    monkeypatch.setattr(osc, "fixed_supply", runs_at(curves))
    chosen = supply.settings_for(1.2, curves, POINTS, osc.Method(folder=tmp_path))
    assert chosen[480]["upper"] == (7, pytest.approx(0.74 + 19 / 300))
    assert chosen[480]["lower"] == (6, pytest.approx(0.74 + 49 / 300))
    assert chosen[400]["upper"] == chosen[400]["lower"] == (4, pytest.approx(0.74 + 29 / 300))


def test_the_step_corrects_a_staircase_offset(monkeypatch, tmp_path):
    curves = linear_curves()
    monkeypatch.setattr(osc, "fixed_supply", runs_at(curves, offset=2.0))
    chosen = supply.settings_for(1.2, curves, POINTS, osc.Method(folder=tmp_path))
    assert chosen[480]["upper"] == (7, pytest.approx(0.74 + 17 / 300))


def test_a_band_that_leaves_the_window_gives_way_inward(monkeypatch, tmp_path):
    # Band 7 reaches 480 MHz 1.7 mV inside the window, and a run that reads 2 MHz high moves it outside
    curves = linear_curves(bottom=269.5)
    monkeypatch.setattr(osc, "fixed_supply", runs_at(curves, offset=2.0))
    assert [band for band, _ in supply.reaching(curves, POINTS, 480.0)] == [6, 7]
    chosen = supply.settings_for(1.2, curves, POINTS, osc.Method(folder=tmp_path))
    assert chosen[480]["upper"][0] == chosen[480]["lower"][0] == 6


def test_a_band_just_outside_is_kept_when_its_run_reaches_the_target(monkeypatch, tmp_path):
    # Band 8 reads 482 MHz at the window's low end in the staircase and 479.5 MHz in its own run
    curves = linear_curves(bottom=242.0)
    monkeypatch.setattr(osc, "fixed_supply", runs_at(curves, offset=-2.5))
    chosen = supply.settings_for(1.2, curves, POINTS, osc.Method(folder=tmp_path))
    assert chosen[480]["upper"] == (8, pytest.approx(0.74 + 0.5 / 300))


def test_no_band_reaching_a_target_fails(tmp_path):
    curves = linear_curves(bottom=500.0)
    with pytest.raises(measure.MeasurementError, match="no band reaches 320 MHz"):
        supply.settings_for(1.2, curves, POINTS, osc.Method(folder=tmp_path))


def test_the_scan_stops_above_every_target(monkeypatch, tmp_path):
    curves = linear_curves()
    monkeypatch.setattr(osc, "probe", lambda vdd, first, last, method, points: (curves[(first, points[0])] * 1e6,
                                                                              curves[(last, points[-1])] * 1e6))
    scanned = []

    def band_group(vdd, bands, lowest, highest, rise, method, points):
        scanned.append(bands[0])
        return {(band, point): curves[(band, point)] for band in bands for point in points}

    monkeypatch.setattr(osc, "band_group", band_group)
    found = supply.band_points(1.2, POINTS, osc.Method(folder=tmp_path))
    assert sorted(scanned) == [0, 4, 8]
    assert sorted({band for band, _ in found}) == list(range(12))


# WINDOW

def test_window_runs_from_the_falling_low_trip_to_the_rising_high_trip(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, "trip_sweeps", lambda vdd, method: {"up": (0.746, 0.9126), "down": (0.7374, 0.904)})
    assert supply.window(1.2, osc.Method(folder=tmp_path)) == (0.7374, 0.9126)


def test_window_stays_inside_the_pump_control_range(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, "trip_sweeps", lambda vdd, method: {"up": (0.71, 0.97), "down": (0.69, 0.95)})
    assert supply.window(1.2, osc.Method(folder=tmp_path)) == osc.CONTROL_RANGE


# WORSE SETTING

def settings_results(upper, lower):
    """Results of a target's highest band, 7 at 0.80 V, and its lowest, 6 at 0.88 V, from (static, dynamic,
    current) of each."""
    ends = {"upper": (7, 0.80), "lower": (6, 0.88)}
    results = {ends[end]: dict(static=static, dynamic=dynamic, nominal=480.0, current=current)
               for end, (static, dynamic, current) in (("upper", upper), ("lower", lower))}
    return ends, results


@pytest.mark.parametrize("upper, lower", [((0.08, 0.03, 2.1e-3), (0.05, 0.14, 1.9e-3)),
                                          ((0.05, 0.14, 1.9e-3), (0.08, 0.03, 2.1e-3))])
def test_worse_of_the_two_settings_in_either_order(upper, lower):
    ends, results = settings_results(upper, lower)
    figures = supply.target_figures(480, ends, results)
    assert figures["static_480_pct"] == 0.08
    assert figures["dynamic_480_pct"] == 0.14
    assert figures["ring_ma"] == pytest.approx(2.1)
    assert figures["static_480_upper_pct"] == upper[0] and figures["static_480_lower_pct"] == lower[0]
    assert (figures["band_480_upper"], figures["band_480_lower"]) == (7, 6)


def test_ring_current_only_at_the_top_target():
    ends, results = settings_results((0.08, 0.03, 2.1e-3), (0.05, 0.14, 1.9e-3))
    figures = supply.target_figures(320, ends, results)
    assert "ring_ma" not in figures
    assert figures["static_320_pct"] == 0.08 and figures["dynamic_320_pct"] == 0.14


def test_one_setting_for_both_ends():
    ends = {"upper": (4, 0.837), "lower": (4, 0.837)}
    results = {(4, 0.837): dict(static=0.06, dynamic=0.02, nominal=400.0, current=1.8e-3)}
    figures = supply.target_figures(400, ends, results)
    assert figures["static_400_pct"] == 0.06 and figures["dynamic_400_pct"] == 0.02


def test_a_setting_without_a_figure_fails():
    ends, results = settings_results((float("nan"), 0.03, 2.1e-3), (0.05, 0.14, 1.9e-3))
    with pytest.raises(measure.MeasurementError, match="nan"):
        supply.target_figures(480, ends, results)
