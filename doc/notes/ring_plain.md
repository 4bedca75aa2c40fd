# Ring without controllers

`analog/ring_plain.spice` is the compensated ring core without its current and swing controllers, simulated at each corner beside `vco_core` to show what the controllers do. It is a comparison cell only and is not drawn.

## Design

We kept everything of `vco_core` that sets the reference current, so that both rings get the same I_ref for a given band and control voltage and the band curves compare point for point.

- Kept unchanged: the enable inverter, the bias input (25 kohm rppd, switch, diode and pull-down), the band DAC, the folded V-to-I with its return, and the reference diode on V1.
- Kept unchanged: the four ring stages (48/0.13 um pairs, 20/0.13 um loads, 15 x 15 um MIM capacitors, 10/0.3 um tails) and the two start-up devices, with the same junction areas.
- Removed: Mp1, both amplifiers, both replicas, the sense device, V3's capacitor, the V4 divider and its sink, and the pump reference with IBAND_CP.

In place of the current controller, a PMOS copy of the reference diode on V1 feeds `vco_core`'s 2.5/0.3 um NMOS diode, which the tails mirror four times. In `vco_core` at tt, band 3 and 0.836 V (its 400 MHz setting), each tail carries 3.87 I_ref at the operating point (`pllbench.core_op`, schematic). A copy of 73.2 um, 0.915 of the diode, gives the plain ring the same 283.0 uA at the same point (operating point of bias and ring_plain by hand, schematic).

In place of the swing controller, the load gates sit on V_load, the drop of a mirror copy of IBIAS_VCO across rppd to VSS. Eight mirror units give nominally 20 uA, so the resistor stays short. As with `vco_core`'s V4, the current times the rppd resistance is flat over temperature. We chose the resistor's length so that the plain ring's swing at 400 MHz matches `vco_core`'s at tt. Runs of the oscillator bench's deck at a fixed setting (band 3, 0.82 V, tt, 1.20 V, schematic, read 150 to 200 ns after the start pulse, with a 73.6 um tail copy before the final 73.2 um) show how steep that choice is.

| Resistor (w = 1 um) | 100 um | 102 um | 104 um |
|---|---|---|---|
| V_load (V) | 0.574 | 0.585 | 0.596 |
| frequency (MHz) | 485.1 | 397.9 | 316.5 |
| differential swing, peak to peak (V) | 0.277 | 0.403 | 0.555 |

