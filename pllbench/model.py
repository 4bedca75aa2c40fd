import argparse
import csv
import dataclasses
import importlib
import math
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from pllbench import measure, spice
from pllmodel import response
from pllmodel.parameters import BANDS, Filter, ParameterError, Parameters, accepted_icp_codes, content_hash

REFERENCE_HZ = 40e6
FILTER_LOW_HZ = 1e3
FILTER_HIGH_HZ = 1e9
POLE_TARGETS_HZ = (320e6, 480e6)
POLE_CELLS = ["bias", "vco_core"]
PRESET_TEST_A = 1e-6
START_AT = 5e-9
START_STOP = 400e-9
START_TOP_HZ = 1.2e9
START_SHARE = 0.01
START_HOLD = 20

# Every block that the bench's decks include, the divider as the parent of its cells
NETLIST_CELLS = ["bias", "vco_core", "vco_buffer", "div23", "divider", "pfd", "charge_pump", "loop_filter"]
# The extracted core comes from the layout script's GDS, takes the schematic's port order and net names in the
# extraction's match, and has its parallel fingers combined
EXTRACTED_CORE_SOURCES = ["layout/vco_core.py", "analog/vco_core.spice", "layout/combine_fingers.py"]


class MissingPiece(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr)


def piece(module, function):
    """A measurement that a block's own bench provides; its absence fails the bench."""
    try:
        found = importlib.import_module(f"pllbench.{module}")
    except ImportError as error:
        raise MissingPiece(f"pllbench.{module} is not there ({error}), so {function} cannot be measured") from None
    if not hasattr(found, function):
        raise MissingPiece(f"pllbench.{module} has no {function}")
    return getattr(found, function)


# FILTER

