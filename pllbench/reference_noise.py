import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from pllbench import core_op, measure, noise, spice
from pllmodel import noise as phase_noise
from pllmodel.parameters import ParameterError, Parameters, accepted_icp_codes

FOLDER = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "reference_noise"))
RESULTS_FILE = "reference_noise.json"
RAW_FILE = "contributions.raw"
SCHEMATIC = spice.ROOT / "analog" / "vco_core.spice"

# The deck's total and the sum of its device contributions, and the static bench's total and this run's, must
# agree this closely.
AGREEMENT = 0.01

GROUPS = ("bias_block", "reference_path", "pump", "other")

# Devices of vco_core between IBIAS_VCO and VCTRL on one side and the ring's tail gate on the other
REFERENCE_PATH = (
    "cascode_resistor", "bias_switch", "bias_diode", "bias_off",
    "dac_bit0", "dac_bit1", "dac_bit2", "dac_bit3", "dac_switch0", "dac_switch1", "dac_switch2", "dac_switch3",
    "tune", "tune_degeneration",
    "fold_resistor", "fold_bias_diode", "fold_bias_sink", "fold_input", "fold_common_gate", "fold_cascode",
    "fold_sink", "fold_copy", "fold_copy_cascode", "fold_return_sink", "fold_return_diode", "fold_return",
    "fold_off", "fold_gate_off",
    "reference_diode", "mp1", "amp1_tail_source", "amp1_tail_diode",
    "amp1_tail", "amp1_plus", "amp1_minus", "amp1_load_plus", "amp1_load_minus", "amp1_output", "bias_master",
    "vbias_off",
    "replica_pair", "replica_tail", "sense_base", "sense_bit0", "sense_switch0", "sense_bit1", "sense_switch1",
    "sense_bit2", "sense_switch2", "sense_bit3", "sense_switch3", "v3_cap",
)

CELLS = {"xbias": "bias_block", "xpump": "pump"}


def say(text):
    print(text, file=sys.stderr)


# RAW FILE

def read_raw(text):
    """Names and columns of a real ASCII rawfile with one plot, as ({name: [columns]}, points)."""
    lines = text.splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise measure.MeasurementError("the rawfile has no Variables line")
    if header.get("Flags") != "real":
        raise measure.MeasurementError(f"the rawfile's flags are {header.get('Flags')!r}, not real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasurementError("the rawfile does not give its numbers of variables and points") from None

    names = []
    for position, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split("\t")
        if len(fields) < 4 or fields[0] != "" or fields[1] != str(position):
            raise measure.MeasurementError(f"unparsed rawfile variable line: {line!r}")
        names.append(fields[2])
    if len(names) != count or lines[index + 1 + count] != "Values:":
        raise measure.MeasurementError("the rawfile's variable list does not end where its count says")

    try:
        words = np.array([float(word) for word in " ".join(lines[index + 2 + count:]).split()])
    except ValueError as error:
        raise measure.MeasurementError(f"unparsed rawfile value: {error}") from None
    if words.size != points * (count + 1):
        raise measure.MeasurementError(f"the rawfile holds {words.size} numbers, not {points} points of {count}")
    table = words.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)):
        raise measure.MeasurementError("the rawfile's point numbers are out of order")
    columns = {}
    for position, name in enumerate(names):
        columns.setdefault(name, []).append(table[:, position + 1])
    return columns, points


def device_vectors(names):
    """The names that hold one device's whole contribution. ngspice names each of a device's own sources by adding
    an underscore and the source to the device's name."""
    contributions = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = set(contributions)
    found = []
    for name in contributions:
        cut = name.rfind("_")
        while cut > len("onoise_") and name[:cut] not in totals:
            cut = name.rfind("_", 0, cut)
        if cut <= len("onoise_"):
            found.append(name)
    return found


# NAMES

def passives(text):
    """Model, ends and size of each kit rppd and cap_cmim instance, by name without its leading x: the length of a
    resistor, the area of a capacitor."""
    found = {}
    for line in text.lower().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] != "x":
            continue
        model = next((word for word in words[3:5] if word in ("rppd", "cap_cmim")), None)
        if model is None:
            continue
        try:
            parameters = dict(word.split("=", 1) for word in words[words.index(model) + 1:])
            size = core_op.number(parameters["l"])
            if model == "cap_cmim":
                size *= core_op.number(parameters["w"])
        except (KeyError, ValueError):
            raise measure.MeasurementError(f"unparsed {model} line: {line}") from None
        found[words[0][1:]] = (model, words[1], words[2], size)
    return found


