import argparse
import json
import math
import os
import sys
from pathlib import Path

from pllbench import measure, spice
from pllmodel.loop import Controls, Loop
from pllmodel.parameters import BANDS, ParameterError, Parameters

RATIO = 4
ICP_CODE = 3
COLD, HOT = -40.0, 125.0
RAMP_S = 4e-3
SETTLE_S = 20e-6
CURVE_UPDATE = 40

# The logic's band move in lock: a comparator flag held for 64 cycles moves the band by one, and the move is a
# first-order sigma-delta dither between the two codes whose density ramps over 20 us.
MOVE_AFTER = 64
MOVE_RAMP_S = 20e-6


def say(text):
    print(text, file=sys.stderr)


def curves_at(temperature, folder):
    """Band curves at typical process and 1.2 V at the given temperature, from the oscillator bench."""
    from pllbench import osc
    os.environ.update(SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP=f"{temperature:g}")
    os.environ.pop("SIGNOFF_HEADER", None)
    osc.FOLDER = Path(folder) / f"osc_{temperature:+.0f}C"
    osc.FOLDER.mkdir(parents=True, exist_ok=True)
    curves = osc.band_curves(1.2)
    return [[curves[(band, point)] * 1e6 for point in osc.CURVE_POINTS] for band in range(BANDS)]


class BandMover:
    """The logic's band move rule, for the model alone."""

    def __init__(self, band, period):
        self.band = band
        self.target = band
        self.flagged = 0
        self.density = 0.0
        self.accumulator = 0.0
        self.step = period / MOVE_RAMP_S
        self.moves = []

    def code(self, seen, moment):
        if self.target != self.band:
            self.density = min(self.density + self.step, 1.0)
            self.accumulator += self.density
            if self.accumulator >= 1.0:
                self.accumulator -= 1.0
                chosen = self.target
            else:
                chosen = self.band
            if self.density >= 1.0:
                self.band = self.target
            return chosen
        direction = -1 if seen.vc_low else 1 if seen.vc_high else 0
        self.flagged = self.flagged + 1 if direction else 0
        if self.flagged >= MOVE_AFTER and 0 <= self.band + direction < BANDS:
            self.target = self.band + direction
            self.density = self.accumulator = 0.0
            self.flagged = 0
            self.moves.append(dict(at_s=moment, band=self.target))
        return self.band


def ramp(parameters, cold_curves, hot_curves):
    """A locked loop at N = 12 while the band curves move from their cold to their hot values."""
    data = parameters.to_dict()
    data["band_curves_hz"] = cold_curves
    cold = Parameters.from_dict(data)
    settings = cold.setting_for((8 + RATIO) * cold.reference_hz)
    if not settings:
        raise measure.MeasurementError("no band holds 480 MHz at -40 C")
    middle = (cold.vc_low_v + cold.vc_high_v) / 2
    band, vctrl = min(settings, key=lambda setting: abs(setting[1] - middle))
    start_band = band
    controls = Controls(band=band, ratio=RATIO, icp=ICP_CODE, ring_en=True, pump_en=True, preset=False, div_rstb=True)
    loop = Loop.running(cold, controls, vctrl, 0.0)
    mover = BandMover(band, loop.period)

    settle = int(round(SETTLE_S / loop.period))
    cycles = int(round(RAMP_S / loop.period))
    worst_error, flagged, longest_flagged, run = 0.0, 0, 0, 0
    record = []
    for index in range(settle + cycles + settle):
        share = min(max((index - settle) / cycles, 0.0), 1.0)
        if index % CURVE_UPDATE == 0:
            loop.set_band_curves([[c + share * (h - c) for c, h in zip(cold_band, hot_band)]
                                  for cold_band, hot_band in zip(cold_curves, hot_curves)])
        seen = loop.cycle(controls)
        if not math.isnan(seen.phase_error_s):
            worst_error = max(worst_error, abs(seen.phase_error_s))
        run = run + 1 if (seen.ph_early or seen.ph_late) else 0
        flagged += bool(run)
        longest_flagged = max(longest_flagged, run)
        band = mover.code(seen, loop.time)
        controls = Controls(band=band, ratio=RATIO, icp=ICP_CODE, ring_en=True, pump_en=True, preset=False,
                            div_rstb=True)
        if index % 400 == 0:
            record.append(dict(time_s=loop.time, temperature_c=COLD + share * (HOT - COLD), band=mover.band,
                               vctrl=seen.vctrl, error_ps=seen.phase_error_s * 1e12))
    return dict(
        start_band=start_band, start_vctrl=vctrl, end_band=mover.band, end_vctrl=seen.vctrl, band_moves=mover.moves,
        worst_error_ps=worst_error * 1e12, flagged_cycles=flagged, longest_flagged_run=longest_flagged,
        locked_throughout=longest_flagged < 4, record=record)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.temperature_ramp")
    parser.add_argument("--parameters", default="tests/cases/model_tt.json", help="parameter set at typical")
    parser.add_argument("--folder", default="build/temperature_ramp", help="run folder")
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = Parameters.load(options.parameters)
    cold_curves = curves_at(COLD, folder)
    hot_curves = curves_at(HOT, folder)
    (folder / "curves.json").write_text(json.dumps(dict(cold=cold_curves, hot=hot_curves), indent=1) + "\n")
    result = ramp(parameters, cold_curves, hot_curves)
    (folder / "ramp.json").write_text(json.dumps(result, indent=1) + "\n")
    for name in ("start_band", "start_vctrl", "end_band", "end_vctrl", "worst_error_ps", "flagged_cycles",
                 "longest_flagged_run"):
        print(f"{name} = {result[name]:.6g}")
    print(f"band_moves = {len(result['band_moves'])}")
    print(f"locked_throughout = {int(result['locked_throughout'])}")
    return 0 if result["locked_throughout"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ParameterError) as error:
        print(f"temperature ramp failed: {error}", file=sys.stderr)
        sys.exit(1)
