# Oscillator core layout

## Floorplan

`make gds` runs `layout/vco_core.py`, which places the kit's nmos, pmos, rppd and cmim PCells and draws every wire itself. The result is build/gds/vco_core.gds and the picture doc/plots/vco_core_layout.png.

The core is six rows of devices stacked from the bottom. A row wired upwards opens a channel of Metal4 tracks above it, one track per net, and the row above is wired down into the same channel with its devices flipped so that their straps face it. Each terminal reaches its track on one Metal3 wire. Nets that appear in more than one channel, and every port but OUTP and OUTN, run on a Metal3 trunk in a spine on the left edge.

| Row | Contents | Channel |
|---|---|---|
| resistors | the six rppd resistors as straight segments in series, the sense segments and their switches | bias |
| band_dac | bias diode, DAC bits and switches in one run of 1/1 um fingers, the pump reference's NMOS mirror, enable inverter | bias |
| fold_nmos | tuning V-to-I, fold sinks and return, both amplifier tails, both input pairs | fold |
| fold_pmos | reference diode with the pump reference's PMOS beside it, Mp1, fold PMOS, amplifier loads | fold |
| ring_nmos | the four ring stages, then the replica and swing pairs and their tails | ring |
| ring_pmos | ring loads, swing load, swing amplifier loads | ring |

Both input pairs and the replica pairs are common centroid in unit devices, ordered dummy A B B A dummy, with the dummies' gate, source and drain on VSS. The ring load capacitors sit on Metal5 and TopMetal1 over their own stage, the p side over ring_nmos and the n side over ring_pmos. Each top plate reaches its node's track through a TopMetal1 strap and an island of Metal5 in the ring channel. The bottom plates reach VSS on Metal4 strips inside the rows. The 20 um capacitor on V3 sits over the right end of fold_nmos and band_dac with its bottom plate on VDD. A p-tap ring on VSS surrounds the core, p-taps sit between the NMOS devices of every row, and each PMOS row has one n-well tied to VDD by n-taps along it.

