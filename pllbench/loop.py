import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from pllmodel.loop import Controls, Loop
from pllmodel.parameters import ParameterError, Parameters

from . import measure, model, osc, pump, spice

RATIO = 12
REFERENCE_HZ = 40e6
TARGET_HZ = RATIO * REFERENCE_HZ
PHASE_STEP = 1e-9
SETTLE_SHARE = 0.02
HOLD_CYCLES = 20
BANDS = 16

# Ring and controllers settle before the divider is released. The loop run stops once the phase error has held
# within the settling tolerance for the hold, which the deck checks every few cycles, and runs at most 120 cycles.
RING_START = 2e-9
RELEASE = 150e-9
# The first feedback edge comes about 25 ns after the release at every corner
RELEASE_WATCH = 40e-9
LEAST_CYCLES = 40
CHECK_CYCLES = 4
LOOP_CYCLES = 120
LOOP_STEP = 40e-12
VCTRL_POINTS = (0.74, 0.82, 0.91)
# The ring still ran 2% slow 15 ns after it started at typical, so the first step is held 70 ns longer. The band
# prediction needs no such accuracy, so the run of the two end bands opens its window earlier and takes longer steps.
WARM_UP = 70e-9
ENDS_WARM_UP = 40e-9
PRESET_STEP = 40e-12
ENDS_STEP = 80e-12
STEP_WINDOW = 40e-9
MEASURE_WINDOW = 16e-9
# The held run at the preset is read by a line through its edges from 100 to 300 ns. The ring has settled by 80 ns
# at every corner, and 200 ns windows opened anywhere after that spread over 12 kHz at fast, 100 ns windows over 45.
HELD_START = 100e-9
HELD_STOP = 300e-9
# A band curve and a held run that differ by more than this at the preset are not of one ring
HELD_AGREEMENT = 0.02

LOOP_OUTPUTS = ["FB", "CNT", "PH_EARLY", "PH_LATE", "VC_LOW", "VC_HIGH"]
ICP_CODE = 3


def say(text):
    print(text, file=sys.stderr)


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


def static_inputs(levels, vdd):
    """Each digital input at a DC level, as a register bit would arrive."""
    return spice.inverter_drives({name: 0 if level else vdd for name, level in levels.items()})


def released_input(name, at, vdd):
    """An input that rises once, with a 100 ps edge at the inverter's input."""
    return spice.inverter_drives({name: f"pwl(0 {vdd} {at:.4e} {vdd} {at + 100e-12:.4e} 0)"})


def ring_enable(vdd):
    """RING_EN high at the operating point, low for 1 ns, then high: the ring leaves its balanced point only on
    a rising edge of RING_EN, and the oscillator's own bench starts it the same way."""
    start = RING_START - 1e-9
    points = f"0 0 {start:.4e} 0 {start + 100e-12:.4e} {vdd} {RING_START:.4e} {vdd} {RING_START + 100e-12:.4e} 0"
    return spice.inverter_drives({"ring_en": f"pwl({points})"})


def loads(names):
    """A kit inverter's input on each output, as the logic would present."""
    return [f"x_{name.lower()}_load {name.lower()}_load {name} vdd 0 sg13g2_inv_1" for name in names]


def title(text):
    return [f"* {text}", *spice.header_lines(), spice.parent("divider"), spice.parent("pll_analog")]


# OSCILLATOR RUNS

def step_start(index, warm_up=WARM_UP, window=STEP_WINDOW):
    return 0.0 if index == 0 else warm_up + index * window


