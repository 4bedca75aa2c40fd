import os
import re
import sys
from pathlib import Path

import numpy as np

from pllbench import divider, measure, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_buffer"))

FREQUENCY = 480e6
STEPS_PER_CYCLE = 100
SETTLE_CYCLES = 10
MEASURED_CYCLES = 8


# DECK PARTS

def ring_levels(vdd):
    """High and low levels of the ring outputs, the low one tracking the supply as the swing controller sets it."""
    return vdd, 0.75 + 0.9 * (vdd - 1.2)


def header():
    """signoff's header under signoff; by hand, the corner's models with mismatch when SIGNOFF_SEED is set."""
    lines = spice.header_lines(["vco_buffer", "div23"])
    seed = os.environ.get("SIGNOFF_SEED")
    if "SIGNOFF_HEADER" in os.environ or not seed:
        return lines
    mismatch = [re.sub(r"(corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)$", r"\1_mismatch", line) for line in lines]
    return mismatch + [f".option seed={int(seed)}"]


def deck(vdd):
    """A source of the ring's levels behind 3 kohm into the buffer, 100 fF and its wire on CLK_OUT, the divider's
    first cell on CLK_DIV."""
    period = 1 / FREQUENCY
    high, low = ring_levels(vdd)
    middle, amplitude = (high + low) / 2, (high - low) / 2
    release = (divider.RELEASE_CYCLES + 1) * period
    stop = (SETTLE_CYCLES + MEASURED_CYCLES + 1) * period

    # The ring stage's triode loads give it about 3 kohm of output resistance.
    body = [f"Vring_plus ring_plus 0 sin({middle:.6g} {amplitude:.6g} {FREQUENCY:.6g} 0 0 0)",
            f"Vring_minus ring_minus 0 sin({middle:.6g} {amplitude:.6g} {FREQUENCY:.6g} 0 0 180)",
            "Rring_plus ring_plus OUTP 3k",
            "Rring_minus ring_minus OUTN 3k",
            "Cw_outp OUTP 0 10f",
            "Cw_outn OUTN 0 10f",
            "Xbuf VDD_BUF 0 OUTP OUTN CLK_DIV CLK_OUT vco_buffer",
            "Vbuf VDD VDD_BUF 0",
            "Cclk_out CLK_OUT 0 100f",
            "Cw_clk_out CLK_OUT 0 15f",
            *divider.digital("reset", "DIV_RSTB", [(0.0, 0), (release, 1)]),
            *spice.divider_input("CLK_DIV", "DIV_RSTB"),
            "Cw_clk_div CLK_DIV 0 8f"]
    lines = ["* buffer duty cycle", *header(), "VDD VDD 0 {vdd}", *body,
             ".option method=trap",
             ".control", f"tran {period / STEPS_PER_CYCLE:.6g} {stop:.6g}",
             "wrdata buffer.txt v(clk_out) i(vbuf)", ".endc", ".end", ""]
    return "\n".join(lines), SETTLE_CYCLES * period, stop


# DUTY CYCLE

def duty_cycle(time, value, level, start, stop):
    """Mean high time over period, in %, over the whole cycles between the first and last rising crossing in [start, stop]."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise measure.MeasurementError(f"{rises.size} rising crossings in the window, at least 3 are needed")
    cycles = np.diff(rises)
    if np.any(np.abs(cycles - np.median(cycles)) > 0.2 * np.median(cycles)):
        raise measure.MeasurementError("a cycle in the window is not one period long")
    highs = [(falls[falls > first][0] - first) / (second - first) for first, second in zip(rises[:-1], rises[1:])]
    return 100 * float(np.mean(highs))


def main():
    _, settings = spice.corner()
    vdd = settings["vdd"]
    try:
        text, start, stop = deck(vdd)
        for stale in FOLDER.glob("buffer*.txt"):
            stale.unlink()
        spice.run(text, FOLDER, "buffer")
        table = measure.read_table(FOLDER / "buffer.txt", 4)
        duty = duty_cycle(table[:, 0], table[:, 1], vdd / 2, start, stop)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        return 1
    window = table[:, 0] >= start
    supply = float(np.trapezoid(table[window, 3], table[window, 0]) / (table[window, 0][-1] - table[window, 0][0]))
    print(f"duty_pct = {duty:.6g}")
    print(f"supply_ua = {1e6 * supply:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
