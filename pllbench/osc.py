import csv
import dataclasses
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pllbench import measure, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco/osc"))
CELLS = ["bias", "vco_core", "vco_buffer", "div23"]

# The ring core in the deck. The plain ring's bench names ring_plain in the method it passes.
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
PROBE_WINDOW = 25e-9
GROUP = 4
# The band curves run as two chains of two groups each, side by side
CHAINS = ([0, 4], [8, 12])
CURVE_STEPS = 20
# Band runs at 15 steps a cycle stopped with a time step too small at slow_cold and ff_wcs and completed at 30, so
# a band run that stops so is run again at 30
RETRY_STEPS = 30
SUPPLY_STEPS = 40
WINDOW_CYCLES = 3.5
MINIMUM_SWING = 0.1
# Independent runs go two at a time, each with one ngspice thread in its own folder
WORKERS = 2


class Stopped(measure.MeasurementError):
    """A window in which the ring does not swing."""


@dataclasses.dataclass(frozen=True)
class Method:
    """The ring core in the deck, the run folder, and the waits, windows and steps of the runs."""
    folder: Path
    core: str = "vco_core"
    start: float = START
    static_start: float = STATIC_START
    point_settle: float = POINT_SETTLE
    curve_steps: int = CURVE_STEPS
    window_cycles: float = WINDOW_CYCLES
    supply_cycles: float = WINDOW_CYCLES
    supplies: tuple = tuple(SUPPLIES)


def current():
    """The method of the module's settings, which the model bench and the temperature ramp change."""
    return Method(folder=Path(FOLDER), core=CORE, start=START, static_start=STATIC_START, point_settle=POINT_SETTLE,
                  curve_steps=CURVE_STEPS, window_cycles=WINDOW_CYCLES, supply_cycles=WINDOW_CYCLES,
                  supplies=tuple(SUPPLIES))


def side_by_side(jobs, workers=WORKERS):
    """Call each job, workers at a time, and return their results in order. A failure cancels the jobs not yet
    started and is raised once the running ones end."""
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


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


def testbench(name, supply, control, inputs, core=None):
    """bias, the ring core, vco_buffer and the divider's first cell with their loads, every logic input from a kit
    inverter."""
    core = core or CORE
    cells = [core if cell == "vco_core" else cell for cell in CELLS]
    lines = [f"* {name}", *spice.header_lines(cells)]

    # SUPPLY AND CONTROL
    lines += [f"Vsupply supply 0 {supply}", "Rsupply supply VDD 0.2", "Vring VDD vdd_core 0",
              f"Vcontrol control 0 {control}", "Rcontrol control VCTRL 3k", "Ccontrol VCTRL 0 0.2p"]

    # LOGIC INPUTS
    lines += spice.inverter_drives(inputs)

    # BLOCKS
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        INSTANCES[core],
        "Xbuffer VDD 0 OUTP OUTN clk_div clk_out vco_buffer",
        *spice.divider_input("clk_div", "div_rstb"),
    ]

    # LOADS
    lines += [
        "Cclk_out clk_out 0 100f",
        "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Xpump_bias ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f", "Cw_clk_div clk_div 0 8f",
        "Cw_iband_cp iband_cp 0 15f", "Cw_ibias_vco ibias_vco 0 10f", "Cw_vmid vmid 0 15f",
        "Cw_vref_low vref_low 0 15f", "Cw_vref_high vref_high 0 15f",
    ]

    # The plain ring has no pump reference, so its load goes too
    if "iband_cp" not in INSTANCES[core]:
        lines = [line for line in lines if "iband_cp" not in line]
    return lines