def schematic_nodes(text):
    nodes = set(core_op.ports(text))
    for line in text.lower().splitlines():
        words = line.split()
        if words and words[0][0] == "x":
            nodes.update(word for word in words[1:] if "=" not in word)
    return nodes


def core_names(schematic_text, text):
    """The schematic name of each MOS, rppd and cap_cmim instance of a vco_core netlist, by instance name without its
    leading x. Magic numbers the extracted instances, so a MOS is matched on model, gate, bulk and its drain and
    source in either order, and among several on total width. An rppd drawn as a chain of segments is matched on
    the two schematic nodes at its ends, a cap_cmim on its own. Dummies, with every terminal on one net, keep their
    own names."""
    if core_op.ports(text) != core_op.ports(schematic_text):
        raise measure.MeasurementError("vco_core ports differ from the schematic's")
    names = {}

    # MOS
    schematic = core_op.mos_devices(schematic_text)
    widths = {name: 0.0 for name in schematic}
    for instance, (model, gate, bulk, ends, width) in core_op.mos_devices(text).items():
        matches = [name for name, device in schematic.items() if device[:4] == (model, gate, bulk, ends)]
        if len(matches) > 1:
            matches = [name for name in matches if math.isclose(schematic[name][4], width, rel_tol=1e-3)]
        if not matches and len(ends | {gate, bulk}) == 1:
            names[instance] = f"dummy_{instance}"
            continue
        if len(matches) != 1:
            raise measure.MeasurementError(f"MOS {instance}: {len(matches)} schematic devices match it, not one")
        names[instance] = matches[0]
        widths[matches[0]] += width
    for name, width in widths.items():
        if not math.isclose(width, schematic[name][4], rel_tol=1e-3):
            raise measure.MeasurementError(f"{name}: {width * 1e6:.3g} um in the netlist, "
                                           f"{schematic[name][4] * 1e6:.3g} um in the schematic")

    # RESISTOR CHAINS AND CAPACITORS
    drawing = passives(schematic_text)
    drawn = {(model, frozenset((first, second))): name for name, (model, first, second, _) in drawing.items()}
    drawn_sizes = {name: size for name, (_, _, _, size) in drawing.items()}
    known = schematic_nodes(schematic_text)
    segments = passives(text)
    chain = {instance: instance for instance in segments}

    def root(instance):
        while chain[instance] != instance:
            instance = chain[instance]
        return instance

    by_node = {}
    for instance, (_, first, second, _) in segments.items():
        for node in (first, second):
            if node not in known:
                by_node.setdefault(node, []).append(instance)
    for joined in by_node.values():
        for instance in joined[1:]:
            chain[root(instance)] = root(joined[0])
    members = {}
    for instance in segments:
        members.setdefault(root(instance), []).append(instance)
    sizes = {name: 0.0 for name in drawn_sizes}
    for group in members.values():
        models = {segments[instance][0] for instance in group}
        ends = frozenset(node for instance in group for node in segments[instance][1:3] if node in known)
        key = (models.pop(), ends)
        if models or key not in drawn:
            raise measure.MeasurementError(f"{', '.join(sorted(group))}: no schematic {key[0]} between "
                                           f"{' and '.join(sorted(ends))}")
        names.update({instance: drawn[key] for instance in group})
        sizes[drawn[key]] += sum(segments[instance][3] for instance in group)
    for name, size in sizes.items():
        if not math.isclose(size, drawn_sizes[name], rel_tol=1e-3):
            raise measure.MeasurementError(f"{name}: {size:.4g} in the netlist, {drawn_sizes[name]:.4g} drawn")
    return names


def locate(vector, core):
    """Group and device name of one contribution vector. After onoise_ and ngspice's device letter comes the
    instance path, the top-level instance first."""
    path = vector[len("onoise_"):].split(".")
    if len(path) < 2:
        raise measure.MeasurementError(f"unparsed contribution vector {vector}")
    cell = path[1]
    if cell not in (*CELLS, "xcore"):
        return "other", cell[1:] if cell.startswith("x") else cell
    if len(path) < 3:
        raise measure.MeasurementError(f"unparsed contribution vector {vector}")
    instance = path[2][1:] if path[2].startswith("x") else path[2]
    if cell in CELLS:
        return CELLS[cell], instance
    if path[0] == "r" and instance.startswith("rfloat"):
        return "other", "core_floating_nodes"
    if instance not in core:
        raise measure.MeasurementError(f"{vector}: {instance} is not an instance of the core's netlist")
    name = core[instance]
    return ("reference_path" if name in REFERENCE_PATH else "other"), name