def filter_deck():
    lines = ["* loop filter admittance", *spice.header_lines(["loop_filter"])]
    lines += ["Vdrive VCTRL 0 dc 0.82 ac 1", "Xfilter VCTRL 0 loop_filter",
              ".control", f"ac dec 1 {FILTER_LOW_HZ:g} {FILTER_HIGH_HZ:g}",
              "let real_part = real(-i(Vdrive))", "let imaginary_part = imag(-i(Vdrive))",
              "wrdata filter.dat real_part imaginary_part", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_values(frequencies, admittances):
    """R, C1 and C2 fitted to the admittance Y = jw C2 + 1 / (R + 1 / (jw C1)) over the sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    omega = 2 * np.pi * frequencies
    total = admittances[0].imag / omega[0]
    if frequencies.size < 3 or not total > 0 or not admittances[-1].real > 0:
        raise measure.MeasurementError(f"the filter's admittance {admittances} is not that of R, C1 and C2")

    def model(logs):
        resistance, integrating, ripple = np.exp(logs)
        return 1j * omega * ripple + 1 / (resistance + 1 / (1j * omega * integrating))

    def misfit(logs):
        error = (model(logs) - admittances) / np.abs(admittances)
        return np.concatenate([error.real, error.imag])

    guess = np.log([1 / admittances[-1].real, total, admittances[-1].imag / omega[-1] / 2])
    fit = optimize.least_squares(misfit, guess, xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(misfit(fit.x))) > 1e-3:
        raise measure.MeasurementError(f"R, C1 and C2 fit the filter's admittance only within "
                                       f"{np.max(np.abs(misfit(fit.x))):.2%}")
    return Filter(*(float(value) for value in np.exp(fit.x)))


def measure_filter(folder):
    spice.run(filter_deck(), folder, "filter")
    table = measure.read_table(folder / "filter.dat", 4)
    return filter_values(table[:, 0], table[:, 1] + 1j * table[:, 3])


# CURRENT CONTROLLER

def pole_deck(vdd, band, vctrl):
    """Bias and core at their operating point with the ring balanced, VCTRL stepped in .ac. The replica, the
    amplifier and the V-to-I are static there, so V_bias's response is the controller's."""
    lines = ["* current controller response", *spice.header_lines(POLE_CELLS)]
    lines += [f"Vsupply VDD 0 {vdd}", f"Vcontrol VCTRL 0 dc {vctrl:.4f} ac 1"]
    levels = {f"band{bit}": 0 if (band >> bit) & 1 else vdd for bit in range(4)}
    levels["ring_en"] = 0
    lines += spice.inverter_drives(levels)
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
        "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=160u l=4u ng=8 as=23.2p ad=23.2p ps=170.32u pd=170.32u",
        "Xpump_bias ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f",
        ".control", "ac dec 20 10k 10g",
        "let response = mag(v(xcore.vbias))",
        "wrdata pole.dat response", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def half_power(frequencies, magnitudes):
    """First frequency at which the magnitude falls 3 dB under its low-frequency value, by log interpolation."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.size < 3 or frequencies.shape != magnitudes.shape or not np.all(np.isfinite(magnitudes)):
        raise measure.MeasurementError("the response needs at least 3 finite points")
    if not magnitudes[0] > 0:
        raise measure.MeasurementError("the response is zero at the lowest frequency")
    level = magnitudes[0] / math.sqrt(2)
    below = np.flatnonzero(magnitudes < level)
    if not below.size:
        raise measure.MeasurementError(f"the response stays within 3 dB up to {frequencies[-1]:g} Hz")
    index = int(below[0])
    if index == 0:
        raise measure.MeasurementError("the response is already 3 dB down at the lowest frequency")
    share = (level - magnitudes[index - 1]) / (magnitudes[index] - magnitudes[index - 1])
    return float(np.exp(np.log(frequencies[index - 1]) + share * np.log(frequencies[index] / frequencies[index - 1])))


def controller_pole(vdd, folder, settings):
    """The lowest -3 dB frequency over the given (band, vctrl) settings."""
    poles = []
    for band, vctrl in settings:
        name = f"pole_band{band}"
        spice.run(pole_deck(vdd, band, vctrl), folder, name)
        table = measure.read_table(folder / "pole.dat", 2)
        poles.append(half_power(table[:, 0], table[:, 1]))
        say(f"current controller, band {band} at {vctrl:.3f} V: {poles[-1] / 1e6:.1f} MHz")
    return min(poles)


# PRESET BUFFER AND RING START

def preset_deck(vdd):
    """Bias and pump in preset with a test current into VCTRL."""
    lines = ["* preset buffer output resistance", *spice.header_lines(["bias", "charge_pump"])]
    lines += [f"Vsupply VDD 0 {vdd}", "Itest 0 VCTRL dc 0", "Cfilter VCTRL 0 2p",
              "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
              "Xring_bias ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
              "Xband_load iband_cp iband_cp 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
              "Xpump VDD 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high VCTRL "
              "vc_low vc_high charge_pump"]
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "icp0": 1, "icp1": 1, "icp2": 0, "pump_en": 0, "preset": 1}
    lines += spice.inverter_drives({port: 0 if level else vdd for port, level in levels.items()})
    lines += ["Xlow_load low_load vc_low VDD 0 sg13g2_inv_1", "Xhigh_load high_load vc_high VDD 0 sg13g2_inv_1"]
    control = []
    for name, current in (("held", 0.0), ("pushed", PRESET_TEST_A)):
        control += [f"alter @itest[dc] = {current}", "op", f"let {name}_v = v(VCTRL)", f"print {name}_v"]
    control += ["let vmid_v = v(vmid)", "print vmid_v"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def preset_buffer(vdd, folder):
    """VMID and the buffer's output resistance at VCTRL in preset."""
    found = spice.measures(spice.run(preset_deck(vdd), folder, "preset"))
    missing = [name for name in ("held_v", "pushed_v", "vmid_v") if name not in found]
    if missing:
        raise measure.MeasurementError(f"the preset run printed no {', '.join(missing)}")
    resistance = (found["pushed_v"] - found["held_v"]) / PRESET_TEST_A
    if not 0 < resistance < 1e5:
        raise measure.MeasurementError(f"the preset buffer's output resistance is {resistance:g} ohm")
    return found["vmid_v"], resistance


def start_deck(vdd, band, vctrl):
    """Bias, core and buffer from an operating point with RING_EN low, which then rises."""
    lines = ["* ring start", *spice.header_lines(["bias", "vco_core", "vco_buffer"])]
    lines += [f"Vsupply VDD 0 {vdd}", f"Vcontrol VCTRL 0 {vctrl:.4f}"]
    levels = {f"band{bit}": 0 if (band >> bit) & 1 else vdd for bit in range(4)}
    levels["ring_en"] = f"pwl(0 {vdd} {START_AT:.4e} {vdd} {START_AT + 100e-12:.4e} 0)"
    lines += spice.inverter_drives(levels)
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
        "Xbuffer VDD 0 OUTP OUTN clk_div clk_out vco_buffer",
        "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=160u l=4u ng=8 as=23.2p ad=23.2p ps=170.32u pd=170.32u",
        "Xpump_bias ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f", "Cw_clk_div clk_div 0 20f", "Cclk_out clk_out 0 100f",
    ]
    step = 1 / (START_TOP_HZ * 15)
    lines += [spice.TRANSIENT, ".control", f"tran {step:.4e} {START_STOP:.4e} 0 {step:.4e}",
              "wrdata start.dat v(clk_div)", ".endc", ".end", ""]
    return "\n".join(lines)


