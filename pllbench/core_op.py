import argparse
import math
import os
import re
import sys
from pathlib import Path

from pllbench import measure, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco/core_op"))
SUPPLIES = [1.14, 1.20, 1.26]

# Devices meant to saturate, with the kit model each one uses
SATURATED = {
    "amp1_tail": "n", "amp1_plus": "n", "amp1_minus": "n", "amp1_output": "p", "amp1_tail_source": "p",
    "mp1": "p", "replica_tail": "n", "replica_pair": "n", "sense_base": "n",
    "amp2_tail": "n", "amp2_plus": "n", "amp2_minus": "n", "amp2_load_minus": "p",
    "swing_tail": "n", "swing_pair": "n",
    "bias_diode": "n", "tune": "n", "fold_input": "p", "fold_common_gate": "p", "fold_cascode": "n", "fold_sink": "n",
    "fold_copy": "p", "fold_copy_cascode": "p", "fold_return": "n", "dac_bit3": "n", "dac_cascode": "n",
    "tail1": "n", "pair1a": "n",
}
TRIODE = {"load1a": "p", "swing_load": "p"}
REFERENCE = "reference_diode"
SCHEMATIC = spice.ROOT / "analog/vco_core.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

START = 40e-9
SETTLE = 25e-9
EDGE = 100e-12
CYCLES = 12
STEPS = 40


def deck(core, supply, band, vctrl, held):
    """bias and vco_core at their operating point, the ring balanced, the pump reference into a PMOS diode."""
    cells = spice.header_lines(["bias", "vco_core"])
    if core:
        cells = [line for line in cells if "vco_core.spice" not in line] + [f'.include "{core}"']
    lines = ["* core operating point", *cells, f"Vsupply VDD 0 {supply}", f"Vcontrol VCTRL 0 {vctrl}"]
    levels = {"ring_en": 1}
    for bit in range(4):
        levels[f"band{bit}"] = (band >> bit) & 1
    lines += spice.inverter_drives({port: 0 if level else supply for port, level in levels.items()})
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
        "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Xpump_bias ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
    ]
    lines += held
    lines += [".control", "op"]
    text = Path(core or SCHEMATIC).read_text()
    names = instances(SCHEMATIC.read_text(), text)

    # Ask only for devices and nodes that the netlist has, since a missing name is an ngspice error
    for name, kind in {**SATURATED, **TRIODE, REFERENCE: "p"}.items():
        if name not in names:
            continue
        for quantity in ("vds", "vdss", "ids"):
            lines.append(f"echo {name}.{quantity} = $&@n.xcore.x{names[name]}.nsg13_lv_{kind}mos[{quantity}]")
    for node in ("v1", "v3", "v4", "v5", "v2", "vbias", "vload", "fold", "fold_gate", "dac_sum"):
        if not re.search(rf"\s{node}\s", text):
            continue
        lines.append(f"echo node.{node} = $&v(xcore.{node})")
    lines += ["echo node.iband_cp = $&@n.xpump_diode.nsg13_lv_pmos[ids]", ".endc", ".end", ""]
    return "\n".join(lines)


def mos_devices(text):
    """Model, gate, bulk, the set of drain and source, and total width of each kit MOS instance, by name."""
    found = {}
    for line in text.lower().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] != "x" or not any(word.startswith("sg13_lv_") for word in words):
            continue
        try:
            if not words[5].startswith("sg13_lv_"):
                raise ValueError
            parameters = dict(word.split("=", 1) for word in words[6:])
            width = number(parameters["w"]) * int(parameters.get("m", "1"))
        except (IndexError, KeyError, ValueError):
            raise measure.MeasurementError(f"unparsed MOS line: {line}") from None
        found[words[0][1:]] = (words[5], words[2], words[4], frozenset((words[1], words[3])), width)
    return found


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def ports(text):
    found = re.search(r"^\.subckt\s+vco_core\s+(.*)$", text.lower(), re.M)
    if not found:
        raise measure.MeasurementError("no .subckt vco_core line")
    return found.group(1).split()