The ring runs in the order of stages 1, 2, 4, 3 along the row, with stages 4 and 3 drawn as the mirror image of 1 and 2. Each node then spans one or two stages, and the wiring of the right half mirrors the left. A ring pair and a ring load take their gate out beside the device rather than across it. Every ring node and every controller net (V1 to V5, V_bias, V_load, the amplifiers' inner nodes and the mirror gate) has an empty track on either side, in the channels and in the spine.

The taps are drawn rather than taken from the kit's ntap1 and ptap1 cells. The kit's KLayout LVS counts those cells as devices, which the schematic does not hold.

## Schematic changes

Only finger counts changed, so that the fingers stay near 5 um tall. W, L and the junction fields are as before.

| Device | ng before | ng now |
|---|---|---|
| pair1a to pair4b | 4 | 8 |
| load1a to load4b | 2 | 4 |
| reference_diode, mp1 | 4 | 16 |
| amp1_tail_source | 2 | 4 |
| tune | 4 | 8 |
| dac_switch1 | 1 | 2 |
| dac_switch2 | 1 | 4 |
| dac_switch3 | 1 | 8 |

The amplifier and replica pairs are drawn as two parallel units of one finger each, which both LVS tools merge into the schematic's device.

## Results

The checks below ran on build/gds/vco_core.gds as `make gds` writes it from the layout of commit 70dbcef, on 2026-12-25.

| Check | Run | Result |
|---|---|---|
| DRC, kit's main and extra-rules decks | `signoff run signoff/vco_core.toml`, started 17:59 UTC | no violation |
| Antenna, kit's antenna deck | `make antenna`, started 17:58 UTC | 36 violations on 9 gates |
| LVS, Magic and netgen | same signoff run | 108 devices and 12 ports match |
| LVS, kit's KLayout deck | `make lvs-klayout`, started 17:59 UTC | netlists match |
| Area | same signoff run | 30141 um2, 198.6 by 151.8 um with the guard ring |
| Wiring capacitance | same signoff run, pex | 1623 fF over all nets |

The area is signoff's figure vco_core.area_um2. The size is the bounding box that the kit's deck logs in the same run.

The kit's KLayout reader takes devices only as M, R and C lines, so `make lvs-klayout` compares a copy of the schematic in build/lvs_klayout with its X lines renamed. It runs with `--combine_devices --purge` so that parallel units merge and the shorted dummies drop. Its log gives the result as `Congratulations! Netlists match.` Signoff's LVS also accepts the long resistors drawn as segments in series.

Ring node wiring capacitance is the sum of the extracted wiring capacitors on each node in build/extracted/vco_core.spice, written by `signoff extract signoff/vco_core.toml vco_core`. The MIM capacitors themselves are devices there and are not included.

| Node | Wiring (fF) |
|---|---|
| n1 | 31.1 |
| p1 | 28.3 |
| n2 | 28.1 |
| p2 | 28.5 |
| n3 | 26.5 |
| p3 | 27.0 |
| OUTN | 30.9 |
| OUTP | 28.0 |

Each is about 8 % of the 340 fF that a 15 um MIM gives at typical. About 7 fF of each is the coupling between the drain and source fingers of its own ring pair, which the PCell draws. Another 6 to 8 fF goes to VSS, most of it at the edge of the MIM capacitor and under its bottom plate. A trial layout without the capacitors gave OUTN about 4 fF less to VSS. n1 and p1 carry the start-up devices as well. A second empty track around each ring node made no difference and cost area, so the layout keeps one.

### DRC decks

Signoff's DRC runs the kit's main deck (ihp-sg13g2.drc) with every table and the recommended rules, and its extra-rules deck (sg13g2_maximal.drc). Its notes name what it leaves out, "density rules run only on cells with density = true" and "antenna rules are not run".

- The core is not marked for density, so no density rule is judged on it. The kit's density deck alone on the core (`run_drc.py --density_only`, a development run started 18:03 UTC) flags only the global minimum densities of Activ, GatPoly and every metal, as it would on any block without fill.
- `make antenna` runs the kit's antenna deck on the core in signoff's place. It prints the number of violations and fails on any.

### Antenna

The kit's deck allows 200 times the gate area in metal on a net without a protection diode (rule Ant.b) and 20000 times with one (Ant.e). Any source or drain on the net counts as a diode. Each gate it flags falls under the cumulative rule of Metal4, Metal5, TopMetal1 and TopMetal2.

| Net | Gates | Ratio through Metal4 |
|---|---|---|
| RING_EN | 5 | 205 to 277 |
| BAND0 | 2 | 232 and 317 |
| BAND1 | 1 | 257 |
| BAND2 | 1 | 210 |

All four nets are ports driven from outside the core, so nothing in the core protects them. Their ratios stay under 135 through Metal3, and the Metal4 tracks take them over. A driver in the chip protects them only if its wire reaches the net on Metal4 or below.

## Controller nets

The first layout packed the controller nets at the channel pitch like any other net, and ran V1, V3, V4, V5, V_bias and V_load side by side down the spine. Its extraction coupled V3 to V_bias by 36.7 fF and V5 to V_load by 26.8 fF, and V_load, V5 and the swing amplifier's inner node each took 16 to 21 fF from RING_EN, which sits at VDD while the ring runs. The oscillator bench on it put dynamic_320 at 0.43 %/% at fast against 0.25 (development run, extracted).

We traced that with one tone run at fast, band 0 at 0.842 V (0.844 V for the last row), the 320 MHz setting, on edited copies of the extracted netlist (development runs, extracted).

| Netlist | dynamic (%/%) |
|---|---|
| schematic | 0.231 |
| extracted, no wiring capacitance | 0.247 |
| extracted, wiring to VDD and VSS only | 0.265 |
| extracted, couplings to the controller nets removed | 0.313 |
| extracted, first layout | 0.437 |
| extracted, controller nets spaced | 0.359 |
| spaced, 50 fF more on V5 to VSS | 0.289 |
| spaced, 100 fF more on V5 to VSS | 0.244 |
| spaced, 200 fF more on V5 to VSS | 0.744 |
| spaced, swing amplifier's tail doubled to 20 uA | 0.358 |

- The couplings between nets carry most of the loss. Spacing the controller nets halved them (V3 to V_bias 13.2 fF, V5 to V_load 10.1 fF, RING_EN to V_load 7.4 fF), and the layout keeps that.
- Even with no coupling at all the row misses at fast, because the extracted devices and the wiring to the supplies already take it from 0.231 to 0.265. The layout alone cannot meet it there.
- A capacitor on V5 met it at 100 fF, but 200 fF tripled the figure. The swing loop's response peaks near the tone, so we did not take a capacitor whose right value sits that close to a bad one. The swing loop needs more phase margin first.
- Twice the swing amplifier's tail current changed nothing, so the amplifier's speed is not what limits the row. The supply reaches V5 and V_load through the wiring faster than the loop corrects it.
- The capacitor and the tail runs edit the extracted netlist directly (four more tail fingers, or one capacitor), so they carry no wiring of their own. The tone run at slow for the 480 MHz setting was not repeated on them.

## Extracted against schematic

Development runs of the oscillator bench (`python3 -m pllbench.osc`) on this core, once on its schematic and once with `PLLBENCH_EXTRACTED=build/extracted` (the same bench, bias, buffer and divider on their schematics). The band figures are at 0.82 V.

| Figure | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| band 0 (MHz) | 269.6 | 249.1 | 229.1 | 212.4 | 336.3 | 309.1 |
| band 8 (MHz) | 566.7 | 531.9 | 480.9 | 454.8 | 672.7 | 631.3 |
| band 15 (MHz) | 781.1 | 739.2 | 652.9 | 618.2 | 922.4 | 869.6 |
| range_low, band 0 at VC_LOW (MHz) | 240.3 | 222.3 | 217.9 | 202.7 | 274.6 | 253.0 |
| range_high, band 15 at VC_HIGH (MHz) | 803.0 | 759.2 | 669.6 | 634.0 | 928.1 | 875.2 |
| band_overlap (%) | 31.1 | 26.1 | 16.4 | 14.8 | 30.6 | 26.0 |
| band and control voltage for 480 MHz (V) | 5, 0.869 | 6, 0.863 | 8, 0.816 | 9, 0.830 | 3, 0.843 | 4, 0.825 |
| gain there (MHz/V) | 333.9 | 302.1 | 223.7 | 214.4 | 472.8 | 429.4 |
| ring current there (mA) | 2.01 | 2.15 | 2.21 | 2.37 | 1.86 | 1.97 |
| static_400 (%/%) | 0.063 | 0.068 | 0.115 | 0.125 | 0.041 | 0.058 |
| static_480 (%/%) | 0.070 | 0.075 | 0.133 | 0.147 | 0.058 | 0.071 |
| dynamic_320 (%/%) | 0.141 | 0.130 | 0.068 | 0.040 | 0.253 | 0.359 |
| dynamic_400 (%/%) | 0.050 | 0.029 | 0.110 | 0.140 | 0.176 | 0.185 |
| dynamic_480 (%/%) | 0.061 | 0.095 | 0.185 | 0.252 | 0.092 | 0.076 |

- The extracted ring runs at 0.92 to 0.95 of its schematic, mostly from the model's treatment of fingers (Combined fingers below). Band 15 at VC_HIGH keeps 634 MHz at slow, so the band plan still covers 320 to 480 MHz with margin and was not retuned.
- The gain falls by 4 to 10 % and the 480 MHz setting moves up one band at every corner.
- dynamic_320 at fast and dynamic_480 at slow miss on the extracted core. Both rest on the swing loop's response to the 10 MHz tone (Controller nets above). dynamic_320 at fast is already 0.253 on the schematic.
- The bench waits 8 ns after each control step and 12 ns after a band step. With 3 and 5 ns it read band 15 at slow up to 7 MHz low on the extracted core, since its controllers settle more slowly, and it put the overlap at -38.6 %. Separate runs at a fixed control voltage gave 24.5 %.

The core's own wiring had no estimated loads in the analog top. Those that stay there are on nets between blocks.

## Combined fingers

Magic writes one instance for each finger, 371 transistors where the schematic has 92. `make extracted` also writes build/combined/vco_core.spice with layout/combine_fingers.py, which joins the fingers that share model, size and nets into one instance with a multiplier and gives each the mean of their junction areas. The loop's configuration simulates this copy (signoff matches it to the schematic as the project's own extraction), and the core's own configuration keeps Magic's netlist.

