# Random jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of the clock generator cannot be simulated directly. We estimate it from simulated sensitivities and simulated device noise, and every jitter and phase-noise figure in this project is such an estimate. The ring's phase noise comes from its impulse sensitivity function (ISF) and the noise of its devices over the cycle. The pump, the filter resistor and the bias path add noise that the closed loop shapes. The jitter is the phase noise integrated from 10 kHz to 20 MHz.

`pllbench.noise.jitter(parameters, folder, settings)` makes the estimate for the model bench. By hand, `python3 -m pllbench.noise PARAMETERS` runs it at the corner in SIGNOFF_CORNER on a parameter file from `python3 -m pllbench.model --parameters-only`, over every ratio with each band that holds it and every accepted pump code. `--reuse` repeats the estimate from the sources already in the run folder, and `--plot` writes the phase-noise plot of the worst setting. The simulations are in `pllbench/noise.py` and the arithmetic is in `pllmodel/noise.py`.

## Ring

### Impulse sensitivity

One transient holds the bias block, vco_core, vco_buffer and the divider with the loads that the oscillator bench gives them, at the band and control voltage of the given setting nearest 480 MHz. The divider is held in reset, so its clock input loads the buffer but does not switch. Small charge kicks go across three devices of stage 4, one device at a time:

| Kicked device | Kick | Copies in the ring |
|---|---|---|
| pair (Xpair4a) | drain OUTN to common4 | 8 |
| load (Xload4a) | VDD to drain OUTN | 8 |
| tail (Xtail4) | common4 to VSS | 4 |

Each kick is a 1 fC trapezoid 25 ps long, in the direction of the device's own channel current. A kick follows every three cycles and lands a 36th of a cycle later than the one before, so each device is kicked at 12 phases spread over the cycle. The signs alternate, so the kicked run never strays far from an unkicked one and the second-order part of the response averages out.

The same deck runs twice, without kicks and with them, side by side in folders of their own, at `reltol=1e-4` and 100 time steps a cycle. The static deck below takes the first of the two workers that comes free, and the device deck runs after them, since it needs the run without kicks. From 70 ns on, the delay of each zero crossing of OUTP - OUTN against the run without kicks is fitted by least squares. Each kick adds a final step s less a part that dies away as exp(-t / tau), with one tau for all kicks. The fit tries tau from 0.5 to 16 cycles and no such part at all, and keeps the model that the Bayesian information criterion prefers. Crossings less than one cycle after a kick are left out, since the swing is still disturbed there. A fit that leaves more than 50 fs rms fails the bench. A final step of s seconds from a kick of charge q at phase x gives

h(x) = -2 pi s / (T q)  (rad/C),

which is Hajimiri's Gamma(x) / q_max measured directly, so q_max never appears. The phase x is counted from the rising crossing of OUTP - OUTN before the kick. The 12 points are interpolated onto 32 phases. The pair and the load of the other half of a stage see the same ISF and bias half a cycle later, and the four stages repeat stage 4 an eighth of a cycle apart, so their cycle means are those of the kicked devices.

### Device noise

The terminal voltages of each kicked device over the last cycle of the run without kicks give 32 bias points per device. A second deck holds 96 copies of the three devices, each on ideal sources at one bias point, with its drain current read through a current-controlled source. One `.noise` analysis per copy (without KLU) gives the drain current noise at 1 kHz and 1 GHz, and we split it into a white level W and a flicker coefficient F with S(f) = W + F / f.

### Phase noise

For each kind of device d with n_d copies, and means taken over the cycle,

S_phi(f) = sum over d of n_d ( mean(h_d^2 W_d) + mean(h_d sqrt(F_d))^2 / f ) / (2 pi f)^2.

This is the cyclostationary form of Hajimiri's result: the rms of the ISF weights white noise and the mean of the ISF weights flicker noise, each with the noise modulated by the bias over the cycle. S_phi is one-sided and L(f) = S_phi / 2.

## Loop

The closed loop shapes each source. The open-loop gain G(f) is the model's exact sampled gain (`pllmodel.response.open_loop`) at the setting. A noise voltage on the control node reaches the output phase through

A(f) = K_vco / (j f (1 + j f / f_c)),

with K_vco the band curve's slope in Hz/V and f_c the current controller's pole. Z(f) is the filter's impedance (R_f in series with C1, C2 across) and H_R(f) the share of a voltage in series with R_f that reaches the control node. Each source passes through its own transfer and then through 1 / (1 + G):

| Source | Noise | Transfer to the output phase |
|---|---|---|
| oscillator | S_phi of the ring | 1 |
| pump | d k W_p + (d k)^2 F_p / f | Z A |
| filter resistor | 4 k T R_f | H_R A |
| bias and V-to-I | S_b | A |

- The pump's noise comes from `.noise` of bias, core and pump with both switches closed and the control node held, as current into the control node. It reaches the filter only while the switches are closed, for a reset delay t_r of each reference cycle, so d = t_r f_ref. White noise passes with d and slow noise with d^2. W_p and F_p come from the spectrum at 10 kHz and 20 MHz, and k is the setting's pump current over the simulated one.
- S_b is the noise on V_bias, the ring's tail gate, from the same deck, referred to the control node through the gain from VCTRL to V_bias. It holds the bias block, the band DAC, the V-to-I with its folding stage, the reference diode, Mp1, the current controller's amplifier and the replica.

