import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import osc, ring_plain
from pllbench.measure import MeasurementError

LOW = 0.74
HIGH = 0.91


def curves(frequency):
    return {(band, vctrl): frequency(band, vctrl) for band in range(osc.BANDS) for vctrl in osc.CURVE_POINTS}


def rising(band, vctrl):
    """30 MHz a band and 300 MHz/V, so each band spans 51 MHz of the window and shares 21 with the next."""
    return 200 + 30 * band + 300 * (vctrl - 0.70)


def falling(band, vctrl):
    return 800 - 30 * band - 300 * (vctrl - 0.70)


# STAIRCASES

def test_groups_run_from_the_top_band_down():
    assert ring_plain.GROUPS == [[15, 14, 13, 12], [11, 10, 9, 8], [7, 6, 5, 4], [3, 2, 1, 0]]


def test_point_frequency_of_a_sine():
    time = np.linspace(0, 40e-9, 40001)
    vdiff = 0.4 * np.sin(2 * np.pi * 400e6 * time + 0.3)
    assert ring_plain.point_frequency(time, vdiff, 5e-9, 35e-9) == pytest.approx(400, rel=1e-3)


def test_point_frequency_of_a_stopped_ring_is_nan():
    time = np.linspace(0, 40e-9, 4001)
    vdiff = 0.01 * np.sin(2 * np.pi * 400e6 * time)
    assert math.isnan(ring_plain.point_frequency(time, vdiff, 5e-9, 35e-9))


def test_point_frequency_of_a_window_too_short_fails():
    time = np.linspace(0, 40e-9, 4001)
    vdiff = 0.4 * np.sin(2 * np.pi * 50e6 * time)
    with pytest.raises(MeasurementError, match="rising crossings"):
        ring_plain.point_frequency(time, vdiff, 5e-9, 25e-9)


# RANGE AND OVERLAP

def test_rising_curves_give_the_oscillator_bench_figures():
    plain = ring_plain.window_figures(curves(rising), LOW, HIGH)
    compensated = osc.window_figures(curves(rising), LOW, HIGH)
    assert plain["overlap_min_pct"] == pytest.approx(100 * 21 / 51)
    for name, value in compensated.items():
        assert plain[name] == pytest.approx(value)
    assert plain["lowest_mhz"] == pytest.approx(212)
    assert plain["highest_mhz"] == pytest.approx(200 + 450 + 63)


def test_falling_curves_overlap_as_their_mirror():
    figures = ring_plain.window_figures(curves(falling), LOW, HIGH)
    assert figures["overlap_min_pct"] == pytest.approx(100 * 21 / 51)
    assert figures["fmin_mhz"] == pytest.approx(788)
    assert figures["fmax_mhz"] == pytest.approx(800 - 450 - 63)


def test_bands_with_a_gap_overlap_negatively():
    figures = ring_plain.window_figures(curves(lambda band, vctrl: 200 + 60 * band + 300 * (vctrl - 0.70)), LOW, HIGH)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (51 - 60) / 51)


def test_a_band_that_stops_leaves_out_what_needs_it():
    found = curves(falling)
    found[(0, 0.74)] = float("nan")
    figures = ring_plain.window_figures(found, LOW, HIGH)
    assert "fmin_mhz" not in figures and "overlap_min_pct" not in figures
    assert figures["fmax_mhz"] == pytest.approx(800 - 450 - 63)
    assert figures["highest_mhz"] == pytest.approx(800 - 30 - 12)


# SETTINGS

def test_falling_curves_give_a_setting_only_when_asked():
    found = curves(falling)
    with pytest.raises(MeasurementError, match="no band reaches 480 MHz"):
        osc.setting_for(found, 480)
    band, vctrl = osc.setting_for(found, 480, falling=True)
    assert falling(band, vctrl) == pytest.approx(480)
    assert abs(vctrl - (osc.vc_low + osc.vc_high) / 2) < 30 / 300


def test_a_band_with_a_stopped_point_gives_no_setting():
    found = curves(falling)
    for band in range(osc.BANDS):
        found[(band, 0.82)] = float("nan")
    with pytest.raises(MeasurementError, match="no band reaches 480 MHz"):
        osc.setting_for(found, 480, falling=True)

