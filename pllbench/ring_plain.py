import os
import sys
from pathlib import Path

import numpy as np

from pllbench import measure, osc, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco/plain"))

# The plain ring starts slowly near its threshold, and V_load follows the bias mirror's recovery from RING_EN's
# pulse, so every run waits longer than the compensated ring's before its first window.
START = 100e-9

# A ring that stops does not restart in the simulator, whose stages are exactly balanced. The staircases therefore
# run from the top band down, so that the current falls from band to band.
GROUPS = [list(range(first + osc.GROUP - 1, first - 1, -1)) for first in range(osc.BANDS - osc.GROUP, -1, -osc.GROUP)]
PROBE_WINDOW = 50e-9
PROBE_TOP = 1.5e9
PROBE_STEPS = 10
LOWEST_SHARE = 0.85
HIGHEST_SHARE = 1.2
# Two thirds of the steps a cycle that the band runs aim at
LEAST_STEPS = 14

# Staircases of the slow top bands stopped with a time step too small at 300 ps steps (slow), and ran at 150 ps
LONGEST_STEP = 150e-12

# Each fixed-supply window holds 3.5 cycles down to 0.3 of the target, since the plain ring slows that much at 1.14 V
SUPPLY_WINDOW_CYCLES = 3.5 / 0.3

# The plain ring's figures are for comparison only, so its supply slope takes three supplies
SUPPLIES = (1.14, 1.20, 1.26)


def method():
    """The oscillator bench's method with the plain ring in the deck and the waits and windows above."""
    return osc.Method(folder=FOLDER, core="ring_plain", start=START, static_start=START,
                      supply_cycles=SUPPLY_WINDOW_CYCLES, supplies=SUPPLIES)


# BAND CURVES

def point_frequency(time, vdiff, start, stop):
    """A point's frequency in MHz, or nan where the ring does not swing."""
    try:
        return osc.frequency(time, vdiff, start, stop) / 1e6
    except osc.Stopped:
        return float("nan")


def probe(vdd, plan):
    """The top band at the lowest control voltage, the first point of the first staircase."""
    control = osc.Stimulus(osc.CURVE_POINTS[0])
    bits = [osc.Stimulus(0) for _ in range(4)]
    stop = START + PROBE_WINDOW
    time, vdiff, _, _ = osc.simulate("plain_probe", vdd, control.pwl(), [bit.pwl() for bit in bits], stop,
                                     1 / (PROBE_TOP * PROBE_STEPS), plan)
    return osc.frequency(time, vdiff, START, stop)


def band_curves(vdd, plan):
    """Groups of bands from the top down, each sized from the group before. A group whose fastest point got fewer
    than LEAST_STEPS steps a cycle runs again with its own range."""
    curves = {}
    first = probe(vdd, plan)
    lowest, highest = LOWEST_SHARE * first, HIGHEST_SHARE * first
    for bands in GROUPS:
        while True:
            fastest = max(highest, 1 / (plan.curve_steps * LONGEST_STEP))
            time, vdiff, windows = osc.band_staircase(vdd, bands, lowest, fastest, 0.0, plan)
            found = {(band, vctrl): point_frequency(time, vdiff, start, stop) for band, vctrl, start, stop in windows}
            swinging = [value * 1e6 for value in found.values() if np.isfinite(value)]
            if not swinging or fastest * plan.curve_steps / max(swinging) >= LEAST_STEPS:
                break
            highest = HIGHEST_SHARE * max(swinging)
        curves.update(found)
        if swinging:
            lowest, highest = LOWEST_SHARE * min(swinging), HIGHEST_SHARE * max(swinging)
    return curves


# FIGURES