def settled_start(edges, share=START_SHARE, hold=START_HOLD):
    """Time of the first rising edge from which every period stays within share of the last periods' mean."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * hold or not np.all(np.isfinite(edges)):
        raise measure.MeasurementError(f"need at least {2 * hold} edges, got {edges.size}")
    periods = np.diff(edges)
    final = np.mean(periods[-hold:])
    outside = np.flatnonzero(np.abs(periods / final - 1) > share)
    first = int(outside[-1]) + 1 if outside.size else 0
    if periods.size - first < hold:
        raise measure.MeasurementError("the ring's period has not settled")
    return float(edges[first])


def ring_start(vdd, folder, band, vctrl):
    """From RING_EN rising after a long off state to a steady period, in seconds."""
    spice.run(start_deck(vdd, band, vctrl), folder, "start")
    table = measure.read_table(folder / "start.dat", 2)
    edges = measure.crossings(table[:, 0], table[:, 1], vdd / 2, "rise")
    return settled_start(edges[edges > START_AT]) - START_AT


# PARAMETERS

def pump_table(table):
    """{code: [[current at each control point] for each band]} as plain floats with whole-number codes."""
    try:
        return {int(code): [[float(value) for value in curve] for curve in bands] for code, bands in table.items()}
    except (AttributeError, TypeError, ValueError) as error:
        raise ParameterError(f"the pump's current table cannot be read: {error}") from None


def charge_curve(errors, charges):
    """The pump bench's charge per cycle, in the order of rising phase error."""
    if len(errors) != len(charges):
        raise ParameterError(f"the pump gave {len(charges)} charges for {len(errors)} phase errors")
    pairs = sorted(zip((float(error) for error in errors), (float(charge) for charge in charges)))
    return dict(charge_errors_s=[error for error, _ in pairs], charge_c=[charge for _, charge in pairs])


def curves_from_osc(curves, points):
    return [[curves[(band, point)] * 1e6 for point in points] for band in range(BANDS)]


def pole_settings(curves, points, low, high):
    """The band and control voltage for the lowest and highest target inside the window."""
    settings = []
    for target in POLE_TARGETS_HZ:
        best = None
        for band in range(BANDS):
            curve = curves[band]
            if np.interp(low, points, curve) <= target <= np.interp(high, points, curve):
                vctrl = float(np.interp(target, curve, points))
                distance = abs(vctrl - (low + high) / 2)
                if best is None or distance < best[2]:
                    best = (band, vctrl, distance)
        if best is None:
            raise measure.MeasurementError(f"no band holds {target / 1e6:.0f} MHz inside the window")
        settings.append(best[:2])
    return settings


