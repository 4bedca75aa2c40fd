# Crossings

The sign-off corners pair slow devices with low supply and high temperature, and fast devices with high supply and low temperature. We also run each block's shortest bench at the crossings that the specification's ranges allow. `make crossings` runs them four at a time and keeps every result, failures too, under `build/crossings/`.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## Results

All figures come from one run of `make crossings` (523 s on 8 cores beside two development runs) on the schematics with estimated wire loads, on the folded V-to-I, with the oscillator bench reading each static point from its own fixed-supply run. Limits are those of the sign-off rows; the crossings gate nothing in CI.

| Bench, figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| bias, settle_us | 0.17 | 0 | 0.12 | 0.03 | at most 2 |
| bias, iref_ua | 9.89 | 10.19 | 12.34 | 8.18 | |
| bias, vmid_v | 0.875 | 0.771 | 0.877 | 0.736 | |
| divider, speed_margin_pct | 120 (search top) | failed | 55.6 | 120 (search top) | at least 10 |
| divider, ring_top_mhz | 664 | failed | 886 | 744 | |
| buffer, duty_pct (no mismatch) | 50.62 | 49.90 | 50.46 | 49.64 | 47 to 53 |
| pump, spur_dbc | -87.0 | -72.0 | -79.0 | -77.7 | at most -35 |
| pump, reset_delay_ps | 286.5 | 210.9 | 210.7 | 248.9 | 200 to 300 |
| pump, flag_late, flag_early, flag_false | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| pump, mismatch_pct | 54.6 | 2.79 | 1.51 | 1.66 | plan: 2 |
| osc, window (V) | failed | failed | 0.799 to 0.950 | failed | at least 0.15 wide |
| osc, fmin_mhz, fmax_mhz | failed | failed | 299.8, 877.7 | failed | at most 320, at least 480 |
| osc, overlap_min_pct | failed | failed | -121.6 | failed | at least 10 |
| osc, static 320, 400, 480 (%/%) | failed | failed | 0.101, 0.113, 0.123 | failed | at most 0.15 |
| osc, dynamic 320, 400, 480 (%/%) | failed | failed | 0.117, 0.064, 0.099 | failed | at most 0.25 |

"Search top" means that every ratio still counted right at the top of the divider bench's frequency search, so the margin is at least the figure given.

## What fails, and why

- **Ring swing at fast_hot_low.** In the oscillator bench's run of bands 12 to 15 the ring's differential swing falls from 1.4 V to between 0.04 and 0.18 V about 20 ns after the start pulse, so the bench reads no frequency. The divider bench's short ring run at band 15 and 0.95 V sees 0.063 V of swing. Bands 0 to 11 ran, but at 0.10 to 0.29 V of swing against about 0.42 V at the sign-off corners, just above the bench's limit of 0.1 V. The 32 um ring pairs leave a stage gain of only 1.42 there in band 15, at the four-stage limit, and the core's notes (Ring at fast_hot_low) give the trace and a wider pair that kept the swing in development runs.
- **Oscillator at slow_cold and ff_wcs.** The oscillator bench stopped with "Timestep too small" in its first band run at slow_cold and in the run of bands 4 to 7 at ff_wcs. A band-run step of 30 points a cycle in place of 15 let both complete in development runs of the oscillator bench (schematic), which then missed static_480 at slow_cold (0.154 %/%) and band_overlap at ff_wcs (6.7 %).
- **Band overlap at ss_bcs.** The window runs from 0.799 V to the top of the control range with the bias at 12.3 uA. Above band 11 the bands lose their gain near the top of the range (band 13 spans 16.5 MHz), which gives the -121.6%. In the bands that reach 320 to 480 MHz the overlap is 2.1% between bands 3 and 4 and at least 8.8% elsewhere.
- **Control window.** The window follows VMID, which follows the threshold of the bias block's CTAT device. At ss_bcs it starts at 0.799 V and is clipped at the top of the control range. The bias block's notes record a junction CTAT share that held the window within 0.171 to 0.180 V at every corner and crossing, and why it was not taken.
- **Pump mismatch at slow_cold.** The up/down mismatch reaches 54.6%, where the sink's PMOS output switch has only VCTRL as gate drive and leaves saturation at the bottom of the control range. The pump's notes record an 8 um switch that fixed it, and the detector retune it would need.
- **Divider ring top at fast_hot_low.** The divider bench's ring run stops on the collapsed swing above, so the divider itself was not reached.

The supply rows are met at ss_bcs, the one crossing where the oscillator bench finished. None of the failures is mended in this landing. signoff/pending lists them under crossings.

## Earlier V-to-I

The run before, on the design with the earlier V-to-I (the core's notes, Earlier V-to-I), with the oscillator bench reading each static point 6 ns after its supply step and opening its first windows 80 ns after the ring's start pulse:

| Bench, figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| divider, speed_margin_pct | 120 (search top) | failed | 55.6 | 120 (search top) |
| pump, spur_dbc | -82.7 | -76.0 | -83.1 | -75.3 |
| pump, mismatch_pct | 48.3 | 2.32 | 1.44 | 1.66 |
| osc, window (V) | 0.794 to 0.950 | 0.704 to 0.849 | 0.799 to 0.950 | failed |
| osc, fmin_mhz, fmax_mhz | 190.4, 680.9 | 295.7, 1009.6 | 257.0, 861.3 | failed |
| osc, overlap_min_pct | 4.5 | -28.3 | -284.0 | failed |
| osc, static 320, 400, 480 (%/%) | 0.048, 0.194, 0.211 | 0.262, 0.079, 0.132 | 0.164, 0.090, 0.270 | failed |
| osc, dynamic 320, 400, 480 (%/%) | 0.098, 0.259, 0.277 | 0.375, 0.260, 0.223 | 0.237, 0.152, 0.302 | failed |

The bias block and buffer gave the same figures as in the run above. There the divider's ring-top run at fast_hot_low had no operating point, and the oscillator bench at ff_wcs stopped with "Timestep too small" in its first band group.
