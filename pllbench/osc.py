import csv
import os
import sys
import time
from pathlib import Path

import numpy as np

from pllbench import measure, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco/osc"))
CELLS = ["bias", "vco_core", "vco_buffer", "div23"]

# The ring core in the deck, which the plain ring's bench swaps for ring_plain
CORE = "vco_core"
INSTANCES = {
    "vco_core": "Xcore vdd_core 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
    "ring_plain": "Xcore vdd_core 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco OUTP OUTN ring_plain",
}

vc_low = 0.74
vc_high = 0.91
CONTROL_RANGE = (0.70, 0.95)

CURVE_POINTS = [0.70, vc_low, 0.82, vc_high, 0.95]
BANDS = 16
TARGETS = [320, 400, 480]
SUPPLIES = [1.14, 1.17, 1.20, 1.23, 1.26]
TONE_AMPLITUDE = 0.024
TONE_FREQUENCY = 10e6

EDGE = 100e-12
ENABLE_AT = 2e-9
START = 35e-9
# The controllers take about 8 ns to follow a control step on the extracted core, whose V3 and V_load carry
# extra wiring, so each window opens that late and a band step waits half as long again.
BAND_SETTLE = 12e-9
POINT_SETTLE = 8e-9
# Each static point comes from its own run at a fixed supply, because after a supply step the bias block's output
# takes about 100 ns to recover. From the operating point, V4 is within 1 mV 45 ns after RING_EN's pulse.
STATIC_START = 50e-9
TONE_SETTLE = 8e-9
TONE_WINDOW = 100e-9
FIRST_TOP = 500e6
FIRST_SPAN = 2.2
PROBE_WINDOW = 25e-9
GROUP = 4
CURVE_STEPS = 30
SUPPLY_STEPS = 40
WINDOW_CYCLES = 3.5
MINIMUM_SWING = 0.1


class Stopped(measure.MeasurementError):
    """A window in which the ring does not swing."""


