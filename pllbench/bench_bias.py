import os
import sys
from pathlib import Path

import numpy as np

from pllbench import spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_bias"))

# The test resistor has the ladder's total length, so I_REF x R reads in volts at the top tap.
TEST_RESISTOR = "rppd w=1u l=359.77u"
LOAD = "sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u"
SUPPLY_LOW, SUPPLY_HIGH = 1.14, 1.26
RAMP = 1e-6
SLOW_RAMP = 100e-6
AFTER_RAMP = 5e-6
TIME_POINTS = 2000
TOLERANCE = 0.05
STATIC = ["i(vm_vco)", "i(vm_cp)", "v(vmid)", "v(vref_low)", "v(vref_high)", "i(vr_test)", "i(vsupply)"]


def circuit(supply, cp_load=None):
    """The block, a diode NMOS on each current output and 20 fF of wire on each reference."""
    if cp_load is None:
        cp_load = ["Vm_cp IBIAS_CP cp_in 0", f"Xload_cp cp_in cp_in 0 0 {LOAD}"]
    return [
        supply,
        "Xbias VDD 0 IBIAS_VCO IBIAS_CP VMID VREF_LOW VREF_HIGH bias",
        "Vm_vco IBIAS_VCO vco_in 0",
        f"Xload_vco vco_in vco_in 0 0 {LOAD}",
        *cp_load,
        "Cmid VMID 0 20f",
        "Clow VREF_LOW 0 20f",
        "Chigh VREF_HIGH 0 20f",
    ]


def simulate(name, body, control):
    """Run one deck after removing its old wrdata files, so that a silent failure cannot reuse them."""
    for stale in FOLDER.glob(f"{name}*.txt"):
        stale.unlink()
    lines = [f"* {name}", *spice.header_lines(["bias"]), *body, ".control", *control, ".endc", ".end", ""]
    spice.run("\n".join(lines), FOLDER, name)


def table(name, columns):
    """A wrdata file as {column: values}, with the swept variable under "x"."""
    data = np.loadtxt(FOLDER / name, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise spice.SimulationError(f"{name} is short or malformed")
    values = {column: data[:, 2 * index + 1] for index, column in enumerate(columns)}
    values["x"] = data[:, 0]
    return values


def at(sweep, point, column):
    return float(np.interp(point, sweep["x"], sweep[column]))


def static_sweeps(vdd):
    body = circuit(f"Vsupply VDD 0 {vdd}") + [f"Xr_test rtest 0 0 {TEST_RESISTOR}", "Vr_test rtest 0 1"]
    control = [
        "dc temp -40 125 1",
        "wrdata bias_static_temperature.txt " + " ".join(STATIC),
        f"dc vsupply {SUPPLY_LOW} {SUPPLY_HIGH} 0.01",
        "wrdata bias_static_supply.txt " + " ".join(STATIC),
    ]
    simulate("bias_static", body, control)
    return table("bias_static_temperature.txt", STATIC), table("bias_static_supply.txt", STATIC)


def compliance(vdd):
    """IBIAS_CP held by a source swept over the receiving node's range."""
    body = circuit(f"Vsupply VDD 0 {vdd}", ["Vforce IBIAS_CP 0 0.65"])
    simulate("bias_compliance", body, ["dc vforce 0.4 0.9 0.01", "wrdata bias_compliance.txt i(vforce)"])
    return table("bias_compliance.txt", ["i(vforce)"])


def ramp_up(vdd, ramp, name):
    """Supply ramped from 0 V, I_REF read at the VCO output."""
    stop = ramp + AFTER_RAMP
    step = stop / TIME_POINTS
    body = circuit(f"Vsupply VDD 0 PWL(0 0 {ramp:g} {vdd})")
    control = ["option method=trap", f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}.txt i(vm_vco) v(xbias.start)"]
    simulate(name, body, control)
    return table(f"{name}.txt", ["i(vm_vco)", "v(xbias.start)"])


def settling(wave, ramp):
    """Time from the end of the ramp until I_REF stays within 5% of its final value, and that value."""
    time, current = wave["x"], wave["i(vm_vco)"]
    final = float(np.mean(current[time > 0.95 * time[-1]]))
    if final < 1e-6:
        return float("inf"), final
    outside = np.nonzero(np.abs(current - final) > TOLERANCE * final)[0]
    if len(outside) == 0:
        return 0.0, final
    last = min(outside[-1] + 1, len(time) - 1)
    return max(float(time[last]) - ramp, 0.0), final


def main():
    _, settings = spice.corner()
    vdd, temp = settings["vdd"], settings["temp"]
    figures = {}

    # START-UP
    wave = ramp_up(vdd, RAMP, "bias_ramp")
    settle, final = settling(wave, RAMP)
    figures["settle_us"] = settle * 1e6
    figures["ramp_iref_ua"] = final * 1e6
    figures["start_node_v"] = float(wave["v(xbias.start)"][-1])
    wave = ramp_up(vdd, SLOW_RAMP, "bias_slow_ramp")
    settle, final = settling(wave, SLOW_RAMP)
    figures["slow_ramp_settle_us"] = settle * 1e6
    figures["slow_ramp_iref_ua"] = final * 1e6

    # OPERATING POINT
    temperature, supply = static_sweeps(vdd)
    figures["iref_ua"] = at(temperature, temp, "i(vm_vco)") * 1e6
    figures["icp_ua"] = at(temperature, temp, "i(vm_cp)") * 1e6
    for port in ["vmid", "vref_low", "vref_high"]:
        figures[port] = at(temperature, temp, f"v({port})")
    figures["idd_ua"] = -at(temperature, temp, "i(vsupply)") * 1e6

    # TEMPERATURE
    product = -temperature["i(vm_vco)"] / temperature["i(vr_test)"]
    for point in [-40, 27, 125]:
        label = f"m{-point}c" if point < 0 else f"{point}c"
        figures[f"iref_ua_{label}"] = at(temperature, point, "i(vm_vco)") * 1e6
        figures[f"iref_r_v_{label}"] = float(np.interp(point, temperature["x"], product))
    figures["iref_r_flatness_pct"] = 100 * (product.max() - product.min()) / figures["iref_r_v_27c"]
    figures["vmid_span_mv"] = 1e3 * (temperature["v(vmid)"].max() - temperature["v(vmid)"].min())

    # SUPPLY
    low, high = supply["i(vm_vco)"][0], supply["i(vm_vco)"][-1]
    relative_supply = (SUPPLY_HIGH - SUPPLY_LOW) / (0.5 * (SUPPLY_HIGH + SUPPLY_LOW))
    figures["iref_supply_pct"] = (high - low) / (0.5 * (high + low)) / relative_supply
    figures["vmid_supply_mv"] = 1e3 * (supply["v(vmid)"][-1] - supply["v(vmid)"][0])

    # OUTPUT COMPLIANCE
    forced = np.abs(compliance(vdd)["i(vforce)"])
    figures["iout_compliance_pct"] = 100 * (forced.max() - forced.min()) / forced.max()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
