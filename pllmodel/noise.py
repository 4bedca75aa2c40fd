import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import response

LOWEST_HZ = 1e4
HIGHEST_HZ = 2e7
POINTS_PER_DECADE = 200
BOLTZMANN = 1.380649e-23
SOURCES = ("oscillator", "pump", "filter", "bias")
LABELS = {
    "oscillator": "ring devices (ISF and .noise)",
    "pump": "charge pump",
    "filter": "filter resistor",
    "bias": "bias and V-to-I",
}


class NoiseError(ValueError):
    pass


# SOURCES

@dataclass
class Device:
    """One kind of ring device: how many the ring holds, and over one cycle on an equal phase grid its phase
    sensitivity to charge across its channel (rad/C), its white drain noise (A^2/Hz) and flicker coefficient (A^2)."""
    name: str
    count: int
    isf: list
    white: list
    flicker: list

    def __post_init__(self):
        if isinstance(self.count, bool) or not isinstance(self.count, int) or self.count < 1:
            raise NoiseError(f"{self.name}: count must be a positive whole number, got {self.count!r}")
        self.isf = _array(f"{self.name} isf", self.isf)
        self.white = _array(f"{self.name} white", self.white, positive=True)
        self.flicker = _array(f"{self.name} flicker", self.flicker, positive=True)
        if not self.isf.size == self.white.size == self.flicker.size:
            raise NoiseError(f"{self.name}: isf, white and flicker must share one phase grid")
        if self.isf.size < 4:
            raise NoiseError(f"{self.name}: at least 4 phases are needed")


@dataclass
class Sources:
    """What the simulations at one setting give the estimate: the ring's devices, and against frequency the pump
    noise into a held control node with both switches closed (A/rtHz) and the bias noise referred to the control
    node (V/rtHz)."""
    frequency_hz: float
    band: int
    icp: int
    pump_current_a: float
    devices: list
    static_hz: list
    pump_a: list
    bias_v: list
    origins: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("frequency_hz", "pump_current_a"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise NoiseError(f"{name} must be a positive number, got {value!r}")
        if not self.devices:
            raise NoiseError("no ring device")
        self.devices = [item if isinstance(item, Device) else Device(**item) for item in self.devices]
        self.static_hz = _array("static_hz", self.static_hz, positive=True)
        if self.static_hz.size < 2 or np.any(np.diff(self.static_hz) <= 0) or self.static_hz[0] <= 0:
            raise NoiseError("static_hz must be a rising list of positive frequencies")
        self.pump_a = _array("pump_a", self.pump_a, positive=True)
        self.bias_v = _array("bias_v", self.bias_v, positive=True)
        if not self.static_hz.size == self.pump_a.size == self.bias_v.size:
            raise NoiseError("static_hz, pump_a and bias_v must have one length")
        if self.static_hz[0] > LOWEST_HZ or self.static_hz[-1] < HIGHEST_HZ:
            raise NoiseError(f"the static spectra must span {LOWEST_HZ:g} to {HIGHEST_HZ:g} Hz")

    def save(self, path):
        data = {name: getattr(self, name) for name in ("frequency_hz", "band", "icp", "pump_current_a", "origins")}
        data["devices"] = [dict(name=item.name, count=item.count, isf=item.isf.tolist(), white=item.white.tolist(),
                                flicker=item.flicker.tolist()) for item in self.devices]
        for name in ("static_hz", "pump_a", "bias_v"):
            data[name] = getattr(self, name).tolist()
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise NoiseError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
            return cls(**data)
        except (json.JSONDecodeError, UnicodeDecodeError, TypeError) as error:
            raise NoiseError(f"{path}: not a noise source file ({error})") from None


# SPECTRA

def offsets():
    decades = math.log10(HIGHEST_HZ / LOWEST_HZ)
    return np.geomspace(LOWEST_HZ, HIGHEST_HZ, int(round(decades * POINTS_PER_DECADE)) + 1)


def ring_phase_noise(devices, frequencies, white_scale=1.0, flicker_scale=1.0):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) from the cyclostationary ISF sums: white noise weighted
    by the mean of h^2 S_w over the cycle, flicker by the square of the mean of h sqrt(K) over the cycle."""
    frequencies = np.asarray(frequencies, dtype=float)
    white = sum(item.count * np.mean(item.isf ** 2 * item.white) for item in devices)
    flicker = sum(item.count * np.mean(item.isf * np.sqrt(item.flicker)) ** 2 for item in devices)
    return (white_scale * white + flicker_scale * flicker / frequencies) / (2 * np.pi * frequencies) ** 2


def filter_impedance(loop_filter, frequencies):
    """Impedance of R in series with C1, C2 across, seen by the pump."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    series = loop_filter.r_ohm + 1 / (s * loop_filter.c1_f)
    return series / (1 + s * loop_filter.c2_f * series)