def deck(name, supply, control, band, stop, step, core=None):
    """The test bench with the divider's cell running."""
    _, settings = spice.corner()
    vdd = settings["vdd"]

    # Each source drives the inverse level, so a kit inverter gives the input its real edge.
    release = f"PWL(0 {vdd} {ENABLE_AT} {vdd} {ENABLE_AT + EDGE} 0)"
    inputs = {"ring_en": enable_pulse(vdd), "div_rstb": release}
    for bit in range(4):
        inputs[f"band{bit}"] = band[bit]
    lines = testbench(name, supply, control, inputs, core)

    lines += [
        spice.TRANSIENT,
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
    # A cut run must fail, not read as a stopped ring, which the plain ring's bench keeps as a result
    measure.covered(time, start, stop)
    inside = (time >= start) & (time <= stop)
    swing = np.ptp(vdiff[inside]) if np.any(inside) else 0.0
    if swing < MINIMUM_SWING:
        raise Stopped(f"the ring swings {swing:.3g} V in [{start:g}, {stop:g}]")
    return measure.frequency(time, vdiff, 0.0, start, stop)


def simulate(name, supply, control, band, stop, step, method=None):
    """One run in a folder of its own under the method's folder."""
    method = method or current()
    folder = method.folder / name
    began = time.time()
    spice.run(deck(name, supply, control, band, stop, step, method.core), folder, name)
    print(f"{name}: {stop * 1e9:.0f} ns at {step * 1e12:.0f} ps steps in {time.time() - began:.0f} s", file=sys.stderr)
    table = measure.read_table(folder / f"{name}.txt", 6)
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


# WINDOW THE LOGIC KEEPS

def trip_sweeps(vdd, method=None):
    """VC_LOW and VC_HIGH trip points of the pump's comparators on the real bias, swept up and then down, as
    {"up": (low, high), "down": (low, high)}. The ramp of 21 mV/us keeps the comparators' own delay below 3 mV of
    apparent trip point."""
    folder = (method or current()).folder / "osc_trips"
    lines = ["* comparator trip points", *spice.header_lines(["bias", "charge_pump"])]
    lines += [f"Vsupply VDD 0 {vdd}", "Vsweep sweep 0 PWL(0 0.66 1u 0.66 16u 0.98 31u 0.66)", "Rsweep sweep VCTRL 1k"]
    levels = {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "icp0": vdd, "icp1": vdd, "icp2": 0, "pump_en": 0, "preset": 0}
    lines += spice.inverter_drives({port: vdd - level for port, level in levels.items()})
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "Xpump VDD 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high VCTRL vc_low vc_high charge_pump",
        "Xring_bias ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "Xlow_load low_load vc_low VDD 0 sg13g2_inv_1", "Xhigh_load high_load vc_high VDD 0 sg13g2_inv_1",
        spice.TRANSIENT,
        ".control",
        "tran 10n 31u 0 20n",
        "wrdata osc_trips.txt v(VCTRL) v(vc_low) v(vc_high)",
        ".endc", ".end", "",
    ]
    spice.run("\n".join(lines), folder, "osc_trips")
    table = measure.read_table(folder / "osc_trips.txt", 6)
    seconds, control, low_flag, high_flag = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    windows = []
    for sweep, (start, stop) in (("up", (1e-6, 16e-6)), ("down", (16e-6, 31e-6))):
        measure.covered(seconds, start, stop)
        inside = (seconds >= start) & (seconds <= stop)
        rising = sweep == "up"
        low_edges = measure.crossings(seconds[inside], low_flag[inside], vdd / 2, "fall" if rising else "rise")
        high_edges = measure.crossings(seconds[inside], high_flag[inside], vdd / 2, "rise" if rising else "fall")
        if len(low_edges) != 1 or len(high_edges) != 1:
            raise measure.MeasurementError(f"the {sweep} sweep shows {len(low_edges)} VC_LOW and {len(high_edges)} "
                                           f"VC_HIGH trips, one of each is expected")
        windows.append((float(np.interp(low_edges[0], seconds, control)), float(np.interp(high_edges[0], seconds, control))))
    print("trip points: " + ", ".join(f"{sweep} {window[0]:.4f} and {window[1]:.4f} V"
                                      for sweep, window in zip(("up", "down"), windows)), file=sys.stderr)
    return dict(zip(("up", "down"), windows))


def trip_points(vdd, method=None):
    """The window that range and overlap count: the logic moves the band when either flag persists, so only
    control voltages inside the narrower of the two sweeps' windows, and never outside the pump's own control
    range."""
    windows = trip_sweeps(vdd, method).values()
    low = max(CONTROL_RANGE[0], *(window[0] for window in windows))
    high = min(CONTROL_RANGE[1], *(window[1] for window in windows))
    return low, high


def at(curves, band, vctrl):
    """A band's frequency at any control voltage inside the measured points, by linear interpolation."""
    return float(np.interp(vctrl, CURVE_POINTS, [curves[(band, point)] for point in CURVE_POINTS]))


# BAND CURVES