class Stimulus:
    """Piecewise-linear levels with 100 ps edges, built up in time order."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points += [(time, self.points[-1][1]), (time + EDGE, level)]

    def pwl(self):
        return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in self.points) + ")"


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def enable_pulse(vdd):
    """RING_EN's inverse level, low for 1 ns after the operating point, because a ring at its balanced point never
    leaves it."""
    return f"PWL(0 0 {ENABLE_AT - 1e-9} 0 {ENABLE_AT - 1e-9 + EDGE} {vdd} {ENABLE_AT} {vdd} {ENABLE_AT + EDGE} 0)"


def testbench(name, supply, control, inputs):
    """bias, the ring core, vco_buffer and the divider with their loads, every logic input from a kit inverter."""
    cells = [CORE if cell == "vco_core" else cell for cell in CELLS]
    lines = [f"* {name}", *spice.header_lines(cells), spice.parent("divider")]

    # SUPPLY AND CONTROL
    lines += [f"Vsupply supply 0 {supply}", "Rsupply supply VDD 0.2", "Vring VDD vdd_core 0",
              f"Vcontrol control 0 {control}", "Rcontrol control VCTRL 3k", "Ccontrol VCTRL 0 0.2p"]

    # LOGIC INPUTS
    lines += spice.inverter_drives(inputs)

    # BLOCKS
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        INSTANCES[CORE],
        "Xbuffer VDD 0 OUTP OUTN clk_div clk_out vco_buffer",
        "Xdivider VDD 0 clk_div ratio0 ratio1 ratio2 div_rstb fb cnt divider",
    ]

    # LOADS
    lines += [
        "Cclk_out clk_out 0 100f",
        "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Xpump_bias ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f", "Cw_clk_div clk_div 0 8f", "Cw_fb fb 0 12f", "Cw_cnt cnt 0 20f",
        "Cw_iband_cp iband_cp 0 15f", "Cw_ibias_vco ibias_vco 0 10f", "Cw_vmid vmid 0 15f",
        "Cw_vref_low vref_low 0 15f", "Cw_vref_high vref_high 0 15f",
    ]

    # The plain ring has no pump reference, so its load goes too
    if "iband_cp" not in INSTANCES[CORE]:
        lines = [line for line in lines if "iband_cp" not in line]
    return lines


def deck(name, supply, control, band, stop, step):
    """The test bench with a running divider."""
    _, settings = spice.corner()
    vdd = settings["vdd"]

    # Each source drives the inverse level, so a kit inverter gives the input its real edge.
    release = f"PWL(0 {vdd} {ENABLE_AT} {vdd} {ENABLE_AT + EDGE} 0)"
    inputs = {"ring_en": enable_pulse(vdd), "div_rstb": release, "ratio0": vdd, "ratio1": vdd, "ratio2": 0}
    for bit in range(4):
        inputs[f"band{bit}"] = band[bit]
    lines = testbench(name, supply, control, inputs)

    lines += [
        ".option method=trap",
        ".control",
        "save v(OUTP) v(OUTN) v(VDD) i(Vring)",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "let vdiff = v(OUTP) - v(OUTN)",
        f"wrdata {name}.txt vdiff v(VDD) i(Vring)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def frequency(time, vdiff, start, stop):
    """Mean frequency in a window, refusing a ring that has stopped or barely swings."""
    inside = (time >= start) & (time <= stop)
    swing = np.ptp(vdiff[inside]) if np.any(inside) else 0.0
    if swing < MINIMUM_SWING:
        raise Stopped(f"the ring swings {swing:.3g} V in [{start:g}, {stop:g}]")
    return measure.frequency(time, vdiff, 0.0, start, stop)


def simulate(name, supply, control, band, stop, step):
    began = time.time()
    spice.run(deck(name, supply, control, band, stop, step), FOLDER, name)
    print(f"{name}: {stop * 1e9:.0f} ns at {step * 1e12:.0f} ps steps in {time.time() - began:.0f} s", file=sys.stderr)
    table = measure.read_table(FOLDER / f"{name}.txt", 6)
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


# WINDOW THE LOGIC KEEPS

def trip_points(vdd):
    """VC_LOW and VC_HIGH trip points of the pump's comparators on the real bias, swept up and then down.

    The ramp of 21 mV/us keeps the comparators' own delay below 3 mV of apparent trip point. The logic moves the
    band when either flag persists, so range and overlap count only control voltages inside the narrower of the
    two sweeps' windows, and never outside the pump's own control range.
    """
    lines = ["* comparator trip points", *spice.header_lines(["bias", "charge_pump"])]
    lines += [f"Vsupply VDD 0 {vdd}", "Vsweep sweep 0 PWL(0 0.66 1u 0.66 16u 0.98 31u 0.66)", "Rsweep sweep VCTRL 1k"]
    levels = {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "icp0": vdd, "icp1": vdd, "icp2": 0, "pump_en": 0, "preset": 0}
    lines += spice.inverter_drives({port: vdd - level for port, level in levels.items()})
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "Xpump VDD 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high VCTRL vc_low vc_high charge_pump",
        "Xring_bias ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "Xlow_load low_load vc_low VDD 0 sg13g2_inv_1", "Xhigh_load high_load vc_high VDD 0 sg13g2_inv_1",
        ".option method=trap",
        ".control",
        "tran 10n 31u 0 20n",
        "wrdata osc_trips.txt v(VCTRL) v(vc_low) v(vc_high)",
        ".endc", ".end", "",
    ]
    spice.run("\n".join(lines), FOLDER, "osc_trips")
    table = measure.read_table(FOLDER / "osc_trips.txt", 6)
    seconds, control, low_flag, high_flag = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    windows = []
    for sweep, (start, stop) in (("up", (1e-6, 16e-6)), ("down", (16e-6, 31e-6))):
        inside = (seconds >= start) & (seconds <= stop)
        rising = sweep == "up"
        low_edges = measure.crossings(seconds[inside], low_flag[inside], vdd / 2, "fall" if rising else "rise")
        high_edges = measure.crossings(seconds[inside], high_flag[inside], vdd / 2, "rise" if rising else "fall")
        if len(low_edges) != 1 or len(high_edges) != 1:
            raise measure.MeasurementError(f"the {sweep} sweep shows {len(low_edges)} VC_LOW and {len(high_edges)} "
                                           f"VC_HIGH trips, one of each is expected")
        windows.append((float(np.interp(low_edges[0], seconds, control)), float(np.interp(high_edges[0], seconds, control))))
    low = max(CONTROL_RANGE[0], *(window[0] for window in windows))
    high = min(CONTROL_RANGE[1], *(window[1] for window in windows))
    print("trip points: " + ", ".join(f"{sweep} {window[0]:.4f} and {window[1]:.4f} V"
                                      for sweep, window in zip(("up", "down"), windows)), file=sys.stderr)
    return low, high


def at(curves, band, vctrl):
    """A band's frequency at any control voltage inside the measured points, by linear interpolation."""
    return float(np.interp(vctrl, CURVE_POINTS, [curves[(band, point)] for point in CURVE_POINTS]))