Development runs at tt, one corner at a time beside other work:

| Run | Magic's netlist | combined |
|---|---|---|
| core bench, band 15 at 0.91 V (MHz) | 762.57 | 762.57 |
| oscillator bench, simulation time (s) | 1035 | 571 |
| oscillator bench, static_320 and dynamic_320 (%/%) | 0.054, 0.130 | 0.056, 0.124 |
| oscillator bench, range_low, range_high (MHz) | 222.27, 759.24 | 222.27, 759.25 |
| loop bench, wall time (min) | 36 | 22 |
| loop bench, time a step (ms) | 21.8 | 13.6 |
| loop bench, first phase error (ps) | 995.3 | 986.3 |
| loop bench, overshoot (ps) | 138.9 | 142.5 |
| loop bench, settling (us) | 2.225 | 2.100 |

The small-signal rows differ by the time steps of the two runs, and every other oscillator figure agrees to three digits. The loop's first phase error comes from a separate run that finds the first feedback edge 200 ns after the release, where the two netlists differ by 9 ps. Settling is counted in whole reference cycles near the end of a slow creep to balance (loop notes, Agreement at slow), so 9 ps at the start moves it by five cycles. The loop bench on Magic's netlist gave every figure of the sign-off run started 22:57 UTC to the last digit.