The rms jitter is

sigma_t = sqrt( integral from 10 kHz to 20 MHz of S_out(f) df ) / (2 pi f_out),

and each source's share is its own integral over the sum of all, in %. The shares add up to 100 because the sources are taken as independent.

## One simulation, many settings

The simulations run once per corner, at the given setting nearest 480 MHz. The other settings reuse them:

- The model's G, K_vco, pump current and filter are exact at each setting.
- The ring's white part scales with its frequency and its flicker part with the square. This holds for a ring whose swing and node capacitance stay fixed while its current follows the frequency, as the swing controller keeps them.
- The pump's white part scales with its current and its flicker part with the square.
- The bias noise is split into white and flicker parts in the same way and scaled like the ring's, because the reference current follows the frequency from band to band. The V-to-I's own share does not follow the band, but it is small.

## What the method leaves out

- The reference clock is taken as clean, and the divider, detector, buffer and logic add no noise.
- The swing controller's noise (its amplifier, replica and the V4 divider) moves V_load, which the estimate does not follow. Only noise that reaches V_bias counts.
- Stage 4 carries the buffer and stands for every stage. Stages 1 to 3 have a little less capacitance on their nodes, so their ISF is a little larger.
- Induced gate noise and the noise of the junctions and wires are left out.
- The pump's mismatch, leakage and the spur are not noise and are left out.
- The noise of the supply is not random jitter and is judged by the supply rows.
- The late part of a kick's response is counted in full. Its time constant is a few ns, so at 20 MHz it would pass at about 0.9 of its size.
- The loop's suppression uses the sampled gain, while the injection transfers A, Z and H_R are continuous. Above a few MHz the sampled and continuous loops part, which matters little where the ring dominates.

## Results

Every figure here is an estimate from simulated sensitivities and device noise on the schematics, shaped by the model.

The design in this landing, at tt, comes from `make noise` (`python3 -m pllbench.noise tests/cases/model_tt.json --plot`, the committed parameter set, accepted pump codes 3 and 4). It also wrote the plot below. That run predates the pump's copy of the whole reference current and the single pump code, and `make noise` has not been run since.

In the sign-off run that the README names, the model bench's estimate on the extracted core is 66 ps at tt, 78 at slow and 57 at fast. The bias path carries 86.4, 92.1 and 89.8% of it and the ring 13.4, 7.8 and 10.0% (Divider load below).

| Figure | tt | tt, earlier V-to-I |
|---|---|---|
| ring frequency in the kick runs (MHz) | 482.2 | 482.8 |
| fit residual (fs rms) | 16.5 | 12.8 |
| worst setting, N, code, band, VCTRL (V) | 8, 3, 1, 0.827 | 8, 3, 1, 0.851 |
| jitter_ps, worst setting | 89.1 | 111.3 |
| jitter_oscillator_pct | 15.1 | 11.1 |
| jitter_pump_pct | 0.011 | 0.007 |
| jitter_filter_pct | 0.16 | 0.10 |
| jitter_bias_pct | 84.8 | 88.8 |

