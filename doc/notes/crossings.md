# Crossings

The sign-off corners pair slow devices with low supply and high temperature, and fast devices with high supply and low temperature. We also run each block's shortest bench at the crossings that the specification's ranges allow. `make crossings` runs them four at a time and keeps every result, failures too, under `build/crossings/`.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## Results

All figures come from one run of `make crossings` started 2026-12-23 at 08:49 UTC on 8 cores (18.8 minutes wall, 57 CPU-minutes), four benches at a time beside development runs of other benches. The ring core is its extracted layout with parallel fingers combined (`build/combined/vco_core.spice`, the netlist the loop configuration simulates), and the other blocks are schematics with estimated wire loads. The pump bench at slow_cold stopped in that run because its gain windows held too few cycles of band 0, so its column comes from a rerun of the pump bench alone at slow_cold with 28 ns windows (finished 2026-12-23, 09:18 UTC), the bench as it now stands. Limits are those of the sign-off rows and the plan; the crossings gate nothing in CI.

| Bench, figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| bias, settle_us | 0.17 | 0 | 0.12 | 0.03 | at most 2 |
| bias, iref_ua | 9.89 | 10.19 | 12.34 | 8.18 | |
| bias, vmid_v | 0.875 | 0.771 | 0.877 | 0.736 | |
| divider, speed_margin_pct | 120 (search top) | 120 (search top) | 120 (search top) | 120 (search top) | at least 10 |
| divider, ring_top_mhz | 621 | 934 | 785 | 666 | |
| buffer, duty_pct (no mismatch) | 50.62 | 49.90 | 50.46 | 49.64 | 47 to 53 |
| pump, spur_dbc | -85.3 | -72.0 | -81.3 | -78.2 | at most -35 |
| pump, reset_delay_ps | 279.4 | 210.5 | 210.5 | 249.9 | 200 to 300 |
| pump, flag_late, flag_early, flag_false | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| pump, mismatch_pct | 59.8 | 2.53 | 1.44 | 1.49 | plan: 2 |
| osc, window (V) | 0.794 to 0.950 | 0.704 to 0.849 | 0.799 to 0.950 | 0.700 to 0.811 | plan: at least 0.15 wide |
| osc, fmin_mhz, fmax_mhz | 142.3, 620.5 | 338.1, 917.3 | 271.0, 784.5 | 186.8, 639.6 | at most 320, at least 480 |
| osc, overlap_min_pct | 26.4 | 13.0 | 1.1 | 17.2 | at least 10 |
| osc, static 320, 400, 480 (%/%) | 0.074, 0.107, 0.142 | not reached | 0.086, 0.112, 0.131 | 0.148, 0.183, 0.180 | at most 0.15 |
| osc, dynamic 320, 400, 480 (%/%) | 0.104, 0.289, 0.448 | not reached | 0.114, 0.049, 0.146 | 0.243, 0.109, 0.241 | at most 0.25 |
| osc, ring_ma at 480 MHz | 2.43 | | 2.08 | 2.20 | |

"Search top" means that every ratio still counted right at the top of the divider bench's frequency search, so the margin is at least the figure given. At fast_hot_low the oscillator bench measured every band curve and the window, then stopped because no band reaches 320 MHz inside the window, so its supply runs did not take place. Its range and overlap above are read from the band curves it wrote, with the bench's own interpolation.

## What fails, and why

- **Lowest frequency at fast_hot_low.** Band 0 runs at 338.1 MHz at the VC_LOW trip point (0.704 V), over the 320 MHz of range_low. Fast devices and 125 C together raise band 0 where the sign-off corners pair fast devices with -40 C. The core's notes (Ring at fast_hot_low) predicted 346 MHz on the schematic. The band plan's low end at the fast corner (253.0 MHz on the extracted core) has no margin for this crossing.
- **Band overlap at ss_bcs.** The window runs from 0.799 V to the top of the control range with the bias at 12.3 uA. The least overlap, 1.1%, lies between bands 10 and 11 near 700 MHz, above the specification's range. Between the bands that reach 320 to 480 MHz (0 to 5) it is at least 9.5% (bands 1 and 2), just under the row's 10%.
- **Static sensitivity at ff_wcs.** 400 and 480 MHz move 0.183 and 0.180 %/%. The reference current follows the supply by 4.3 to 4.9% at the sign-off corners, since the band DAC and the returned tuning current sink on V1 (signoff/pending, reference_current), and V4's tracking cancels it at one process and temperature only.
- **Dynamic sensitivity at slow_cold.** 400 and 480 MHz move 0.289 and 0.448 %/% with the 10 MHz tone. The swing loop is slowest at ss and -40 C, where dynamic_480 already sits at 0.251 at the slow corner (signoff/pending, dynamic_480 and swing_loop).
- **Control window at ff_wcs.** The window is 0.700 (clipped) to 0.811 V, 0.111 V wide against the plan's 0.15 V. It follows VMID, which follows the threshold of the bias block's CTAT device (signoff/pending, reference_spread).
- **Pump mismatch at slow_cold.** The up/down mismatch reaches 59.8%, where the sink's PMOS output switch has only VCTRL as gate drive and leaves saturation at the bottom of the control range (pump notes). The pump bench's gain windows, 16 ns until this run, held only two cycles of band 0 at 138 MHz there, which stopped the bench. They are now 28 ns.

Every block works at every crossing: the ring swings in every band, the divider counts at the top of its search, and the detector's flags set. The sign-off rows missed above are listed in signoff/pending under crossings. None is mended in this landing.

## Earlier runs

On the schematic with 32 um ring pairs (the previous run of `make crossings`) the ring's swing collapsed in bands 12 to 15 at fast_hot_low, where the stage gain fell to 1.42, and the oscillator bench stopped with "Timestep too small" at slow_cold and ff_wcs with 15 steps a cycle in its band runs. The 48 um ring pairs and 30 steps a cycle removed both (core's notes, Ring at fast_hot_low).
