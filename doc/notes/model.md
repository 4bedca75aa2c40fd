# Loop model

## Design

The model is pure Python in `pllmodel/`. It has three parts.

- `parameters.py` holds what the block benches measured at one corner, with a load and save in JSON that refuses a missing, unknown or garbled value.
- `loop.py` advances the loop one reference cycle a call. The logic bench runs it under cocotb and the loop bench runs it beside the transistor loop.
- `response.py` gives the exact sampled open-loop gain and from it the crossover, the closed-loop -3 dB frequency and the phase margin.

The model bench, `python3 -m pllbench.model`, measures the parameters at its own corner and prints the loop rows. With `--parameters-only OUT.json` it writes the parameter set and stops, which is how the committed sets under `tests/cases/` are made.

### Cycle model

The filter and the current controller form a linear network with three states: VCTRL on C2, the C1 node behind R_f, and the control voltage that the ring sees through the controller's pole.

```
C2 dVCTRL/dt = i - (VCTRL - V1) / R_f  [ - (VCTRL - VMID) / R_preset in preset ]
C1 dV1/dt    = (VCTRL - V1) / R_f
dVr/dt       = 2 pi f_c (VCTRL - Vr)
i            = I_up [UP on] - I_down [DN on] - I_leak
```

The pump current is piecewise constant within a cycle. It changes only at the reference edge, at a feedback edge and at the end of the detector's reset. We solve the network over each such segment in closed form from its eigenvalues, so a segment costs a few exponentials and the answer does not depend on a time step.

The ring runs at F_band(Vr), linear between the measured control points and held flat from 0.15 V beyond them, where the V-to-I turns off. Within a segment we linearise F about the segment's start and integrate the phase exactly. The divider counts rising ring edges. FB rises every N edges, and CNT rises every four edges with the swallowed cycles added to the last CNT cycle, so N = 8 to 11 gives two CNT edges per FB cycle and N = 12 gives three. Both reach the logic one divider delay later. An FB crossing is found by a secant guess and up to three Newton steps on the phase; a CNT edge only has to be counted and takes the secant guess.

The detector is the tristate state machine. The first of REF and FB sets UP or DN, the second starts the reset, and both stay on for the reset delay. At the reset the flags latch PH_LATE when FB came later than the window and PH_EARLY when it came earlier. VC_LOW and VC_HIGH compare VCTRL at the end of the cycle with their trip points and hysteresis.

The inputs act as follows.

| Input | Model |
|---|---|
| RING_EN = 0 | no ring edges. After it rises the ring runs once the measured start time has passed |
| DIV_RSTB = 0 | divider and detector held, no edges, no pulses, both flags low. On release the detector misses that reference edge and the first FB edge is the Nth ring edge after it |
| PUMP_EN = 0 | no pump current, the leakage remains |
| PRESET = 1 | the buffer drives VCTRL toward VMID through its measured output resistance, and C1 follows through R_f |
| RATIO | the divider takes a new ratio at its FB edge |

A call to `Loop.cycle` takes 50 to 100 us on this machine.

### Sampled response

Each cycle the pump puts a charge I e into the filter, e being the phase error in seconds, in a pulse much shorter than the cycle. The feedback edge then moves by T times the sampled impulse response of

```
H(s) = I K (1 + s tau_z) / (N C s^2 (1 + s tau_p) (1 + s tau_c))
```

with C = C1 + C2, tau_z = R_f C1, tau_p = R_f C1 C2 / C, tau_c = 1 / (2 pi f_c), K the band's gain at the operating point and I the mean of up and down current there. The open-loop gain is therefore

```
L(z) = T sum over n of h(nT) z^-n
```

which we sum in closed form from the partial fractions of H. Crossover is where |L| = 1 on the unit circle, the margin is 180 deg plus the phase of L there, and the -3 dB frequency is where |L / (1 + L)| first falls to 0.707.

The bench sweeps ratios 8 to 12 and every accepted pump code. For each ratio it takes the bands that hold the target between VC_LOW and VC_HIGH, and their neighbours that hold it somewhere in the measured control range, each at the control voltage where it does. It reports

- bw_min_mhz, the least of the crossover and the -3 dB frequency,
- bw_max_mhz, the greatest -3 dB frequency,
- pm_min_deg, the least phase margin.

## Parameters

