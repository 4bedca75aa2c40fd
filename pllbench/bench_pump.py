import os
import sys
from pathlib import Path

import numpy as np

from pllbench import spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_pump"))
PERIOD = 25e-9
FIRST_EDGE = 2e-9
RELEASE = 15e-9
# The divider holds FB high through its reset, so FB falls only after release.
FEEDBACK_FALL = 20e-9
# The edge run needs 20 ps steps, since 50 ps steps add about 25 ps to the pulse widths.
EDGE_STEP = 20e-12
FLAG_STEP = 50e-12
CASES = [("zero", 0.0), ("late_1p5ns", 1.5e-9), ("early_0p5ns", -0.5e-9), ("early_1p5ns", -1.5e-9), ("late_0p5ns", 0.5e-9)]
CONTROL_POINTS = {"0p70": 0.70, "0p82": 0.82, "0p95": 0.95}
ICP_CODE = 3
BAND_CURRENT = 5e-6
BIAS_CURRENT = 10e-6
SETTLE_BAND = 10e-3


# BENCH PIECES

def has_bias():
    return (spice.ROOT / "analog" / "bias.spice").is_file()


def cells():
    return ["pfd", "charge_pump", "loop_filter"] + (["bias"] if has_bias() else [])


def references():
    """Bias voltages and the 10 uA bias current, from the bias block once it exists, else stand-ins."""
    if has_bias():
        return ["Xbias VDD 0 ibias_vco IBIAS_CP VMID VREF_LOW VREF_HIGH bias",
                "Xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u"]
    return [f"Ibias bias_p 0 {BIAS_CURRENT:g}",
            "Xbias_diode bias_p bias_p VDD VDD sg13_lv_pmos w=20u l=4u as=5.8p ad=5.8p ps=40.6u pd=40.6u",
            "Xbias_out IBIAS_CP bias_p VDD VDD sg13_lv_pmos w=20u l=4u as=5.8p ad=5.8p ps=40.6u pd=40.6u",
            "Vmid VMID 0 0.82",
            "Vlow VREF_LOW 0 0.74",
            "Vhigh VREF_HIGH 0 0.91"]


def band_sink():
    """The oscillator's band current, an NMOS mirror output sinking from IBAND_CP."""
    return [f"Iband VDD band_n {BAND_CURRENT:g}",
            "Xband_diode band_n band_n 0 0 sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u",
            "Vband IBAND_CP band_m 0",
            "Xband_out band_m band_n 0 0 sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u"]


def digital(name, node, level):
    """A static logic input through a kit buffer."""
    return [f"V{name} {name}_src 0 {level}", f"Xdrv_{name} {node} {name}_src VDD 0 sg13g2_buf_2"]


def pump(up, upb, dn, dnb, pump_en, preset, vctrl):
    return [f"Xcp VDD 0 {up} {upb} {dn} {dnb} ICP0 ICP1 ICP2 {pump_en} {preset} IBAND_CP IBIAS_CP "
            f"VMID VREF_LOW VREF_HIGH {vctrl} VC_LOW VC_HIGH charge_pump"]


def icp_inputs(vdd):
    lines = []
    for bit in range(3):
        lines += digital(f"icp{bit}", f"ICP{bit}", vdd if ICP_CODE >> bit & 1 else 0)
    return lines


def deck(title, body, control):
    return "\n".join([f"* {title}", *spice.header_lines(cells()), *body, ".control", *control, ".endc", ".end", ""])


def table(name, columns):
    data = np.loadtxt(FOLDER / name, ndmin=2)
    if data.shape[0] < 3:
        raise spice.SimulationError(f"{name} holds no sweep")
    return {column: data[:, 2 * i + 1] for i, column in enumerate(columns)} | {"x": data[:, 0]}


# PUMP STATIC

