import os
import sys
import time
from pathlib import Path

import numpy as np

from pllmodel.loop import Controls, Loop
from pllmodel.parameters import ParameterError, Parameters

from . import measure, model, spice

RATIO = 12
REFERENCE_HZ = 40e6
TARGET_HZ = RATIO * REFERENCE_HZ
PHASE_STEP = 1e-9
SETTLE_SHARE = 0.02
HOLD_CYCLES = 20
BANDS = 16

# Ring and controllers settle before the divider is released, and the loop then gets a fixed number of reference
# cycles: the behavioural loop settled within 2% after 65 cycles, so 120 leave room for a slower loop.
RING_START = 2e-9
RELEASE = 150e-9
LOOP_CYCLES = 120
VCTRL_POINTS = (0.74, 0.82, 0.91)
# The ring still ran 2% slow 15 ns after it started at typical, so the first step is held 70 ns longer.
WARM_UP = 70e-9
STEP_WINDOW = 40e-9
MEASURE_WINDOW = 16e-9

LOOP_OUTPUTS = ["FB", "CNT", "PH_EARLY", "PH_LATE", "VC_LOW", "VC_HIGH"]
ICP_CODE = 3
DETECTOR_EDGE = 3e-9
DETECTOR_STOP = 8e-9
DETECTOR_STEP = 20e-12
CURVE_STEP = 0.01
HELD_STEPS = 3
DIVIDER_CYCLES = 4
# The pump's operating points print into their own file, because ngspice's notes can split a line of the log.
PUMP_VALUES = "pump_values.txt"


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

def step_start(index):
    return 0.0 if index == 0 else WARM_UP + index * STEP_WINDOW