| Parameter | Where it comes from |
|---|---|
| Band curves | `pllbench.osc.band_curves`, transient runs of bias, core, buffer and divider, every band at 0.70, 0.74, 0.82, 0.91 and 0.95 V |
| Pump up and down current | `pllbench.pump.measure`, per accepted code against VCTRL in one band, with the band scaling of IBAND_CP |
| Pump and filter leakage | `pllbench.pump.measure`, PUMP_EN = 0 at the corner's temperature |
| Detector window and reset delay | `pllbench.pump.measure` |
| VC_LOW and VC_HIGH with hysteresis | `pllbench.pump.measure` |
| R_f, C1, C2 | fit of R_f, C1 and C2 to the filter's admittance in an .ac from 1 kHz to 1 GHz |
| Current controller's pole | -3 dB frequency from VCTRL to V_bias in an .ac of bias and core at the 320 and 480 MHz settings, the lower of the two |
| VMID and the preset buffer's output resistance | operating points of bias and pump in preset, with and without 1 uA into VCTRL |
| Ring start | transient of bias, core and buffer from an operating point with RING_EN low, until the period holds within 1% |
| Divider delay | `pllbench.divider.delay_s` |
| Bias settling | `pllbench.bias.settling_us` |

The .ac of the controller runs with the ring at its balanced operating point. The replica, the amplifier and the V-to-I are static there, so V_bias's response is the controller's.

## Results

The parameter sets are the committed ones in `tests/cases/`, made by `make cases` (`python3 -m pllbench.model --parameters-only` at each corner) on the schematics as they stand, with the folded V-to-I. The loop figures come from `pllmodel.response` on those sets with the accepted pump codes 3 and 4 (development runs of the same code that the model bench runs). Lock, relock and the sign-off figures are in the README.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| bw_min_mhz | 0.65 | 0.81 | 0.68 | at least 1 |
| bw_max_mhz | 2.41 | 2.18 | 2.48 | at most 3 |
| pm_min_deg | 63.4 | 65.7 | 60.7 | at least 50 |

| Setting | tt | slow | fast |
|---|---|---|---|
| least bandwidth, N, code, band and VCTRL (V) | 8, 3, 0, 0.937 | 9, 3, 3, 0.921 | 10, 3, 0, 0.928 |
| its crossover and -3 dB frequency (MHz) | 0.651, 0.928 | 0.807, 1.154 | 0.675, 0.971 |
| greatest bandwidth, N, code, band and VCTRL (V) | 12, 4, 6, 0.729 | 10, 4, 6, 0.702 | 12, 4, 4, 0.704 |

The least bandwidth comes from a low band near the top of the control range. The pump's reference IBAND_CP copies the DAC bits and a base of seven units, while band 0 now runs on the tuning current alone, so in band 0 the pump current is smallest against the ring's current. The plan keeps the tuning share of the ring's current between 5 and 30% wherever the loop can lock, so that the crossover goes as k (R_f / R_vi) f_ref (1 - I_tune / I_total). In band 0 the share is all of it. A pump reference that copies the whole reference current would take that factor out. We have not built it. To see what it would give, we scaled the committed sets' pump currents in the model by the ring's frequency at each setting over its frequency in the pump's band at 0.82 V, times a common factor (development runs of `pllmodel.response`, no circuit behind them).

| Accepted codes, factor | tt bw_min, bw_max, margin | slow | fast |
|---|---|---|---|
| 3 and 4, 1.0 | 1.37, 3.10, 64 | 1.10, 2.58, 64 | 1.54, 3.33, 65 |
| 3 alone, 1.0 | 1.37, 2.42, 66 | 1.10, 2.02, 66 | 1.54, 2.59, 66 |
| 3 alone, 1.1 | 1.50, 2.69, 65 | 1.20, 2.25, 66 | 1.69, 2.88, 66 |

With one accepted code such a reference would meet both bandwidth rows at every corner in the model, with 0.12 to 0.2 MHz to spare at each end. The pump's charge per unit error runs above its DC current (the targets list it as pump_gain), which would eat into the top margin.

On the folded V-to-I's sets, a single accepted code with R_f scaled still leaves the least and greatest bandwidth 2.9:1 or more apart at tt and fast, and none of these meets both rows there (development runs of `pllmodel.response` on the committed sets, R_f changed in the model alone).

| Code, R_f scale | tt bw_min, bw_max, margin | slow | fast |
|---|---|---|---|
| 3, 1.0 | 0.65, 1.89, 63 | 0.81, 1.71, 67 | 0.67, 1.96, 61 |
| 3, 1.4 | 0.86, 2.74, 63 | 1.08, 2.46, 61 | 0.88, 2.84, 64 |
| 4, 1.0 | 0.80, 2.41, 66 | 0.99, 2.18, 66 | 0.82, 2.48, 63 |
| 4, 1.4 | 1.06, 3.43, 59 | 1.32, 3.05, 58 | 1.08, 3.60, 62 |

