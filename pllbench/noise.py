import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from pllbench import measure, osc, spice
from pllmodel import noise as phase_noise
from pllmodel.parameters import ParameterError, Parameters, accepted_icp_codes

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_noise"))
PLOT = spice.ROOT / "doc" / "plots" / "phase_noise.png"
STATIC_CELLS = ["bias", "vco_core", "charge_pump"]

TARGET_HZ = 480e6

# ISF RUN
# One charge of 1 fC is about half a percent of a ring node's swing charge, small enough to stay linear.
KICK_CHARGE = 1e-15
KICK_EDGE = 5e-12
KICK_FLAT = 15e-12
KICK_SPACING = 3
PHASES = 12
# The folded V-to-I and the bias settle within 0.1% of the period about 70 ns after the ring starts.
FIRST_KICK = 80e-9
FIT_FROM = 70e-9
# On the extracted core a kick disturbs the swing for about two cycles, so the fit leaves those crossings out.
RECOVERY_CYCLES = 2.0
# At the slow corner a kick's delay keeps creeping for several cycles, so the fit allows a decaying part.
TRANSIENT_CYCLES = np.geomspace(0.5, 16, 16)
STEPS_PER_CYCLE = 100
# At the default reltol of 1e-3 the ring's period wanders by about 1 ps from cycle to cycle, more than a kick moves it.
RING_OPTIONS = "reltol=1e-4"
RESIDUAL_LIMIT = 50e-15

# NOISE RUNS
NOISE_PHASES = 32
FLICKER_HZ = 1e3
WHITE_HZ = 1e9
STATIC_POINTS = 10
SOURCES_FILE = "noise_sources.json"

# Each kicked device stands for its kind in every stage. The b half of a stage repeats the a half half a cycle on.
DEVICES = {
    "pair": dict(instance="Xpair4a", kick=("OUTN", "xcore.common4"), count=8,
                 nodes=dict(d="OUTN", g="xcore.p3", s="xcore.common4", b=None)),
    "load": dict(instance="Xload4a", kick=("vdd_core", "OUTN"), count=8,
                 nodes=dict(d="OUTN", g="xcore.vload", s="vdd_core", b="vdd_core")),
    "tail": dict(instance="Xtail4", kick=("xcore.common4", "0"), count=4,
                 nodes=dict(d="xcore.common4", g="xcore.vbias", s=None, b=None)),
}
PROBES = ["OUTN", "xcore.p3", "xcore.common4", "xcore.vload", "vdd_core", "xcore.vbias"]


def say(text):
    print(text, file=sys.stderr)


def band_levels(band, vdd):
    """Inverse levels for the inverter drives of the band bits."""
    return {f"band{bit}": 0 if (band >> bit) & 1 else vdd for bit in range(4)}


# IMPULSE SENSITIVITY

def kick_times(period):
    """Kick starts and signs, one kick every three cycles and a 36th of a cycle later each time, the devices taken
    in turn, so each device is kicked at 12 phases spread over the cycle.

    The signs alternate. Kicks of one sign would add up to a ramp of phase that the fit cannot tell from a change
    of period, and the mean of the ISF, which sets flicker upconversion, would be lost in it.
    """
    spacing = (KICK_SPACING + 1 / (PHASES * len(DEVICES))) * period
    kicks = {name: [] for name in DEVICES}
    for index in range(PHASES * len(DEVICES)):
        sign = 1 if index % 2 == 0 else -1
        kicks[list(DEVICES)[index % len(DEVICES)]].append((FIRST_KICK + index * spacing, sign))
    return kicks, FIRST_KICK + PHASES * len(DEVICES) * spacing + 2 * period