def measure_parameters(folder, codes):
    corner, settings = spice.corner()
    vdd = settings["vdd"]
    folder = Path(folder)
    timings = {}

    # oscillator
    from pllbench import osc
    osc.FOLDER = folder / "osc"
    osc.FOLDER.mkdir(parents=True, exist_ok=True)
    began = time.time()
    points = list(osc.CURVE_POINTS)
    curves = curves_from_osc(osc.band_curves(vdd), points)
    timings["osc"] = time.time() - began

    # detector, pump and comparators
    began = time.time()
    pump = piece("pump", "measure")(vdd, folder / "pump", codes)
    timings["pump"] = time.time() - began

    # divider and bias
    began = time.time()
    delay = piece("divider", "delay_s")(vdd, folder / "divider")
    settling = piece("bias", "settling_us")(vdd, folder / "bias") * 1e-6
    timings["divider and bias"] = time.time() - began

    # filter, controller, preset buffer and ring start
    began = time.time()
    loop_filter = measure_filter(folder / "filter")
    settings_for_pole = pole_settings(curves, points, pump["vc_low_falling_v"], pump["vc_high_rising_v"])
    pole = controller_pole(vdd, folder / "pole", settings_for_pole)
    vmid, preset_ohm = preset_buffer(vdd, folder / "preset")
    start = ring_start(vdd, folder / "start", *settings_for_pole[-1])
    timings["filter, controller, preset and start"] = time.time() - began

    # pump after a wake
    began = time.time()
    wake = piece("wake", "pump_after_wake")(folder / "wake", vdd, *settings_for_pole[-1])
    timings["pump after a wake"] = time.time() - began
    for name, seconds in timings.items():
        say(f"{name}: {seconds:.0f} s")

    netlist = os.environ.get("SIGNOFF_NETLIST") or \
        f"the schematics under analog/ with the core from {os.path.relpath(spice.cell_netlist('vco_core'), spice.ROOT)}"
    origins = {
        "band_curves_hz": "pllbench.osc.band_curves, transient runs of bias, core, buffer and the divider's first cell",
        "controller_pole_hz": "-3 dB frequency from VCTRL to V_bias in an .ac of bias and vco_core at the 320 and "
                              "480 MHz settings, the lower of the two",
        "filter": "R, C1 and C2 fitted to the admittance of loop_filter in an .ac from 1 kHz to 1 GHz",
        "vmid_v": "VMID in an operating point of bias and pump in preset",
        "preset_ohm": "VCTRL's change for 1 uA into it, operating points of bias and pump in preset",
        "divider_delay_s": "pllbench.divider.delay_s",
        "bias_settling_s": "pllbench.bias.settling_us",
        "ring_start_s": "RING_EN rising after an operating point with the ring off, until the period holds within "
                        "1% (bias, core and buffer, 480 MHz setting)",
        "wake_up_share": "pllbench.wake.pump_after_wake, bias, core and pump through 100 us of standby and the "
                         "logic's wake at the 480 MHz setting, each side held on from PUMP_EN",
    }
    origins["wake_down_share"] = origins["wake_up_share"]
    for name in ("pump_up_a", "pump_down_a", "charge_c", "pump_leakage_a", "filter_leakage_a", "detector_window_s",
                 "reset_delay_s", "vc_low_v", "vc_high_v"):
        origins[name] = "pllbench.pump.measure"
    origins.update(pump.get("origins", {}))
    return Parameters(
        corner=corner, temp=float(settings["temp"]), vdd=vdd, reference_hz=REFERENCE_HZ,
        vctrl_points_v=points, band_curves_hz=curves, controller_pole_hz=pole,
        pump_vctrl_points_v=[float(value) for value in pump["vctrl_points_v"]],
        pump_up_a=pump_table(pump["up_a"]), pump_down_a=pump_table(pump["down_a"]),
        **charge_curve(pump["charge_errors_s"], pump["charge_c"]), charge_code=int(pump["charge_code"]),
        charge_band=int(pump["charge_band"]), charge_vctrl_v=pump["charge_vctrl_v"], charge_up_a=pump["charge_up_a"],
        charge_down_a=pump["charge_down_a"],
        pump_leakage_a=pump["pump_leakage_a"], filter_leakage_a=pump["filter_leakage_a"], filter=loop_filter,
        detector_window_s=pump["window_s"], reset_delay_s=pump["reset_delay_s"],
        vc_low_v=pump["vc_low_falling_v"], vc_low_hysteresis_v=pump["vc_low_rising_v"] - pump["vc_low_falling_v"],
        vc_high_v=pump["vc_high_rising_v"], vc_high_hysteresis_v=pump["vc_high_rising_v"] - pump["vc_high_falling_v"],
        vmid_v=vmid, preset_ohm=preset_ohm, divider_delay_s=delay, bias_settling_s=settling, ring_start_s=start,
        wake_window_s=piece("wake", "PUMP_WINDOW"), wake_up_share=[value / 100 for value in wake["up"]],
        wake_down_share=[value / 100 for value in wake["down"]],
        source=f"generated by python3 -m pllbench.model --parameters-only (make cases), model bench at {corner} "
               f"({settings['process']}, {vdd} V, {settings['temp']} C), netlist {netlist}",
        origins=origins)


# NETLIST SOURCES

def netlist_sources(extracted):
    """The committed files, relative to the project's root, that the bench's netlists come from."""
    files = {f"analog/{cell}.spice" for cell in NETLIST_CELLS}
    if extracted:
        files.update(EXTRACTED_CORE_SOURCES)
    return sorted(files)


def netlist_hashes(extracted):
    return {name: content_hash(spice.ROOT / name) for name in netlist_sources(extracted)}


# SETTINGS TABLE

SETTING_COLUMNS = ["corner", "n", "icp", "band", "vctrl_v", "crossover_mhz", "bandwidth_mhz", "margin_deg",
                   "pump_gain_ua", "vco_gain_mhz_per_v"]