We took 102 um, which puts V_load at 0.585 V. At the 400 MHz setting of `vco_core` the two rings then stand at one operating point (tt, 1.20 V, schematic, fixed-setting runs of the oscillator bench's deck, read 40 to 80 ns after the start pulse for `vco_core` and 150 to 200 ns for `ring_plain`):

| Band 3, 0.836 V | vco_core | ring_plain |
|---|---|---|
| frequency (MHz) | 395.8 | 392.9 |
| differential swing, peak to peak (V) | 0.412 | 0.416 |
| V_load (V) | 0.584 | 0.585 |
| tail current (uA) | 282.4 | 283.0 |

RING_EN low acts as in `vco_core`. It opens the bias input and pulls the mirror gate down, which turns off the DAC and the V_load mirror, and it turns the folding stage off. V_bias is pulled to VSS, V_load to VDD with its resistor opened, and stage 1 is held unbalanced.

The clock generator architecture (Blocks) describes this cell with grounded load gates. We put the gates on a fixed voltage instead, so that the two rings share the operating point above. Grounded gates were not simulated.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VCTRL | input | gate of the V-to-I only |
| BAND0 to BAND3 | input | CMOS levels, gates of NMOS switches |
| RING_EN | input | 1 runs the ring, 0 turns everything off |
| IBIAS_VCO | current in | 10 uA from the bias block, as in `vco_core` |
| OUTP, OUTN | output | stage 4 outputs |

## Bench

`python3 -m pllbench.ring_plain` (sign-off bench `plain`) runs the oscillator bench's functions with `ring_plain` in place of `vco_core` in the same deck. It hands them its own method (`pllbench.osc.Method`: core, folder, waits, windows and supplies) as an argument. The bias block, buffer, the divider's running first cell, loads and trip points are those of the oscillator bench. The plain ring needed five changes of method, each because it behaves in a way the compensated ring does not.

- Every run waits 100 ns after RING_EN's start pulse before its first window, against 35 ns for the band runs and 50 ns for the fixed-supply runs of the compensated ring. V_load follows the bias mirror's recovery from the pulse, and the plain ring's frequency falls from 485.1 to 316.5 MHz over 22 mV of V_load in the resistor table above.
- A ring that stops inside a staircase does not start again, since its stages are exactly balanced in the simulator. The staircases therefore run from band 15 down, where the current mostly falls from point to point, and a short probe of band 15 at 0.70 V sizes the first one. A staircase's time step is at most 150 ps, because the slow corner's top bands stopped with a time step too small at 300 ps (development run of this bench at slow, schematic).
- At tt the plain ring's curves fall with the control voltage in bands 2 to 9. A setting for a target may therefore lie on a falling curve, and the gain at the 480 MHz setting is negative.
- The bands fall and cross, so the least overlap takes each band's span from its least to its greatest frequency inside the window. For rising, ordered bands this is the oscillator bench's figure (`tests/test_ring_plain.py`).
- Each fixed-supply window holds 3.5 cycles down to 0.3 of the target, since the plain ring runs at 0.36 to 0.40 of it at 1.14 V (tt run under Results).

Since no row judges it, the bench's static slope takes three supplies, 1.14, 1.20 and 1.26 V, in place of the oscillator bench's five. Its band runs take 20 steps a cycle like the oscillator bench's, a staircase runs again with its own range when its fastest point gets fewer than 14 steps a cycle, and its fixed-supply runs go two at a time.

At tt this took the bench from 78,400 to 59,500 time steps and from 650 to 405 s of CPU, one run at a time (development runs of `python3 -m pllbench.ring_plain` before and after the change, on one copy of the schematics as committed at d1b14a8, with other workers' runs on the machine). Every figure of the comparison table is still printed. The band figures moved by under 2 MHz and the 480 MHz setting by 2.4 mV. The static figures over the supplies at which the ring swings fell from 19.8, 19.9 and 20.5 to 16.5, 18.2 and 18.9 %/%, since at 1.26 V the ring does not start in any setting and the slope now rests on 1.14 and 1.20 V alone. With two supplies fewer, `stopped_runs` fell from 5 to 3, and the dynamic figures moved by under 0.1 %/%. The Results below are from the bench before this change.

A point or run counts as stopped when the ring swings less than 0.1 V in its window. The bench prints what it measured and counts the rest.

- `stopped_points` counts band points that do not swing. A range or overlap figure that needs one of them is left out.
- `unreached_targets` counts targets that no band reaches monotonically inside 0.70 to 0.95 V.
- `stopped_runs` counts fixed-supply runs in which the ring does not swing. Their setting's static figure is then printed as `static_<target>_swinging_pct`, over the supplies at which it swings.
- `lowest_mhz` and `highest_mhz` are the least and greatest frequency of any band inside the window.

`signoff run` simulates only the benches that hold a row, so it leaves this bench out. `make compare`, the last step of `make test` and so of CI, runs it with `signoff sim` at tt, slow and fast into `build/signoff/plain`, and `python3 -m pllbench.compare --plain build/signoff/plain` then prints both rings' figures side by side, the compensated ring's from the sign-off run's folder. It fails if the run's report.json, a bench log or a figure is missing. A plain figure may be absent only where one of the counts above is not zero.

## Results

The figures below come from the `make compare` step of the sign-off run in the README's results table (commit 7d21d81, started 2026-12-26 at 10:55 UTC). The same step of the runs of 1486cd5 (started 2026-12-24 at 16:38 UTC) and 8440181 (started 2026-12-25 at 18:55 UTC) gave the same plain ring's figures. The compensated ring's figures are that sign-off run's, on the extracted core, its range and overlap from the oscillator bench and its supply figures from the supply bench, the worse of its two settings per target. The plain ring's are the plain bench at the three corners in `signoff sim`, on the schematics of bias, ring_plain, vco_buffer, div23 and charge_pump, at one setting per target. Each ring's figures come from its own run's trip points, which agree to the digits given. The plain bench takes its static slope from 1.14, 1.20 and 1.26 V only.

| Figure | tt, vco_core | tt, ring_plain | slow, vco_core | slow, ring_plain | fast, vco_core | fast, ring_plain |
|---|---|---|---|---|---|---|
| control window (V) | 0.746 to 0.904 | 0.746 to 0.904 | 0.785 to 0.948 | 0.785 to 0.948 | 0.700 to 0.836 | 0.700 to 0.836 |
| band 0 at VC_LOW (MHz) | 222.0 | does not swing | 202.4 | 78.8 | 252.6 | does not swing |
| band 15 at VC_HIGH (MHz) | 756.5 | 189.1 | 631.8 | 93.1 | 872.9 | 868.4 |
| least to greatest frequency in the window (MHz) | | 180.4 to 492.9 | | 73.1 to 93.1 | | 868.4 to 1053 |
| least overlap of adjacent bands (%) | 25.0 | not measured | 14.6 | 27.6 | 26.5 | not measured |
| static_320 (%/%) | 0.056 | 16.5 over 1.14 to 1.20 V | 0.102 | not reached | 0.074 | not reached |
| static_400 (%/%) | 0.067 | 18.2 over 1.14 to 1.20 V | 0.125 | not reached | 0.087 | not reached |
| static_480 (%/%) | 0.076 | 18.3 over 1.14 to 1.20 V | 0.147 | not reached | 0.093 | not reached |
| dynamic_320 (%/%) | 0.218 | 13.4 | 0.046 | not reached | 0.368 | not reached |
| dynamic_400 (%/%) | 0.030 | 12.5 | 0.137 | not reached | 0.182 | not reached |
| dynamic_480 (%/%) | 0.143 | 12.3 | 0.242 | not reached | 0.101 | not reached |
| band points that do not swing | | 10 | | 0 | | 58 |
| bench CPU time (s) | | 186 | | 133 | | 102 |

At tt the plain ring's 480 MHz setting is band 3 at 0.708 V. Its fixed-supply runs at 1.20 V read 314.9, 393.0 and 481.2 MHz in the three targets' settings. The gain at the 480 MHz setting is -442 MHz/V and the ring draws 1.30 mA there. The README's table gives the current beside the compensated ring's, not the gain.

The plain bench's deck now holds the divider's first cell in place of the whole divider, like the oscillator bench's (VCO core notes, Divider load). Against the run before, on the whole divider, the plain ring's figures at tt moved by 2% or less (18.7 to 18.3 %/% for static_480, 189.8 to 189.1 MHz for band 15), and the bench took 210 s of CPU at tt alone in a development run, against 583 s.

- At tt the ring does not swing within 100 ns of its start pulse at 1.26 V in any setting. An earlier version of the bench, with five supplies, found the same at 1.23 V in the 400 and 480 MHz settings. These runs are slow starts near the threshold rather than stops. Development runs of the same deck for 400 ns (tt, schematic) started the 400 MHz setting at 1.23 V after about 130 ns, at 566.3 MHz and 0.18 V of swing, and the 320 MHz setting at 1.26 V after about 200 ns, at 659.5 MHz. The 400 MHz setting at 1.26 V did not start within 400 ns.
- In an earlier development run at fast the ring swung only in bands 10 and 12 to 15, between 824 and 1083 MHz over 0.70 to 0.95 V. Band 11 does not swing at any point while band 10 does at 0.91 and 0.95 V, so some of the 58 stopped points are rings that did not restart in the staircase.
- At slow every band swings, between 73 and 94 MHz, and adjacent bands nearly coincide.
- In the run above the bench took 186 s of CPU at tt, 133 at slow and 102 at fast, the three corners side by side. Each reached target adds its fixed-supply runs, so slow and fast, which reach none, take less.

## What the difference shows

At the one point where they were matched the two rings sit at the same operating point, yet the plain ring covers none of 320 to 480 MHz at slow or fast, and at tt its frequency follows the supply two orders of magnitude more steeply than the compensated ring's.

- The loads are PMOS devices in triode, so their resistance is set by their overdrive, VDD - V_load - |Vth|. With V_load fixed to VSS every millivolt of VDD goes into that overdrive. The swing loop moves V_load with VDD instead. With its drive VDD - V_load held, `vco_core` falls by about 0.6 %/% (core notes, Static residual by controller), and V4's tracking takes that out.
- Over the corners the same overdrive spreads with the PMOS threshold and the supply. At slow the loads are weak and every band runs between 73 and 94 MHz. At fast they are strong and only the top bands, with the most current, swing at all.
- With the load resistance fixed, more tail current mostly raises the swing rather than the speed, so the curves fall with the control voltage at tt and flatten out in the upper bands. The swing loop lowers the loads' resistance as the current rises and holds the swing, and that is what turns more current into more speed.
- The tail current follows I_ref in both rings, so the current controller's part alone is not separated here. The core notes (Static residual by controller) hold each loop in turn on `vco_core` itself.