def instances(schematic_text, text):
    """Instance name in a vco_core netlist of each schematic device that the run reads, matched on model, gate,
    bulk, drain and source in either order, and among several on total width, since Magic numbers its instances."""
    if ports(text) != ports(schematic_text):
        raise measure.MeasurementError("vco_core ports differ from the schematic's")
    schematic = mos_devices(schematic_text)
    netlist = mos_devices(text)
    found = {}
    for name in [*SATURATED, *TRIODE, REFERENCE]:
        if name not in schematic:
            continue
        model, gate, bulk, ends, width = schematic[name]
        matches = [other for other, device in netlist.items() if device[:4] == (model, gate, bulk, ends)]
        if len(matches) > 1:
            matches = [other for other in matches if math.isclose(netlist[other][4], width, rel_tol=1e-6)]
        if len(matches) != 1:
            raise measure.MeasurementError(f"{name}: {len(matches)} instances in the core match it, not one")
        found[name] = matches[0]
    return found


def operating_point(core, supply, band, vctrl, held=()):
    name = f"op_{band}_{vctrl:.3f}_{supply:.2f}".replace(".", "p")
    text = spice.run(deck(core, supply, band, vctrl, list(held)), FOLDER, name)
    values = {}
    for match in re.finditer(r"^(\w+)\.(\w+) = (\S+)", text, re.M):
        try:
            values[(match.group(1), match.group(2))] = float(match.group(3))
        except ValueError:
            continue
    if (REFERENCE, "ids") not in values:
        raise measure.MeasurementError(f"{name}: no reference current in the log")
    return values


def transient(core, supply, settings, held=(), name="core_run", source=None):
    """Fixed-supply staircase over (band, control) settings on bias, core and buffer, mean frequency of each."""
    cells = spice.header_lines(["bias", "vco_core", "vco_buffer"])
    if core:
        cells = [line for line in cells if "vco_core.spice" not in line] + [f'.include "{core}"']
    clock = START
    control = [(0.0, settings[0][1])]
    bits = [[(0.0, supply - supply * ((settings[0][0] >> bit) & 1))] for bit in range(4)]
    windows = []
    for band, vctrl, guess in settings:
        for bit in range(4):
            level = supply - supply * ((band >> bit) & 1)
            bits[bit] += [(clock, bits[bit][-1][1]), (clock + EDGE, level)]
        control += [(clock, control[-1][1]), (clock + EDGE, vctrl)]
        window = CYCLES / guess
        windows.append((clock + SETTLE, clock + SETTLE + window))
        clock += SETTLE + window
    pulse = f"PWL(0 0 1n 0 1.1n {supply} 2n {supply} 2.1n 0)"
    lines = ["* core frequencies", *cells, f"Vsupply VDD 0 {source or supply}", f"Vcontrol VCTRL 0 {pwl(control)}"]
    lines += spice.inverter_drives({"ring_en": pulse, **{f"band{bit}": pwl(bits[bit]) for bit in range(4)}})
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
        "Xbuffer VDD 0 OUTP OUTN clk_div clk_out vco_buffer",
        "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Xpump_bias ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Cclk_out clk_out 0 100f", "Cclk_div clk_div 0 20f",
    ]
    lines += held
    step = 1 / (max(guess for _, _, guess in settings) * STEPS)
    lines += [spice.TRANSIENT, ".control", "save v(OUTP) v(OUTN)", f"tran {step:.4g} {clock:.6g} 0 {step:.4g}",
              "let vdiff = v(OUTP) - v(OUTN)", f"wrdata {name}.txt vdiff", ".endc", ".end", ""]
    spice.run("\n".join(lines), FOLDER, name)
    table = measure.read_table(FOLDER / f"{name}.txt", 2)
    return [measure.frequency(table[:, 0], table[:, 1], 0.0, start, stop) for start, stop in windows]


