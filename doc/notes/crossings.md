# Crossings

The sign-off corners pair slow devices with low supply and high temperature, and fast devices with high supply and low temperature. We also run each block's shortest bench at the crossings that the specification's ranges allow. `make crossings` runs them four at a time and keeps every result, failures too, under `build/crossings/`.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## Results

All figures come from one run of `make crossings` on the schematics with estimated wire loads, on the design with the earlier V-to-I (the core's notes, Earlier V-to-I), the landed bias block and the revised detector, and with the oscillator bench reading each static point 6 ns after its supply step. The crossings have not been run again on the folded V-to-I. In that run the oscillator bench opened its first windows 80 ns after the ring's start pulse, where the bench in this landing opens them at 35 ns as in sign-off; its band windows were already sized as they are now. Limits are those of the sign-off rows; the crossings gate nothing in CI.

| Bench, figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| bias, settle_us | 0.17 | 0 | 0.12 | 0.03 | at most 2 |
| bias, iref_ua | 9.89 | 10.19 | 12.34 | 8.18 | |
| bias, vmid_v | 0.875 | 0.771 | 0.877 | 0.736 | |
| divider, speed_margin_pct | 120 (search top) | failed | 55.6 | 120 (search top) | at least 10 |
| divider, ring_top_mhz | 687 | failed | 868 | 770 | |
| buffer, duty_pct (no mismatch) | 50.62 | 49.90 | 50.46 | 49.64 | 47 to 53 |
| pump, spur_dbc | -82.7 | -76.0 | -83.1 | -75.3 | at most -35 |
| pump, reset_delay_ps | 286.5 | 210.9 | 209.4 | 249.5 | 200 to 300 |
| pump, flag_late, flag_early, flag_false | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| pump, mismatch_pct | 48.3 | 2.32 | 1.44 | 1.66 | plan: 2 |
| osc, window (V) | 0.794 to 0.950 | 0.704 to 0.849 | 0.799 to 0.950 | failed | at least 0.15 wide |
| osc, fmin_mhz, fmax_mhz | 190.4, 680.9 | 295.7, 1009.6 | 257.0, 861.3 | failed | at most 320, at least 480 |
| osc, overlap_min_pct | 4.5 | -28.3 | -284.0 | failed | at least 10 |
| osc, static 320, 400, 480 (%/%) | 0.048, 0.194, 0.211 | 0.262, 0.079, 0.132 | 0.164, 0.090, 0.270 | failed | at most 0.15 |
| osc, dynamic 320, 400, 480 (%/%) | 0.098, 0.259, 0.277 | 0.375, 0.260, 0.223 | 0.237, 0.152, 0.302 | failed | at most 0.25 |

"Search top" means that every ratio still counted right at the top of the divider bench's frequency search, so the margin is at least the figure given.

## What fails, and why

- **Control window.** The window follows VMID, which follows the threshold of the bias block's CTAT device. At slow_cold it runs from 0.794 V to the top of the control range, and at fast_hot_low it is 0.144 V wide. The bias block's notes record a junction CTAT share that held the window within 0.171 to 0.180 V at every corner and crossing, and why it was not taken.
- **Band overlap.** At fast_hot_low the gain falls where the window is narrow, so adjacent bands leave gaps (-28.3%), at slow_cold the window starts high (4.5%), and at ss_bcs the window runs from 0.799 V to the top of the control range, with the bias at 12.3 uA and the gain at 185 MHz/V, so the bands hardly overlap at all (-284%). The V-to-I that is not degenerated lies under all three (design review findings 15 and 19), and the window's spread under the first two.
- **Supply sensitivity.** static_400, static_480 and dynamic_400, dynamic_480 miss at slow_cold, and static_320, dynamic_320 and dynamic_400 at fast_hot_low, from the same causes as at the sign-off corners (design review finding 14). At ss_bcs static_320, static_480 and dynamic_480 miss.
- **Pump mismatch at slow_cold.** The up/down mismatch reaches 48.3% at 0.70 V in band 9, where the sink's PMOS output switch has only VCTRL as gate drive and leaves saturation. The pump's notes record an 8 um switch that fixed it, and the detector retune it would need.
- **Divider ring top at fast_hot_low.** The divider bench's short run of the ring at band 15 and 0.95 V has no operating point there (gmin and source stepping both fail), so the bench stops before it counts. The divider itself was not reached.
- **Oscillator at ff_wcs.** The oscillator bench stopped with "Timestep too small" in its first band group.

None of these is mended in this landing. signoff/pending lists them under crossings.
