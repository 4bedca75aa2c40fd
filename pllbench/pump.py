import os
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from pllbench import spice
from pllbench.measure import MeasurementError, crossings, frequency, read_table

REFERENCE_HZ = 40e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
RELEASE = 15e-9
FIRST_EDGE = 27e-9
# The divider holds FB high through its reset, so FB falls only after release.
FEEDBACK_FALL = 20e-9
# A tight truncation error (trtol=1) holds the pulse widths within 1 ps of a run at 20 ps steps with a fifth
# of the points, where a plain 100 ps step limit shortens them by 20 ps.
MAX_STEP = 1e-9

BANDS = 16
MEASURE_BAND = 8
ICP_CODE = 3
BENCH_ICP_CODES = [2, 3, 4]
LOW_SUPPLY = 1.14
CONTROL_RANGE = (0.70, 0.95)
CONTROL_POINTS = [0.70, 0.75, 0.80, 0.85, 0.90, 0.95]
# The static sweeps step VCTRL by 10 mV and keep only the control points. Newton's iteration fails on a step of
# 50 mV, and ngspice then falls back on gmin stepping from scratch, which takes twice as long as the finer sweep.
SWEEP_STEP = 0.01
TRIP_SWEEP = (0.65, 1.0, 0.0005)
# The operating points print into their own file, because ngspice's notes on stderr can split a line of the log.
VALUES = "static_values.txt"

FLAG_CASES = [0.0, 1.5e-9, -0.5e-9, -1.5e-9, 0.5e-9]
LOCK_CYCLES = 4
RIPPLE_CYCLES = 2
WINDOW_ERRORS = [round(0.5e-9 + 0.2e-9 * k, 12) for k in range(6)]

CHARGE_ERRORS = [0.0, 20e-12, -20e-12, 50e-12, -50e-12, 100e-12, -100e-12, 300e-12, -300e-12, 1e-9, -1e-9]
CHARGE_LOCK_CYCLES = 3
# The charge runs space their edges four reference periods apart. Part of each cycle's charge sits on the pump's
# own capacitance on VCTRL, on the pump's side of the sense source, until the filter's ripple has decayed
# (R_f C2 is about 20 ns), and cycles 25 ns apart counted 7 to 10% of it short.
CHARGE_SPACING = 4 * PERIOD
SLOPE_ERRORS = (20e-12, 1e-9)
# A cycle's charge is counted from 3 ns before its reference edge, ahead of the earliest feedback edge.
CYCLE_LEAD = 3e-9
RATIO_POINT = 0.82

RATIO = 12
TARGET_HZ = RATIO * REFERENCE_HZ
GAIN_POINTS = (0.78, 0.86)
# At ff, 1.14 V and 125 C band 15 gives no divider output, so the upper band of the gain run is 11.
GAIN_BANDS = (0, 11)
OSCILLATOR_START = 2e-9
OSCILLATOR_WARM_UP = 40e-9
# Band 0 runs near 140 MHz at ss, 1.14 V and -40 C, so each window holds four of its cycles
OSCILLATOR_STEP = 47e-9
OSCILLATOR_WINDOW = 28e-9


def say(text):
    print(text, file=sys.stderr)


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


def band_bits(band):
    return bits(band, ["band0", "band1", "band2", "band3"])


def icp_bits(code):
    return bits(code, ["icp0", "icp1", "icp2"])


def static_inputs(levels, vdd):
    """Each logic input at a DC level behind a kit inverter, whose source sits at the inverse level."""
    return spice.inverter_drives({name: 0 if level else vdd for name, level in levels.items()})


def logic_loads(names):
    return [f"X{name}_load {name}_load {name} VDD 0 sg13g2_inv_1" for name in names]


# MEASUREMENTS

def wave_of(time, value):
    """Both arrays as floats, refusing unequal lengths, too few samples, nan and a time that does not rise."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError(f"time and value must be 1-D of one length, got shapes {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the wave holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase strictly")
    return time, value


def pulses(time, wave, level, start, stop):
    """(rise, fall) times of every whole high pulse that starts inside [start, stop]."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    found = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if after.size == 0:
            raise MeasurementError(f"the pulse that rises at {rise:g} s never falls")
        found.append((float(rise), float(after[0])))
    return found


def levels_at(time, wave, vdd, moments):
    """The logic level (0 or 1) of a wave at each moment, refusing one caught between the rails."""
    values = np.interp(moments, *wave_of(time, wave))
    between = np.abs(values - vdd / 2) < vdd / 4
    if np.any(between):
        moment = np.asarray(moments)[between][0]
        raise MeasurementError(f"the wave is at {values[between][0]:.3g} V at {moment:g} s, "
                                       f"neither high nor low")
    return [int(value > vdd / 2) for value in values]


