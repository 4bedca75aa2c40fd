import argparse
import functools
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from pllbench import measure, noise, osc, spice
from pllmodel.parameters import ParameterError, Parameters, accepted_icp_codes

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "build/noise_transient"))
RESULT_FILE = "noise_transient.json"

SEEDS = tuple(range(11, 21))
SCALED_SEEDS = (21, 22)
SCALE = 10.0
CYCLES = 1000
SETTLE = noise.FIT_FROM
LAGS = np.arange(10, 101)
LIMIT_DB = 3.0
WORKERS = min(7, len(os.sched_getaffinity(0)))

# Each stage's a and b outputs
STAGE_OUTPUTS = {1: ("xcore.n1", "xcore.p1"), 2: ("xcore.n2", "xcore.p2"), 3: ("xcore.n3", "xcore.p3"),
                 4: ("OUTN", "OUTP")}


def say(text):
    print(text, file=sys.stderr)


def device_nodes():
    """Drain and source of each ring device, named by kind."""
    nodes = []
    for stage, outputs in STAGE_OUTPUTS.items():
        for half, output in zip("ab", outputs):
            nodes.append(("pair", f"pair{stage}{half}", output, f"xcore.common{stage}"))
            nodes.append(("load", f"load{stage}{half}", "vdd_core", output))
        nodes.append(("tail", f"tail{stage}", f"xcore.common{stage}", "0"))
    return nodes


# NOISY RING