def static(vdd):
    """Pump currents, buffer tracking, parked leakage and comparator trips from DC sweeps of VCTRL."""
    body = [f"Vsupply VDD 0 {vdd}", *references(), *band_sink(), *icp_inputs(vdd),
            *digital("up", "UP", 0), *digital("upb", "UPB", vdd), *digital("dn", "DN", 0), *digital("dnb", "DNB", vdd),
            *digital("en", "PUMP_EN", vdd), *digital("preset", "PRESET", 0),
            "Vctrl VCTRL 0 0.82", *pump("UP", "UPB", "DN", "DNB", "PUMP_EN", "PRESET", "VCTRL")]

    def state(up, dn, enable):
        return [f"alter @vup[dc] = {vdd if up else 0}", f"alter @vupb[dc] = {0 if up else vdd}",
                f"alter @vdn[dc] = {vdd if dn else 0}", f"alter @vdnb[dc] = {0 if dn else vdd}",
                f"alter @ven[dc] = {vdd if enable else 0}"]

    sweep = "dc vctrl 0.70 0.95 0.005"
    columns = "i(vctrl) v(xcp.dummy) v(vc_low) v(vc_high) v(vref_low) v(vref_high) v(vmid) i(vband)"
    control = [*state(True, False, True), sweep, f"wrdata pump_up.txt {columns}",
               *state(False, True, True), sweep, f"wrdata pump_down.txt {columns}",
               *state(False, False, True), sweep, f"wrdata pump_idle.txt {columns}",
               "dc vctrl 0.65 1.0 0.0005", f"wrdata pump_rising.txt {columns}",
               "dc vctrl 1.0 0.65 -0.0005", f"wrdata pump_falling.txt {columns}",
               *state(False, False, False), sweep, f"wrdata pump_parked.txt {columns}",
               *state(True, True, False), sweep, f"wrdata pump_parked_on.txt {columns}"]
    spice.run(deck("pump static sweeps", body, control), FOLDER, "pump_static")
    names = ["i", "dummy", "low", "high", "vref_low", "vref_high", "vmid", "band"]
    return {key: table(f"pump_{key}.txt", names) for key in ["up", "down", "idle", "rising", "falling", "parked", "parked_on"]}


def trip(sweep, column, vdd):
    """VCTRL where a comparator output crosses half the supply, interpolated between sweep points."""
    x, y = sweep["x"], sweep[column] - vdd / 2
    crossing = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if len(crossing) != 1:
        raise spice.SimulationError(f"{column} crosses {len(crossing)} times in one sweep")
    k = crossing[0]
    return float(x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1]))


# PRESET

def preset(vdd):
    """VCTRL driven from an empty filter to VMID by the buffer alone."""
    start = 10e-9
    stop = start + 0.5e-6
    body = [f"Vsupply VDD 0 {vdd}", *references(), *band_sink(), *icp_inputs(vdd),
            *digital("up", "UP", 0), *digital("upb", "UPB", vdd), *digital("dn", "DN", 0), *digital("dnb", "DNB", vdd),
            *digital("en", "PUMP_EN", 0),
            f"Vpreset preset_src 0 PULSE(0 {vdd} {start:g} 100p 100p 1 2)", "Xdrv_preset PRESET preset_src VDD 0 sg13g2_buf_2",
            *pump("UP", "UPB", "DN", "DNB", "PUMP_EN", "PRESET", "VCTRL"), "Xlf VCTRL 0 loop_filter",
            ".ic v(VCTRL)=0 v(xlf.zero)=0"]
    control = ["option method=trap", f"tran 1n {stop:g} 0 2n", "wrdata pump_preset.txt v(vctrl) v(vmid) v(xlf.zero)"]
    spice.run(deck("pump preset", body, control), FOLDER, "pump_preset")
    wave = table("pump_preset.txt", ["vctrl", "vmid", "zero"])
    error = np.abs(wave["vctrl"] - wave["vmid"])
    outside = np.nonzero(error > SETTLE_BAND)[0]
    if len(outside) == 0 or outside[-1] == len(error) - 1:
        raise spice.SimulationError("VCTRL does not settle to VMID in the preset run")
    settle = wave["x"][outside[-1] + 1] - start
    at_budget = float(np.interp(start + 0.3e-6, wave["x"], wave["vctrl"] - wave["vmid"]))
    return settle, at_budget


# DETECTOR

