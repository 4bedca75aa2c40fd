import os
import sys
from pathlib import Path

import numpy as np

from pllbench import measure, osc, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco/supply"))

# Each setting's runs are independent, so they go up to four at a time, one ngspice thread each
WORKERS = min(4, len(os.sched_getaffinity(0)))
ENDS = ("upper", "lower")
NEAR = 0.02
EXTRAPOLATION = 0.1


# WINDOW

def window(vdd, method):
    """Where the loop stays in a band: from VC_LOW's trip on a falling control voltage to VC_HIGH's trip on a rising
    one, inside the pump's control range."""
    sweeps = osc.trip_sweeps(vdd, method)
    low = max(osc.CONTROL_RANGE[0], sweeps["down"][0])
    high = min(osc.CONTROL_RANGE[1], sweeps["up"][1])
    if not high > low:
        raise measure.MeasurementError(f"the window from {low:.4f} to {high:.4f} V is empty")
    return low, high


def window_points(low, high):
    return [low, (low + high) / 2, high]


def band_points(vdd, points, method):
    """The bands at the window's ends and middle, from two chains of staircases side by side. A chain stops once
    its last band starts above every target, since no band above it can reach one."""
    def enough(curves, bands):
        return curves[(bands[-1], points[0])] > max(osc.TARGETS) * (1 + NEAR)

    curves = {}
    jobs = [lambda firsts=firsts: osc.band_chain(vdd, firsts, method, points, enough) for firsts in osc.CHAINS]
    for found in osc.side_by_side(jobs):
        curves.update(found)
    return curves


# SETTINGS

def parabola(points, frequencies):
    return np.polyfit(points, frequencies, 2)


def control_for(points, frequencies, target):
    """The control voltage at which a parabola through the band's three points gives the target, within the window
    or as near it as the parabola reaches."""
    coefficients = parabola(points, frequencies)
    coefficients[-1] -= target
    reach = (points[0] - EXTRAPOLATION, points[-1] + EXTRAPOLATION)
    found = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12 and reach[0] <= root.real <= reach[1]]
    if len(found) != 1:
        raise measure.MeasurementError(f"the parabola through {frequencies} MHz crosses {target} MHz "
                                       f"{len(found)} times near the window")
    return float(np.clip(found[0], points[0], points[-1]))


def reaching(curves, points, target):
    """Every measured band that reaches the target inside the window or within NEAR of it, lowest first, each at its
    parabola's control voltage. The staircases read a little off a fixed run, so a band just outside may still
    reach the target once corrected."""
    found = []
    for band in sorted({band for band, _ in curves}):
        frequencies = [curves[(band, point)] for point in points]
        if np.all(np.isfinite(frequencies)) and np.all(np.diff(frequencies) > 0) \
                and frequencies[0] * (1 - NEAR) <= target <= frequencies[-1] * (1 + NEAR):
            found.append((band, control_for(points, frequencies, target)))
    return found


def corrected(vdd, curves, points, target, setting, method):
    """The setting's control voltage moved by the band's local gain so that a run at the corner's supply, started
    as the supply runs are, gives the target. The staircases read a few MHz off such a run (322.0 for 320 MHz at
    tt), so each setting takes this one step. None where the step leaves the window."""
    band, vctrl = setting
    name = f"supply_aim_{target}_{band}"
    found = osc.fixed_supply(name, vdd, vdd, band, vctrl, target, method=method)["frequency"] / 1e6
    gain = np.polyval(np.polyder(parabola(points, [curves[(band, point)] for point in points])), vctrl)
    moved = vctrl + (target - found) / gain
    print(f"{target} MHz, band {band}: {found:.2f} MHz at {vctrl:.4f} V, moved to {moved:.4f} V", file=sys.stderr)
    return (band, float(moved)) if points[0] <= moved <= points[-1] else None


def settings_for(vdd, curves, points, method):
    """For each target the highest and the lowest band that reach it inside the window, each at the control voltage
    that gives it, as {target: {"upper": (band, vctrl), "lower": (band, vctrl)}}. A band whose corrected control
    voltage leaves the window gives way to its neighbour inward."""
    candidates = {}
    for target in osc.TARGETS:
        candidates[target] = reaching(curves, points, target)
        if not candidates[target]:
            raise measure.MeasurementError(f"no band reaches {target} MHz between {points[0]:.4f} and "
                                           f"{points[-1]:.4f} V")
    chosen = {target: {} for target in osc.TARGETS}
    moved = {}
    while True:
        wanted = {(target, end): candidates[target][-1 if end == "upper" else 0]
                  for target in osc.TARGETS for end in ENDS if end not in chosen[target]}
        if not wanted:
            return chosen
        plan = sorted({(target, setting) for (target, _), setting in wanted.items()} - set(moved))
        results = osc.side_by_side([lambda target=target, setting=setting:
                                    corrected(vdd, curves, points, target, setting, method)
                                    for target, setting in plan], WORKERS)
        moved.update(zip(plan, results))
        for (target, end), setting in wanted.items():
            if moved[(target, setting)] is not None:
                chosen[target][end] = moved[(target, setting)]
                continue
            if setting in candidates[target]:
                candidates[target].remove(setting)
            if not candidates[target]:
                raise measure.MeasurementError(f"no band reaches {target} MHz inside the window once corrected")