def kick_source(name, kicks):
    current = KICK_CHARGE / (KICK_FLAT + KICK_EDGE)
    points = [(0.0, 0.0)]
    for start, sign in kicks:
        points += [(start, 0.0), (start + KICK_EDGE, sign * current), (start + KICK_EDGE + KICK_FLAT, sign * current),
                   (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    plus, minus = DEVICES[name]["kick"]
    return f"Ikick_{name} {plus} {minus} PWL(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in points) + ")"


def ring_deck(vdd, band, vctrl, kicks, stop, step, name):
    """The oscillator bench's test bench with the divider's cell held in reset, plus the kick sources."""
    # Hold the divider's cell in reset, so that no divider pattern moves the ring's period under the phase fit. Its
    # clock input loads the buffer all the same.
    inputs = {"ring_en": osc.enable_pulse(vdd), "div_rstb": vdd, **band_levels(band, vdd)}
    lines = osc.testbench(name, vdd, vctrl, inputs)

    # KICKS
    lines += [kick_source(name, device_kicks) for name, device_kicks in kicks.items()]

    probes = " ".join(f"v({node})" for node in PROBES)
    lines += [
        f"{spice.TRANSIENT} {RING_OPTIONS}",
        ".control",
        f"save v(OUTP) {probes}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "let vdiff = v(OUTP) - v(OUTN)",
        f"wrdata {name}.txt vdiff {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def merged_crossings(rising, falling):
    """Zero crossings in time order with 1 for a falling one, checked to alternate."""
    times = np.concatenate([np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)])
    kinds = np.concatenate([np.zeros(len(rising)), np.ones(len(falling))])
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise measure.MeasurementError("rising and falling crossings do not alternate, so a cycle is missing")
    return times, kinds


def phase_steps(kicked, reference, kicks, recovery, fit_from):
    """Final delay that each kick adds to the zero crossings after it (s), the period, and the rms misfit.

    kicked and reference are (rising, falling) crossings of the kicked run and of the same run without kicks.
    The reference takes away whatever the ring still settles, so the delays of the kicked run from fit_from on are
    one offset plus, for each kick, a final step less a part that dies away with one time constant for all kicks.
    The time constant is searched for on a grid of cycles. Crossings within the recovery time after a kick are
    left out, since the swing is still disturbed there.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise measure.MeasurementError("kick times must be a rising list of at least one time")
    times, kinds = merged_crossings(*kicked)
    reference_times, reference_kinds = merged_crossings(*reference)
    count = min(times.size, reference_times.size)
    period = 2 * float(np.median(np.diff(reference_times[reference_times >= fit_from])))
    if count < reference_times.size - 2 or np.any(kinds[:count] != reference_kinds[:count]):
        raise measure.MeasurementError("the kicked and reference runs do not have the same crossings")
    delays = times[:count] - reference_times[:count]
    if np.any(np.abs(delays) > period / 4):
        raise measure.MeasurementError("the kicked run has slipped a quarter cycle from the reference")
    inside = reference_times[:count] >= fit_from
    times, delays = times[:count][inside], delays[inside]
    if times.size < 8:
        raise measure.MeasurementError(f"{times.size} zero crossings after {fit_from:g} s, too few for a phase fit")
    if kicks[0] <= times[0] or kicks[-1] >= times[-1]:
        raise measure.MeasurementError("every kick must fall inside the crossings")

    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick) & (times < kick + recovery * period))
    after = times[:, None] > kicks[None, :]
    for index in range(kicks.size):
        following = np.flatnonzero(after[:, index] & keep)
        window_end = kicks[index + 1] if index + 1 < kicks.size else np.inf
        if following.size == 0 or times[following[0]] >= window_end:
            raise measure.MeasurementError(f"kick {index} at {kicks[index]:g} s has no clean crossing before the next kick")

    steps = np.column_stack([np.ones(times.size), after.astype(float)])[keep]
    elapsed = np.where(after, times[:, None] - kicks[None, :], np.inf)[keep]
    # The Bayesian information criterion picks the time constant, or none, so the decaying part cannot buy a smaller
    # misfit with a free pair of values per kick where the ring has no such tail.
    best = None
    for constant in [None, *TRANSIENT_CYCLES]:
        matrix = steps if constant is None else np.column_stack([steps, -np.exp(-elapsed / (constant * period))])
        solution, _, rank, _ = np.linalg.lstsq(matrix, delays[keep], rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = float(np.sqrt(np.mean((delays[keep] - matrix @ solution) ** 2)))
        count = matrix.shape[0]
        criterion = count * math.log(max(residual, 1e-18) ** 2) + (matrix.shape[1] + (constant is not None)) * math.log(count)
        if best is None or criterion < best[2]:
            best = (solution[1:kicks.size + 1], residual, criterion)
    if best is None:
        raise measure.MeasurementError("the phase fit is singular")
    return best[0], period, best[1]


def kick_phases(rising, kicks, period):
    """Phase of each kick's middle in cycles after the last rising crossing before it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        middle = kick + KICK_EDGE + KICK_FLAT / 2
        before = rising[rising < kick]
        if before.size == 0:
            raise measure.MeasurementError(f"no rising crossing before the kick at {kick:g} s")
        phases.append(((middle - before[-1]) / period) % 1.0)
    return np.array(phases)


def sensitivity(steps, period, charges):
    """Phase change per unit charge (rad/C), positive where a positive charge advances the ring."""
    return -2 * np.pi * np.asarray(steps, dtype=float) / period / np.asarray(charges, dtype=float)


def on_grid(phases, values, count):
    """Periodic linear interpolation of scattered values onto count equally spaced phases."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape:
        raise measure.MeasurementError("at least 4 phase points of one length are needed")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasurementError("two kicks fell on the same phase")
    grid = np.arange(count) / count
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return grid, np.interp(grid, wrapped, np.tile(values, 3))


def ring_table(vdd, band, vctrl, plan, stop, step, folder, name):
    """One ring run in a folder of its own."""
    folder = Path(folder) / name
    began = time.time()
    spice.run(ring_deck(vdd, band, vctrl, plan, stop, step, name), folder, name)
    say(f"{name}: {stop * 1e9:.0f} ns at {step * 1e12:.1f} ps steps in {time.time() - began:.0f} s")
    return measure.read_table(folder / f"{name}.txt", 2 * (len(PROBES) + 1))


def ring_run(vdd, band, vctrl, frequency, folder, also=()):
    """The run without kicks and the kicked run, side by side with the other jobs given: each device's
    sensitivity, the probe voltages over the reference run's last cycle, and the other jobs' results."""
    period = 1 / frequency
    kicks, stop = kick_times(period)
    quiet = {name: [(start, 0) for start, _ in device_kicks] for name, device_kicks in kicks.items()}
    step = period / STEPS_PER_CYCLE
    jobs = [lambda name=name, plan=plan: ring_table(vdd, band, vctrl, plan, stop, step, folder, name)
            for name, plan in (("ring_reference", quiet), ("ring_kicks", kicks))]
    reference, kicked, *others = osc.side_by_side(jobs + list(also))
    runs = {"ring_reference": reference, "ring_kicks": kicked}

    crossings = {}
    for name, table in runs.items():
        crossings[name] = (measure.crossings(table[:, 0], table[:, 1], 0.0, "rise"),
                           measure.crossings(table[:, 0], table[:, 1], 0.0, "fall"))
    every = sorted(kick for device_kicks in kicks.values() for kick in device_kicks)
    starts = np.array([start for start, _ in every])
    steps, measured_period, residual = phase_steps(crossings["ring_kicks"], crossings["ring_reference"], starts,
                                                   RECOVERY_CYCLES, FIT_FROM)
    say(f"ring_kicks: period {measured_period * 1e12:.2f} ps, fit residual {residual * 1e15:.1f} fs")
    if residual > RESIDUAL_LIMIT:
        raise measure.MeasurementError(f"the phase fit leaves {residual * 1e15:.0f} fs rms, over the "
                                       f"{RESIDUAL_LIMIT * 1e15:.0f} fs that a settled ring gives")
    by_start = dict(zip(starts, steps))

    isf = {}
    rising = crossings["ring_kicks"][0]
    for name, device_kicks in kicks.items():
        device_starts = [start for start, _ in device_kicks]
        phases = kick_phases(rising, device_starts, measured_period)
        values = sensitivity([by_start[start] for start in device_starts], measured_period,
                             [sign * KICK_CHARGE for _, sign in device_kicks])
        isf[name] = on_grid(phases, values, NOISE_PHASES)[1]

    # probe voltages over the reference run's last whole cycle
    table = runs["ring_reference"]
    last = crossings["ring_reference"][0][-2:]
    grid = np.arange(NOISE_PHASES) / NOISE_PHASES
    moments = last[0] + grid * (last[1] - last[0])
    voltages = {node: np.interp(moments, table[:, 0], table[:, 2 * index + 3]) for index, node in enumerate(PROBES)}
    return dict(frequency_hz=1 / measured_period, isf=isf, voltages=voltages, residual_s=residual, others=others)


# DEVICE NOISE

def device_line(instance):
    """Model and sizes of one ring device, read from the core's netlist."""
    path = spice.ROOT / "analog" / "vco_core.spice"
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            return fields[5], " ".join(fields[6:])
    raise measure.MeasurementError(f"{instance} is not in {path}")


def device_deck(voltages):
    """Every kicked device at every phase, each on its own ideal terminal sources, with its drain current as a
    voltage on a node of its own."""
    missing = [node for node in PROBES if node not in voltages or len(voltages[node]) != NOISE_PHASES]
    if missing:
        raise measure.MeasurementError(f"no voltages over {NOISE_PHASES} phases for {', '.join(missing)}")
    lines = ["* ring device noise", *spice.header_lines([]), "Vnoise noise_in 0 dc 0 ac 1", "Rnoise noise_in 0 1k"]
    outputs = []
    for name, device in DEVICES.items():
        model, sizes = device_line(device["instance"])
        for phase in range(NOISE_PHASES):
            tag = f"{name}{phase}"
            for terminal in "dgsb":
                node = device["nodes"][terminal]
                level = 0.0 if node is None else voltages[node][phase]
                lines.append(f"V{terminal}_{tag} {terminal}_{tag} 0 {level:.6f}")
            lines += [f"X{tag} d_{tag} g_{tag} s_{tag} b_{tag} {model} {sizes}", f"Hout_{tag} out_{tag} 0 Vd_{tag} 1"]
            outputs.append((name, phase, tag))
    # Each noise analysis adds a spectrum plot and an integrated plot, so analysis k's spectrum is noise(2k+1).
    control = []
    for index, (_, _, tag) in enumerate(outputs):
        control += [f"noise v(out_{tag}) Vnoise dec 1 {FLICKER_HZ:g} {WHITE_HZ:g}",
                    f"wrdata noise_{tag}.txt noise{2 * index + 1}.onoise_spectrum"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""]), outputs


