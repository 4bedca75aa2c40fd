import os
import sys
from pathlib import Path

import numpy as np

from pllbench import measure, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_bias"))

# The test resistor has the ladder's total length, so I_REF x R reads in volts at the top tap.
TEST_RESISTOR = "rppd w=1u l=361u"
TEMPERATURES = (-40, 125)
SUPPLY_LOW, SUPPLY_HIGH = 1.14, 1.26
RAMP = 1e-6
AFTER_RAMP = 4e-6
TIME_POINTS = 1000
TOLERANCE = 0.05
STATIC = ["i(vm_vco)", "i(vm_cp)", "v(vmid)", "v(vref_low)", "v(vref_high)", "i(vr_test)", "i(vsupply)"]


# DECK PARTS

def loads():
    """Each output into the devices and wire that it drives in the analog top."""
    return [
        # ring bias input: enable switch, diode and the DAC gates it mirrors into
        "Vm_vco IBIAS_VCO vco_in 0",
        "Xring_switch vco_in VDD ring_diode 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Xring_diode ring_diode ring_diode 0 0 sg13_lv_nmos w=4u l=1u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "Xring_gates 0 ring_diode 0 0 sg13_lv_nmos w=52u l=1u ng=52 as=7.54p ad=7.54p ps=67.08u pd=67.08u",
        "Cw_ibias_vco IBIAS_VCO 0 10f",

        # pump bias input: diode and the tails and sinks it mirrors into
        "Vm_cp IBIAS_CP cp_in 0",
        "Xpump_diode cp_in cp_in 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "Xpump_gates 0 cp_in 0 0 sg13_lv_nmos w=18u l=4u ng=5 as=2.61p ad=2.61p ps=22.32u pd=22.32u",
        "Cw_ibias_cp IBIAS_CP 0 15f",

        # window comparators' inputs and the preset switches
        "Xlow_gate 0 VREF_LOW 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=2.9p ad=2.9p ps=21.16u pd=21.16u",
        "Xhigh_gate 0 VREF_HIGH 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=2.9p ad=2.9p ps=21.16u pd=21.16u",
        "Xmid_n 0 VMID 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u",
        "Xmid_p VDD VMID VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Cw_vmid VMID 0 15f",
        "Cw_vref_low VREF_LOW 0 15f",
        "Cw_vref_high VREF_HIGH 0 15f",
    ]


def simulate(name, body, control, columns, folder):
    """Run one deck and read its wrdata file as {column: values}, with the swept variable under "x"."""
    folder = Path(folder)
    for stale in folder.glob(f"{name}*.txt"):
        stale.unlink()
    lines = [f"* {name}", *spice.header_lines(["bias"]),
             "Xbias VDD 0 IBIAS_VCO IBIAS_CP VMID VREF_LOW VREF_HIGH bias", *loads(), *body,
             ".control", *control, f"wrdata {name}.txt {' '.join(columns)}", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, name)
    table = measure.read_table(folder / f"{name}.txt", 2 * len(columns))
    values = {column: table[:, 2 * index + 1] for index, column in enumerate(columns)}
    values["x"] = table[:, 0]
    return values


# START-UP

def settling(time, current, ramp):
    """Time from the end of the ramp until the current stays within 5% of its final value."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise measure.MeasurementError("time and current must be 1-D of one length, at least 3 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise measure.MeasurementError("the waveform holds nan or inf")
    if ramp >= time[-1]:
        raise measure.MeasurementError(f"the run ends at {time[-1]:g} s, before the ramp ends at {ramp:g} s")
    tail = time >= time[-1] - 0.05 * (time[-1] - ramp)
    final = float(np.mean(current[tail]))
    if final <= 0:
        raise measure.MeasurementError(f"the final current is {final:g} A, the reference has not started")
    outside = np.flatnonzero(np.abs(current - final) > TOLERANCE * final)
    if outside.size == 0:
        return 0.0
    last = min(outside[-1] + 1, time.size - 1)
    settle = max(float(time[last]) - ramp, 0.0)

    # A final value read from a current that is still moving would make any settling time look short.
    if settle > 0.5 * (time[-1] - ramp):
        raise measure.MeasurementError(f"the current has not settled in the first half of the {time[-1] - ramp:g} s after the ramp")
    return settle


def ramp_up(vdd, temperature, folder):
    """Supply ramped from 0 V in 1 us at the given temperature; I_REF read at the ring's input."""
    stop = RAMP + AFTER_RAMP
    step = stop / TIME_POINTS
    control = ["option method=trap", f"option temp={temperature}", f"tran {step:g} {stop:g} 0 {step:g}"]
    name = f"bias_ramp_{'m' if temperature < 0 else ''}{abs(temperature):g}c"
    wave = simulate(name, [f"Vsupply VDD 0 PWL(0 0 {RAMP:g} {vdd})"], control, ["i(vm_vco)"], folder)
    return wave["x"], wave["i(vm_vco)"]


def settling_us(vdd, folder):
    """Start-up settling at the corner's own temperature, in us."""
    _, settings = spice.corner()
    time, current = ramp_up(vdd, settings["temp"], folder)
    return 1e6 * settling(time, current, RAMP)


# OPERATING POINT

def static_sweeps(vdd, folder):
    body = [f"Vsupply VDD 0 {vdd}", f"Xr_test rtest 0 0 {TEST_RESISTOR}", "Vr_test rtest 0 1"]
    columns = STATIC
    temperature = simulate("bias_temperature", body, ["dc temp -40 125 5"], columns, folder)
    supply = simulate("bias_supply", body, [f"dc vsupply {SUPPLY_LOW} {SUPPLY_HIGH} 0.02"], columns, folder)
    return temperature, supply


def at(sweep, point, column):
    return float(np.interp(point, sweep["x"], sweep[column]))


def figures(vdd, temp, folder):
    results = {}

    # START-UP
    settles = {}
    for temperature in TEMPERATURES:
        time, current = ramp_up(vdd, temperature, folder)
        settles[temperature] = 1e6 * settling(time, current, RAMP)
    results["settle_us_m40c"] = settles[-40]
    results["settle_us_125c"] = settles[125]
    results["settle_us"] = measure.worst(list(settles.values()), "max")

    # OPERATING POINT
    temperature, supply = static_sweeps(vdd, folder)
    results["iref_ua"] = at(temperature, temp, "i(vm_vco)") * 1e6
    results["icp_ua"] = at(temperature, temp, "i(vm_cp)") * 1e6
    for port in ["vmid", "vref_low", "vref_high"]:
        results[f"{port}_v"] = at(temperature, temp, f"v({port})")
    results["idd_ua"] = -at(temperature, temp, "i(vsupply)") * 1e6

    # TEMPERATURE
    product = -temperature["i(vm_vco)"] / temperature["i(vr_test)"]
    results["iref_r_flatness_pct"] = 100 * np.ptp(product) / float(np.mean(product))
    results["vmid_temperature_mv"] = 1e3 * np.ptp(temperature["v(vmid)"])

    # SUPPLY
    low, high = supply["i(vm_vco)"][0], supply["i(vm_vco)"][-1]
    relative_supply = (SUPPLY_HIGH - SUPPLY_LOW) / (0.5 * (SUPPLY_HIGH + SUPPLY_LOW))
    results["iref_supply_pct"] = (high - low) / (0.5 * (high + low)) / relative_supply
    results["vmid_supply_mv"] = 1e3 * (supply["v(vmid)"][-1] - supply["v(vmid)"][0])
    return results


def main():
    _, settings = spice.corner()
    try:
        results = figures(settings["vdd"], settings["temp"], FOLDER)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