def oscillator_deck(vdd, band_steps, vctrl_steps, warm_up=WARM_UP, step=PRESET_STEP, window=STEP_WINDOW):
    """Bias, ring, buffer and the divider's running first cell with the band and control voltage stepped together."""
    count = len(band_steps)
    stop = warm_up + count * window
    lines = title("oscillator steps for the loop's preset")
    lines += [f"vdd vdd 0 {vdd}"]
    lines += [
        "xbias vdd 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "xcore vdd 0 vctrl band0 band1 band2 band3 ring_en ibias_vco iband_cp outp outn vco_core",
        "xbuf vdd 0 outp outn clk_div clk_out vco_buffer",
        *spice.divider_input("clk_div", "div_rstb"),
        "cw_outp outp 0 10f", "cw_outn outn 0 10f", "cw_clk_div clk_div 0 8f",
        "cload clk_out 0 115f",
        # The pump's two diodes, which the band current and the second bias output feed in the loop
        "x_iband_load iband_cp iband_cp vdd vdd sg13_lv_pmos w=160u l=4u ng=8 as=23.2p ad=23.2p ps=170.32u pd=170.32u",
        "x_ibias_load ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "rctrl vctrl_src vctrl 2k", "cctrl vctrl 0 2p",
    ]
    lines += ring_enable(vdd)
    # A running divider with its clock at a mid level has no operating point, so it is held until the ring runs
    lines += released_input("div_rstb", RING_START, vdd)

    # Band bits and control voltage as staircases
    for bit in range(4):
        points = []
        for index, band in enumerate(band_steps):
            level = 0 if (band >> bit) & 1 else vdd
            points += [f"{step_start(index, warm_up, window) + (50e-12 if index else 0):.4e} {level}",
                       f"{step_start(index + 1, warm_up, window):.4e} {level}"]
        lines += spice.inverter_drives({f"band{bit}": f"pwl({' '.join(points)})"})
    points = []
    for index, vctrl in enumerate(vctrl_steps):
        points += [f"{step_start(index, warm_up, window) + (100e-12 if index else 0):.4e} {vctrl}",
                   f"{step_start(index + 1, warm_up, window):.4e} {vctrl}"]
    lines.append(f"v_vctrl vctrl_src 0 pwl({' '.join(points)})")
    lines += [spice.TRANSIENT, ".control", f"tran {step:.4e} {stop:.4e}",
              "wrdata oscillator.dat v(clk_div)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_frequencies(folder, vdd, band_steps, vctrl_steps, name, warm_up=WARM_UP, step=PRESET_STEP):
    spice.run(oscillator_deck(vdd, band_steps, vctrl_steps, warm_up, step), folder, name)
    table = measure.read_table(folder / "oscillator.dat", 2)
    found = []
    for index in range(len(band_steps)):
        stop = step_start(index + 1, warm_up)
        found.append(measure.frequency(table[:, 0], table[:, 1], vdd / 2, stop - MEASURE_WINDOW, stop))
    return np.array(found)


def preset(folder, vdd):
    """A band that reaches 480 MHz between 0.74 and 0.91 V, and the control voltage that gives 480 MHz in it.

    The band DAC is linear, so the two end bands at VMID predict the band, and at most three more short runs
    confirm it and give its curve.
    """
    middle = VCTRL_POINTS[1]
    ends = step_frequencies(folder, vdd, [0, BANDS - 1], [middle, middle], "oscillator_ends", ENDS_WARM_UP, ENDS_STEP)
    band = int(np.clip(np.rint((TARGET_HZ - ends[0]) / (ends[1] - ends[0]) * (BANDS - 1)), 0, BANDS - 1))
    say(f"bands 0 and {BANDS - 1} at {middle} V: {ends[0] / 1e6:.1f} and {ends[1] / 1e6:.1f} MHz, trying band {band}")

    for _ in range(3):
        curve = step_frequencies(folder, vdd, [band] * len(VCTRL_POINTS), list(VCTRL_POINTS), f"oscillator_band{band}")
        say(f"band {band}: " + " ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in zip(VCTRL_POINTS, curve)))
        if not np.all(np.diff(curve) > 0):
            raise measure.MeasurementError(f"band {band} does not rise with control voltage: {curve}")
        if curve[0] <= TARGET_HZ <= curve[-1]:
            vctrl = float(np.interp(TARGET_HZ, curve, VCTRL_POINTS))
            gain = float(np.interp(vctrl, VCTRL_POINTS[:-1], np.diff(curve) / np.diff(VCTRL_POINTS)))
            return band, vctrl, gain
        band += 1 if curve[-1] < TARGET_HZ else -1
        if not 0 <= band < BANDS:
            break
    raise measure.MeasurementError(f"no band reaches {TARGET_HZ / 1e6:.0f} MHz between {VCTRL_POINTS[0]} and "
                                   f"{VCTRL_POINTS[-1]} V")


# CLOSED LOOP

def loop_deck(vdd, band, vctrl, reference_start, filter_node, control):
    lines = title("closed loop on transistors, ratio 12")
    lines += [f"vdd vdd 0 {vdd}"]
    ports = ("vdd 0 ref clk_out fb cnt band0 band1 band2 band3 ratio0 ratio1 ratio2 icp0 icp1 icp2 "
             "ring_en pump_en preset div_rstb ph_early ph_late vc_low vc_high")
    lines += [f"xpll {ports} pll_analog", "cload clk_out 0 100f"]
    levels = {**bits(band, ["band0", "band1", "band2", "band3"]), **bits(RATIO - 8, ["ratio0", "ratio1", "ratio2"]),
              **bits(ICP_CODE, ["icp0", "icp1", "icp2"]), "pump_en": 1, "preset": 0}
    lines += static_inputs(levels, vdd)
    lines += ring_enable(vdd)

    # Divider and detector released together, as the logic does on a reference edge
    lines += released_input("div_rstb", RELEASE, vdd)

    # Reference through a real source impedance with 100 ps edges
    period = 1 / REFERENCE_HZ
    lines.append(f"v_ref ref_src 0 pulse(0 {vdd} {reference_start:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})")
    lines.append("r_ref ref_src ref 200")
    lines += loads(LOOP_OUTPUTS)

    lines += [f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlf.{filter_node})={vctrl:.5f}",
              spice.TRANSIENT, ".control", "save v(ref) v(fb) v(xpll.vctrl) i(vdd)", *control,
              "wrdata loop.dat v(ref) v(fb) v(xpll.vctrl) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_watch(vdd, reference_start, step, least=LEAST_CYCLES, longest=LOOP_CYCLES):
    """Control lines that run the loop and stop it once the last HOLD_CYCLES phase errors lie within the settling
    tolerance of their mean, checked every CHECK_CYCLES cycles from the least count of cycles on, and at the
    longest count at most.

    Each check falls half a cycle after a reference edge, so every reference edge before it has its feedback edge.
    A breakpoint stays set until deleted, so each new one follows a delete. A measure that finds no edge stops the
    run with an error, which the bench's own edge checks would report anyway.
    """
    period = 1 / REFERENCE_HZ
    first = reference_start + (least - 0.5) * period
    last = reference_start + (longest - 0.5) * period
    level = vdd / 2
    return [
        f"let period = {period:.6e}", f"let last = {last:.6e}", f"let check = {first:.6e}",
        f"stop when time > {first:.6e}",
        f"tran {step:.4e} {last:.6e}",
        "while 1",
        "let now = time[length(time) - 1]",
        "if now > last - period / 4", "break", "end",

        # last cycles' errors
        f"let errors = vector({HOLD_CYCLES})",
        "let cycle = 0",
        f"while cycle < {HOLD_CYCLES}",
        "let begin = now - (cycle + 1) * period",
        f"meas tran reference_edge when v(ref)={level:.4f} rise=1 from=$&begin",
        "let feedback_from = reference_edge - period / 2",
        f"meas tran feedback_edge when v(fb)={level:.4f} rise=1 from=$&feedback_from",
        "let errors[cycle] = feedback_edge - reference_edge",
        "let cycle = cycle + 1",
        "end",
        "let spread = vecmax(abs(errors - mean(errors)))",
        "echo held at $&now spread $&spread",
        f"if spread <= {SETTLE_SHARE * PHASE_STEP:.4e}", "break", "end",

        # next check
        f"let check = check + {CHECK_CYCLES} * period",
        "delete all",
        "if check < last", "stop when time > $&check", "end",
        "resume",
        "end",
    ]


def first_feedback_edge(folder, vdd, band, vctrl, filter_node):
    """A run with the reference held low: where the first feedback edge lands after the release."""
    control = [f"tran {LOOP_STEP:.4e} {RELEASE + RELEASE_WATCH:.6e}"]
    spice.run(loop_deck(vdd, band, vctrl, 1.0, filter_node, control), folder, "loop_release")
    table = measure.read_table(folder / "loop.dat", 8)
    edges = measure.crossings(table[:, 2], table[:, 3], vdd / 2)
    edges = edges[edges > RELEASE]
    if not len(edges):
        raise measure.MeasurementError(f"no feedback edge within {RELEASE_WATCH * 1e9:.0f} ns of the release")
    return float(edges[0])


# MODEL OF THE SAME STEP

def steady_frequency(seconds, wave, level, start, stop):
    """Frequency over [start, stop], which the waveform must cover, as the slope of a line through the times of
    its rising crossings.

    The ring's edges scatter by about 2 ps about a steady period on 40 ps steps. Over 200 ns windows a line through
    every edge scattered by 0.2 to 2.8 kHz rms at the three corners, the first and last edges alone by 4 to 7 kHz.
    """
    start, stop = measure.covered(seconds, start, stop)
    edges = measure.crossings(seconds, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} rising crossings of {level:g} in the window, at least 3 are "
                                       f"needed")
    return float(1 / np.polyfit(np.arange(edges.size), edges, 1)[0])


def held_frequency(folder, vdd, band, vctrl):
    """The ring at the preset band and control voltage, from one run that holds them."""
    deck = oscillator_deck(vdd, [band], [vctrl], HELD_START, PRESET_STEP, HELD_STOP - HELD_START)
    spice.run(deck, folder, "oscillator_held")
    table = measure.read_table(Path(folder) / "oscillator.dat", 2)
    return steady_frequency(table[:, 0], table[:, 1], vdd / 2, HELD_START, HELD_STOP)


def band_curve(folder, vdd, band):
    """The band at the model bench's control points, from the oscillator bench's probe and band staircase. The
    band is measured alone and its windows and step are sized as for the first group of a chain."""
    method = dataclasses.replace(osc.current(), folder=Path(folder))
    slowest, fastest = osc.probe(vdd, band, band, method)
    found = osc.band_group(vdd, [band], 0.95 * slowest, 1.1 * fastest, 0.0, method)
    points = list(osc.CURVE_POINTS)
    return points, [found[(band, point)] * 1e6 for point in points]


def curve_through(points, frequencies, vctrl, frequency):
    """The band curve scaled by one factor so that it passes through the held point (vctrl, frequency)."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.ndim != 1 or points.shape != frequencies.shape or points.size < 2:
        raise measure.MeasurementError(f"{points.size} control points against {frequencies.size} frequencies")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasurementError("the band curve holds nan or inf")
    if np.any(np.diff(points) <= 0) or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise measure.MeasurementError(f"the band curve {frequencies} does not rise over {points} V")
    if not points[0] <= vctrl <= points[-1]:
        raise measure.MeasurementError(f"the held point at {vctrl} V lies outside the curve's {points[0]} to "
                                       f"{points[-1]} V")
    scale = frequency / float(np.interp(vctrl, points, frequencies))
    if not abs(scale - 1) <= HELD_AGREEMENT:
        raise measure.MeasurementError(f"the held run and the band curve differ by {100 * (scale - 1):.2f}% at "
                                       f"{vctrl} V")
    return [float(value) for value in frequencies * scale]


def step_parameters(corner, settings, band, curve, currents, charge, loop_filter, pole):
    """A parameter set for the step alone: the preset band's curve in every band slot, the pump's DC currents of
    pllbench.pump.static and the leakage it measures, and the charge per cycle and reset delay of
    pllbench.pump.charge_curve. The step uses neither the comparators nor the other bands."""
    points, frequencies = curve
    up, down = ([[float(value) for value in currents[side][ICP_CODE]]] * BANDS for side in ("up", "down"))
    pairs = sorted(zip(charge["errors_s"], charge["charge_c"]))
    return Parameters(
        corner=corner, temp=float(settings["temp"]), vdd=settings["vdd"], reference_hz=REFERENCE_HZ,
        vctrl_points_v=list(points), band_curves_hz=[list(frequencies)] * BANDS, controller_pole_hz=pole,
        pump_vctrl_points_v=list(pump.CONTROL_POINTS), pump_up_a={ICP_CODE: up}, pump_down_a={ICP_CODE: down},
        charge_errors_s=[float(error) for error, _ in pairs], charge_c=[float(value) for _, value in pairs],
        charge_code=int(charge["code"]), charge_band=int(charge["band"]), charge_vctrl_v=float(charge["vctrl_v"]),
        charge_up_a=float(charge["up_a"]), charge_down_a=float(charge["down_a"]),
        pump_leakage_a=float(currents["leak_a"]), filter_leakage_a=float(currents["filter_leak_a"]),
        filter=loop_filter, detector_window_s=1e-9, reset_delay_s=float(charge["reset_delay_s"]),
        vc_low_v=VCTRL_POINTS[0], vc_low_hysteresis_v=0.0, vc_high_v=VCTRL_POINTS[-1], vc_high_hysteresis_v=0.0,
        vmid_v=VCTRL_POINTS[1], preset_ohm=100.0, divider_delay_s=0.0, bias_settling_s=0.0, ring_start_s=0.0,
        source=f"loop bench at {corner}: band {band} from the oscillator bench's band staircase, scaled through a "
               f"held run at the preset, pump currents and leakage from pllbench.pump.static, charge per cycle and "
               f"reset delay from pllbench.pump.charge_curve at code {ICP_CODE} and the preset, filter and "
               f"controller pole from pllbench.model; comparators, detector window, preset buffer and delays are "
               f"left out of the step")


def stop_rule_holds(errors):
    """The deck's stop rule: at a check cycle, the last HOLD_CYCLES errors lie within the settling tolerance of
    their mean."""
    count = len(errors)
    if count < LEAST_CYCLES or (count - LEAST_CYCLES) % CHECK_CYCLES:
        return False
    last = np.asarray(errors[-HOLD_CYCLES:], dtype=float)
    return float(np.max(np.abs(last - np.mean(last)))) <= SETTLE_SHARE * PHASE_STEP


def model_errors(parameters, band, vctrl, cycles, stop_when_held=False):
    """The model's phase error each cycle from the phase step at the preset, for the given cycles, or until the
    deck's stop rule holds."""
    controls = Controls(band=band, ratio=RATIO - 8, icp=ICP_CODE, ring_en=True, pump_en=True, preset=False,
                        div_rstb=True)
    loop = Loop.running(parameters, controls, vctrl, PHASE_STEP)
    errors = []
    for _ in range(cycles):
        errors.append(loop.cycle(controls).phase_error_s)
        if stop_when_held and stop_rule_holds(errors):
            break
    return np.array(errors)


def overshoot(errors, hold):
    """Largest excursion past the final error after the error first crosses it."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= hold or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"need more than {hold} finite errors, got {errors.size}")
    final = float(np.mean(errors[-hold:]))
    side = np.sign(errors[0] - final)
    if side == 0:
        raise measure.MeasurementError("the first error equals the final one, so there is no step")
    crossed = np.flatnonzero(np.sign(errors[:-hold] - final) == -side)
    if not crossed.size:
        raise measure.MeasurementError("the error does not cross its final value before the last cycles")
    return float(np.max(np.abs(errors[crossed[0]:] - final)))


def disagreement(model_value, transistor_value):
    """Model against transistors, in % of the transistor figure."""
    if not (np.isfinite(model_value) and np.isfinite(transistor_value)) or transistor_value == 0:
        raise measure.MeasurementError(f"cannot compare {model_value} with {transistor_value}")
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_loop"))
    folder.mkdir(parents=True, exist_ok=True)
    corner, settings = spice.corner()
    vdd = settings["vdd"]
    filter_node = "zero"

    band, vctrl, gain = preset(folder, vdd)
    say(f"preset: band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e6:.0f} MHz/V")

    feedback = first_feedback_edge(folder, vdd, band, vctrl, filter_node)
    # The reference's first edge leads the first feedback edge by the phase step, so the feedback starts late.
    # The pulse crosses mid-supply half its 100 ps edge after its start.
    reference_start = feedback - PHASE_STEP - 50e-12
    began = time.time()
    watch = settling_watch(vdd, reference_start, LOOP_STEP)
    spice.run(loop_deck(vdd, band, vctrl, reference_start, filter_node, watch), folder, "loop")
    elapsed = time.time() - began

    table = measure.read_table(folder / "loop.dat", 8)
    seconds, reference, feedback_wave, control, current = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    reference_edges = measure.crossings(seconds, reference, vdd / 2)
    feedback_edges = measure.crossings(seconds, feedback_wave, vdd / 2)
    feedback_edges = feedback_edges[feedback_edges > RELEASE]
    errors = measure.phase_errors(reference_edges, feedback_edges)
    settled = measure.settling(errors, SETTLE_SHARE * PHASE_STEP, HOLD_CYCLES)

    # Lock: settled and held, no slipped cycle, and the error inside the detector's 1 ns window
    slipped = abs(len(feedback_edges[feedback_edges < reference_edges[-1] + 1e-9]) - len(reference_edges)) > 0
    final = float(np.mean(errors[-HOLD_CYCLES:]))
    locked = settled is not None and not slipped and abs(final) < 1e-9

    window = seconds >= reference_edges[-HOLD_CYCLES - 1]
    power = float(-np.trapezoid(current[window], seconds[window]) / (seconds[window][-1] - seconds[window][0]) * vdd)

    print(f"run: loop bench at {corner}, {spice.core_view()}, other blocks schematic with estimated wire loads, deck {folder / 'loop.sp'}")
    print(f"locked = {int(locked)}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"settle_us = {(reference_edges[settled] - reference_edges[0]) * 1e6 if settled is not None else float('nan'):.4f}")
    print(f"peak_error_ps = {float(np.max(np.abs(errors))) * 1e12:.2f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {final * 1e12:.2f}")
    print(f"band = {band}")
    print(f"vctrl_preset = {vctrl:.4f}")
    print(f"vctrl_final = {float(np.mean(control[window])):.4f}")
    print(f"gain_mhz_per_v = {gain / 1e6:.1f}")
    steps = len(seconds)
    print(f"step_ms = {elapsed / steps * 1e3:.3f}")
    print(f"loop_cycles = {len(errors)}")
    sys.stdout.flush()

    # MODEL OF THE SAME STEP
    if settled is None:
        raise measure.MeasurementError("the loop did not settle, so there is no settling to compare")
    agreement = folder / "model"

    # The band staircase reads the ring 0.4 to 0.9% slow at the preset, and 0.1 MHz there moves the overshoot by
    # 13 to 19 ps, so the curve is scaled through a held run (Closed loop notes, Model agreement)
    held = held_frequency(agreement, vdd, band, vctrl)
    points, measured = band_curve(agreement / "osc", vdd, band)
    frequencies = curve_through(points, measured, vctrl, held)
    on_curve = float(np.interp(vctrl, points, measured))
    say(f"band {band} at {vctrl:.4f} V: {held / 1e6:.4f} MHz held, {on_curve / 1e6:.4f} MHz on the band curve")

    currents = pump.static(agreement / "pump", vdd, band, [ICP_CODE])
    charge = pump.charge_curve(vdd, agreement / "charge", ICP_CODE, band, vctrl)
    loop_filter = model.measure_filter(agreement)
    pole = model.controller_pole(vdd, agreement, [(band, vctrl)])
    parameters = step_parameters(corner, settings, band, (points, frequencies), currents, charge, loop_filter, pole)
    parameters.save(agreement / "parameters.json")
    predicted = model_errors(parameters, band, vctrl, len(errors))
    np.savetxt(folder / "phase_errors.csv", np.column_stack([reference_edges[:len(errors)], errors, predicted]),
               delimiter=",", header="reference_edge_s,error_s,model_error_s", comments="")

    # The final error still creeps when the transistor run stops, so the settling time depends on where a run
    # ends. The model's own run therefore ends by the deck's stop rule too.
    predicted = model_errors(parameters, band, vctrl, LOOP_CYCLES, stop_when_held=True)
    predicted_settled = measure.settling(predicted, SETTLE_SHARE * PHASE_STEP, HOLD_CYCLES)
    say(f"the model's run held after {len(predicted)} cycles, the transistor run's after {len(errors)}")
    if predicted_settled is None:
        raise measure.MeasurementError(f"the model does not settle within {LOOP_CYCLES} cycles")
    transistor_settle = reference_edges[settled] - reference_edges[0]
    model_settle = predicted_settled / REFERENCE_HZ
    transistor_peak = overshoot(errors, HOLD_CYCLES)
    model_peak = overshoot(predicted, HOLD_CYCLES)
    print(f"overshoot_ps = {transistor_peak * 1e12:.2f}")
    print(f"model_overshoot_ps = {model_peak * 1e12:.2f}")
    print(f"model_settle_us = {model_settle * 1e6:.4f}")
    print(f"model_preset_mhz = {parameters.frequency_hz(band, vctrl) / 1e6:.4f}")
    print(f"band_curve_preset_mhz = {on_curve / 1e6:.4f}")
    print(f"model_leakage_na = {parameters.leakage_a * 1e9:.4f}")
    print(f"model_pump_ua = {(charge['up_a'] + charge['down_a']) / 2 * 1e6:.3f}")
    print(f"model_controller_pole_mhz = {pole / 1e6:.1f}")
    print(f"agree_peak_pct = {disagreement(model_peak, transistor_peak):.3f}")
    print(f"agree_settle_pct = {disagreement(model_settle, transistor_settle):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ParameterError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
