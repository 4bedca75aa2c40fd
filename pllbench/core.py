import os
import sys
from pathlib import Path

import numpy as np

from pllbench import measure, osc, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco/core"))

BAND = 15
CONTROL = 0.91
REFERENCE_CURRENT = 10e-6
START = 40e-9
STOP = 80e-9
STEP = 25e-12
MINIMUM_SWING = 0.1


def deck(vdd):
    """The core alone, fed its reference through a kit PMOS mirror and loaded by the buffer and what the buffer drives."""
    lines = ["* ring core alone", *spice.header_lines(["vco_core"]), spice.parent("vco_buffer")]

    # SUPPLY, REFERENCE AND CONTROL
    lines += [
        f"Vsupply VDD 0 {vdd}",
        f"Ireference reference_gate 0 {REFERENCE_CURRENT:g}",
        "Xreference_diode reference_gate reference_gate VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "Xreference_copy ibias_vco reference_gate VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        f"Vcontrol control 0 {CONTROL}", "Rcontrol control VCTRL 3k", "Ccontrol VCTRL 0 0.2p",
    ]

    # LOGIC INPUTS
    inputs = {"ring_en": osc.enable_pulse(vdd)}
    for bit in range(4):
        inputs[f"band{bit}"] = 0 if (BAND >> bit) & 1 else vdd
    lines += spice.inverter_drives(inputs)

    # CORE AND LOADS
    lines += [
        "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
        "Xbuffer VDD 0 OUTP OUTN clk_div clk_out vco_buffer",
        "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "Xdivider_input divider_input clk_div VDD 0 sg13g2_inv_2",
        "Cclk_out clk_out 0 100f",
        "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f", "Cw_clk_div clk_div 0 8f", "Cw_ibias_vco ibias_vco 0 10f",
        "Cw_iband_cp iband_cp 0 15f",
    ]

    lines += [
        spice.TRANSIENT,
        ".control",
        "save v(OUTP) v(OUTN)",
        f"tran {STEP:.4g} {STOP:.6g} 0 {STEP:.4g}",
        "let vdiff = v(OUTP) - v(OUTN)",
        "wrdata core.txt vdiff",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    _, settings = spice.corner()
    spice.run(deck(settings["vdd"]), FOLDER, "core")
    table = measure.read_table(FOLDER / "core.txt", 2)
    seconds, vdiff = table[:, 0], table[:, 1]
    inside = seconds >= START
    swing = float(np.ptp(vdiff[inside]))
    if swing < MINIMUM_SWING:
        raise measure.MeasurementError(f"the ring swings {swing:.3g} V after {START * 1e9:g} ns")
    frequency = measure.frequency(seconds, vdiff, 0.0, START, STOP)
    print(f"fmax_mhz = {frequency / 1e6:.2f}")
    print(f"swing = {swing:.3f}", file=sys.stderr)


if __name__ == "__main__":
    main()