The earlier V-to-I (the core's notes, Earlier V-to-I) gave 0.82, 0.62 and 0.71 MHz of least bandwidth and 2.25, 1.74 and 2.70 MHz of greatest at tt, slow and fast, with the gain running from 148 MHz/V at slow to 513 MHz/V at fast at the 480 MHz setting. On its parameter sets, scaling R_f by 1.3 to 2.0 or taking a single code moved both ends together (table below), and no choice met both rows at every corner.

| Codes, R_f scale | slow bw_min, bw_max, margin | fast bw_min, bw_max, margin |
|---|---|---|
| 3, 1.0 | 0.62, 1.37, 65 | 0.71, 2.12, 62 |
| 4, 1.0 | 0.76, 1.74, 67 | 0.87, 2.70, 64 |
| 3, 1.5 | 0.87, 2.14, 62 | 0.99, 3.30, 62 |
| 4, 1.5 | 1.07, 2.66, 59 | 1.22, 4.14, 59 |
| 3 and 4, 2.0 | 1.10, 3.17, 50 | not run |

These sweeps change only the model's R_f, on the earlier V-to-I's parameter sets (development runs of `pllmodel.response`). Codes 3 and 4 are accepted because together they give the best least bandwidth that keeps the greatest under 3 MHz at every corner, and code 3 is the reset value and the loop bench's code.

The planted fault (ICP0 and ICP2 swapped in the pump) gives k = 7 and 2 at codes 3 and 4. With the pump currents of the committed sets scaled by 7/4 and 2/5 for those codes, bw_max_mhz rises to 3.50 at tt, 3.14 at slow and 3.64 at fast, so bandwidth_high fails (development run of `pllmodel.response`; the sign-off run measures the patched pump itself).

## Temperature ramp

`make temperature-ramp` runs the model locked at N = 12 and pump code 3 on the committed typical parameter set, with band curves that the oscillator bench measures at typical process and 1.2 V at -40 C and at 125 C. Over 4 ms the curves move linearly from the cold set to the hot one, updated every 40 cycles, and the logic's band move rule watches VC_LOW and VC_HIGH. One run of the target on this design (schematic curves, model):

| Figure | Value |
|---|---|
| band 5 at 0.82 V, -40 C and 125 C (MHz) | 466.0, 467.9 |
| gain of band 5 from 0.74 to 0.91 V, -40 C and 125 C (MHz/V) | 368, 246 |
| band and control voltage at the start, at the end | 5 at 0.860 V, 5 at 0.871 V |
| band moves | 0 |
| largest phase error after the start (ps) | 0.56 |
| lock held throughout | yes |

The bias block holds the ring's frequency within 0.4% over temperature at this setting, so the control voltage moves 11 mV and no band move is needed. The ramp therefore does not exercise a band move on measured curves.

## Design failures

- **Band moves in lock.** `pllbench/temperature_ramp.py` runs the model locked at N = 12 while the band curves move from their -40 C to their 125 C values, with the logic's move rule. In a trial on a hand-typed parameter set with its curves scaled from 1.03 to 0.97 over 1 ms in place of measured ones, the one band move peaked the phase error at 1.6 ns, because each dithered cycle runs a whole band step away (about 7% of 25 ns). The logic now judges loss by the count alone during a move, which keeps lock but not the phase. The ramp with measured curves is under Temperature ramp above.
- **Current controller peaks.** The .ac from VCTRL to V_bias at tt rises by 5 dB near 180 MHz before it falls, so the -3 dB frequency overstates the single pole that the model takes. At a 1 to 3 MHz loop either reading costs well under 1 deg.
- **Band curves with a lag.** The oscillator bench measures each point 3 ns after a control step and snakes the control up and down, so a point still carries some of the step before it. In a run of bands 4 to 7 at tt (development runs of the oscillator bench's band group, schematic), 15 ns of settling moved points by up to 2.8 MHz. The response figures follow the gain directly, so the model bench waits 8 ns at each point.
- **Crossover spread with a revised core.** With a revised ring core (cascoded DAC with no base of its own, pump copy of 4 + 2 x BAND units) the pump's reference no longer followed the ring's current, and the crossover grew 2.26 times over the bands in use at tt. That core was not taken (see the core's notes), and the landed core's pump copy follows its DAC.
- **Relock at slow.** The first logic started the divider 0.1 us after the ring on a wake, while the ring takes 0.12 us to start at slow (measured ring start of the slow set). The loop then reacquired from a large phase error and relock took 2.80 us at slow. The logic now waits 0.2 us, and relock takes 1.30 us.