def device_noise(voltages, folder):
    """White level and flicker coefficient of each kicked device's drain current at each phase."""
    deck, outputs = device_deck(voltages)
    spice.run(deck, folder, "device_noise")
    white = {name: np.zeros(NOISE_PHASES) for name in DEVICES}
    flicker = {name: np.zeros(NOISE_PHASES) for name in DEVICES}
    for name, phase, tag in outputs:
        table = measure.read_table(Path(folder) / f"noise_{tag}.txt", 2)
        white[name][phase], flicker[name][phase] = phase_noise.white_and_flicker(table[:, 0], table[:, 1] ** 2,
                                                                                   FLICKER_HZ, WHITE_HZ)
    return white, flicker


# PUMP AND BIAS NOISE

def static_circuit(vdd, band, vctrl, icp):
    """Bias, core and pump at their operating point with both pump switches closed and VCTRL held."""
    lines = ["* pump and bias noise", *spice.header_lines(STATIC_CELLS)]
    lines += [f"Vsupply VDD 0 {vdd}", f"Vhold VCTRL 0 dc {vctrl} ac 1", "Hpump pump_noise 0 Vhold 1"]
    levels = {"ring_en": 0, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "pump_en": 0, "preset": vdd, **band_levels(band, vdd)}
    levels.update({f"icp{bit}": 0 if (icp >> bit) & 1 else vdd for bit in range(3)})
    lines += spice.inverter_drives(levels)
    lines += [
        "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
        "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
        "Xpump VDD 0 up upb dn dnb icp0 icp1 icp2 pump_en preset iband_cp ibias_cp vmid vref_low vref_high VCTRL "
        "vc_low vc_high charge_pump",
        "Xlow_load low_load vc_low VDD 0 sg13g2_inv_1", "Xhigh_load high_load vc_high VDD 0 sg13g2_inv_1",
    ]
    return lines