# ARITHMETIC

def white(frequencies, power):
    """White part W (per Hz) and flicker part F of S = W + F / f between the noise band's ends."""
    return phase_noise.white_and_flicker(frequencies, power, phase_noise.LOWEST_HZ, phase_noise.HIGHEST_HZ)


def white_fm(frequencies, bias_v, gain_hz_per_v):
    """White frequency noise (Hz/rtHz) of a bias noise spectrum referred to VCTRL (V/rtHz), with its white part
    and flicker corner."""
    level, flicker = white(frequencies, np.asarray(bias_v, dtype=float) ** 2)
    if not level > 0:
        raise measure.MeasurementError("the bias noise has no white part")
    return math.sqrt(level) * gain_hz_per_v, level, flicker / level


def white_by_device(columns, core):
    """White part at VCTRL (V^2/Hz) of the total, and each device's group, white part and flicker part (V^2).

    The contributions are given at the output node, so each is referred to VCTRL with the deck's own gain before
    its split, and the parts of a device drawn as several instances are added first."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise measure.MeasurementError(f"no {name} vector in the noise run")
    frequencies = columns["frequency"][0]
    output = columns["onoise_spectrum"][0] ** 2
    referred = columns["inoise_spectrum"][0] ** 2
    if np.any(output <= 0) or np.any(referred <= 0):
        raise measure.MeasurementError("the noise run's total spectrum holds zeros")
    vectors = device_vectors(columns)
    if not vectors:
        raise measure.MeasurementError("no device contribution vectors in the noise run")

    powers, groups = {}, {}
    added = np.zeros_like(output)
    for vector in vectors:
        if len(columns[vector]) != 1:
            raise measure.MeasurementError(f"{vector} is named twice in the noise run")
        group, name = locate(vector, core)
        if groups.setdefault(name, group) != group:
            raise measure.MeasurementError(f"{name} stands in both {groups[name]} and {group}")
        power = columns[vector][0] ** 2
        added += power
        powers[name] = powers.get(name, 0.0) + power * referred / output
    worst = float(np.max(np.abs(added / output - 1)))
    if worst > AGREEMENT:
        raise measure.MeasurementError(f"the device contributions add up to within {worst:.1%} of the total only")

    total, _ = white(frequencies, referred)
    devices = {}
    for name, power in powers.items():
        level, flicker = white(frequencies, power)
        devices[name] = dict(group=groups[name], white=level, flicker=flicker)
    return total, devices


def shares(total, devices):
    """Each group's and each device's share of the white total, in %."""
    if not total > 0:
        raise measure.MeasurementError("the white total is not positive")
    groups = {group: 0.0 for group in GROUPS}
    for device in devices.values():
        groups[device["group"]] += device["white"]
    return ({group: 100 * level / total for group, level in groups.items()},
            {name: 100 * device["white"] / total for name, device in devices.items()})


def worst_setting(figures):
    """The setting of the largest white frequency noise."""
    if not figures:
        raise measure.MeasurementError("no setting was measured")
    return max(figures, key=lambda item: item["white_fm_hz_rthz"])


# RUNS

def setting_figure(parameters, band, vctrl, icp, folder):
    began = time.time()
    static = noise.static_noise(parameters.vdd, band, vctrl, icp, folder)
    gain = parameters.gain_hz_per_v(band, vctrl)
    fm, level, corner = white_fm(static["frequencies"], static["bias"], gain)
    figure = dict(band=band, vctrl_v=vctrl, icp=icp, frequency_hz=parameters.frequency_hz(band, vctrl),
                  gain_hz_per_v=gain, white_v2_per_hz=level, flicker_corner_hz=corner, white_fm_hz_rthz=fm)
    say(f"band {band} at {vctrl:.4f} V, {figure['frequency_hz'] / 1e6:.1f} MHz: {fm:.2f} Hz/rtHz white FM, "
        f"{math.sqrt(level) * 1e9:.2f} nV/rtHz at VCTRL, flicker corner {corner / 1e6:.3g} MHz "
        f"({time.time() - began:.0f} s)")
    return figure


def contribution_deck(vdd, band, vctrl, icp):
    """The static bench's bias noise analysis with every device's contribution at every frequency."""
    sweep = f"dec {noise.STATIC_POINTS} {noise.FLICKER_HZ:g} {2 * phase_noise.HIGHEST_HZ:g}"

    # A summary every 1 point gives each device's contribution at every frequency. The names hold spaces and
    # dots, so the whole plot goes to an ASCII rawfile rather than through wrdata.
    control = [".control", f"noise v(xcore.vbias) Vhold {sweep} 1", "set filetype=ascii",
               f"write {RAW_FILE} noise1.all", ".endc", ".end", ""]
    return "\n".join(noise.static_circuit(vdd, band, vctrl, icp) + control)


def contributions(parameters, setting, folder):
    began = time.time()
    band, vctrl, icp = setting["band"], setting["vctrl_v"], setting["icp"]
    spice.run(contribution_deck(parameters.vdd, band, vctrl, icp), folder, "contributions")
    columns, _ = read_raw((Path(folder) / RAW_FILE).read_text(errors="replace"))
    netlist = Path(spice.cell_netlist("vco_core"))
    total, devices = white_by_device(columns, core_names(SCHEMATIC.read_text(), netlist.read_text()))
    if abs(total / setting["white_v2_per_hz"] - 1) > AGREEMENT:
        raise measure.MeasurementError(f"the contribution run's white part {total:.4g} V^2/Hz differs from the "
                                       f"static run's {setting['white_v2_per_hz']:.4g} V^2/Hz")
    say(f"contributions: {len(devices)} devices in {time.time() - began:.0f} s")
    return total, devices


def measure_corner(parameters, folder):
    settings = noise.settings_for(parameters, accepted_icp_codes())

    # One pump code per setting serves: Vhold takes the pump's output current, so the pump reaches the ring's tail
    # gate only through its load on the bias block's outputs and on IBAND_CP.
    chosen = {}
    for _, icp, band, vctrl in settings:
        chosen.setdefault((band, vctrl), icp)
    figures = [setting_figure(parameters, band, vctrl, icp, folder / f"band{band}_{vctrl:.4f}".replace(".", "p"))
               for (band, vctrl), icp in sorted(chosen.items())]

    worst = worst_setting(figures)
    total, devices = contributions(parameters, worst, folder / "contributions")
    group_shares, device_shares = shares(total, devices)
    missing = [name for name in REFERENCE_PATH if name not in device_shares]
    if missing:
        raise measure.MeasurementError(f"no contribution from {', '.join(missing)}")
    gain = worst["gain_hz_per_v"]
    bias_block = total * group_shares["bias_block"] / 100
    if bias_block > total:
        raise measure.MeasurementError("the bias block's white part exceeds the total")

    results = {
        "worst_band": worst["band"], "worst_vctrl_v": worst["vctrl_v"], "worst_frequency_hz": worst["frequency_hz"],
        "worst_gain_hz_per_v": gain, "white_fm_hz_rthz": worst["white_fm_hz_rthz"],
        "reference_path_fm_hz_rthz": math.sqrt(total - bias_block) * gain,
        "bias_block_fm_hz_rthz": math.sqrt(bias_block) * gain,
        "flicker_corner_hz": worst["flicker_corner_hz"],
        **{f"{group}_pct": share for group, share in group_shares.items()},
        # A device whose contribution rises over the band keeps its whole level at the band's top as white, so the
        # device shares can add to a little over 100 %.
        "devices_pct": sum(device_shares.values()),
        **{f"{name}_pct": device_shares[name] for name in REFERENCE_PATH},
    }
    return results, figures, devices, device_shares


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.reference_noise")
    parser.add_argument("parameters", help="parameter file of the corner, from the model bench")
    options = parser.parse_args(arguments)

    corner, _ = spice.corner()
    parameters = Parameters.load(options.parameters)
    folder = FOLDER.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    origin = (f"{spice.core_view()}, schematic bias and charge_pump at {corner}; K_vco and the settings from the "
              f"model parameters {options.parameters}")
    say(f"reference noise at {corner}: {origin}")

    results, figures, devices, device_shares = measure_corner(parameters, folder)
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")

    report = dict(corner=corner, origin=origin, parameters=str(options.parameters), results=results,
                  settings=figures, devices={name: dict(group=device["group"], white_v2_per_hz=device["white"],
                                                        flicker_v2=device["flicker"], share_pct=device_shares[name])
                                             for name, device in sorted(devices.items())})
    (folder / RESULTS_FILE).write_text(json.dumps(report, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, phase_noise.NoiseError, ParameterError, OSError) as error:
        print(f"reference_noise: {error}", file=sys.stderr)
        sys.exit(1)