# BAND CURVES

def band_staircase(vdd, bands, lowest, highest, rise):
    """Several bands at the five control voltages in one staircase, the control snaking up and down, and each
    point's window. Each band's window holds enough cycles at its predicted lowest frequency, and the step suits
    the fastest."""
    control = Stimulus(CURVE_POINTS[0])
    bits = [Stimulus(0 if level else vdd) for level in band_bits(bands[0])]
    windows = []
    clock = START
    for index, band in enumerate(bands):
        for bit, level in zip(bits, band_bits(band)):
            bit.set(clock, 0 if level else vdd)
        points = CURVE_POINTS if index % 2 == 0 else CURVE_POINTS[::-1]
        clock += BAND_SETTLE if index else 0
        window = WINDOW_CYCLES / (lowest + index * rise)
        for vctrl in points:
            control.set(clock, vctrl)
            start = clock + POINT_SETTLE
            windows.append((band, vctrl, start, start + window))
            clock = start + window
    step = 1 / (highest * CURVE_STEPS)
    name = f"osc_bands_{bands[0]}"
    t, vdiff, _, _ = simulate(name, vdd, control.pwl(), [bit.pwl() for bit in bits], clock, step)
    return t, vdiff, windows


def band_group(vdd, bands, lowest, highest, rise):
    t, vdiff, windows = band_staircase(vdd, bands, lowest, highest, rise)
    return {(band, vctrl): frequency(t, vdiff, start, stop) / 1e6 for band, vctrl, start, stop in windows}


def probe(vdd):
    """Band 0 at the lowest control voltage, a short run that sizes the first group's windows."""
    control = Stimulus(CURVE_POINTS[0])
    bits = [Stimulus(vdd) for _ in range(4)]
    t, vdiff, _, _ = simulate("osc_probe", vdd, control.pwl(), [bit.pwl() for bit in bits], START + PROBE_WINDOW,
                              1 / (FIRST_TOP * CURVE_STEPS))
    return frequency(t, vdiff, START, START + PROBE_WINDOW)


def band_curves(vdd):
    """Bands in groups, each group's range predicted from the one before."""
    curves = {}
    slowest = probe(vdd)
    lowest, highest = 0.95 * slowest, FIRST_SPAN * slowest

    # The first group's step is unknown, so every window there is sized for band 0
    rise = 0.0
    for first in range(0, BANDS, GROUP):
        bands = list(range(first, first + GROUP))
        curves.update(band_group(vdd, bands, lowest, highest, rise))
        bottom = [curves[(band, CURVE_POINTS[0])] * 1e6 for band in bands]
        top = [curves[(band, CURVE_POINTS[-1])] * 1e6 for band in bands]
        band_step = (bottom[-1] - bottom[0]) / (GROUP - 1)
        lowest = 0.85 * (bottom[-1] + band_step)
        highest = 1.1 * (top[-1] + GROUP * band_step)
        rise = 0.85 * band_step
    return curves


def setting_for(curves, target, falling=False):
    """The band whose curve crosses target nearest the middle of the window, and the control voltage there. A
    curve must rise through every point, or with falling also fall through every point, and be measured at each."""
    best = None
    for band in range(BANDS):
        frequencies = [curves[(band, vctrl)] for vctrl in CURVE_POINTS]
        points = CURVE_POINTS
        if falling and frequencies[-1] < frequencies[0]:
            frequencies, points = frequencies[::-1], points[::-1]
        if not np.all(np.isfinite(frequencies)):
            continue
        if not frequencies[0] <= target <= frequencies[-1] or np.any(np.diff(frequencies) <= 0):
            continue
        vctrl = float(np.interp(target, frequencies, points))
        distance = abs(vctrl - (vc_low + vc_high) / 2)
        if best is None or distance < best[2]:
            best = (band, vctrl, distance)
    if best is None:
        raise measure.MeasurementError(f"no band reaches {target} MHz")
    return best[0], best[1]


# SUPPLY SENSITIVITY

def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasurementError(f"too few samples in [{start:g}, {stop:g}]")
    weights = np.gradient(time[inside])
    return float(np.sum(value[inside] * weights) / np.sum(weights))