def edges(times, vdd, high_until=None):
    """PWL points of a clock with 100 ps edges, rising at each listed time and high for half a period.
    With high_until, the clock starts high and falls then, as the divider's output does out of reset."""
    points = [(0.0, 0.0)]
    if high_until is not None:
        points = [(0.0, vdd), (high_until, vdd), (high_until + 100e-12, 0.0)]
    for t in times:
        fall = t + PERIOD / 2 - 100e-12
        points += [(t, 0.0), (t + 100e-12, vdd), (fall, vdd), (fall + 100e-12, 0.0)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


def detector_deck(vdd, name, reference, feedback, stop, loaded, max_step):
    """One detector between kit buffers. Loaded means the real pump and filter, else a switch gate on each output.
    Both inputs get the same wire load, because a difference would show as phase offset, not as skew."""
    body = [f"Vsupply VDD 0 {vdd}",
            f"Vref ref_src 0 PWL({edges(reference, vdd)})", "Xdrv_ref REF ref_src VDD 0 sg13g2_buf_2", "Cw_ref REF 0 15f",
            f"Vfb fb_src 0 PWL({edges(feedback, vdd, FEEDBACK_FALL)})", "Xdrv_fb FB fb_src VDD 0 sg13g2_buf_2", "Cw_fb FB 0 15f",
            f"Vrstb rstb_src 0 PULSE(0 {vdd} {RELEASE:g} 100p 100p 1 2)", "Xdrv_rstb DIV_RSTB rstb_src VDD 0 sg13g2_buf_2",
            "Xpfd VDD 0 REF FB DIV_RSTB UP UPB DN DNB EARLY LATE pfd"]
    for port in ["UP", "UPB", "DN", "DNB"]:
        body.append(f"Cw_{port} {port} 0 4f")
    if loaded:
        body += [*references(), *band_sink(), *icp_inputs(vdd), *digital("en", "PUMP_EN", vdd),
                 *digital("preset", "PRESET", 0), *pump("UP", "UPB", "DN", "DNB", "PUMP_EN", "PRESET", "VCTRL"),
                 "Xlf VCTRL 0 loop_filter", ".ic v(VCTRL)=0.82 v(xlf.zero)=0.82"]
    else:
        body.append("Vload LOAD 0 0.82")
        for port in ["UP", "UPB", "DN", "DNB"]:
            body.append(f"Xsw_{port} LOAD {port} LOAD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u")
    probes = "v(up) v(upb) v(dn) v(dnb) v(early) v(late)"
    # The operating point fails at ss, 1.14 V and -40 C without a shunt. 1e15 ohm is a femtoampere a volt.
    control = ["option method=trap", "option rshunt=1e15", f"tran 5p {stop:g} 0 {max_step:g}", f"wrdata {name}.txt {probes}"]
    spice.run(deck(f"detector {name}", body, control), FOLDER, name)
    return table(f"{name}.txt", ["up", "upb", "dn", "dnb", "early", "late"])


def detector(vdd):
    """Reset delay and skew at zero error into the pump, then the window cases one a cycle after a zero-error cycle."""
    reference = [FIRST_EDGE + k * PERIOD for k in range(3)]
    zero = detector_deck(vdd, "pfd_zero", reference, reference[1:], FIRST_EDGE + 2.3 * PERIOD, True, EDGE_STEP)
    reference = [FIRST_EDGE + k * PERIOD for k in range(len(CASES) + 1)]
    feedback = [reference[k + 1] + error for k, (_, error) in enumerate(CASES)]
    window = detector_deck(vdd, "pfd_window", reference, feedback, FIRST_EDGE + (len(CASES) + 0.8) * PERIOD, False, FLAG_STEP)
    return zero, window


def crossings(time, wave, level, edge, after, before):
    """Times where the wave crosses the level in the given direction, inside a window."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for k in index:
        rising = above[k + 1]
        if rising != (edge == "rise"):
            continue
        t = time[k] + (time[k + 1] - time[k]) * (level - wave[k]) / (wave[k + 1] - wave[k])
        if after <= t <= before:
            times.append(t)
    return times


def one(times, what):
    if len(times) != 1:
        raise spice.SimulationError(f"{what}: {len(times)} edges where one was expected")
    return times[0]


def detector_figures(zero, window, vdd):
    figures = {}
    time = zero["x"]
    half = vdd / 2

    # reset delay and skew on the second edge after release
    edge = FIRST_EDGE + 2 * PERIOD
    span = (edge - 0.2e-9, edge + 2e-9)
    starts, ends = {}, {}
    for port, rise in [("up", "rise"), ("upb", "fall"), ("dn", "rise"), ("dnb", "fall")]:
        fall = "fall" if rise == "rise" else "rise"
        starts[port] = one(crossings(time, zero[port], half, rise, *span), f"{port} start")
        ends[port] = one(crossings(time, zero[port], half, fall, *span), f"{port} end")
    figures["up_width_ps"] = (ends["up"] - starts["up"]) * 1e12
    figures["dn_width_ps"] = (ends["dn"] - starts["dn"]) * 1e12
    figures["reset_delay_ps"] = min(figures["up_width_ps"], figures["dn_width_ps"])
    figures["skew_start_ps"] = (max(starts.values()) - min(starts.values())) * 1e12
    figures["skew_end_ps"] = (max(ends.values()) - min(ends.values())) * 1e12
    figures["skew_ps"] = max(figures["skew_start_ps"], figures["skew_end_ps"])

    # outputs held low while the divider reset is low, across the first reference edge
    held = time < RELEASE
    figures["reset_hold_max_v"] = float(max(zero[port][held].max() for port in ["up", "dn"]))

    # each case's flags, read in the middle of the following cycle
    time = window["x"]
    for k, (name, _) in enumerate(CASES):
        sample = FIRST_EDGE + (k + 1.6) * PERIOD
        for flag in ["early", "late"]:
            level = float(np.interp(sample, time, window[flag]))
            figures[f"ph_{flag}_fb_{name}"] = int(level > half)
    return figures


# FIGURES

def main():
    _, settings = spice.corner()
    vdd = settings["vdd"]
    figures = {}

    figures.update(detector_figures(*detector(vdd), vdd))

    sweeps = static(vdd)
    up, down, idle = sweeps["up"], sweeps["down"], sweeps["idle"]
    worst = 0.0
    for label, point in CONTROL_POINTS.items():
        source = float(np.interp(point, up["x"], up["i"]))
        sink = -float(np.interp(point, down["x"], down["i"]))
        mismatch = 100 * (source - sink) / (0.5 * (source + sink))
        figures[f"i_up_ua_{label}"] = source * 1e6
        figures[f"i_dn_ua_{label}"] = sink * 1e6
        figures[f"mismatch_pct_{label}"] = mismatch
    for point in up["x"]:
        source = float(np.interp(point, up["x"], up["i"]))
        sink = -float(np.interp(point, down["x"], down["i"]))
        worst = max(worst, abs(100 * (source - sink) / (0.5 * (source + sink))))
    figures["mismatch_worst_pct"] = worst
    figures["buffer_error_mv"] = 1e3 * float(np.max(np.abs(idle["dummy"] - idle["x"])))
    figures["idle_current_na"] = 1e9 * float(np.max(np.abs(idle["i"])))
    figures["leakage_parked_na"] = 1e9 * float(max(np.max(np.abs(sweeps["parked"]["i"])),
                                                  np.max(np.abs(sweeps["parked_on"]["i"]))))
    band = float(np.interp(0.82, up["x"], up["band"]))
    figures["i_band_ua"] = band * 1e6
    figures["k_up_0p82"] = float(np.interp(0.82, up["x"], up["i"])) / band
    figures["k_dn_0p82"] = -float(np.interp(0.82, down["x"], down["i"])) / band

    # comparators against the references they were given
    rising, falling = sweeps["rising"], sweeps["falling"]
    vref_low, vref_high = float(idle["vref_low"][0]), float(idle["vref_high"][0])
    figures["vref_low_v"] = vref_low
    figures["vref_high_v"] = vref_high
    figures["vmid_v"] = float(idle["vmid"][0])
    figures["vc_high_trip_rising_v"] = trip(rising, "high", vdd)
    figures["vc_high_trip_falling_v"] = trip(falling, "high", vdd)
    figures["vc_low_trip_falling_v"] = trip(falling, "low", vdd)
    figures["vc_low_trip_rising_v"] = trip(rising, "low", vdd)
    figures["vc_high_offset_mv"] = 1e3 * (figures["vc_high_trip_rising_v"] - vref_high)
    figures["vc_low_offset_mv"] = 1e3 * (figures["vc_low_trip_falling_v"] - vref_low)
    figures["vc_high_hysteresis_mv"] = 1e3 * (figures["vc_high_trip_rising_v"] - figures["vc_high_trip_falling_v"])
    figures["vc_low_hysteresis_mv"] = 1e3 * (figures["vc_low_trip_rising_v"] - figures["vc_low_trip_falling_v"])

    settle, error = preset(vdd)
    figures["preset_settle_ns"] = settle * 1e9
    figures["preset_error_mv_0p3us"] = error * 1e3

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