def signed_slope(supplies, frequencies):
    """Relative frequency change over relative supply change between two points, with its sign."""
    if min(frequencies) <= 0:
        raise measure.MeasurementError("every frequency must be positive")
    middle_frequency = sum(frequencies) / 2
    middle_supply = sum(supplies) / 2
    return (frequencies[1] - frequencies[0]) / middle_frequency / ((supplies[1] - supplies[0]) / middle_supply)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def margins(values):
    """Vds - Vdsat of each device that the operating point reports, in volts."""
    found = {}
    for name in {**SATURATED, **TRIODE}:
        if (name, "vds") in values and (name, "vdss") in values:
            found[name] = abs(values[(name, "vds")]) - abs(values[(name, "vdss")])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", default="")
    parser.add_argument("--band", type=int, default=15)
    parser.add_argument("--vctrl", type=float, default=0.91)
    parser.add_argument("--curves", nargs=2, type=float, metavar=("LOW", "HIGH"))
    parser.add_argument("--static", nargs="*", metavar="BAND:VCTRL:MHZ")
    parser.add_argument("--hold", action="store_true")
    arguments = parser.parse_args()
    name, settings = spice.corner()

    # BAND ENDS AT THE WINDOW EDGES
    if arguments.curves:
        low, high = arguments.curves
        points = [(band, vctrl, 200e6 + 25e6 * band) for band in (0, 1, 7, 8, 14, 15) for vctrl in (low, high)]
        found = transient(arguments.core, settings["vdd"], points, name="core_curves")
        table = {(band, vctrl): value / 1e6 for (band, vctrl, _), value in zip(points, found)}
        for band in (0, 1, 7, 8, 14, 15):
            print(f"band {band:2d}: {table[(band, low)]:.1f} to {table[(band, high)]:.1f} MHz, "
                  f"gain {(table[(band, high)] - table[(band, low)]) / (high - low):.0f} MHz/V")
        for lower in (0, 7, 14):
            step = table[(lower + 1, low)] - table[(lower, low)]
            span = min(table[(band, high)] - table[(band, low)] for band in (lower, lower + 1))
            print(f"step {lower}->{lower + 1} {step:.1f} MHz, {step / span:.2f} of the narrower span")
        return 0

    # STATIC SLOPE, ONE CONTROLLER HELD IF ASKED
    if arguments.static is not None:
        points = []
        for text in arguments.static:
            band, vctrl, guess = text.split(":")
            points.append((int(band), float(vctrl), float(guess) * 1e6))
        cases = {"none": []}
        if arguments.hold:
            nominal = operating_point(arguments.core, 1.20, points[0][0], points[0][1])
            cases["current"] = [f"Vhold_bias xcore.vbias 0 {nominal[('node', 'vbias')]:.6f}"]
            # Hold the load gates at their nominal drive below VDD, since a fixed V_load would stop the ring at 1.26 V
            cases["swing"] = [f"Vhold_load VDD xcore.vload {1.20 - nominal[('node', 'vload')]:.6f}"]
        for case, held in cases.items():
            runs = [transient(arguments.core, supply, points, held, f"core_static_{case}_{supply:.2f}") for supply in SUPPLIES]
            for index, (band, vctrl, _) in enumerate(points):
                frequencies = [run[index] for run in runs]
                slopes = [signed_slope(SUPPLIES[k:k + 2], frequencies[k:k + 2]) for k in range(len(SUPPLIES) - 1)]
                print(f"held {case:7s} band {band} at {vctrl:.3f} V: {frequencies[1] / 1e6:.1f} MHz, static "
                      + " and ".join(f"{slope:+.3f}" for slope in slopes) + " %/%")
        return 0

    # REFERENCE CURRENT AGAINST SUPPLY
    points = {supply: operating_point(arguments.core, supply, arguments.band, arguments.vctrl) for supply in SUPPLIES}
    currents = [abs(points[supply][(REFERENCE, "ids")]) for supply in SUPPLIES]
    for supply, current in zip(SUPPLIES, currents):
        print(f"reference_ua_{supply:.2f} = {current * 1e6:.3f}")
    print(f"reference_change_pct = {100 * (currents[-1] - currents[0]) / currents[1]:.3f}")
    print(f"iband_cp_ua = {abs(points[1.20][('node', 'iband_cp')]) * 1e6:.3f}")

    # MARGINS AT THE LOW SUPPLY
    for device, margin in sorted(margins(points[1.14]).items()):
        current = abs(points[1.14].get((device, "ids"), 0.0))
        print(f"margin_{device}_mv = {margin * 1e3:.1f}   ({current * 1e6:.2f} uA)")
    for device in ("bias_diode", "dac_bit3", "dac_cascode", "tune", "fold_input", "fold_copy", "fold_return", "mp1"):
        values = [abs(points[supply].get((device, "ids"), 0.0)) * 1e6 for supply in SUPPLIES]
        print(f"{name} {device} uA: " + " ".join(f"{value:.3f}" for value in values), file=sys.stderr)
    for supply in SUPPLIES:
        nodes = " ".join(f"{key[1]} {value:.4f}" for key, value in points[supply].items() if key[0] == "node")
        print(f"{name} {supply:.2f} V: {nodes}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"core_op: {error}", file=sys.stderr)
        sys.exit(1)