# SUPPLY RUNS

def runs(vdd, chosen, method):
    """The tone run and a fixed-supply run at each other supply for every distinct setting, side by side, as
    {(band, vctrl, level): result}."""
    distinct = sorted({setting for ends in chosen.values() for setting in ends.values()})
    target_of = {setting: target for target, ends in chosen.items() for setting in ends.values()}
    others = [level for level in method.supplies if abs(level - vdd) >= 1e-6]

    # The long tone runs first, so that the workers end together
    plan = [((band, vctrl, vdd), (f"supply_tone_{band}_{vctrl * 1e4:.0f}", vdd, vdd, band, vctrl,
                                  target_of[(band, vctrl)], True, method))
            for band, vctrl in distinct]
    plan += [((band, vctrl, level), (f"supply_{band}_{vctrl * 1e4:.0f}_{level * 1000:.0f}", vdd, level, band, vctrl,
                                     target_of[(band, vctrl)], False, method))
             for band, vctrl in distinct for level in others]
    results = osc.side_by_side([lambda arguments=arguments: osc.fixed_supply(*arguments) for _, arguments in plan],
                               WORKERS)
    return {key: result for (key, _), result in zip(plan, results)}


def setting_figures(vdd, band, vctrl, found, method):
    """Static slope over the supplies, the tone run's dynamic figure, its frequency and the ring's current."""
    points = [found[(band, vctrl, vdd if abs(level - vdd) < 1e-6 else level)] for level in method.supplies]
    nominal = found[(band, vctrl, vdd)]
    listed = ", ".join(f"{point['supply']:.4f} V {point['frequency'] / 1e6:.2f} MHz" for point in points)
    print(f"band {band} at {vctrl:.4f} V, static points: {listed}", file=sys.stderr)
    return dict(static=measure.static_sensitivity([point["supply"] for point in points],
                                                  [point["frequency"] for point in points]),
                dynamic=nominal["dynamic"], nominal=nominal["frequency"] / 1e6, current=nominal["current"])


# FIGURES

def worse(results, ends, name):
    """The larger of a figure over a target's highest and lowest band."""
    return measure.worst([results[ends[end]][name] for end in ENDS], "max")


def target_figures(target, ends, results):
    """Each setting's figures for one target, the worse static and dynamic figure of its two settings, and for the
    top target the larger ring current."""
    figures = {}
    for end in ENDS:
        band, vctrl = ends[end]
        result = results[(band, vctrl)]
        print(f"{target} MHz, {'highest' if end == 'upper' else 'lowest'} band {band} at {vctrl:.4f} V: runs at "
              f"{result['nominal']:.1f} MHz, static {result['static']:.4f} %/%, dynamic {result['dynamic']:.4f} %/%",
              file=sys.stderr)
        figures.update({f"band_{target}_{end}": band, f"vctrl_{target}_{end}": vctrl,
                        f"static_{target}_{end}_pct": result["static"], f"dynamic_{target}_{end}_pct": result["dynamic"],
                        f"nominal_{target}_{end}_mhz": result["nominal"]})
    if target == osc.TARGETS[-1]:
        figures["ring_ma"] = worse(results, ends, "current") * 1e3
    figures[f"static_{target}_pct"] = worse(results, ends, "static")
    figures[f"dynamic_{target}_pct"] = worse(results, ends, "dynamic")
    return figures


# COMMAND

def main():
    _, settings = spice.corner()
    vdd = settings["vdd"]
    method = osc.Method(folder=FOLDER)
    FOLDER.mkdir(parents=True, exist_ok=True)

    low, high = window(vdd, method)
    points = window_points(low, high)
    curves = band_points(vdd, points, method)
    osc.write_curves(curves, FOLDER)
    chosen = settings_for(vdd, curves, points, method)
    found = runs(vdd, chosen, method)

    figures = {"window_low_v": low, "window_high_v": high}
    results = {setting: setting_figures(vdd, *setting, found, method) for setting in
               sorted({setting for ends in chosen.values() for setting in ends.values()})}
    for target, ends in chosen.items():
        figures.update(target_figures(target, ends, results))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