The step from schematic to extracted core is mostly the model's, not the wiring's. The kit's MOS model takes `ng` as the number of fingers of one device, and the same fingers as separate instances are not the same device to it. With the core bench at tt, band 15 runs at 805.28 MHz on the schematic, at 749.30 MHz on the schematic rewritten with one-gate fingers and a multiplier, and at 820.65 MHz on the extracted netlist combined with `ng` in place of the multiplier. We keep the multiplier, since it reproduces Magic's netlist exactly.

The difference is the gate's overlap capacitance. An operating point of one 48/0.13 um NMOS at 0.8 V on the gate and 0.6 V on the drain, written once with `ng=8` and once as `w=6u m=8`, gives the same current, threshold and intrinsic capacitances, but 22.2 fF of gate-source overlap with `ng` against 30.6 fF with `m` (the same on the drain side). The kit's parameter file divides the outer fringe capacitance CFRW by `ng`, so one instance of eight gates carries less fringe than eight instances of one gate. The schematic's sizes were chosen with the smaller figure, so signoff's per-finger view is the slower one.

## Pump reference

The pump reference's PMOS (copy, sense device and cascode) sit in fold_pmos just right of the reference diode, so the copy is a neighbour of the fingers it copies. Its NMOS mirror takes the place of the old pump copies in band_dac, the 0.5/2 um units of each side beside the 5 um fingers of their cascode. pump_gate and pump_regulate have devices in both channels and run on spine trunks. The cascodes' 5 um fingers make band_dac 5.7 um tall in place of 4.3.

These runs are on the layout that `make gds` writes from this script (extracted, development runs):

| Check | Run | Result |
|---|---|---|
| DRC in the main and extra-rules decks, LVS, extraction, core bench at three corners, missing-contact fault | `signoff run signoff/vco_core.toml -j 1 -v`, 2 min 29 s | SIGNOFF PASS |
| LVS, kit's KLayout deck | `make lvs-klayout` | netlists match |
| core bench, band 15 at 0.91 V (MHz) | same signoff run | 762.68 at tt, 631.55 at slow, 896.36 at fast |

The sign-off run of commit 820794c (started 11:07 UTC on 2026-12-23) gave 762.6, 631.5 and 895.8 MHz on the previous layout.

We ran the oscillator bench once on this layout's extraction at tt (`signoff sim signoff/pll.toml osc --corner tt -j 1`, build/combined from `make extracted`, 7 min 41 s on two cores). The bench in the working tree then carried another change under way, with band curves at 20 steps a cycle in place of 30, so each setting it picks may differ a little from the sign-off run's.

| Figure | sign-off run of 820794c | this layout |
|---|---|---|
| range_low (MHz) | 222.3 | 222.0 |
| range_high (MHz) | 759.2 | 756.6 |
| band_overlap (%) | 26.1 | 24.7 |
| static_320, 400, 480 (%/%) | 0.057, 0.067, 0.076 | 0.057, 0.063, 0.078 |
| dynamic_320, 400, 480 (%/%) | 0.129, 0.027, 0.094 | 0.145, 0.037, 0.102 |

- Range agrees within 0.4 %, the overlap is 1.4 points lower and the static rows agree within 0.004 %/%.
- The dynamic rows read 0.008 to 0.016 %/% higher. The core notes' tone runs at one setting each (Pump reference, Effect on the oscillator) move by under 0.002 %/% between the previous and this pump reference on the schematic, so we put the rest on the settings. The bench at slow and fast was not run.

## Fault test

tests/faults/missing_contact.patch drops the Via3 that joins the IBAND_CP track to its spine trunk. Applied in a copy of the project and rebuilt with `make gds`, `signoff run signoff/vco_core.toml --only lvs` fails there because port IBAND_CP lacks the pump's output cascode, while the same command passes on the unpatched tree.

tests/faults/v4_fixed.patch, the loop configuration's fault on the swing controller, plants its fixed V4 in the schematic and in the layout script alike, since the loop configuration simulates the extracted core. The layout half adds the reference's mirror and resistor to three rows and moves the amplifier's input to the new net, and `signoff extract` still matches the patched schematic. In a patched copy, `signoff sim signoff/pll.toml osc --corner tt` gave static_400 = 0.908 %/% against 0.066 in the clean sign-off run started 22:57 UTC. In the sign-off run started 03:22 UTC the fault gave 0.912 at tt and 0.783 at slow, and was caught. The fault now reruns the supply bench alone and names every static row. In the sign-off run of 1486cd5 started 2026-12-24 16:38 UTC it put the static rows at 0.80 to 1.02 %/% at tt, 0.69 to 0.89 at slow and 1.07 to 1.28 at fast, and was caught.

## Not done

- The core's area is larger than its devices need. The rows are of unequal length, and the upper right corner above fold_pmos is empty.
- The antenna violations on RING_EN and BAND0 to BAND2 stand. A kit antenna diode on each of these ports, in the layout and the schematic, would clear them.