def window_figures(curves, low, high):
    """The compensated ring's range figures where their points swing, the least and greatest frequency of any band
    inside the trip points, and the least overlap of adjacent bands as a share of the narrower. The plain ring's
    bands fall and cross, so each band's span runs from its least to its greatest frequency inside the window."""
    inside = [low] + [point for point in osc.CURVE_POINTS if low < point < high] + [high]
    spans = {}
    for band in range(osc.BANDS):
        values = [osc.at(curves, band, vctrl) for vctrl in inside]
        if np.all(np.isfinite(values)):
            spans[band] = (min(values), max(values))
    figures = {"window_low_v": low, "window_high_v": high}
    if 0 in spans:
        figures["fmin_mhz"] = osc.at(curves, 0, low)
    if osc.BANDS - 1 in spans:
        figures["fmax_mhz"] = osc.at(curves, osc.BANDS - 1, high)
    if len(spans) == osc.BANDS:
        overlaps = []
        for band in range(osc.BANDS - 1):
            (low_bottom, low_top), (high_bottom, high_top) = spans[band], spans[band + 1]
            shared = min(low_top, high_top) - max(low_bottom, high_bottom)
            overlaps.append(100 * shared / min(low_top - low_bottom, high_top - high_bottom))
        figures["overlap_min_pct"] = min(overlaps)
    if spans:
        figures["lowest_mhz"] = min(span[0] for span in spans.values())
        figures["highest_mhz"] = max(span[1] for span in spans.values())
    return figures


def target_figures(vdd, curves, low, high, target, setting, runs):
    """The figures of one setting from its fixed-supply runs, {supply: result or osc.Stopped}, each kept only if
    the ring swings in its window. The dynamic figure and the current come from the tone run. Returns the figures
    and the number of runs in which the ring did not swing."""
    band, vctrl = setting
    print(f"{target} MHz setting: band {band} at {vctrl:.3f} V", file=sys.stderr)
    figures = {}
    if target == osc.TARGETS[-1]:
        figures[f"band_{target}"] = band
        figures[f"vctrl_{target}"] = vctrl
        figures["gain_mhz_per_v"] = (osc.at(curves, band, high) - osc.at(curves, band, low)) / (high - low)

    swings = {}
    for level, result in sorted(runs.items()):
        if isinstance(result, osc.Stopped):
            print(f"plain: {target} MHz setting at {level:.2f} V: {result}", file=sys.stderr)
        else:
            swings[level] = result
    listed = ", ".join(f"{point['supply']:.4f} V {point['frequency'] / 1e6:.2f} MHz"
                       for _, point in sorted(swings.items()))
    print(f"static points: {listed}", file=sys.stderr)

    # Where the ring does not start at every supply, the slope over those at which it does is a figure of its own
    levels = [vdd if abs(level - vdd) < 1e-6 else level for level in SUPPLIES]
    swinging = [swings[level] for level in levels if level in swings]
    name = f"static_{target}_pct" if len(swinging) == len(levels) else f"static_{target}_swinging_pct"
    if len(swinging) >= 2:
        figures[name] = measure.static_sensitivity([point["supply"] for point in swinging],
                                                   [point["frequency"] for point in swinging])
    nominal = next((point for level, point in swings.items() if abs(level - vdd) < 1e-6), None)
    if nominal:
        figures[f"dynamic_{target}_pct"] = nominal["dynamic"]
        print(f"{target} MHz setting runs at {nominal['frequency'] / 1e6:.1f} MHz", file=sys.stderr)
        if target == osc.TARGETS[-1]:
            figures["ring_ma"] = nominal["current"] * 1e3
    return figures, len(runs) - len(swings)


def main():
    _, settings = spice.corner()
    vdd = settings["vdd"]
    plan = method()
    FOLDER.mkdir(parents=True, exist_ok=True)

    curves = band_curves(vdd, plan)
    osc.write_curves(curves, FOLDER)
    stopped_points = sorted(point for point, value in curves.items() if not np.isfinite(value))
    for band, vctrl in stopped_points:
        print(f"plain: band {band} does not swing at {vctrl:.2f} V", file=sys.stderr)
    low, high = osc.trip_points(vdd, plan)
    figures = window_figures(curves, low, high)

    # TARGETS
    unreached = 0
    chosen = {}
    for target in osc.TARGETS:
        try:
            chosen[target] = osc.setting_for(curves, target, falling=True)
        except measure.MeasurementError as error:
            print(f"plain: {error}", file=sys.stderr)
            unreached += 1
    runs = osc.supply_runs(vdd, list(chosen.values()), list(chosen), plan, keep=(osc.Stopped,))
    stopped_runs = 0
    for target, setting in chosen.items():
        own = {level: result for (reached, level), result in runs.items() if reached == target}
        found, stopped = target_figures(vdd, curves, low, high, target, setting, own)
        figures.update(found)
        stopped_runs += stopped
    figures["stopped_points"] = len(stopped_points)
    figures["unreached_targets"] = unreached
    figures["stopped_runs"] = stopped_runs

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"plain: {error}", file=sys.stderr)
        sys.exit(1)