def oscillator_deck(vdd, band_steps, vctrl_steps):
    """Bias, ring, buffer and running divider with the band and control voltage stepped together."""
    count = len(band_steps)
    stop = WARM_UP + count * STEP_WINDOW
    lines = title("oscillator steps for the loop's preset")
    lines += [f"vdd vdd 0 {vdd}"]
    lines += [
        "xbias vdd 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "xcore vdd 0 vctrl band0 band1 band2 band3 ring_en ibias_vco iband_cp outp outn vco_core",
        "xbuf vdd 0 outp outn clk_div clk_out vco_buffer",
        "xdiv vdd 0 clk_div ratio0 ratio1 ratio2 div_rstb fb cnt divider",
        "cw_outp outp 0 10f", "cw_outn outn 0 10f", "cw_clk_div clk_div 0 8f",
        "cload clk_out 0 115f",
        # The pump's two diodes, which the band current and the second bias output feed in the loop
        "x_iband_load iband_cp iband_cp vdd vdd sg13_lv_pmos w=160u l=4u ng=8 as=23.2p ad=23.2p ps=170.32u pd=170.32u",
        "x_ibias_load ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "rctrl vctrl_src vctrl 2k", "cctrl vctrl 0 2p",
    ]
    lines += static_inputs(bits(RATIO - 8, ["ratio0", "ratio1", "ratio2"]), vdd)
    lines += ring_enable(vdd)
    # A running divider with its clock at a mid level has no operating point, so it is held until the ring runs
    lines += released_input("div_rstb", RING_START, vdd)

    # Band bits and control voltage as staircases
    for bit in range(4):
        points = []
        for index, band in enumerate(band_steps):
            level = 0 if (band >> bit) & 1 else vdd
            points += [f"{step_start(index) + (50e-12 if index else 0):.4e} {level}", f"{step_start(index + 1):.4e} {level}"]
        lines += spice.inverter_drives({f"band{bit}": f"pwl({' '.join(points)})"})
    points = []
    for index, vctrl in enumerate(vctrl_steps):
        points += [f"{step_start(index) + (100e-12 if index else 0):.4e} {vctrl}", f"{step_start(index + 1):.4e} {vctrl}"]
    lines.append(f"v_vctrl vctrl_src 0 pwl({' '.join(points)})")
    lines += loads(["fb", "cnt"])
    lines += [".option method=trap", ".control", f"tran 40p {stop:.4e}",
              "wrdata oscillator.dat v(clk_div)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_frequencies(folder, vdd, band_steps, vctrl_steps, name):
    spice.run(oscillator_deck(vdd, band_steps, vctrl_steps), folder, name)
    table = measure.read_table(folder / "oscillator.dat", 2)
    found = []
    for index in range(len(band_steps)):
        stop = step_start(index + 1)
        found.append(measure.frequency(table[:, 0], table[:, 1], vdd / 2, stop - MEASURE_WINDOW, stop))
    return np.array(found)


def preset(folder, vdd):
    """A band that reaches 480 MHz between 0.74 and 0.91 V, and the control voltage that gives 480 MHz in it.

    The band DAC is linear, so the two end bands at VMID predict the band, and at most three more short runs
    confirm it and give its curve.
    """
    middle = VCTRL_POINTS[1]
    ends = step_frequencies(folder, vdd, [0, BANDS - 1], [middle, middle], "oscillator_ends")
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
            return band, vctrl, gain, curve
        band += 1 if curve[-1] < TARGET_HZ else -1
        if not 0 <= band < BANDS:
            break
    raise measure.MeasurementError(f"no band reaches {TARGET_HZ / 1e6:.0f} MHz between {VCTRL_POINTS[0]} and "
                                   f"{VCTRL_POINTS[-1]} V")


def preset_frequency(folder, vdd, band, vctrl):
    """The preset band's frequency at the preset control voltage, from a held run.

    The divider's state changes the ring's load from cycle to cycle, so the frequency is read over whole divider
    cycles at the end of the run rather than over a window of a fixed length.
    """
    spice.run(oscillator_deck(vdd, [band] * HELD_STEPS, [vctrl] * HELD_STEPS), folder, "oscillator_preset")
    table = measure.read_table(folder / "oscillator.dat", 2)
    edges = measure.crossings(table[:, 0], table[:, 1], vdd / 2)
    count = DIVIDER_CYCLES * RATIO
    if len(edges) <= count:
        raise measure.MeasurementError(f"the held run gave {len(edges)} ring edges, fewer than {count + 1}")
    return count / float(edges[-1] - edges[-1 - count])


# CLOSED LOOP

def loop_deck(vdd, band, vctrl, reference_start, stop, filter_node):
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
              ".option method=trap", ".control", f"tran 40p {stop:.6e}",
              "wrdata loop.dat v(ref) v(fb) v(xpll.vctrl) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_feedback_edge(folder, vdd, band, vctrl, filter_node):
    """A run with the reference held low: where the first feedback edge lands after the release."""
    stop = RELEASE + 60e-9
    spice.run(loop_deck(vdd, band, vctrl, 1.0, stop, filter_node), folder, "loop_release")
    table = measure.read_table(folder / "loop.dat", 8)
    edges = measure.crossings(table[:, 2], table[:, 3], vdd / 2)
    edges = edges[edges > RELEASE]
    if not len(edges):
        raise measure.MeasurementError("no feedback edge within 60 ns of the release")
    return float(edges[0])


# MODEL OF THE SAME STEP

def pump_deck(vdd, band):
    """Bias, core and pump at their operating point with VCTRL held, idle, then UP, then DN, at each control
    voltage of the preset runs."""
    lines = [f"* pump currents in band {band}", *spice.header_lines(["bias", "vco_core", "charge_pump"])]
    lines += [f"vdd vdd 0 {vdd}", f"v_hold vctrl 0 {VCTRL_POINTS[0]}",
              "xbias vdd 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
              "xcore vdd 0 vctrl band0 band1 band2 band3 ring_en ibias_vco iband_cp outp outn vco_core",
              "xcp vdd 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high vctrl "
              "vc_low vc_high charge_pump",
              "cw_outp outp 0 10f", "cw_outn outn 0 10f"]
    levels = {**bits(band, ["band0", "band1", "band2", "band3"]), **bits(ICP_CODE, ["icp0", "icp1", "icp2"]),
              "ring_en": 1, "pump_en": 1, "preset": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines += static_inputs(levels, vdd)
    lines += loads(["vc_low", "vc_high"])
    control = []
    for index, vctrl in enumerate(VCTRL_POINTS):
        control.append(f"alter @v_hold[dc] = {vctrl}")
        for state, (up, down) in (("idle", (0, 0)), ("up", (1, 0)), ("down", (0, 1))):
            control += [f"alter @vup[dc] = {0 if up else vdd}", f"alter @vupb[dc] = {vdd if up else 0}",
                        f"alter @vdn[dc] = {0 if down else vdd}", f"alter @vdnb[dc] = {vdd if down else 0}",
                        "op", f"let {state}_{index} = i(v_hold)", f"print {state}_{index} >> {PUMP_VALUES}"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def pump_currents(folder, vdd, band):
    """Up and down current into VCTRL at each preset control voltage, less the idle current there."""
    values = Path(folder) / PUMP_VALUES
    values.unlink(missing_ok=True)
    spice.run(pump_deck(vdd, band), folder, "pump_currents")
    found = spice.measures(values.read_text()) if values.is_file() else {}
    up, down = [], []
    for index in range(len(VCTRL_POINTS)):
        names = [f"{state}_{index}" for state in ("idle", "up", "down")]
        missing = [name for name in names if name not in found]
        if missing:
            raise measure.MeasurementError(f"the pump run printed no {', '.join(missing)}")
        idle, on_up, on_down = (found[name] for name in names)
        up.append(on_up - idle)
        down.append(idle - on_down)
    if min(up + down) <= 0:
        raise measure.MeasurementError(f"pump currents up {up} and down {down} A are not all positive")
    return up, down


def detector_deck(vdd):
    """REF and FB rising together into the detector, which drives the pump as in the loop."""
    lines = ["* detector reset delay", *spice.header_lines(["bias", "pfd", "charge_pump"])]
    lines += [f"vdd vdd 0 {vdd}", "v_hold vctrl 0 0.82",
              "xbias vdd 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
              "x_ring_bias ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
              "x_iband_load iband_cp iband_cp 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
              "xpfd vdd 0 ref fb div_rstb up upb dn dnb ph_early ph_late pfd",
              "xcp vdd 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high vctrl "
              "vc_low vc_high charge_pump"]
    lines += static_inputs({**bits(ICP_CODE, ["icp0", "icp1", "icp2"]), "pump_en": 1, "preset": 0, "div_rstb": 1}, vdd)
    edge = f"pwl(0 {vdd} {DETECTOR_EDGE:.4e} {vdd} {DETECTOR_EDGE + 100e-12:.4e} 0)"
    lines += spice.inverter_drives({"ref": edge, "fb": edge})
    lines += loads(["ph_early", "ph_late", "vc_low", "vc_high"])
    lines += [".option method=trap", ".control", f"tran {DETECTOR_STEP:.4e} {DETECTOR_STOP:.4e} 0 {DETECTOR_STEP:.4e}",
              "wrdata detector.dat v(up) v(dn)", ".endc", ".end", ""]
    return "\n".join(lines)


def reset_delay(folder, vdd):
    """The shorter of the UP and DN pulses when REF and FB rise together."""
    spice.run(detector_deck(vdd), folder, "detector")
    table = measure.read_table(folder / "detector.dat", 4)
    widths = []
    for column in (1, 3):
        rising = measure.crossings(table[:, 0], table[:, column], vdd / 2, "rise")
        falling = measure.crossings(table[:, 0], table[:, column], vdd / 2, "fall")
        if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
            raise measure.MeasurementError(f"the detector gave {len(rising)} rising and {len(falling)} falling edges "
                                           f"where one pulse was expected")
        widths.append(float(falling[0] - rising[0]))
    return min(widths)


def smooth_curve(curve, vctrl, frequency):
    """The preset band's curve as a polynomial through its three points and the held point at the preset,
    sampled every 10 mV. A parabola through the three points alone put the ring 0.3 MHz off at the preset at tt
    and fast, since the curve is no parabola over 0.74 to 0.91 V."""
    points = [(point, value) for point, value in zip(VCTRL_POINTS, curve) if abs(point - vctrl) > CURVE_STEP / 2]
    points = sorted(points + [(vctrl, frequency)])
    voltages, values = zip(*points)
    coefficients = np.polyfit(voltages, values, len(points) - 1)
    points = [float(value) for value in np.round(np.arange(VCTRL_POINTS[0], VCTRL_POINTS[-1] + 1e-6, CURVE_STEP), 4)]
    frequencies = [float(value) for value in np.polyval(coefficients, points)]
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError(f"the parabola through {curve} does not rise over the control range")
    return points, frequencies


def step_parameters(corner, settings, band, curve, held, up, down, loop_filter, pole, delay):
    """A parameter set for the step alone: the preset band's curve in every band slot and its pump currents.
    The step uses neither the comparators nor the other bands."""
    points, frequencies = smooth_curve(curve, *held)
    return Parameters(
        corner=corner, temp=float(settings["temp"]), vdd=settings["vdd"], reference_hz=REFERENCE_HZ,
        vctrl_points_v=points, band_curves_hz=[frequencies] * BANDS, controller_pole_hz=pole,
        pump_band=band, band_scale=[1.0] * BANDS, pump_vctrl_points_v=list(VCTRL_POINTS),
        pump_up_a={ICP_CODE: up}, pump_down_a={ICP_CODE: down}, pump_leakage_a=0.0, filter_leakage_a=0.0,
        filter=loop_filter, detector_window_s=1e-9, reset_delay_s=delay,
        vc_low_v=VCTRL_POINTS[0], vc_low_hysteresis_v=0.0, vc_high_v=VCTRL_POINTS[-1], vc_high_hysteresis_v=0.0,
        vmid_v=VCTRL_POINTS[1], preset_ohm=100.0, divider_delay_s=0.0, bias_settling_s=0.0, ring_start_s=0.0,
        source=f"loop bench at {corner}: band {band} curve and the ring at the preset, pump at code {ICP_CODE}, "
               f"filter, controller pole and reset delay measured here; leakage, comparators, preset and delays are "
               f"left out of the step")


def model_errors(parameters, band, vctrl, first_error, cycles):
    controls = Controls(band=band, ratio=RATIO - 8, icp=ICP_CODE, ring_en=True, pump_en=True, preset=False,
                        div_rstb=True)
    loop = Loop.running(parameters, controls, vctrl, first_error)
    return np.array([loop.cycle(controls).phase_error_s for _ in range(cycles)])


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

    band, vctrl, gain, curve = preset(folder, vdd)
    say(f"preset: band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e6:.0f} MHz/V")

    feedback = first_feedback_edge(folder, vdd, band, vctrl, filter_node)
    # The reference's first edge leads the first feedback edge by the phase step, so the feedback starts late.
    # The pulse crosses mid-supply half its 100 ps edge after its start.
    reference_start = feedback - PHASE_STEP - 50e-12
    stop = reference_start + LOOP_CYCLES / REFERENCE_HZ
    began = time.time()
    spice.run(loop_deck(vdd, band, vctrl, reference_start, stop, filter_node), folder, "loop")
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
    sys.stdout.flush()

    # MODEL OF THE SAME STEP
    agreement = folder / "model"
    held = preset_frequency(agreement, vdd, band, vctrl)
    up, down = pump_currents(agreement, vdd, band)
    loop_filter = model.measure_filter(agreement)
    pole = model.controller_pole(vdd, agreement, [(band, vctrl)])
    parameters = step_parameters(corner, settings, band, curve, (vctrl, held), up, down, loop_filter, pole,
                                 reset_delay(agreement, vdd))
    parameters.save(agreement / "parameters.json")
    predicted = model_errors(parameters, band, vctrl, errors[0], len(errors))
    np.savetxt(folder / "phase_errors.csv", np.column_stack([reference_edges[:len(errors)], errors, predicted]),
               delimiter=",", header="reference_edge_s,error_s,model_error_s", comments="")
    predicted_settled = measure.settling(predicted, SETTLE_SHARE * PHASE_STEP, HOLD_CYCLES)
    if settled is None or predicted_settled is None:
        raise measure.MeasurementError(f"settling cannot be compared: transistors {settled}, model {predicted_settled}")
    transistor_settle = reference_edges[settled] - reference_edges[0]
    model_settle = predicted_settled / REFERENCE_HZ
    transistor_peak = overshoot(errors, HOLD_CYCLES)
    model_peak = overshoot(predicted, HOLD_CYCLES)
    print(f"overshoot_ps = {transistor_peak * 1e12:.2f}")
    print(f"model_overshoot_ps = {model_peak * 1e12:.2f}")
    print(f"model_settle_us = {model_settle * 1e6:.4f}")
    print(f"model_preset_mhz = {held / 1e6:.3f}")
    print(f"model_pump_ua = {(up[1] + down[1]) / 2 * 1e6:.3f}")
    print(f"model_controller_pole_mhz = {pole / 1e6:.1f}")
    print(f"agree_peak_pct = {disagreement(model_peak, transistor_peak):.3f}")
    print(f"agree_settle_pct = {disagreement(model_settle, transistor_settle):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ParameterError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