def resistor_transfer(loop_filter, frequencies):
    """Control voltage per volt of noise in series with R, the pump open."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    across = 1 / (s * loop_filter.c2_f)
    return across / (loop_filter.r_ohm + 1 / (s * loop_filter.c1_f) + across)


def oscillator_transfer(gain_hz_per_v, pole_hz, frequencies):
    """Output phase (rad) per volt on the control node, the current controller's pole included."""
    frequencies = np.asarray(frequencies, dtype=float)
    return gain_hz_per_v / (1j * frequencies) / (1 + 1j * frequencies / pole_hz)


def white_and_flicker(frequencies, power, low_hz, high_hz):
    """W and F of S = W + F / f through the spectrum at two frequencies, interpolated on a log frequency scale."""
    low, high = (float(np.interp(np.log(f), np.log(frequencies), power)) for f in (low_hz, high_hz))
    flicker = max((low - high) / (1 / low_hz - 1 / high_hz), 0.0)
    return max(high - flicker / high_hz, 0.0), flicker


def spectra(parameters, sources, ratio, icp, band, vctrl, frequencies=None):
    """Phase noise of the locked output by source (rad^2/Hz, one-sided) at one setting.

    The ring's white part scales with its frequency and its flicker part with the square, as for a ring whose
    swing and load stay fixed while its current follows the frequency. The bias noise is split the same way,
    since the reference current follows the frequency too. The pump's white part scales with its current and its
    flicker part with the square, and both pass only while the switches are closed, for a reset delay of each
    reference cycle.
    """
    frequencies = offsets() if frequencies is None else np.asarray(frequencies, dtype=float)
    output_hz = parameters.frequency_hz(band, vctrl)
    if not output_hz > 0:
        raise NoiseError(f"band {band} at {vctrl:.3f} V has no frequency")
    loop = response.open_loop(parameters, ratio, icp, band, vctrl, frequencies)
    suppression = np.abs(1 / (1 + loop)) ** 2
    control = np.abs(oscillator_transfer(parameters.gain_hz_per_v(band, vctrl), parameters.controller_pole_hz,
                                         frequencies)) ** 2

    # ring
    scale = output_hz / sources.frequency_hz
    ring = ring_phase_noise(sources.devices, frequencies, scale, scale ** 2) * suppression

    # pump
    duty = parameters.reset_delay_s * parameters.reference_hz
    current = parameters.pump_current_a(band, icp, vctrl) / sources.pump_current_a
    white, flicker = white_and_flicker(sources.static_hz, sources.pump_a ** 2, LOWEST_HZ, HIGHEST_HZ)
    pump_power = duty * current * white + (duty * current) ** 2 * flicker / frequencies
    impedance = np.abs(filter_impedance(parameters.filter, frequencies)) ** 2
    pump = pump_power * impedance * control * suppression

    # filter resistor
    thermal = 4 * BOLTZMANN * (parameters.temp + 273.15) * parameters.filter.r_ohm
    resistor = thermal * np.abs(resistor_transfer(parameters.filter, frequencies)) ** 2 * control * suppression

    # bias and V-to-I
    bias_power = np.interp(np.log(frequencies), np.log(sources.static_hz), sources.bias_v ** 2)
    white, flicker = white_and_flicker(sources.static_hz, sources.bias_v ** 2, LOWEST_HZ, HIGHEST_HZ)
    share = white / np.maximum(white + flicker / frequencies, np.finfo(float).tiny)
    bias = bias_power * (share * scale + (1 - share) * scale ** 2) * control * suppression

    return frequencies, output_hz, dict(oscillator=ring, pump=pump, filter=resistor, bias=bias)