def band_staircase(vdd, bands, lowest, highest, rise, method=None, points=CURVE_POINTS):
    """Several bands at the given control voltages in one staircase, the control snaking up and down, and each
    point's window. Each band's window holds enough cycles at its predicted lowest frequency, and the step suits
    the fastest."""
    method = method or current()
    control = Stimulus(points[0])
    bits = [Stimulus(0 if level else vdd) for level in band_bits(bands[0])]
    windows = []
    clock = method.start
    for index, band in enumerate(bands):
        for bit, level in zip(bits, band_bits(band)):
            bit.set(clock, 0 if level else vdd)
        clock += BAND_SETTLE if index else 0
        window = method.window_cycles / (lowest + index * rise)
        for vctrl in (points if index % 2 == 0 else points[::-1]):
            control.set(clock, vctrl)
            start = clock + method.point_settle
            windows.append((band, vctrl, start, start + window))
            clock = start + window
    step = 1 / (highest * method.curve_steps)
    name = f"osc_bands_{bands[0]}"
    try:
        t, vdiff, _, _ = simulate(name, vdd, control.pwl(), [bit.pwl() for bit in bits], clock, step, method)
    except spice.SimulationError:
        log = method.folder / name / f"{name}.log"
        stopped = log.is_file() and "Timestep too small" in log.read_text(errors="replace")
        if not stopped or method.curve_steps >= RETRY_STEPS:
            raise
        print(f"{name}: time step too small, run again at {RETRY_STEPS} steps a cycle", file=sys.stderr)
        step = 1 / (highest * RETRY_STEPS)
        t, vdiff, _, _ = simulate(name, vdd, control.pwl(), [bit.pwl() for bit in bits], clock, step, method)
    return t, vdiff, windows


def band_group(vdd, bands, lowest, highest, rise, method=None, points=CURVE_POINTS):
    t, vdiff, windows = band_staircase(vdd, bands, lowest, highest, rise, method, points)
    return {(band, vctrl): frequency(t, vdiff, start, stop) / 1e6 for band, vctrl, start, stop in windows}


def probe(vdd, first, last, method=None, points=CURVE_POINTS):
    """The first band of a group at the lowest control voltage, then its last band at the highest, a short run
    that sizes the group's windows and step."""
    method = method or current()
    control = Stimulus(points[0])
    bits = [Stimulus(0 if level else vdd) for level in band_bits(first)]
    second = method.start + PROBE_WINDOW
    control.set(second, points[-1])
    for bit, level in zip(bits, band_bits(last)):
        bit.set(second, 0 if level else vdd)
    second += BAND_SETTLE
    stop = second + PROBE_WINDOW / 2
    t, vdiff, _, _ = simulate(f"osc_probe_{first}", vdd, control.pwl(), [bit.pwl() for bit in bits], stop,
                              1 / (FIRST_TOP * method.curve_steps), method)
    return frequency(t, vdiff, method.start, method.start + PROBE_WINDOW), frequency(t, vdiff, second, stop)


def band_chain(vdd, firsts, method, points=CURVE_POINTS, enough=None):
    """Groups one after another, the first sized by a probe and each later one predicted from the one before. The
    chain stops early once enough(curves, bands) holds for the group just run."""
    curves = {}
    slowest, fastest = probe(vdd, firsts[0], firsts[0] + GROUP - 1, method, points)

    # The probe gives no band step, so every window of the first group is sized for its first band
    lowest, highest, rise = 0.95 * slowest, 1.1 * fastest, 0.0
    for first in firsts:
        bands = list(range(first, first + GROUP))
        curves.update(band_group(vdd, bands, lowest, highest, rise, method, points))
        if enough and enough(curves, bands):
            break
        bottom = [curves[(band, points[0])] * 1e6 for band in bands]
        top = [curves[(band, points[-1])] * 1e6 for band in bands]
        band_step = (bottom[-1] - bottom[0]) / (GROUP - 1)
        lowest = 0.85 * (bottom[-1] + band_step)
        highest = 1.1 * (top[-1] + GROUP * band_step)
        rise = 0.85 * band_step
    return curves