def static_deck(vdd, band, vctrl, icp):
    """The static circuit with the pump noise and the bias noise analyses."""
    lines = static_circuit(vdd, band, vctrl, icp)
    control = [f"noise v(pump_noise) Vhold dec {STATIC_POINTS} {FLICKER_HZ:g} {2 * phase_noise.HIGHEST_HZ:g}",
               "wrdata pump_noise.txt noise1.onoise_spectrum",
               f"noise v(xcore.vbias) Vhold dec {STATIC_POINTS} {FLICKER_HZ:g} {2 * phase_noise.HIGHEST_HZ:g}",
               "wrdata bias_noise.txt noise3.inoise_spectrum"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def static_noise(vdd, band, vctrl, icp, folder):
    """Pump noise current into a held VCTRL with both switches closed (A/rtHz), and the noise of everything that
    sets the ring's tail bias referred to VCTRL (V/rtHz), each against frequency."""
    spice.run(static_deck(vdd, band, vctrl, icp), folder, "static_noise")
    pump = measure.read_table(Path(folder) / "pump_noise.txt", 2)
    bias = measure.read_table(Path(folder) / "bias_noise.txt", 2)
    return dict(frequencies=pump[:, 0], pump=pump[:, 1], bias=bias[:, 1])


# ESTIMATE

def simulated_setting(parameters, settings):
    """The given setting whose frequency lies nearest 480 MHz."""
    if not settings:
        raise measure.MeasurementError("no setting to estimate")
    distances = [abs(parameters.frequency_hz(band, vctrl) - TARGET_HZ) for _, _, band, vctrl in settings]
    return settings[int(np.argmin(distances))]


def simulate(parameters, folder, setting):
    """The ring, device, pump and bias simulations at one setting, as the model's noise sources."""
    folder = Path(folder)
    _, icp, band, vctrl = setting
    frequency = parameters.frequency_hz(band, vctrl)

    # The static run needs nothing from the ring runs, so it takes the first worker that comes free
    def static_job():
        return static_noise(parameters.vdd, band, vctrl, icp, folder / "static_noise")

    ring = ring_run(parameters.vdd, band, vctrl, frequency, folder, [static_job])
    static, = ring["others"]
    white, flicker = device_noise(ring["voltages"], folder / "device_noise")
    devices = [phase_noise.Device(name, DEVICES[name]["count"], ring["isf"][name], white[name], flicker[name])
               for name in DEVICES]
    origins = dict(
        isf=f"ring_kicks transient on the {spice.core_view()}, band {band} at {vctrl:.3f} V, fit residual "
            f"{ring['residual_s'] * 1e15:.0f} fs",
        devices="device_noise, .noise of each kicked device at its terminal voltages over one cycle",
        static=f"static_noise, .noise of bias, core and pump at code {icp} with both switches closed")
    return phase_noise.Sources(
        frequency_hz=ring["frequency_hz"], band=band, icp=icp, pump_current_a=parameters.pump_current_a(band, icp, vctrl),
        devices=devices, static_hz=static["frequencies"], pump_a=static["pump"], bias_v=static["bias"], origins=origins)


def jitter(parameters, folder, settings):
    """Random jitter estimate, 10 kHz to 20 MHz, at the worst of the settings (ratio, icp, band, vctrl), with each
    source's share of the variance. The simulated sources are kept in the folder for the plot."""
    settings = [tuple(setting) for setting in settings]
    Path(folder).mkdir(parents=True, exist_ok=True)
    sources = simulate(parameters, folder, simulated_setting(parameters, settings))
    sources.save(Path(folder) / SOURCES_FILE)
    return estimate(parameters, sources, settings)


def estimate(parameters, sources, settings):
    """The figures of the worst setting from simulated sources."""
    found = phase_noise.worst(parameters, sources, settings)
    ratio, icp, band, vctrl = found["setting"]
    say(f"worst setting: N = {8 + ratio}, code {icp}, band {band} at {vctrl:.3f} V")
    figures = {"jitter_ps": found["jitter_s"] * 1e12}
    for source, share in found["shares"].items():
        figures[f"jitter_{source}_pct"] = share
    return figures


# COMMAND

def settings_for(parameters, codes):
    """Every ratio with each band that holds its frequency between the trip points, at every code."""
    settings = []
    for ratio in range(5):
        found = parameters.setting_for((8 + ratio) * parameters.reference_hz)
        if not found:
            raise measure.MeasurementError(f"no band holds ratio {8 + ratio}")
        settings += [(ratio, icp, band, vctrl) for band, vctrl in found for icp in codes]
    return settings


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.noise")
    parser.add_argument("parameters", help="parameter file of the corner, from the model bench")
    parser.add_argument("--plot", action="store_true", help="write the phase-noise plot of the worst setting")
    parser.add_argument("--reuse", action="store_true", help="estimate from the noise sources already in the run "
                                                               "folder, without simulating")
    options = parser.parse_args(arguments)

    parameters = Parameters.load(options.parameters)
    settings = settings_for(parameters, accepted_icp_codes())
    FOLDER.mkdir(parents=True, exist_ok=True)
    if options.reuse:
        figures = estimate(parameters, phase_noise.Sources.load(FOLDER / SOURCES_FILE), settings)
    else:
        figures = jitter(parameters, FOLDER, settings)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if options.plot:
        sources = phase_noise.Sources.load(FOLDER / SOURCES_FILE)
        found = phase_noise.worst(parameters, sources, settings)
        phase_noise.plot(parameters, sources, *found["setting"], PLOT)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, phase_noise.NoiseError, ParameterError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