The second column is the same command on the design with the earlier V-to-I (the core's notes, Earlier V-to-I), before this landing. The specification's limit of 15 ps is missed by a factor of 6 at tt. The bias path carries most of it, and it peaks near 400 kHz, inside the loop's bandwidth, where the loop's gain no longer suppresses it much. We have not traced which part of the change lowered the bias share.

### Solver

The ring's kick runs moved from Sparse 1.3 to KLU with the other transient decks, and the .noise runs keep Sparse. We ran the model bench at tt on the extracted core both ways, on the same tree with only the solver changed (development runs of `signoff sim signoff/pll.toml model --corner tt`, started 10:03 UTC on 2026-12-24). The KLU run gives the same figures as the sign-off run in the README. Every figure is an estimate from simulated sensitivities and device noise.

| Figure at tt | Sparse 1.3 | KLU |
|---|---|---|
| setting of the kick runs, nearest 480 MHz | band 6 at 0.868 V | band 7 at 0.751 V |
| ring period in the kick runs (ps) | 2065.86 | 2077.39 |
| fit residual (fs rms) | 9.5 | 11.8 |
| worst setting, N, code, band, VCTRL (V) | 8, 3, 1, 0.911 | 8, 3, 1, 0.911 |
| jitter_ps | 63.9 | 70.6 |
| jitter_bias_pct | 91.8 | 91.4 |
| jitter_oscillator_pct | 8.0 | 8.5 |

Bands 6 and 7 both reach 480 MHz at tt, and the band curves' shift of under 0.05% between the solvers (core notes, Solver) moved the setting nearest 480 MHz from one to the other. The two kick decks therefore differ in their setting as well as their solver, and we did not run one setting on both solvers to separate the two. The estimate scales one simulated setting to all the others (One simulation, many settings), so a 10% change between neighbouring bands is a measure of that scaling's error as well.

The estimate at slow and fast in the sign-off run is 68 and 53 ps, against 73 and 58 in the run before it on Sparse.

### Divider load

The oscillator decks, the kick runs' among them, now hold only the divider's first cell (VCO core notes, Divider load). The sign-off run of 1486cd5 differs from that of 74204cd in this alone.

| Figure | tt | slow | fast |
|---|---|---|---|
| jitter_ps, whole divider | 71 | 68 | 53 |
| jitter_ps, first cell | 66 | 78 | 57 |
| setting of the kick runs, first cell | band 6 at 0.868 V | band 10 at 0.707 V | band 4 at 0.828 V |
| ring frequency in the kick runs, first cell (MHz) | 484.2 | 482.2 | 483.3 |
| jitter_bias_pct and jitter_oscillator_pct, first cell | 86.4, 13.4 | 92.1, 7.8 | 89.8, 10.0 |

The kick runs take the setting whose frequency lies nearest 480 MHz among the settings the model bench sweeps. Every setting at N = 12 gives 480 MHz to within rounding, so which band the runs take turns on rounding. At slow they took band 10 at 0.707 V, a neighbour band that holds 480 MHz below VC_LOW, and at tt they moved back to band 6 at 0.868 V, where the Sparse run above had them. The sign-off run of 74204cd did not keep its kick settings at slow and fast, so we cannot say which band those runs took. The spread of 66 to 78 ps between corners is of the size that the choice of band gives at tt. The check against noisy transients below was made at one setting, band 6 at 0.868 V at tt.

### Revised core, not taken

These runs were made on a revised ring core that the core's notes describe and that was not taken, each from one run of `python3 -m pllbench.noise` with SIGNOFF_CORNER set, on the parameter file that `python3 -m pllbench.model --parameters-only` wrote at the same corner, with pump codes 2, 3 and 4. The core was still being changed between the parameter runs and the noise runs, so the ring in the kick runs lands within 1% of the 480 MHz that the parameters give.

| Figure | tt | slow | fast |
|---|---|---|---|
| simulated setting, band and VCTRL (V) | 9, 0.822 | 11, 0.831 | 6, 0.849 |
| ring frequency in the kick runs (MHz) | 479.3 | 476.1 | 482.4 |
| fit misfit (fs rms) | 10.8 | 8.7 | 25.9 |
| pair ISF, rms and mean (1e12 rad/C) | 7.31, 0.62 | 11.42, -10.96 | 6.59, 0.25 |
| load ISF, rms and mean (1e12 rad/C) | 7.12, 2.88 | 17.27, 17.27 | 6.82, 3.07 |
| tail ISF, rms and mean (1e12 rad/C) | 5.31, -3.30 | 6.12, -5.25 | 5.15, -3.09 |
| free-running ring L at 1 MHz (dBc/Hz) | -86.7 | -77.0 | -87.4 |
| jitter at N = 12 and the simulated setting, code 2 (ps rms) | 137.1 | 223.8 | 126.8 |
| worst setting, N, code and band | 8, 2, 1 | 8, 2, 3 | 8, 2, 0 |
| closed-loop -3 dB at the worst setting (MHz) | 0.52 | 0.54 | 0.51 |
| jitter_ps, worst setting | 270.1 | 352.7 | 251.6 |
| jitter_oscillator_pct | 9.3 | 48.5 | 10.1 |
| jitter_pump_pct | 0.001 | 0.001 | 0.002 |
| jitter_filter_pct | 0.03 | 0.01 | 0.04 |
| jitter_bias_pct | 90.7 | 51.5 | 89.8 |
| bench wall time (min) | 8.6 | 8.3 | 9.0 |

The specification's limit of 15 ps is missed at every corner, by a factor of 17 to 24.

- The bias path carries most of the jitter at tt and fast. In a development run of the static deck at tt (band 5 at 0.866 V), about half of the noise on V_bias at 1 MHz came from the bias block (the beta multiplier's core devices and its output mirrors) and the rest from the band DAC's mirror, the reference diode, Mp1, the replica tail and the folding stage. The band DAC copies the bias block's 10 uA several times over, so the bias block's noise reaches the ring's current with that gain.
- The ring's own share comes mostly from flicker noise through the mean of the load's and the tail's ISF. The loads are 0.13 um long.
- At slow most of each kick's delay arrives over about 2.5 cycles after the kick, whatever its phase, so the ISF's mean is as large as its rms and the ring is about 10 dB noisier than at tt.
- The worst setting is always N = 8 at code 2, where the closed loop is about 0.5 MHz wide, under the specification's 1 to 3 MHz. The ring and bias noise pass from there up.
- Pump and filter resistor add under 0.1% of the variance.

A filter on the bias current into the core (an rppd and a MIM on the DAC's mirror gate), longer ring loads and a loop of 1 to 3 MHz at every setting should each reduce the figure. The filter has since been tried on this design, under Attempts below. Longer ring loads and a wider loop have not been tried.

![Phase noise by source](../plots/phase_noise.png)

## Check against noisy transients

ngspice's devices are silent in a transient, so we check the white part of the ring's estimate against free-running rings that carry seeded noise currents. `make noise-transient` runs `python3 -m pllbench.noise_transient tests/cases/model_tt.json` at tt on the extracted core, outside CI.

### Method

- The setting is the one the estimate simulates at tt on the committed parameter set, band 6 at 0.868 V. The bench is that of the kick runs, with the divider's first cell held in reset.
- The command runs the estimate's kick runs and device noise, and one more `.noise` of each kicked device at the mean of its terminal voltages over the cycle. That white level W is the density of a `trnoise` current from drain to source across each of the 20 ring devices of its kind (8 pairs, 8 loads and 4 tails).
- The noise samples are 20.65 ps apart, the kick runs' time step, at their reltol of 1e-4. Each run is given its own seed with `setseed`, but the noise comes from trnoise, which that seed does not fix, so a run cannot be repeated (design review finding 41).
- Each run settles for 70 ns and then holds 1002 cycles. We take the rising zero crossings of OUTP - OUTN and remove the straight line through them. The mean square of the delay accumulated over 10 to 100 cycles, pooled over the runs, is fitted with a floor plus a rate in s^2/s.
- A random walk with its straight line taken out grows 10% slower than its lag at a tenth of the run, so the fit takes the exact growth of such a walk. On synthetic walks of the same length it finds the rate within 2%.
- The ISF predicts the rate as the sum over devices of n_d sum_k |c_k|^2 (W_d / 2) sinc^4(k f0 dt), over (2 pi f0)^2. Here c_k are the Fourier coefficients of the device's ISF and dt is the spacing of the noise samples, whose linear interpolation rolls their density off as sinc^4.
- Ten runs with seeds 11 to 20 give the rate and the spread of its mean. Two more, with seeds 21 and 22 and 100 times the noise power, check that the ring answers linearly.

### Result

The noisy runs started at 20:33 UTC (seeds 11 to 14, 21 and 22) and 21:11 UTC (seeds 15 to 20) on 2026-12-24, six side by side, each taking 27 to 28 minutes. The figures below come from the command's last pass over them (`--reuse`, 22:13 UTC), which reran the kick runs and device noise.

| Figure | Value |
|---|---|
| ring period in the noisy runs (ps) | 2064.48 |
| rate from the noisy runs (s^2/s) | 1.52e-15, spread of the mean 0.14e-15 |
| rate of the ten runs one by one (s^2/s) | 0.58e-15 to 2.29e-15 |
| rate predicted by the ISF (s^2/s) | 2.88e-15 |
| noisy runs over the prediction | -2.76 dB |
| scaled runs, rate over the power ratio (s^2/s) | 1.81e-15, -2.0 dB |
| the estimate's own white part, each device's density taken over the cycle (s^2/s) | 3.51e-15, 0.86 dB over the prediction |
| accumulated jitter after 1 us, noisy runs and prediction (ps) | 39.0, 53.6 |
| pair, load and tail shares of the prediction (%) | 31.2, 60.7, 8.1 |

The prediction stands 2.8 dB above the noisy rings, inside the 3 dB that the check allows. The row of the estimate's own white part adds the weighting over the cycle that the jitter figure uses. The noisy runs do not carry that weighting, so that row is not part of the comparison.

### Kick size and spacing

We then ran the kick runs alone at tt, same setting, with the kick's charge and spacing changed in the run's own process (development runs of `pllbench.noise.ring_run`, 21:17 to 22:13 UTC). Each ISF predicts the rate of the ten noisy runs above as in the table.

| Kicks | pair ISF, rms and mean (1e12 rad/C) | load | tail | noisy runs over the prediction (dB) |
|---|---|---|---|---|
| 3 cycles apart, 0.5 fC | 12.47, 7.67 | 6.00, -0.71 | 6.87, -0.87 | -3.35 |
| 3 cycles apart, 1 fC, as the estimate | 8.73, 5.99 | 7.51, -2.27 | 5.56, -2.13 | -2.76 |
| 3 cycles apart, 2 fC | 5.63, 0.66 | 5.64, 1.69 | 3.60, -2.31 | 0.19 |
| 5 cycles apart, 0.5 fC | 6.04, 0.14 | 5.71, 2.25 | 4.13, -2.55 | -0.13 |
| 5 cycles apart, 1 fC | 6.03, 0.13 | 5.70, 2.27 | 4.12, -2.55 | -0.11 |
| 8 cycles apart, 0.5 fC | 6.03, 0.06 | 5.74, 2.15 | 4.05, -2.35 | -0.14 |
| 8 cycles apart, 1 fC | 6.00, 0.07 | 5.73, 2.15 | 4.04, -2.35 | -0.11 |
| 8 cycles apart, 2 fC | 5.93, 0.08 | 5.70, 2.15 | 4.01, -2.34 | -0.06 |

- With kicks three cycles apart the ISF moves with the kick's size, its rms by up to 2.2 times and the pair's mean from 7.7 to 0.7. Each kick leaves only about one cycle of crossings between its two-cycle recovery and the next kick, and the fit gives each kick a final step and a decaying part of its own. The two are then poorly separated, and the steps take up the crossings' numerical noise.
- Five cycles apart (0.5 and 1 fC) and eight (0.5 to 2 fC), the ISF's rms holds within 2% and predicts the noisy rings within 0.2 dB. So the ISF method itself holds, and the three-cycle spacing is what reads 2.8 dB high.
- On the committed parameter set the estimate at tt is 65.5 ps with the three-cycle ISF (ring share 13.4%) and 64.5 ps with the five-cycle ISF (ring share 10.7%), from `pllbench.noise.estimate` on the sign-off run's noise sources with the ISF replaced.
- The model bench keeps three cycles for now. With five cycles the fit leaves 30 to 51 fs rms at tt and fast against the bench's limit of 50 fs, the same whether the kicks run in one run or are shared over two or four shorter runs (development variants of `ring_run`). So the misfit is noise at each crossing, not a drift over the run. At three cycles the kicks' own decaying parts take it up, and the misfit is 4 to 18 fs. The limit needs a measure that does not reward that, such as the agreement of two kick sizes, before the spacing can change.

## Ring noise at every corner

We ran the estimate's kick runs and device noise at each corner, at the setting the estimate simulates on the committed parameter set, with kicks three cycles apart as the model bench has them and five cycles apart (development runs of `pllbench.noise.ring_run` and `device_noise` with the spacing set in the run's own process, 22:54 to 22:59 UTC, extracted core, the fit's 50 fs limit lifted for the five-cycle runs). L is the free-running phase noise at 1 MHz from the ISF and device noise, moved to a 480 MHz carrier by 20 log (f / 480 MHz). Like every figure in this note it is an estimate from simulated sensitivities and device noise.

| Figure | tt, 3 | tt, 5 | slow, 3 | slow, 5 | fast, 3 | fast, 5 |
|---|---|---|---|---|---|---|
| setting, band and VCTRL (V) | 6, 0.868 | 6, 0.868 | 8, 0.954 | 8, 0.954 | 4, 0.828 | 4, 0.828 |
| fit misfit (fs rms) | 8.9 | 30.5 | 7.2 | 16.9 | 18.2 | 51.2 |
| pair ISF, rms and mean (1e12 rad/C) | 8.73, 5.99 | 6.03, 0.13 | 5.51, 0.14 | 5.57, 0.16 | 5.87, 0.14 | 6.68, 0.04 |
| load ISF, rms and mean | 7.51, -2.27 | 5.70, 2.27 | 5.34, 1.92 | 5.45, 1.88 | 6.20, 2.37 | 6.37, 2.45 |
| tail ISF, rms and mean | 5.56, -2.13 | 4.12, -2.55 | 3.43, -2.09 | 3.52, -1.95 | 4.34, -2.56 | 4.88, -2.73 |
| L at 1 MHz, 480 MHz carrier (dBc/Hz) | -87.8 | -88.3 | -88.0 | -88.1 | -88.8 | -88.5 |
| its white part alone (dBc/Hz) | -90.8 | -94.8 | -94.1 | -94.0 | -95.3 | -94.9 |

- Only the three-cycle run at tt stands apart. The two spacings agree within 3% in rms at slow and within 14% at fast, so the three-cycle fit goes wrong at some settings and not at others.
- The ring misses the plan's -98 dBc/Hz at 1 MHz by about 10 dB at every corner, and most of L is flicker noise through the ISF's mean.
- The pair's mean is small, but the load's is 0.34 to 0.40 of its rms and the tail's 0.55 to 0.62, against the plan's third. The mean does not equal the rms at slow on this core, as it did on the revised core above.

## Reference path noise

The plan gives the bias and reference path 14 Hz/rtHz of white frequency noise. `python3 -m pllbench.reference_noise PARAMETERS` measures it at the corner in SIGNOFF_CORNER, and `make reference-noise` runs it at tt, slow and fast, outside CI.

- The static deck of the estimate runs at every setting of the corner's parameter set. Its noise on V_bias referred to VCTRL is split into a white part W and a flicker part at 10 kHz and 20 MHz, as the estimate splits it, and sqrt(W) K_vco is the white frequency noise. Each setting is simulated, none scaled.
- At the worst setting one more run gives every device's contribution at every frequency (ngspice's noise summary), split the same way. The contributions add back to the total within 1%.
- The reference path is every core device between IBIAS_VCO and VCTRL on one side and the ring's tail gate on the other. Its own figure leaves out the bias block's part.

These figures come from development runs of the command at tt, slow and fast, started between 20:47 and 20:54 UTC on 2026-12-24, on the extracted core with the schematic bias block and pump and the parameter sets of `make cases` (16:28 UTC). They are simulated device noise times the model's K_vco.

| Figure | tt | slow | fast |
|---|---|---|---|
| worst setting, band and VCTRL (V) | 7, 0.751 | 9, 0.839 | 5, 0.733 |
| K_vco there (MHz/V) | 308 | 214 | 419 |
| white frequency noise (Hz/rtHz) | 58.3 | 52.7 | 60.2 |
| reference path alone (Hz/rtHz) | 51.7 | 46.5 | 54.9 |
| bias block alone (Hz/rtHz) | 27.0 | 24.8 | 24.7 |
| flicker corner of the total (MHz) | 1.71 | 1.73 | 1.71 |
| least over the other settings (Hz/rtHz) | 50.4 | 43.9 | 53.6 |

| Share of the white part (%) | tt | slow | fast |
|---|---|---|---|
| bias block | 21.5 | 22.2 | 16.8 |
| of which its IBIAS_VCO output PMOS | 19.9 | 20.7 | 15.6 |
| reference diode | 15.9 | 15.4 | 16.8 |
| Mp1 | 14.6 | 12.8 | 15.9 |
| band DAC input diode | 10.8 | 10.3 | 8.6 |
| band DAC units that are on | 4.6 | 4.6 | 4.1 |
| fold input and fold copy | 12.6 | 10.8 | 15.6 |
| fold return, its diode and sink | 9.3 | 7.5 | 12.1 |
| fold sink | 1.8 | 1.4 | 2.3 |
| replica tail | 3.8 | 3.0 | 4.2 |
| current amplifier | 4.7 | 11.9 | 2.7 |
| tuning device and its degeneration | 0.7 | 0.6 | 0.8 |
| pump | under 0.01 | under 0.01 | under 0.01 |

- The budget is missed by about four times at every corner, and the reference path alone misses it by more than three. Its 46 to 55 Hz/rtHz is above the plan's figure of about 34 Hz/rtHz for the first drawn design.
- The reference diode, Mp1 and the DAC's input diode carry 39 to 41% and the folding stage 20 to 30%. These are the mirrors that the plan degenerates.
- The bias block's core rolls off above about 1 MHz, so the split books it as flicker, and in the white part the bias block is mostly its output PMOS. In the same runs' contribution files the bias block carries 53 to 77% of the total at 0.3 and at 1 MHz. The low-pass of the plan is what removes that part.
- A few devices' contributions rise over the band, and their level at 20 MHz counts whole as white, so the device shares add up to 100.7 to 101.8%.

## Attempts

We made five design attempts at lowering the estimate at tt. The first three follow the shares below, the fourth keeps the third's device changes without the second's filter, and the fifth enlarges the bias block's core. None of them was taken, because each one made some of the oscillator's figures at tt worse.

These attempts were made on the ring core with its earlier V-to-I (the core's notes, Earlier V-to-I), and their oscillator figures come from the oscillator bench as it then was, which read each static point 6 ns after its supply step. "Committed" below means that earlier design.

Each attempt was measured by a development run of `python3 -m pllbench.noise tests/cases/model_tt.json` at tt on the schematic, and by one development run of `python3 -m pllbench.osc` at tt on the schematic. The parameter file was not remade, so K_vco, the pump currents, the filter and the loop gain in every estimate are the committed design's, and only the simulated sources change. Like every jitter figure in this note, each one below is an estimate from simulated sensitivities and device noise.

### Where the bias noise comes from

ngspice's `.noise` with its summary argument set gives each device's share of the noise on V_bias. We ran it on the noise bench's static deck at its setting (band 5 at 0.859 V, code 3), in development runs at tt on the schematic. The noise referred to VCTRL is the bias source of the estimate.

| Share of the noise on V_bias, committed design (%) | 100 kHz | 400 kHz | 2 MHz |
|---|---|---|---|
| bias block, beta multiplier core with its PTAT and CTAT shares | 44.8 | 64.3 | 53.6 |
| bias block, output mirror (SUM diode and IBIAS_VCO output) | 5.1 | 8.4 | 16.7 |
| band DAC input diode | 10.0 | 6.5 | 9.7 |
| band DAC units | 1.8 | 1.1 | 1.7 |
| replica tail | 25.5 | 11.8 | 7.6 |
| reference diode | 6.4 | 3.9 | 5.2 |
| Mp1 | 6.1 | 3.7 | 5.1 |
| noise referred to VCTRL (nV/rtHz) | 950 | 706 | 417 |

Everything ahead of the DAC's gates carries about four fifths of it at 400 kHz. Most of that is flicker noise of the bias block's core, its PMOS pair of 4/4 um and its NMOS diode of 5/2 um, which the band DAC copies 5.5 times over in band 5. The mirror units and the bias block's output mirror carry about a sixth.

### Designs

| Attempt | What changed |
|---|---|
| 1, mirror units | The band DAC's input diode and units go from 1/1 um to 2/2 um, four times the area. The V4 sink and the swing amplifier's tail share their gate and go to the same length so that their ratios hold. The bias block's four output PMOS go from 60/6 um to 85/8.5 um, twice the area. |
| 2, DAC gate filter | The DAC's gates move to a node of their own behind 250 kohm of rppd, with 15 pF of MIM to VSS, a pole at 42 kHz. An NMOS switch on RING_EN in series with the resistor opens in standby so that the capacitor keeps its charge. A second switch (16/0.13 um) between the DAC's outputs and V1 turns the DAC off in standby in place of its gate. The pump copies, the V4 sink and the swing amplifier's tail stay on the unfiltered gate. |
| 3, current loop devices, on top of 2 | The replica tail and the other devices on V_bias (the ring's tails, the bias master and the swing replica's tail) go to twice the width and length, 5/0.6 um and 20/0.6 um. The reference diode and Mp1 go from 80/0.5 um to 160/1 um, and the amplifier's tail source follows them. |
| 4, current loop devices alone | The changes of 3 on the committed core, without the filter. |
| 5, bias block core | In the bias block, the PMOS pair and its CTAT copy go from 4/4 um to 8/8 um, and the NMOS diode, the wide device, the PTAT copy and the start-up clear from 2 um to 4 um long at twice the width, four times the area. The core is unchanged. |

### Results

| Figure | committed | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| ring frequency in the kick runs (MHz) | 482.8 | 472.0 | 479.1 | 480.4 | 484.8 | 483.0 |
| fit residual (fs rms) | 12.8 | 20.6 | 8.1 | 16.7 | 14.2 | 10.7 |
| jitter_ps, worst setting | 111.3 | 99.0 | 60.5 | 51.8 | 107.7 | 98.3 |
| jitter_oscillator_pct | 11.1 | 12.7 | 36.2 | 48.6 | 10.8 | 13.9 |
| jitter_pump_pct | 0.007 | 0.007 | 0.023 | 0.031 | 0.007 | 0.009 |
| jitter_filter_pct | 0.10 | 0.12 | 0.32 | 0.44 | 0.10 | 0.12 |
| jitter_bias_pct | 88.8 | 87.2 | 63.5 | 50.9 | 89.1 | 85.9 |

The worst setting stayed at N = 8, code 3, band 1 at 0.851 V. The committed column is the run that the Results above give.

The oscillator bench's figures at tt follow. The committed column is a development run of the same bench on the committed netlists, so that every column comes from the same bench run by hand. Its range matches the sign-off run in the core's notes (VCO core, Results), but its overlap is 14.7% against 15.7% there, and its static_320 and static_400 are 0.120 and 0.113 against 0.113 and 0.131.

| Figure | committed | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| range_low, fmin_mhz (MHz) | 239.5 | 233.6 | 236.7 | 237.2 | 240.1 | 240.2 |
| range_high, fmax_mhz (MHz) | 817.0 | 805.5 | 809.6 | 813.4 | 821.7 | 817.8 |
| overlap_min_pct | 14.7 | 17.4 | 19.5 | 21.7 | 16.2 | 14.8 |
| static_320_pct | 0.120 | 0.153 | 0.124 | 0.348 | 0.138 | 0.122 |
| static_400_pct | 0.113 | 0.284 | 0.114 | 0.082 | 0.250 | 0.114 |
| static_480_pct | 0.222 | 0.069 | 0.097 | 0.106 | 0.269 | 0.217 |
| dynamic_320_pct | 0.195 | 0.213 | 0.274 | 0.306 | 0.229 | 0.194 |
| dynamic_400_pct | 0.142 | 0.181 | 0.211 | 0.242 | 0.169 | 0.142 |
| dynamic_480_pct | 0.149 | 0.074 | 0.173 | 0.199 | 0.152 | 0.149 |
| band_480, vctrl_480 (V) | 5, 0.866 | 6, 0.777 | 5, 0.877 | 5, 0.868 | 5, 0.858 | 5, 0.865 |
| ring_ma | 1.94 | 1.99 | 1.94 | 1.91 | 1.92 | 1.94 |

In every run the five static points of a setting scatter by up to about 1 MHz about a straight line, which moves a static figure by a few hundredths. Attempt 2's static_320 and static_400 and every static figure of attempt 5 lie within that, and the other changes in the static rows do not.

- Attempt 1 lowered the noise on V_bias by 12% in power at 400 kHz, as the shares above predict, and by 40% at 2 MHz, where the larger gates on the mirror also filter. The longer units moved the mirror's ratios, so the ring ran 2.2% slower at the simulated setting and the 480 MHz setting moved to band 6. Four of the six supply figures got worse, static_400 from 0.113 to 0.284.
- Attempt 2 took the bias block out of the noise above 100 kHz and halved the estimate. The replica tail, the reference diode and Mp1 then carry about 85% of the noise on V_bias at 400 kHz, and the filter's own resistor 5%. But static_320 and all three dynamic figures got worse, and dynamic_320 rose past its limit of 0.25. In a repeat of the bench's supply run with the gates written out, the filtered gate crept up by 0.4 mV over the 0.66 us run, while the mirror gate ahead of it moved with every supply step. We have not separated how much of the loss is that creep and how much is the bias path's own supply response, which the filter now removes. The ring also ran 0.8% slower at the simulated setting, in the kick runs and in the wake run below alike, and the band curves moved down by about 1%.
- Attempt 3 brought the estimate to 51.8 ps, with the ring now carrying about half of it. It made static_320 three times worse and every dynamic figure worse than attempt 2 did.
- Attempt 4 shows that the current loop's devices alone gain little while the bias block's noise reaches the ring unfiltered. Every static and dynamic figure got worse, static_400 and static_480 past their limit of 0.15.
- Attempt 5 cut the estimate by 12% with the ring's frequency unchanged. Every oscillator figure stayed within 0.7 MHz, 0.1 point of overlap or 0.005 of the committed run, but range_low, static_320, static_400 and dynamic_400 came out a little higher, so it is not taken. The bias block's own bench, in development runs of `python3 -m pllbench.bias` at tt on the schematic, shows its temperature figures worse.

| Bias bench at tt | committed | 5 |
|---|---|---|
| settling, worse of -40 and 125 C (us) | 0.09 | 0.81 |
| I_REF (uA) | 9.956 | 9.983 |
| I_REF x R spread, -40 to 125 C (%) | 0.72 | 1.99 |
| VMID span, -40 to 125 C (mV) | 6.7 | 16.6 |
| supply slope of I_REF, 1.14 to 1.26 V (%/%) | 0.043 | 0.035 |

### Start-up and standby with the DAC gate filter

Development runs at tt on the schematic, with the deck of the noise bench's kick runs (bias, vco_core, vco_buffer and the divider held in reset), band 5 at 0.859 V and steps of a fifteenth of a 480 MHz cycle.

- When RING_EN falls and the DAC's outputs fall to VSS, the filter capacitor drops by 0.84 mV at once. It then loses 0.48 mV more over 100 us of standby, from 365.8 to 364.4 mV in all. At slow and fast, in development runs of the same deck with SIGNOFF_CORNER set, the step is 0.82 and 0.95 mV and the loss over 100 us 0.43 and 0.92 mV.
- For the wake, the operating point has RING_EN low and the capacitor at that held 364.4 mV. When RING_EN rises the step returns, lifting it to 365.3 mV at once, and the mirror gate's overshoot brings it to its final 365.8 mV within 1 us.

| Window of 0.1 us starting after RING_EN rises | committed | 2 |
|---|---|---|
| 0.05 us | +0.70% | -3.51% |
| 0.1 us | +0.50% | -1.98% |
| 0.2 us | +0.22% | -0.58% |
| 0.4 us | -0.14% | +0.04% |
| 1 us | +0.04% | -0.17% |
| frequency from 2.0 to 2.1 us (MHz) | 475.8 | 472.2 |

The deviations are from each design's own frequency from 2.0 us on. The ring starts 16.5 and 18.3 ns after RING_EN rises. With the filter the ring starts 3.5% slow and is within 0.6% at 0.2 us, where the logic releases the divider on a wake. We did not run the relock row, which needs a new parameter file from the model bench. At power-up the capacitor starts empty. RING_EN rises with PRESET, 0.3 us before the band search, and the capacitor charges with a time constant of 3.8 us, so the search would run on a rising DAC current. We did not simulate that. The filter would need a fast charge path before it could be taken.

### Next

The bias block's core carries most of the bias noise. Four times its area gained 12%, and only a filter behind it removed it. A filter that leaves the oscillator's supply figures alone and charges fast at power-up would be the next step. With the filter in place the ring carries about half. On the revised core above its share came mostly from the flicker noise of the loads (0.13 um long) and the tails through the ISF's mean, so longer loads, which change the band plan, would come next. Even attempt 3's 51.8 ps is 3.5 times the specification's 15 ps.

## Design failures

These were met while building the bench, on the schematic at typical in band 5 at 0.866 V unless the bullet says otherwise.

- At ngspice's default reltol of 1e-3 the ring's period wandered by up to 1.2 ps from cycle to cycle, and by 0.6 ps at 200 steps a cycle, which is more than a 1 fC kick moves it. At `reltol=1e-4` and 100 steps a cycle the period holds within 0.03 ps and agrees with 200 steps within 0.05%.
- With the divider running, the period moved by 0.25 ps in a pattern that repeats every N cycles, and the fit took it for kick response. The divider was then held in reset, and its first cell, which is all the deck now holds of it (VCO core notes, Divider load), still is.
- The first crossing after a kick sits about 1 ps off the kick's final delay of about 2 ps, and the second still 0.1 ps off, so crossings within a cycle of a kick are left out.
- With kicks of one sign and a fitted cubic trend in place of a reference run, each device's mean ISF moved by up to 1 ps of step when the trend's order changed, because a ramp of equal steps looks like a change of period. The folded V-to-I also settles for about 100 ns and then wanders by 0.25 ps about any low-order trend. The run without kicks and the alternating signs took both away.
- To shorten the bench we tried 70 steps a cycle in the kick runs. The estimate fell from 90.1 to 80.0 ps, the ring's share from 31.7 to 13.1% and the fit's residual rose from 13.8 to 35.9 fs (development runs of `python3 -m pllbench.noise tests/cases/model_tt.json` at tt on the schematic, band 2 at 0.804 V, the kick runs taking 253 and 211 s of CPU), so the runs keep 100 steps a cycle and go side by side instead.
- The first pass of the noisy-transient check stopped on one run's table, where ngspice printed a few time points as repeats at ten digits after steps of attoseconds. The check's reader keeps the first row of each repeat and fails on a time that falls.
- A first fit of the noisy runs' growth against the lag itself read the rate 13% low on synthetic random walks of the same length, because the straight line through the crossings takes part of the growth. The fit now takes the exact growth of a walk with its line removed.
- At the slow corner a kick's delay kept creeping for about two cycles after the kick, and a fit of steps alone left 127 fs rms even with two cycles left out after each kick (slow, band 11 at 0.831 V). The fit now allows each kick a decaying part, and the ISF's means and rms values then move by under 4% whether one or two cycles after each kick are left out, at slow and at tt.