# JITTER

def integrated_jitter_s(frequencies, phase_noise, carrier_hz, low_hz=LOWEST_HZ, high_hz=HIGHEST_HZ):
    """rms jitter (s) of a one-sided phase spectrum S_phi (rad^2/Hz) between low_hz and high_hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != phase_noise.shape or frequencies.size < 2:
        raise NoiseError("frequencies and spectrum must be 1-D of one length, at least 2 points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(phase_noise))):
        raise NoiseError("the spectrum holds nan or inf")
    if np.any(np.diff(frequencies) <= 0):
        raise NoiseError("frequencies must rise")
    if np.any(phase_noise < 0):
        raise NoiseError("a power spectrum cannot be negative")
    if not carrier_hz > 0:
        raise NoiseError(f"carrier must be positive, got {carrier_hz}")
    if frequencies[0] > low_hz * (1 + 1e-9) or frequencies[-1] < high_hz * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {low_hz:g} to {high_hz:g}")
    inside = (frequencies >= low_hz * (1 - 1e-9)) & (frequencies <= high_hz * (1 + 1e-9))
    variance = np.trapezoid(phase_noise[inside], frequencies[inside])
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def shares(jitters):
    """Each source's share of the total variance, in %."""
    values = {name: float(value) for name, value in jitters.items()}
    if not values or any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise NoiseError(f"jitters must be finite and not negative, got {jitters}")
    total = sum(value ** 2 for value in values.values())
    if total <= 0:
        raise NoiseError("every source is silent")
    return {name: 100 * value ** 2 / total for name, value in values.items()}


def estimate(parameters, sources, ratio, icp, band, vctrl):
    """Integrated jitter (s) of one setting and each source's share of it (%)."""
    frequencies, output_hz, by_source = spectra(parameters, sources, ratio, icp, band, vctrl)
    jitters = {name: integrated_jitter_s(frequencies, by_source[name], output_hz) for name in SOURCES}
    total = integrated_jitter_s(frequencies, sum(by_source.values()), output_hz)
    return dict(jitter_s=total, shares=shares(jitters), jitters_s=jitters)


def worst(parameters, sources, settings):
    """The estimate of the setting (ratio, icp, band, vctrl) with the most jitter, with that setting."""
    settings = [tuple(setting) for setting in settings]
    if not settings:
        raise NoiseError("no setting to estimate")
    found = None
    for setting in settings:
        if len(setting) != 4:
            raise NoiseError(f"a setting is (ratio, icp, band, vctrl), got {setting}")
        candidate = estimate(parameters, sources, *setting)
        if found is None or candidate["jitter_s"] > found["jitter_s"]:
            found = dict(candidate, setting=setting)
    return found


# PLOT

def plot(parameters, sources, ratio, icp, band, vctrl, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies, output_hz, by_source = spectra(parameters, sources, ratio, icp, band, vctrl)
    found = estimate(parameters, sources, ratio, icp, band, vctrl)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in SOURCES:
        axes.semilogx(frequencies, 10 * np.log10(by_source[name] / 2), label=LABELS[name])
    axes.semilogx(frequencies, 10 * np.log10(sum(by_source.values()) / 2), "k", linewidth=2,
                  label=f"total, {found['jitter_s'] * 1e12:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {parameters.corner}, {output_hz / 1e6:.0f} MHz, N = {8 + ratio}: estimate from\n"
                   f"the loop model and schematic simulations of ISF and device noise", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# HELPERS

def _array(name, values, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} must be a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} must be a non-empty list of finite numbers")
    if positive and np.any(array < 0):
        raise NoiseError(f"{name} must not be negative")
    return array