def fixed_supply(name, vdd, level, band, vctrl, target, tone=False):
    """One run at a fixed supply from its own operating point. The tone run starts at the corner's supply and
    reads its static point before the tone begins."""
    step = 1 / (target * 1e6 * 1.15 * SUPPLY_STEPS)
    window = (STATIC_START, STATIC_START + WINDOW_CYCLES / (0.95 * target * 1e6))
    supply = f"{level:.6g}"
    stop = window[1]
    if tone:
        tone_start = window[1] + 1e-9
        supply = f"SIN({level:.6g} {TONE_AMPLITUDE:.6g} {TONE_FREQUENCY:.6g} {tone_start:.6g})"
        stop = tone_start + TONE_SETTLE + TONE_WINDOW
    bits = [0 if level_bit else vdd for level_bit in band_bits(band)]
    t, vdiff, vsupply, current = simulate(name, supply, f"{vctrl:.6g}", bits, stop, step)
    result = dict(supply=average(t, vsupply, *window), frequency=frequency(t, vdiff, *window),
                  current=average(t, current, *window))
    if tone:
        result["dynamic"] = measure.dynamic_sensitivity(t, vdiff, 0.0, TONE_AMPLITUDE, vdd, tone_start + TONE_SETTLE,
                                                        stop)
    return result


def sensitivity(vdd, settings, targets=TARGETS):
    """Static points from fixed-supply runs, then the 10 MHz tone, for each setting in turn."""
    results = []
    for (band, vctrl), target in zip(settings, targets):
        nominal = fixed_supply(f"osc_tone_{target}", vdd, vdd, band, vctrl, target, tone=True)
        points = [nominal if abs(level - vdd) < 1e-6 else
                  fixed_supply(f"osc_supply_{target}_{level * 1000:.0f}", vdd, level, band, vctrl, target)
                  for level in SUPPLIES]
        supplies = [point["supply"] for point in points]
        frequencies = [point["frequency"] for point in points]
        listed = ", ".join(f"{v:.4f} V {f / 1e6:.2f} MHz" for v, f in zip(supplies, frequencies))
        print(f"static points: {listed}", file=sys.stderr)
        results.append(dict(
            static=measure.static_sensitivity(supplies, frequencies),
            dynamic=nominal["dynamic"],
            nominal=nominal["frequency"] / 1e6,
            current=nominal["current"],
        ))
    return results


# FIGURES

def window_figures(curves, low, high):
    """Range and the least overlap of adjacent bands, inside the trip points."""
    figures = {"window_low_v": low, "window_high_v": high, "fmin_mhz": at(curves, 0, low),
               "fmax_mhz": at(curves, BANDS - 1, high)}
    overlaps = []
    for band in range(BANDS - 1):
        low_span = at(curves, band, high) - at(curves, band, low)
        high_span = at(curves, band + 1, high) - at(curves, band + 1, low)
        shared = at(curves, band, high) - at(curves, band + 1, low)
        overlaps.append(100 * shared / min(low_span, high_span))
    figures["overlap_min_pct"] = min(overlaps)
    return figures


def target_figures(vdd, curves, low, high, chosen):
    """Gain at the top target's setting, then supply sensitivity at each target's setting and the ring's current at
    the top one. chosen holds the band and control voltage of each target reached."""
    figures = {}
    top = TARGETS[-1]
    if top in chosen:
        band, vctrl = chosen[top]
        figures[f"band_{top}"] = band
        figures[f"vctrl_{top}"] = vctrl
        figures["gain_mhz_per_v"] = (at(curves, band, high) - at(curves, band, low)) / (high - low)

    targets = [target for target in TARGETS if target in chosen]
    results = sensitivity(vdd, [chosen[target] for target in targets], targets)
    for target, result in zip(targets, results):
        figures[f"static_{target}_pct"] = result["static"]
        figures[f"dynamic_{target}_pct"] = result["dynamic"]
        print(f"{target} MHz setting runs at {result['nominal']:.1f} MHz", file=sys.stderr)
    if top in chosen:
        figures["ring_ma"] = results[-1]["current"] * 1e3
    return figures


def write_curves(curves):
    with open(FOLDER / "band_curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl", "MHz"])
        for (band, vctrl), value in sorted(curves.items()):
            writer.writerow([band, vctrl, f"{value:.3f}"])


def main():
    _, settings = spice.corner()
    vdd = settings["vdd"]
    FOLDER.mkdir(parents=True, exist_ok=True)

    curves = band_curves(vdd)
    write_curves(curves)
    low, high = trip_points(vdd)
    figures = window_figures(curves, low, high)
    chosen = {target: setting_for(curves, target) for target in TARGETS}
    figures.update(target_figures(vdd, curves, low, high, chosen))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
