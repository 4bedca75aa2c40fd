import math

import numpy as np
from scipy import optimize

from .parameters import BANDS, ParameterError

HALF_POWER = 1 / math.sqrt(2)
GRID_POINTS = 400


class ResponseError(ValueError):
    pass


# OPEN LOOP

def time_constants(parameters):
    """Zero and poles of the continuous loop besides the double pole at the origin: the filter's zero R C1, its
    ripple pole and the current controller's pole."""
    loop_filter = parameters.filter
    series = loop_filter.c1_f * loop_filter.c2_f / (loop_filter.c1_f + loop_filter.c2_f)
    return (loop_filter.r_ohm * loop_filter.c1_f, loop_filter.r_ohm * series,
            1 / (2 * math.pi * parameters.controller_pole_hz))


def open_loop(parameters, ratio, icp, band, vctrl, offsets_hz):
    """The sampled open-loop gain at the offsets.

    Each cycle the pump puts a charge I e into the filter, e being the phase error in seconds, in a pulse much
    shorter than the cycle, with I the slope of the measured charge per cycle near balance at the setting. The feedback edge then moves by T times the sampled response of
    H(s) = I K (1 + s tau_z) / (N C s^2 (1 + s tau_p) (1 + s tau_c)), so the loop gain is T times the
    impulse-invariant transform of H, which we sum pole by pole from its partial fractions.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise ResponseError("offsets must be a list of positive, finite frequencies")
    gain = parameters.gain_hz_per_v(band, vctrl)
    current = parameters.pump_gain_a(band, icp, vctrl)
    if gain <= 0 or current <= 0:
        raise ResponseError(f"band {band} at {vctrl:.3f} V gives gain {gain:g} Hz/V and pump gain {current:g} A")
    zero, ripple, controller = time_constants(parameters)

    # The controller pole can land on the ripple pole, so it is moved by a part in a million there.
    if abs(controller - ripple) < 1e-6 * ripple:
        controller = ripple * (1 + 1e-6)

    period = 1 / parameters.reference_hz
    scale = current * gain / ((8 + ratio) * (parameters.filter.c1_f + parameters.filter.c2_f))
    delay = np.exp(-2j * np.pi * offsets * period)

    # partial fractions
    double = scale
    single = scale * (zero - ripple - controller)
    first = scale * ripple * (ripple - zero) / (ripple - controller)
    second = scale * controller * (controller - zero) / (controller - ripple)

    total = double * period * delay / (1 - delay) ** 2 + single / (1 - delay)
    total += first / (1 - math.exp(-period / ripple) * delay)
    total += second / (1 - math.exp(-period / controller) * delay)
    return period * total


def _grid(parameters):
    return np.geomspace(parameters.reference_hz * 1e-4, parameters.reference_hz / 2 * 0.999, GRID_POINTS)


# FIGURES

def figures(parameters, ratio, icp, band, vctrl):
    """Crossover, closed-loop -3 dB frequency and phase margin of one setting."""
    def gain(frequency):
        return open_loop(parameters, ratio, icp, band, vctrl, [frequency])[0]

    grid = _grid(parameters)
    loop = open_loop(parameters, ratio, icp, band, vctrl, grid)

    # crossover
    above = np.abs(loop) >= 1
    if not above[0] or above[-1]:
        raise ResponseError(f"ratio {8 + ratio}, code {icp}, band {band}: no crossover below half the reference")
    index = int(np.argmin(above))
    crossover = optimize.brentq(lambda f: abs(gain(f)) - 1, grid[index - 1], grid[index], xtol=1e-3)
    margin = 180 + math.degrees(np.angle(gain(crossover)))

    # -3 dB of the closed loop
    closed = np.abs(loop / (1 + loop))
    below = closed < HALF_POWER
    if not below.any():
        raise ResponseError(f"ratio {8 + ratio}, code {icp}, band {band}: the closed loop stays within 3 dB "
                            f"up to half the reference")
    index = int(np.argmax(below))
    if index == 0:
        raise ResponseError(f"ratio {8 + ratio}, code {icp}, band {band}: the closed loop is 3 dB down at the "
                            f"lowest offset")
    bandwidth = optimize.brentq(lambda f: abs(gain(f) / (1 + gain(f))) - HALF_POWER, grid[index - 1], grid[index],
                                xtol=1e-3)
    return dict(crossover_hz=crossover, bandwidth_hz=bandwidth, margin_deg=margin)


def settings_in_use(parameters, ratios=range(5)):
    """For each ratio, the bands that hold its target between VC_LOW and VC_HIGH, and their neighbours that hold
    it somewhere in the measured control range, each at the control voltage where it does."""
    settings = []
    points = parameters.vctrl_points_v
    for ratio in ratios:
        target = (8 + ratio) * parameters.reference_hz
        holding = parameters.setting_for(target)
        if not holding:
            raise ResponseError(f"no band holds {target / 1e6:.0f} MHz between VC_LOW and VC_HIGH")
        bands = {band for band, _ in holding}
        for band in sorted({band + step for band in bands for step in (-1, 1)} - bands):
            if 0 <= band < BANDS and (parameters.frequency_hz(band, points[0]) <= target
                                      <= parameters.frequency_hz(band, points[-1])):
                holding.append((band, parameters.vctrl_for(band, target, points[0], points[-1])))
        settings += [(ratio, band, vctrl) for band, vctrl in sorted(holding)]
    return settings


def worst(parameters, codes, ratios=range(5)):
    """Every setting in use at every given pump code, and the worst figures over them."""
    if not codes:
        raise ResponseError("no pump code to sweep")
    rows = []
    for ratio, band, vctrl in settings_in_use(parameters, ratios):
        for icp in codes:
            try:
                found = figures(parameters, ratio, icp, band, vctrl)
            except ParameterError as error:
                raise ResponseError(str(error)) from None
            rows.append(dict(ratio=ratio, icp=icp, band=band, vctrl=vctrl, **found))
    return pick(rows)


def pick(rows):
    """bw_min (least of crossover and -3 dB), bw_max (greatest -3 dB) and pm_min, each with its row."""
    if not rows:
        raise ResponseError("no settings")
    for row in rows:
        for name in ("crossover_hz", "bandwidth_hz", "margin_deg"):
            if not math.isfinite(row[name]):
                raise ResponseError(f"{name} is not a number in {row}")
    return dict(
        bw_min=min(rows, key=lambda row: min(row["crossover_hz"], row["bandwidth_hz"])),
        bw_max=max(rows, key=lambda row: row["bandwidth_hz"]),
        pm_min=min(rows, key=lambda row: row["margin_deg"]),
        rows=rows,
    )