def ring_deck(vdd, band, vctrl, levels, sample, stop, seed, name):
    """The kick runs' bench with a white noise current across each ring device in place of the kicks."""
    inputs = {"ring_en": osc.enable_pulse(vdd), "div_rstb": vdd, **noise.band_levels(band, vdd)}
    lines = osc.testbench(name, vdd, vctrl, inputs)

    # NOISE SOURCES
    # trnoise draws a sample every dt and interpolates linearly between them, so its one-sided density at low
    # frequency is 2 A^2 dt and the rms A for a density W is sqrt(W / (2 dt)).
    for kind, tag, plus, minus in device_nodes():
        amplitude = np.sqrt(levels[kind] / (2 * sample))
        lines.append(f"Inoise_{tag} {plus} {minus} dc 0 trnoise({amplitude:.6g} {sample:.6g} 0 0)")

    step = sample
    lines += [
        f"{spice.TRANSIENT} {noise.RING_OPTIONS}",
        ".control",
        f"setseed {seed}",
        "save v(OUTP) v(OUTN)",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "let vdiff = v(OUTP) - v(OUTN)",
        f"wrdata {name}.txt vdiff",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_wave(path):
    """Time and OUTP - OUTN from a run's table. A few steps after a noise sample last attoseconds and print as
    repeated times at ten digits, so we keep the first row of each repeat; a time that falls is an error."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or len(table) < 3 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: not a table of time and OUTP - OUTN")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise measure.MeasurementError(f"{path}: time falls at row {int(np.argmax(steps < 0)) + 2}")
    keep = np.concatenate([[True], steps > 0])
    return table[keep, 0], table[keep, 1]


def ring_crossings(vdd, band, vctrl, levels, sample, stop, seed, folder, name, reuse=False):
    """Rising zero crossings of OUTP - OUTN after the ring has settled, from one run in a folder of its own."""
    folder = Path(folder) / name
    table = folder / f"{name}.txt"
    if not (reuse and table.is_file()):
        began = time.time()
        spice.run(ring_deck(vdd, band, vctrl, levels, sample, stop, seed, name), folder, name)
        say(f"{name}: {stop * 1e9:.0f} ns in {time.time() - began:.0f} s")
    seconds, wave = read_wave(table)
    rising = measure.crossings(seconds, wave, 0.0, "rise")
    rising = rising[rising > SETTLE]
    if rising.size < CYCLES:
        raise measure.MeasurementError(f"{name} holds {rising.size} cycles after {SETTLE * 1e9:.0f} ns, not {CYCLES}")
    return rising


# ACCUMULATED JITTER

def excess(crossings):
    """Each crossing's delay against the straight line through all of them (s), and the line's period."""
    index = np.arange(len(crossings))
    slope, offset = np.polyfit(index, crossings, 1)
    return crossings - (offset + slope * index), slope


def growth(delays, lags):
    """Mean square of the delay accumulated over each lag (s^2), pooled over the runs."""
    return np.array([np.mean(np.concatenate([(each[lag:] - each[:-lag]) ** 2 for each in delays])) for lag in lags])


@functools.lru_cache(maxsize=None)
def walk_shape(count, lags):
    """Expected mean square of the delay over each lag for a random walk of unit steps, once the straight line
    through its count points is taken out. The line takes a part of the longer lags' growth, 10% at a tenth of the
    run, so the fit uses this shape in place of the lag itself."""
    index = np.arange(count)
    basis, _ = np.linalg.qr(np.column_stack([np.ones(count), index]))
    walk = np.minimum.outer(index, index) + 1.0
    across = basis.T @ walk
    middle = across @ basis

    # covariance of the residual walk, R C R with R = I - Q Q^T, entry by entry
    def kept(first, second):
        return (np.minimum(first, second) + 1.0 - np.sum(basis[first] * across.T[second], axis=1)
                - np.sum(basis[second] * across.T[first], axis=1)
                + np.einsum("ir,rs,is->i", basis[first], middle, basis[second]))

    diagonal = kept(index, index)
    return np.array([np.mean(diagonal[lag:] + diagonal[:-lag] - 2 * kept(index[lag:], index[:-lag])) for lag in lags])


def rate(delays, lags, period):
    """Variance rate of the delay (s^2 / s) and the fixed floor of the lags (s^2), fitted to the pooled growth."""
    lags = tuple(int(lag) for lag in lags)
    shapes = {count: walk_shape(count, lags) for count in {len(delay) for delay in delays}}
    shape = np.mean([shapes[len(delay)] for delay in delays], axis=0)
    design = np.column_stack([shape * period, np.ones(len(lags))])
    (slope, floor), *_ = np.linalg.lstsq(design, growth(delays, lags), rcond=None)
    return float(slope), float(floor)


def measured(runs, lags):
    """The pooled rate and the spread of the runs' own rates."""
    delays, periods = zip(*(excess(crossings) for crossings in runs))
    period = float(np.mean(periods))
    pooled, floor = rate(delays, lags, period)
    each = [rate([delay], lags, period)[0] for delay in delays]
    spread = float(np.std(each, ddof=1) / np.sqrt(len(each))) if len(each) > 1 else float("nan")
    return dict(rate=pooled, floor=floor, spread=spread, runs=each, period=period,
                cycles=[len(delay) for delay in delays], growth=growth(delays, lags))


# PREDICTION

def predicted_rate(isf, levels, frequency, sample, counts):
    """Variance rate of the timing (s^2 / s) that the ISF gives for stationary white currents: each harmonic of the
    ISF mixes the sources' density at that harmonic down to the phase, and the linear interpolation between
    trnoise's samples rolls that density off as sinc^4."""
    total = 0.0
    for kind, values in isf.items():
        coefficients = np.fft.fft(values) / len(values)
        harmonics = np.fft.fftfreq(len(values), 1 / len(values))
        rolloff = np.sinc(harmonics * frequency * sample) ** 4
        total += counts[kind] * np.sum(np.abs(coefficients) ** 2 * rolloff) * levels[kind] / 2
    return total / (2 * np.pi * frequency) ** 2


def estimator_rate(isf, white, frequency, counts):
    """The same rate from the estimate's own white part, with each device's density over the cycle."""
    total = sum(counts[kind] * np.mean(isf[kind] ** 2 * white[kind]) / 2 for kind in isf)
    return total / (2 * np.pi * frequency) ** 2


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.noise_transient")
    parser.add_argument("parameters", help="parameter file of the corner, from the model bench")
    parser.add_argument("--reuse", action="store_true",
                        help="read the noisy runs already in the run folder and simulate only the missing ones")
    options = parser.parse_args(arguments)

    parameters = Parameters.load(options.parameters)
    settings = noise.settings_for(parameters, accepted_icp_codes())
    _, _, band, vctrl = noise.simulated_setting(parameters, settings)
    vdd = parameters.vdd
    FOLDER.mkdir(parents=True, exist_ok=True)
    say(f"band {band} at {vctrl:.4f} V, {spice.core_view()}")

    # ISF and device noise, as the model bench makes them
    ring = noise.ring_run(vdd, band, vctrl, parameters.frequency_hz(band, vctrl), FOLDER)
    white, _ = noise.device_noise(ring["voltages"], FOLDER / "device_noise")
    mean_bias = {node: np.full(noise.NOISE_PHASES, np.mean(values)) for node, values in ring["voltages"].items()}
    at_mean, _ = noise.device_noise(mean_bias, FOLDER / "device_noise_mean")
    levels = {kind: float(values[0]) for kind, values in at_mean.items()}
    counts = {kind: device["count"] for kind, device in noise.DEVICES.items()}
    frequency = ring["frequency_hz"]

    # Noisy runs side by side, the scaled ones checking that the ring answers linearly
    period = 1 / frequency
    sample = period / noise.STEPS_PER_CYCLE
    stop = SETTLE + (CYCLES + 2) * period
    scaled = {kind: level * SCALE ** 2 for kind, level in levels.items()}
    plan = [(f"noisy_{seed}", levels, seed) for seed in SEEDS] + \
           [(f"noisy_scaled_{seed}", scaled, seed) for seed in SCALED_SEEDS]
    jobs = [lambda name=name, chosen=chosen, seed=seed:
            ring_crossings(vdd, band, vctrl, chosen, sample, stop, seed, FOLDER, name, options.reuse)
            for name, chosen, seed in plan]
    runs = dict(zip([name for name, _, _ in plan], osc.side_by_side(jobs, WORKERS)))

    plain = measured([runs[f"noisy_{seed}"] for seed in SEEDS], LAGS)
    loud = measured([runs[f"noisy_scaled_{seed}"] for seed in SCALED_SEEDS], LAGS)
    predicted = predicted_rate(ring["isf"], levels, frequency, sample, counts)
    estimator = estimator_rate(ring["isf"], white, frequency, counts)
    ratio_db = 10 * np.log10(plain["rate"] / predicted)

    figures = dict(
        band=band, vctrl_v=vctrl, frequency_mhz=frequency / 1e6, noisy_period_ps=plain["period"] * 1e12,
        seeds=list(SEEDS), cycles_per_run=min(plain["cycles"]), lags_cycles=[int(LAGS[0]), int(LAGS[-1])],
        sample_ps=sample * 1e12, kick_fit_residual_fs=ring["residual_s"] * 1e15,
        white_at_mean_bias_a2_per_hz=levels,
        isf_rms_1e12_rad_per_c={kind: float(np.sqrt(np.mean(values ** 2)) / 1e12)
                                for kind, values in ring["isf"].items()},
        isf_mean_1e12_rad_per_c={kind: float(np.mean(values) / 1e12) for kind, values in ring["isf"].items()},
        predicted_share_pct={kind: float(100 * predicted_rate({kind: ring["isf"][kind]}, levels, frequency, sample,
                                                               counts) / predicted) for kind in ring["isf"]},
        measured_rate_s2_per_s=plain["rate"], measured_rate_spread_s2_per_s=plain["spread"],
        measured_rates_by_seed=plain["runs"], measured_floor_s2=plain["floor"],
        predicted_rate_s2_per_s=predicted, ratio_db=ratio_db,
        estimator_rate_s2_per_s=estimator, estimator_over_predicted_db=10 * np.log10(estimator / predicted),
        growth_lags_cycles=[int(lag) for lag in LAGS[::10]],
        growth_measured_ps2=[float(value * 1e24) for value in plain["growth"][::10]],
        growth_predicted_ps2=[float((predicted * shape * plain["period"] + plain["floor"]) * 1e24)
                              for shape in walk_shape(min(plain["cycles"]), tuple(int(lag) for lag in LAGS))[::10]],
        scaled_power=SCALE ** 2, scaled_seeds=list(SCALED_SEEDS),
        scaled_rate_over_power_s2_per_s=loud["rate"] / SCALE ** 2,
        scaled_ratio_db=10 * np.log10(loud["rate"] / SCALE ** 2 / predicted),
        jitter_after_1us_ps=np.sqrt(plain["rate"] * 1e-6) * 1e12,
        predicted_jitter_after_1us_ps=np.sqrt(predicted * 1e-6) * 1e12,
        origin=f"python3 -m pllbench.noise_transient {options.parameters} at {spice.corner()[0]} on the "
               f"{spice.core_view()}")
    (FOLDER / RESULT_FILE).write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value}")

    if abs(ratio_db) > LIMIT_DB:
        say(f"the noisy runs and the ISF differ by {ratio_db:.2f} dB, over {LIMIT_DB} dB")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ParameterError) as error:
        print(f"noise_transient: {error}", file=sys.stderr)
        sys.exit(1)