def fundamental(time, wave, start, period, cycles):
    """Peak amplitude of the component at 1/period over whole cycles from start, after removing the straight
    line between the window's ends, which a net charge per cycle leaves."""
    time, wave = wave_of(time, wave)
    if not (period > 0 and int(cycles) == cycles and cycles >= 1):
        raise MeasurementError(f"period {period} and cycles {cycles} must be positive, cycles whole")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window [{start:g}, {stop:g}] s is outside the wave")
    points = 2048 * int(cycles)
    grid = start + np.arange(points) * (stop - start) / points
    values = np.interp(grid, time, wave)
    ends = np.interp([start, stop], time, wave)
    values = values - (ends[0] + (ends[1] - ends[0]) * (grid - start) / (stop - start))
    phase = np.exp(-2j * np.pi * (grid - start) / period)
    return float(2 * abs(np.mean(values * phase)))


def spur_dbc(gain_hz_per_v, amplitude_v, reference_hz):
    """First reference sideband of a narrowband FM whose control carries a tone of the given peak amplitude."""
    if not (gain_hz_per_v > 0 and reference_hz > 0):
        raise MeasurementError(f"gain {gain_hz_per_v} and reference {reference_hz} must be positive")
    if not amplitude_v > 0:
        raise MeasurementError(f"the ripple amplitude {amplitude_v} V is not positive")
    return float(20 * np.log10(gain_hz_per_v * amplitude_v / (2 * reference_hz)))


def mismatch_pct(up, down):
    """Largest magnitude of (up - down) over their mean, in %, over paired points."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise MeasurementError(f"{up.size} up currents against {down.size} down currents")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("a current is nan or inf")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("every up and down current must be positive")
    return float(np.max(np.abs(100 * (up - down) / ((up + down) / 2))))


def window_edge(errors, flags):
    """Midway between the largest error that sets no flag and the smallest that sets one. The flags must step
    once from 0 to 1 as the error grows."""
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags)
    if errors.ndim != 1 or errors.shape != flags.shape or errors.size < 2:
        raise MeasurementError(f"{errors.size} errors against {flags.size} flags")
    if not set(np.unique(flags)) <= {0, 1}:
        raise MeasurementError(f"flags must be 0 or 1, got {sorted(set(flags.tolist()))}")
    order = np.argsort(errors)
    errors, flags = errors[order], flags[order]
    if np.any(np.diff(errors) == 0):
        raise MeasurementError("an error is repeated")
    if flags[0] == 1 or flags[-1] == 0:
        raise MeasurementError(f"the flag must be clear at {errors[0]:g} s and set at {errors[-1]:g} s")
    if np.any(np.diff(flags) < 0):
        raise MeasurementError("the flag clears again at a larger error")
    first = int(np.argmax(flags == 1))
    return float((errors[first - 1] + errors[first]) / 2)


def trip(x, y, level):
    """x where y crosses level, interpolated, refusing a sweep that crosses more or less than once."""
    x, y = wave_of(x, y)
    shifted = y - level
    crossing = np.flatnonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))
    if crossing.size != 1:
        raise MeasurementError(f"the output crosses {crossing.size} times in one sweep")
    k = crossing[0]
    return float(x[k] + (x[k + 1] - x[k]) * shifted[k] / (shifted[k] - shifted[k + 1]))


def charge_between(time, current, start, stop):
    """The integral of a current from start to stop, by the trapezoid rule on the simulator's own points."""
    time, current = wave_of(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"the window [{start:g}, {stop:g}] s is outside the wave")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def cycle_charges(time, current, reference, spacing=PERIOD):
    """Charge of each cycle, from CYCLE_LEAD before its reference edge to CYCLE_LEAD before the next."""
    return [charge_between(time, current, edge - CYCLE_LEAD, edge + spacing - CYCLE_LEAD) for edge in reference]


def charge_slopes(errors, charges, up, down):
    """Slopes of the charge between neighbouring errors from 20 ps to 1 ns on each side, each over the DC
    current of its side (up for FB late, down for FB early), in %."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasurementError(f"{errors.size} errors against {charges.size} charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an error or a charge is nan or inf")
    if not (up > 0 and down > 0):
        raise MeasurementError(f"the DC currents up {up} and down {down} A must be positive")
    low, high = SLOPE_ERRORS
    slopes = []
    for sign, current in ((1, up), (-1, down)):
        side = sign * errors
        chosen = (side >= low - 1e-15) & (side <= high + 1e-15)
        order = np.argsort(side[chosen])
        points, values = side[chosen][order], sign * charges[chosen][order]
        if points.size < 2 or np.any(np.diff(points) <= 0):
            raise MeasurementError(f"the {'late' if sign > 0 else 'early'} side needs two distinct errors "
                                   f"from {low:g} to {high:g} s, got {points.tolist()}")
        if abs(points[0] - low) > 1e-15 or abs(points[-1] - high) > 1e-15:
            raise MeasurementError(f"the {'late' if sign > 0 else 'early'} side must span {low:g} to {high:g} s")
        slopes += list(100 * np.diff(values) / np.diff(points) / current)
    return [float(slope) for slope in slopes]


def turn_on_time(time, current, start, final):
    """10 to 90% rise time of a current toward its final value: from the last 10% crossing before the first 90%
    crossing after start, so that a gate's feedthrough ahead of the turn-on does not count."""
    time, current = wave_of(time, current)
    if not final > 0:
        raise MeasurementError(f"the final current {final} A must be positive")
    tops = crossings(time, current, 0.9 * final, "rise")
    tops = tops[tops >= start]
    if tops.size == 0:
        raise MeasurementError(f"the current never reaches 90% of {final:g} A after {start:g} s")
    rises = crossings(time, current, 0.1 * final, "rise")
    rises = rises[(rises >= start) & (rises < tops[0])]
    if rises.size == 0:
        raise MeasurementError(f"the current does not rise through 10% of {final:g} A before {tops[0]:g} s")
    return float(tops[0] - rises[-1])