def write_settings(path, parameters, rows):
    """Every setting that the response swept, one row each, in the order swept."""
    path = Path(path)
    with path.open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(SETTING_COLUMNS)
        for row in rows:
            writer.writerow([parameters.corner, 8 + row["ratio"], row["icp"], row["band"], f"{row['vctrl']:.4f}",
                             f"{row['crossover_hz'] / 1e6:.4f}", f"{row['bandwidth_hz'] / 1e6:.4f}",
                             f"{row['margin_deg']:.2f}",
                             f"{parameters.pump_gain_a(row['band'], row['icp'], row['vctrl']) * 1e6:.3f}",
                             f"{parameters.gain_hz_per_v(row['band'], row['vctrl']) / 1e6:.1f}"])
    return path


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.model")
    parser.add_argument("--parameters-only", metavar="OUT", help="measure the parameters, write them and stop")
    parser.add_argument("--folder", help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    codes = accepted_icp_codes()

    # The files are hashed before the runs, so that one changed during them leaves a set that its test refuses
    made_from = netlist_hashes(spice.core_view() == "extracted core") if options.parameters_only else {}
    parameters = measure_parameters(folder, codes)
    if options.parameters_only:
        dataclasses.replace(parameters, netlist_sha256=made_from).save(options.parameters_only)
        say(f"parameters written to {options.parameters_only}")
        return 0
    path = folder / "parameters.json"
    parameters.save(path)
    late, early = parameters.charge_slope_share
    say(f"charge per cycle near balance: {late:.3f} (late side) and {early:.3f} (early side) of the DC current, "
        f"code {parameters.charge_code}, band {parameters.charge_band} at {parameters.charge_vctrl_v:.3f} V")

    # LOOP RESPONSE
    began = time.time()
    worst = response.worst(parameters, codes)
    table = write_settings(folder / "settings.csv", parameters, worst["rows"])
    print(f"run: model bench at {parameters.corner}, {spice.core_view()}, other blocks schematic with estimated wire "
          f"loads, settings swept in {table}")
    say(f"loop response: {time.time() - began:.0f} s")
    for name in ("bw_min", "bw_max", "pm_min"):
        row = worst[name]
        say(f"{name}: N = {8 + row['ratio']}, code {row['icp']}, band {row['band']} at {row['vctrl']:.3f} V, crossover "
            f"{row['crossover_hz'] / 1e6:.3f} MHz, -3 dB {row['bandwidth_hz'] / 1e6:.3f} MHz, "
            f"margin {row['margin_deg']:.1f} deg")
    figures = {
        "bw_min_mhz": min(worst["bw_min"]["crossover_hz"], worst["bw_min"]["bandwidth_hz"]) / 1e6,
        "bw_max_mhz": worst["bw_max"]["bandwidth_hz"] / 1e6,
        "pm_min_deg": worst["pm_min"]["margin_deg"],
        "icp_codes_swept": len(codes),
        "icp_accepted_mask": sum(1 << code for code in codes),
        "gain_min_mhz_per_v": min(parameters.gain_hz_per_v(row["band"], row["vctrl"]) for row in worst["rows"]) / 1e6,
        "gain_max_mhz_per_v": max(parameters.gain_hz_per_v(row["band"], row["vctrl"]) for row in worst["rows"]) / 1e6,
        "controller_pole_mhz": parameters.controller_pole_hz / 1e6,
        "wake_pump_min_pct": 100 * min(parameters.wake_up_share + parameters.wake_down_share),
        "wake_pump_max_pct": 100 * max(parameters.wake_up_share + parameters.wake_down_share),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # LOCK, RELOCK AND JITTER
    began = time.time()
    lock = piece("logic", "lock_and_relock")(path, folder / "logic")
    for name in ("lock_us", "relock_us"):
        print(f"{name} = {lock[name]:.6g}")
    sys.stdout.flush()
    say(f"lock and relock: {time.time() - began:.0f} s")
    began = time.time()
    settings = [(row["ratio"], row["icp"], row["band"], row["vctrl"]) for row in worst["rows"]]
    jitter = piece("noise", "jitter")(parameters, folder / "noise", settings)
    say(f"jitter: {time.time() - began:.0f} s")
    if "jitter_ps" not in jitter:
        raise MissingPiece("pllbench.noise.jitter gave no jitter_ps")
    for name, value in jitter.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ParameterError, response.ResponseError, MissingPiece,
            KeyError) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