def band_curves(vdd, method=None):
    """Every band at every control point, from two chains of groups side by side."""
    method = method or current()
    curves = {}
    for found in side_by_side([lambda firsts=firsts: band_chain(vdd, firsts, method) for firsts in CHAINS]):
        curves.update(found)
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
    measure.covered(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasurementError(f"too few samples in [{start:g}, {stop:g}]")
    weights = np.gradient(time[inside])
    return float(np.sum(value[inside] * weights) / np.sum(weights))


def static_point(time, vdiff, vsupply, supply_current, start, stop):
    """A fixed-supply run's supply, frequency and ring current over its static window."""
    return dict(supply=average(time, vsupply, start, stop), frequency=frequency(time, vdiff, start, stop),
                current=average(time, supply_current, start, stop))


def fixed_supply(name, vdd, level, band, vctrl, target, tone=False, method=None):
    """One run at a fixed supply from its own operating point. The tone run starts at the corner's supply and
    reads its static point before the tone begins."""
    method = method or current()
    step = 1 / (target * 1e6 * 1.15 * SUPPLY_STEPS)
    window = (method.static_start, method.static_start + method.supply_cycles / (0.95 * target * 1e6))
    supply = f"{level:.6g}"
    stop = window[1]
    if tone:
        tone_start = window[1] + 1e-9
        supply = f"SIN({level:.6g} {TONE_AMPLITUDE:.6g} {TONE_FREQUENCY:.6g} {tone_start:.6g})"
        stop = tone_start + TONE_SETTLE + TONE_WINDOW
    bits = [0 if level_bit else vdd for level_bit in band_bits(band)]
    t, vdiff, vsupply, supply_current = simulate(name, supply, f"{vctrl:.6g}", bits, stop, step, method)
    result = static_point(t, vdiff, vsupply, supply_current, *window)
    if tone:
        result["dynamic"] = measure.dynamic_sensitivity(t, vdiff, 0.0, TONE_AMPLITUDE, vdd, tone_start + TONE_SETTLE,
                                                        stop)
    return result


def supply_runs(vdd, settings, targets, method=None, keep=(measure.MeasurementError,)):
    """Every fixed-supply run of each setting, side by side, as {(target, level): result}. The run at the corner's
    supply is the tone run. A run that raises one of keep gives its error in place of a result."""
    method = method or current()
    others = [level for level in method.supplies if abs(level - vdd) >= 1e-6]

    # The long tone runs first, so that the two workers end together
    plan = [((target, vdd), (f"osc_tone_{target}", vdd, vdd, band, vctrl, target, True, method))
            for (band, vctrl), target in zip(settings, targets)]
    plan += [((target, level), (f"osc_supply_{target}_{level * 1000:.0f}", vdd, level, band, vctrl, target, False,
                                method))
             for (band, vctrl), target in zip(settings, targets) for level in others]

    def job(arguments):
        try:
            return fixed_supply(*arguments)
        except keep as error:
            return error

    results = side_by_side([lambda arguments=arguments: job(arguments) for _, arguments in plan])
    return {key: result for (key, _), result in zip(plan, results)}


# FIGURES

def overlaps(curves, low, high):
    """Each pair of adjacent bands' shared span inside the trip points as a share of the narrower span, in %, from
    the lowest pair up. A gap gives a negative share."""
    shares = []
    for band in range(BANDS - 1):
        low_span = at(curves, band, high) - at(curves, band, low)
        high_span = at(curves, band + 1, high) - at(curves, band + 1, low)
        shared = at(curves, band, high) - at(curves, band + 1, low)
        shares.append(100 * shared / min(low_span, high_span))
    return shares


def least_overlap(curves, low, high):
    return measure.worst(overlaps(curves, low, high), "min")


def window_figures(curves, low, high):
    """Range and the least overlap of adjacent bands, inside the trip points."""
    return {"window_low_v": low, "window_high_v": high, "fmin_mhz": at(curves, 0, low),
            "fmax_mhz": at(curves, BANDS - 1, high), "overlap_min_pct": least_overlap(curves, low, high)}


def gain_figures(curves, low, high, band, vctrl):
    """The band and control voltage of the top target's setting and the band's mean gain over the window."""
    top = TARGETS[-1]
    return {f"band_{top}": band, f"vctrl_{top}": vctrl,
            "gain_mhz_per_v": (at(curves, band, high) - at(curves, band, low)) / (high - low)}


def write_curves(curves, folder=None):
    with open(Path(folder or FOLDER) / "band_curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl", "MHz"])
        for (band, vctrl), value in sorted(curves.items()):
            writer.writerow([band, vctrl, f"{value:.3f}"])


def main():
    _, settings = spice.corner()
    vdd = settings["vdd"]
    method = current()
    method.folder.mkdir(parents=True, exist_ok=True)

    # The trip points' run goes beside the two chains of band runs
    jobs = [lambda firsts=firsts: band_chain(vdd, firsts, method) for firsts in CHAINS]
    *chains, (low, high) = side_by_side(jobs + [lambda: trip_points(vdd, method)])
    curves = {key: value for chain in chains for key, value in chain.items()}
    write_curves(curves, method.folder)
    figures = window_figures(curves, low, high)
    figures.update(gain_figures(curves, low, high, *setting_for(curves, TARGETS[-1])))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