# STATIC RUNS

def static_deck(supply, band, codes, trips, bands):
    """Bias, core and pump at their operating point, VCTRL held by a source and the filter on its own source.
    The band current comes from the core's own pump copy, so the pump follows the core."""
    lines = ["* pump static runs", *spice.header_lines(["bias", "vco_core", "charge_pump", "loop_filter"])]
    lines += [f"Vsupply VDD 0 {supply}", f"Vctrl VCTRL 0 {CONTROL_POINTS[0]}", "Vfilter filter 0 0.82",
              "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
              "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_core OUTP OUTN vco_core",
              "Vband iband_cp iband_core 0",
              "Xpump VDD 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high VCTRL "
              "vc_low vc_high charge_pump",
              "Xfilter filter 0 loop_filter",
              "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f"]
    levels = {**band_bits(band), **icp_bits(codes[0]), "ring_en": 1, "pump_en": 1, "preset": 0,
              "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines += static_inputs(levels, supply)
    lines += logic_loads(["vc_low", "vc_high"])

    def set_levels(changes):
        return [f"alter @v{name}[dc] = {0 if level else supply}" for name, level in changes.items()]

    def outputs(up, down, enable):
        return set_levels({"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down, "pump_en": enable})

    sweep = f"dc vctrl {CONTROL_POINTS[0]} {CONTROL_POINTS[-1]} {SWEEP_STEP:g}"
    columns = "i(vctrl) i(vband)"
    control = []
    for each in bands:
        control += set_levels(band_bits(each))
        for code in codes:
            control += set_levels(icp_bits(code))
            for state, up, down in (("up", 1, 0), ("down", 0, 1)):
                control += [*outputs(up, down, 1), sweep, f"wrdata pump_{state}_{code}_{each}.txt {columns}"]
    control += [*set_levels(band_bits(band)), *set_levels(icp_bits(codes[0]))]
    for state, up in (("parked_low", 0), ("parked_high", 1)):
        control += [*outputs(up, up, 0), sweep, f"wrdata pump_{state}.txt {columns}"]
    control += [*outputs(1, 0, 1), f"alter @vctrl[dc] = {RATIO_POINT}", "op",
                "let ratio_up_a = i(vctrl)", f"print ratio_up_a >> {VALUES}",
                "let ratio_band_a = i(vband)", f"print ratio_band_a >> {VALUES}"]
    control += [*outputs(0, 0, 1), "op", "let filter_a = i(vfilter)", f"print filter_a >> {VALUES}",
                "let vmid_v = v(vmid)", f"print vmid_v >> {VALUES}"]
    if trips:
        start, stop, step = TRIP_SWEEP
        columns = "v(vc_low) v(vc_high)"
        control += [f"dc vctrl {start} {stop} {step}", f"wrdata pump_rising.txt {columns}",
                    f"dc vctrl {stop} {start} {-step}", f"wrdata pump_falling.txt {columns}"]
    return "\n".join(lines + [".option rshunt=1e15", ".control", *control, ".endc", ".end", ""])


def sweep_currents(folder, name):
    """The pump's current into VCTRL and the current into IBAND_CP at each control point of one sweep, which
    must rise in steps of SWEEP_STEP from the first control point to the last."""
    table = read_table(Path(folder) / name, 4)
    steps = int(round((CONTROL_POINTS[-1] - CONTROL_POINTS[0]) / SWEEP_STEP))
    expected = CONTROL_POINTS[0] + SWEEP_STEP * np.arange(steps + 1)
    if table.shape[0] != expected.size or not np.allclose(table[:, 0], expected, atol=1e-6):
        raise MeasurementError(f"{name} holds control points {table[:, 0]}, expected {CONTROL_POINTS[0]} to "
                               f"{CONTROL_POINTS[-1]} V in {SWEEP_STEP} V steps")
    rows = [int(np.argmin(np.abs(expected - point))) for point in CONTROL_POINTS]
    if not np.allclose(expected[rows], CONTROL_POINTS, atol=1e-6):
        raise MeasurementError(f"the control points {CONTROL_POINTS} are not on the sweep's {SWEEP_STEP} V grid")
    return table[rows, 1], table[rows, 3]


def read_falling(path, columns):
    """A wrdata table of a sweep whose scale falls, turned over and checked as read_table checks a rising one."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    turned = path.with_name(f"{path.stem}_turned.txt")
    turned.write_text("".join(line + "\n" for line in lines[::-1]))
    return read_table(turned, columns)


def read_transient(path, columns):
    """A wrdata table of a transient. ngspice can write the last time point twice, so a row whose time repeats
    the row before exactly is dropped before read_table checks the rest."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    kept, last = [], None
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] == last:
            continue
        kept.append(line)
        last = fields[0] if fields else last
    cleaned = path.with_name(f"{path.stem}_kept.txt")
    cleaned.write_text("".join(line + "\n" for line in kept))
    return read_table(cleaned, columns)


def printed(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the static run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def static(folder, supply, band, codes, trips=False, bands=None):
    """Pump currents in band and, with bands, in each of those bands too, parked leakage, filter leakage, VMID and
    the ratio of the up current to IBAND_CP at 0.82 V; with trips, the comparator trip points swept both ways."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = folder / VALUES
    values.unlink(missing_ok=True)
    bands = sorted(set(bands or []) | {band})
    spice.run(static_deck(supply, band, codes, trips, bands), folder, f"pump_static_{supply:g}v")
    found = spice.measures(values.read_text()) if values.is_file() else {}
    result = dict(up={}, down={}, bands={})
    for each in bands:
        for code in codes:
            up, iband = sweep_currents(folder, f"pump_up_{code}_{each}.txt")
            down, _ = sweep_currents(folder, f"pump_down_{code}_{each}.txt")
            result["bands"][each, code] = dict(up=up, down=-down, iband=iband)
    for code in codes:
        result["up"][code] = result["bands"][band, code]["up"]
        result["down"][code] = result["bands"][band, code]["down"]
    result["leak_a"] = float(np.max(np.abs(sweep_currents(folder, "pump_parked_low.txt")[0])))
    result["leak_high_a"] = float(np.max(np.abs(sweep_currents(folder, "pump_parked_high.txt")[0])))
    up, iband, filter_a, vmid = printed(found, ["ratio_up_a", "ratio_band_a", "filter_a", "vmid_v"])
    if not (up > 0 and iband > 0):
        raise MeasurementError(f"at {RATIO_POINT} V the up current {up} A and IBAND_CP {iband} A are not both positive")
    result.update(ratio=up / ((codes[0] + 1) * iband), filter_leak_a=abs(filter_a), vmid_v=vmid)
    if trips:
        rising = read_table(folder / "pump_rising.txt", 4)
        falling = read_falling(folder / "pump_falling.txt", 4)
        result["vc_low_falling_v"] = trip(falling[:, 0], falling[:, 1], supply / 2)
        result["vc_low_rising_v"] = trip(rising[:, 0], rising[:, 1], supply / 2)
        result["vc_high_rising_v"] = trip(rising[:, 0], rising[:, 3], supply / 2)
        result["vc_high_falling_v"] = trip(falling[:, 0], falling[:, 3], supply / 2)
    return result


# DETECTOR AND PUMP IN TIME

def clock(edges, vdd, high_until=None):
    """PWL points of a clock with 100 ps edges, rising at each listed time and high for half a period.
    With high_until, it starts high and falls then, as the divider's output does out of reset."""
    points = [(0.0, 0.0)]
    if high_until is not None:
        points = [(0.0, vdd), (high_until, vdd), (high_until + EDGE, 0.0)]
    for t in edges:
        fall = t + PERIOD / 2 - EDGE
        points += [(t, 0.0), (t + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def inverse(points, vdd):
    """The source of a kit inverter whose output is to follow the given points: the same corners, inverted."""
    return "PWL(" + " ".join(f"{t:.6g} {vdd - v:g}" for t, v in points) + ")"


def detector_deck(vdd, band, vctrl, errors, stop, code=ICP_CODE, spacing=PERIOD):
    """Detector, pump and filter as in the loop, REF and FB from kit inverters with one cycle per error
    (FB minus REF), the pump's band current from the core and VCTRL loading the core's V-to-I. A 0 V source
    between the pump's output and VCTRL reads the pump's current."""
    reference = [FIRST_EDGE + k * spacing for k in range(len(errors))]
    feedback = [edge + error for edge, error in zip(reference, errors)]
    lines = ["* detector and pump", *spice.header_lines(["bias", "vco_core", "pfd", "charge_pump", "loop_filter"])]
    lines += [f"Vsupply VDD 0 {vdd}",
              "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
              "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
              "Xpfd VDD 0 ref fb div_rstb UP UPB DN DNB ph_early ph_late pfd",
              "Xpump VDD 0 UP UPB DN DNB icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high pump_out "
              "vc_low vc_high charge_pump",
              "Vsense pump_out VCTRL 0",
              "Xfilter VCTRL 0 loop_filter"]

    # WIRE LOADS OF THE ANALOG TOP
    lines += ["Cw_ref ref 0 15f", "Cw_fb fb 0 15f", "Cw_up UP 0 4f", "Cw_upb UPB 0 4f", "Cw_dn DN 0 4f", "Cw_dnb DNB 0 4f",
              "Cw_vctrl VCTRL 0 25f", "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f", "Cw_iband iband_cp 0 15f",
              "Cw_ph_early ph_early 0 10f", "Cw_ph_late ph_late 0 10f"]

    # INPUTS
    # Both clocks see the same wire load, because a difference would show as phase offset.
    lines += spice.inverter_drives({"ref": inverse(clock(reference, vdd), vdd),
                                    "fb": inverse(clock(feedback, vdd, FEEDBACK_FALL), vdd),
                                    "div_rstb": f"PWL(0 {vdd} {RELEASE:g} {vdd} {RELEASE + EDGE:g} 0)"})
    levels = {**band_bits(band), **icp_bits(code), "ring_en": 1, "pump_en": 1, "preset": 0}
    lines += static_inputs(levels, vdd)
    lines += logic_loads(["ph_early", "ph_late", "vc_low", "vc_high"])

    probes = "v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(ph_early) v(ph_late) v(vctrl) i(vsense)"
    # The operating point fails at ss, 1.14 V and -40 C without a shunt. 1e15 ohm is a femtoampere a volt.
    # Gear lets the idle stretches between pulses take long steps, where the trapezoidal rule's ringing held them
    # near 100 ps, and reltol 1e-4 holds each cycle's charge within 0.03 fC of a run with tighter tolerances.
    lines += [f".ic v(VCTRL)={vctrl:.5f} v(xfilter.zero)={vctrl:.5f}", ".option method=gear trtol=1 reltol=1e-4 klu",
              ".option rshunt=1e15",
              ".control", f"tran 5p {stop:.6g} 0 {MAX_STEP:g}", f"wrdata detector.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines), reference


DETECTOR_COLUMNS = ["ref", "fb", "up", "upb", "dn", "dnb", "early", "late", "vctrl", "current"]


def detector_run(folder, name, vdd, band, vctrl, errors, code=ICP_CODE, spacing=PERIOD):
    stop = FIRST_EDGE + len(errors) * spacing
    deck, reference = detector_deck(vdd, band, vctrl, errors, stop, code, spacing)
    began = monotonic()
    spice.run(deck, folder, name)
    say(f"{name}: {len(errors)} cycles in {monotonic() - began:.0f} s")
    table = read_transient(Path(folder) / "detector.txt", 2 * len(DETECTOR_COLUMNS))
    wave = {column: table[:, 2 * index + 1] for index, column in enumerate(DETECTOR_COLUMNS)}
    return table[:, 0], wave, reference


def cycle_flags(seconds, wave, vdd, reference):
    """PH_EARLY and PH_LATE as the logic reads them, just before the reference edge after each cycle."""
    moments = [edge + PERIOD - 1e-9 for edge in reference]
    return levels_at(seconds, wave["early"], vdd, moments), levels_at(seconds, wave["late"], vdd, moments)


def edge_figures(seconds, wave, vdd, edge):
    """Pulse widths of UP and DN at a zero-error edge, and the skew of the four outputs' edges."""
    span = (edge - 0.5e-9, edge + 2e-9)
    starts, ends, widths = {}, {}, {}
    for port in ("up", "dn"):
        found = pulses(seconds, wave[port], vdd / 2, *span)
        if len(found) != 1:
            raise MeasurementError(f"{port}: {len(found)} pulses at the zero-error edge {edge:g} s")
        starts[port], ends[port] = found[0]
        widths[port] = ends[port] - starts[port]
    for port in ("upb", "dnb"):
        found = pulses(seconds, vdd - wave[port], vdd / 2, *span)
        if len(found) != 1:
            raise MeasurementError(f"{port}: {len(found)} pulses at the zero-error edge {edge:g} s")
        starts[port], ends[port] = found[0]
    skew = max(max(starts.values()) - min(starts.values()), max(ends.values()) - min(ends.values()))
    return widths["up"], widths["dn"], skew



# CHARGE PER CYCLE

def held_circuit(vdd, vctrl):
    """Includes, supply, bias, core and pump, with VCTRL held by a source that reads the pump's current."""
    return [*spice.header_lines(["bias", "vco_core", "charge_pump"]),
            f"Vsupply VDD 0 {vdd}", f"Vctrl VCTRL 0 {vctrl:.5f}",
            "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
            "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
            "Xpump VDD 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high VCTRL "
            "vc_low vc_high charge_pump",
            "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f"]


def held_deck(vdd, band, code, vctrl):
    """Bias, core and pump with VCTRL held by a source at one control voltage, UP held on, then DN."""
    lines = ["* pump currents with UP or DN held on", *held_circuit(vdd, vctrl)]
    levels = {**band_bits(band), **icp_bits(code), "ring_en": 1, "pump_en": 1, "preset": 0,
              "up": 1, "upb": 0, "dn": 0, "dnb": 1}
    lines += static_inputs(levels, vdd)
    lines += logic_loads(["vc_low", "vc_high"])
    changes = {"up": 0, "upb": 1, "dn": 1, "dnb": 0}
    control = ["op", "let held_up_a = i(vctrl)", f"print held_up_a >> {VALUES}",
               *[f"alter @v{name}[dc] = {0 if level else vdd}" for name, level in changes.items()],
               "op", "let held_down_a = -i(vctrl)", f"print held_down_a >> {VALUES}"]
    return "\n".join(lines + [".option rshunt=1e15", ".control", *control, ".endc", ".end", ""])


def held_currents(folder, vdd, band, code, vctrl):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = folder / VALUES
    values.unlink(missing_ok=True)
    spice.run(held_deck(vdd, band, code, vctrl), folder, "pump_held")
    found = spice.measures(values.read_text()) if values.is_file() else {}
    up, down = printed(found, ["held_up_a", "held_down_a"])
    if not (up > 0 and down > 0):
        raise MeasurementError(f"held currents up {up} and down {down} A are not both positive")
    return up, down


def charge_curve(vdd, folder, code, band, vctrl):
    """Charge per cycle against phase error (FB minus REF) from a transient of bias, core, detector, pump and
    filter, and the DC up and down currents at the same setting."""
    folder = Path(folder)
    up, down = held_currents(folder, vdd, band, code, vctrl)
    errors = [0.0] * CHARGE_LOCK_CYCLES + CHARGE_ERRORS
    seconds, wave, reference = detector_run(folder, "pump_charge", vdd, band, vctrl, errors, code, CHARGE_SPACING)
    charges = cycle_charges(seconds, wave["current"], reference, CHARGE_SPACING)[CHARGE_LOCK_CYCLES:]
    case = {error: CHARGE_LOCK_CYCLES + index for index, error in enumerate(CHARGE_ERRORS)}
    late, early = reference[case[1e-9]], reference[case[-1e-9]]
    up_on = turn_on_time(seconds, wave["current"], late - CYCLE_LEAD, up)
    down_on = turn_on_time(seconds, -wave["current"], early - CYCLE_LEAD, down)
    up_width, down_width, _ = edge_figures(seconds, wave, vdd, reference[case[0.0]])
    return dict(errors_s=[float(error) for error in CHARGE_ERRORS], charge_c=[float(charge) for charge in charges],
                up_a=float(up), down_a=float(down), code=int(code), band=int(band), vctrl_v=float(vctrl),
                turn_on_up_s=up_on, turn_on_down_s=down_on, reset_delay_s=float(min(up_width, down_width)))


# OSCILLATOR GAIN

def oscillator_deck(vdd, steps, stop):
    """Bias, ring, buffer and the divider's running first cell, band and control voltage stepped together."""
    lines = ["* oscillator steps for the spur's gain", *spice.header_lines(["bias", "vco_core", "vco_buffer", "div23"])]
    lines += [f"Vsupply VDD 0 {vdd}",
              "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
              "Xcore VDD 0 vctrl band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
              "Xbuffer VDD 0 OUTP OUTN clk_div clk_out vco_buffer",
              *spice.divider_input("clk_div", "div_rstb"),
              "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f", "Cw_clk_div clk_div 0 8f", "Cload clk_out 0 115f",
              # the pump's two input diodes, which carry the band current and the second bias output
              "Xiband_load iband_cp iband_cp VDD VDD sg13_lv_pmos w=160u l=4u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u",
              "Xibias_load ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u",
              "Rctrl vctrl_source vctrl 2k", "Cctrl vctrl 0 2p"]

    # RING START
    # The ring leaves its balanced operating point only on a rising edge of RING_EN, and the divider is held
    # until the ring runs, since a divider clocked at mid level has no operating point.
    start = OSCILLATOR_START - 1e-9
    ring_en = f"PWL(0 0 {start:.4e} 0 {start + EDGE:.4e} {vdd} {OSCILLATOR_START:.4e} {vdd} {OSCILLATOR_START + EDGE:.4e} 0)"
    release = f"PWL(0 {vdd} {OSCILLATOR_START:.4e} {vdd} {OSCILLATOR_START + EDGE:.4e} 0)"
    lines += spice.inverter_drives({"ring_en": ring_en, "div_rstb": release})

    # STEPS
    def begins(index):
        return 0.0 if index == 0 else OSCILLATOR_WARM_UP + index * OSCILLATOR_STEP

    for bit in range(4):
        points = []
        for index, (band, _) in enumerate(steps):
            level = 0 if (band >> bit) & 1 else vdd
            points += [f"{begins(index) + (EDGE if index else 0):.4e} {level}", f"{begins(index + 1):.4e} {level}"]
        lines += spice.inverter_drives({f"band{bit}": f"PWL({' '.join(points)})"})
    points = []
    for index, (_, vctrl) in enumerate(steps):
        points += [f"{begins(index) + (EDGE if index else 0):.4e} {vctrl}", f"{begins(index + 1):.4e} {vctrl}"]
    lines.append(f"Vctrl vctrl_source 0 PWL({' '.join(points)})")
    lines += [spice.TRANSIENT, ".control", f"tran 40p {stop:.4e}", "wrdata oscillator.txt v(clk_div)",
              ".endc", ".end", ""]
    return "\n".join(lines), [begins(index + 1) for index in range(len(steps))]


def oscillator_frequencies(folder, vdd, steps, name):
    stop = OSCILLATOR_WARM_UP + len(steps) * OSCILLATOR_STEP
    deck, ends = oscillator_deck(vdd, steps, stop)
    began = monotonic()
    spice.run(deck, folder, name)
    say(f"{name}: {stop * 1e9:.0f} ns in {monotonic() - began:.0f} s")
    table = read_transient(Path(folder) / "oscillator.txt", 2)
    return [frequency(table[:, 0], table[:, 1], vdd / 2, end - OSCILLATOR_WINDOW, end) for end in ends]


def gain_at_target(folder, vdd):
    """Two bands at two control voltages in one run. The band DAC is linear, so the band for 480 MHz, its gain
    and the control voltage for 480 MHz in it are interpolated by band code."""
    low_band, high_band = GAIN_BANDS
    steps = [(band, point) for band in GAIN_BANDS for point in GAIN_POINTS]
    found = oscillator_frequencies(folder, vdd, steps, "oscillator")
    span = GAIN_POINTS[1] - GAIN_POINTS[0]
    gains = [(found[1] - found[0]) / span, (found[3] - found[2]) / span]
    middles = [(found[0] + found[1]) / 2, (found[2] + found[3]) / 2]
    if min(gains) <= 0 or middles[1] <= middles[0]:
        raise MeasurementError(f"bands {low_band} and {high_band} give {[round(f / 1e6, 1) for f in found]} MHz at "
                               f"{GAIN_POINTS} V, which do not rise with control voltage and band")
    per_band = (middles[1] - middles[0]) / (high_band - low_band)
    band = int(np.clip(np.rint(low_band + (TARGET_HZ - middles[0]) / per_band), 0, BANDS - 1))
    share = (band - low_band) / (high_band - low_band)
    gain = gains[0] + share * (gains[1] - gains[0])
    middle = middles[0] + share * (middles[1] - middles[0])
    vctrl = float(np.clip(np.mean(GAIN_POINTS) + (TARGET_HZ - middle) / gain, *CONTROL_RANGE))
    say("oscillator: " + ", ".join(f"band {b} at {v} V {f / 1e6:.1f} MHz" for (b, v), f in zip(steps, found)))
    return band, vctrl, gain


# MODEL PARAMETERS

def measure(vdd, folder, icp_codes):
    """Pump, filter, comparators and detector at the caller's corner, as plain floats and lists."""
    folder = Path(folder)
    codes = sorted({int(code) for code in icp_codes})
    if not codes or any(not 0 <= code <= 7 for code in codes):
        raise MeasurementError(f"ICP codes must be 0 to 7, got {icp_codes}")
    first = int(icp_codes[0])
    sweeps = static(folder, vdd, MEASURE_BAND, codes, trips=True, bands=range(BANDS))

    # window, one cycle per error on each side, then a zero-error cycle for the reset delay
    errors = [sign * error for error in WINDOW_ERRORS for sign in (1, -1)] + [0.0]
    seconds, wave, reference = detector_run(folder, "pump_window", vdd, MEASURE_BAND, sweeps["vmid_v"], errors)
    early, late = cycle_flags(seconds, wave, vdd, reference)
    late_side = [(error, flag) for error, flag in zip(errors[:-1], late[:-1]) if error > 0]
    early_side = [(-error, flag) for error, flag in zip(errors[:-1], early[:-1]) if error < 0]
    wrong = [error for error, early_flag, late_flag in zip(errors, early, late)
             if (early_flag and error >= 0) or (late_flag and error <= 0)]
    if wrong:
        raise MeasurementError(f"a flag of the wrong side sets at errors {wrong} s")
    window_late = window_edge(*zip(*late_side))
    window_early = window_edge(*zip(*early_side))
    up_width, down_width, _ = edge_figures(seconds, wave, vdd, reference[-1])

    # charge per cycle at the point of the sweeps nearest VMID
    vctrl = min(CONTROL_POINTS, key=lambda point: abs(point - sweeps["vmid_v"]))
    charge = charge_curve(vdd, folder, first, MEASURE_BAND, vctrl)

    def per_band(code, key):
        return [[float(value) for value in sweeps["bands"][band, code][key]] for band in range(BANDS)]

    return dict(
        vdd=float(vdd), icp_codes=codes, vctrl_points_v=list(CONTROL_POINTS),
        up_a={code: per_band(code, "up") for code in codes},
        down_a={code: per_band(code, "down") for code in codes},
        iband_a=per_band(codes[0], "iband"),
        pump_leakage_a=float(sweeps["leak_a"]), filter_leakage_a=float(sweeps["filter_leak_a"]),
        window_late_s=window_late, window_early_s=window_early, window_s=(window_late + window_early) / 2,
        reset_delay_s=float(min(up_width, down_width)),
        vc_low_falling_v=sweeps["vc_low_falling_v"], vc_low_rising_v=sweeps["vc_low_rising_v"],
        vc_high_rising_v=sweeps["vc_high_rising_v"], vc_high_falling_v=sweeps["vc_high_falling_v"],
        vmid_v=float(sweeps["vmid_v"]),
        charge_errors_s=charge["errors_s"], charge_c=charge["charge_c"], charge_code=first,
        charge_band=MEASURE_BAND, charge_vctrl_v=float(vctrl),
        charge_up_a=charge["up_a"], charge_down_a=charge["down_a"],
        origins=dict(
            pump_up_a=f"DC sweeps of bias, vco_core and charge_pump at {vdd} V in every band",
            pump_down_a=f"DC sweeps of bias, vco_core and charge_pump at {vdd} V in every band",
            iband_a="current into IBAND_CP in the up sweeps of the first code, same run",
            pump_leakage_a="DC sweeps with PUMP_EN = 0 and UP and DN low, as DIV_RSTB = 0 holds them in standby, worst",
            filter_leakage_a="operating point of loop_filter at 0.82 V",
            detector_window_s="transient of pfd, charge_pump and loop_filter, errors of 0.5 to 1.5 ns in 0.2 ns steps",
            reset_delay_s="same transient, shorter of UP and DN at zero error",
            vc_low_v="comparator sweeps in 0.5 mV steps, both directions",
            vc_high_v="comparator sweeps in 0.5 mV steps, both directions",
            pump_charge_c=f"transient of bias, vco_core, pfd, charge_pump and loop_filter at code {first}, "
                          f"band {MEASURE_BAND} and {vctrl} V, one cycle per error, charge from the pump's current",
            pump_charge_dc_a="operating points of the same blocks with UP or DN held on",
        ),
    )


# SIGN-OFF FIGURES

def main():
    corner, settings = spice.corner()
    vdd = settings["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/pump/run"))
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    band, vctrl, gain = gain_at_target(folder, vdd)
    figures.update(band=band, vctrl_v=vctrl, gain_mhz_per_v=gain / 1e6)

    # LOCK, THEN THE FLAG CASES
    # FB rises with REF at every lock edge, since the kit inverters that drive them are alike and equally loaded.
    errors = [0.0] * LOCK_CYCLES + FLAG_CASES
    seconds, wave, reference = detector_run(folder, "pump_lock", vdd, band, vctrl, errors)
    first = LOCK_CYCLES - RIPPLE_CYCLES
    amplitude = fundamental(seconds, wave["vctrl"], reference[first] - 2e-9, PERIOD, RIPPLE_CYCLES)
    figures["ripple_uv"] = amplitude * 1e6
    figures["spur_dbc"] = spur_dbc(gain, amplitude, REFERENCE_HZ)

    up_width, down_width, skew = edge_figures(seconds, wave, vdd, reference[LOCK_CYCLES - 1])
    figures["reset_delay_ps"] = min(up_width, down_width) * 1e12
    figures["reset_delay_long_ps"] = max(up_width, down_width) * 1e12
    figures["skew_ps"] = skew * 1e12

    early, late = cycle_flags(seconds, wave, vdd, reference)
    case = {error: index for index, error in enumerate(errors) if index >= LOCK_CYCLES}
    figures["flag_late"] = int(late[case[1.5e-9]] == 1 and early[case[1.5e-9]] == 0)
    figures["flag_early"] = int(early[case[-1.5e-9]] == 1 and late[case[-1.5e-9]] == 0)
    figures["flag_false"] = sum(early[index] + late[index] for index, error in enumerate(errors) if abs(error) < 1e-9)

    # PUMP AT THE LOW SUPPLY, LEAKAGE AT THE CORNER'S
    low = static(folder, LOW_SUPPLY, band, BENCH_ICP_CODES)
    inside = [(CONTROL_RANGE[0] <= point <= CONTROL_RANGE[1]) for point in CONTROL_POINTS]
    figures["mismatch_pct"] = max(mismatch_pct(low["up"][code][inside], low["down"][code][inside])
                                  for code in BENCH_ICP_CODES)
    figures["up_ua"] = float(np.mean(low["up"][ICP_CODE])) * 1e6
    corner_supply = static(folder, vdd, band, [ICP_CODE])
    figures["leak_na"] = corner_supply["leak_a"] * 1e9
    figures["leak_high_na"] = corner_supply["leak_high_a"] * 1e9
    figures["filter_leak_na"] = corner_supply["filter_leak_a"] * 1e9
    figures["ratio_pct"] = corner_supply["ratio"] * 100

    # CHARGE PER CYCLE
    charge = charge_curve(vdd, folder, ICP_CODE, band, vctrl)
    slopes = charge_slopes(charge["errors_s"], charge["charge_c"], charge["up_a"], charge["down_a"])
    figures["slope_min_pct"] = min(slopes)
    figures["slope_max_pct"] = max(slopes)
    figures["turn_on_ps"] = max(charge["turn_on_up_s"], charge["turn_on_down_s"]) * 1e12
    figures["charge_zero_fc"] = charge["charge_c"][CHARGE_ERRORS.index(0.0)] * 1e15

    print(f"run: pump bench at {corner}, {spice.core_view()}, other blocks schematic with estimated wire loads, decks in {folder}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
