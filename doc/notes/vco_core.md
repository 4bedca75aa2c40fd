# VCO core

## Design

The ring has four fully differential stages. Each stage is an NMOS pair of 48/0.13 um, two PMOS loads of 20/0.13 um whose gates share V_load, and one NMOS tail of 10/0.3 um on V_bias. Every output node carries a 15 x 15 um MIM capacitor, so the band plan does not rest on device capacitance alone. Stage 4 drives OUTP/OUTN and crosses back into stage 1.

The reference current I_tot is the band DAC current plus the tuning current that the folded V-to-I returns. Both sink from one wide PMOS diode, and the diode's gate is V1. Mp1 is a copy of that diode and feeds V3.

- Current controller (after "Supply Noise Insensitive Ring VCO with On-Chip Adaptive Bias-Current and Voltage-Swing Control", Section II.A). V3 carries a quarter-size replica half-stage (pair gate at VDD, tail on V_bias) and the sense device Mn4 (gate at V2). The amplifier holds V3 at V1 where it has the headroom, which it lacks in band 15 at 1.14 V (Reference current and margins). Because V1 is the diode's own gate, it rises one for one with VDD and Mp1 always runs at a source-drain voltage equal to its Vsg. The replica tail carries I_tot minus I_sense and each ring tail is four times the replica.
- The amplifier is a differential pair with diode loads whose output PMOS feeds a diode NMOS (bias_master) that sets V_bias. V_bias is therefore a low-impedance node and the 0.6 pF on V3 is the loop's only slow pole. The amplifier's tail is a quarter of I_tot and its output mirror is 6.4, so the loop is balanced near 0.8 I_tot in every band and only the sense current and mismatch need correcting.
- Mn4 is split into a base segment and four binary segments weighted like the band DAC and switched with the band bits, so I_sense keeps the same share of the band current in every band.
- Swing controller (Section II.B). A quarter-size replica stage (load on V_load, pair gate at VDD, tail on V_bias) gives V5, and a five-transistor amplifier drives V_load so that V5 equals V4.
- V4 comes from an rppd divider off VDD (ratio 0.95) with a constant sink current pulled from its top node. At typical V4 is 0.72 V at 1.2 V and moves 0.82 V per volt of VDD, which with the sense device left the smallest static slope at 400 MHz. V2 is a tap at 0.63 of V4. The sink is a mirror of IBIAS_VCO, so its current times the rppd resistance is flat over temperature.
- Band DAC. IBIAS_VCO enters through 25 kohm of rppd into a diode of four 1/1 um units of 2.5 uA. The resistor's drop biases the fold sink's cascode. The DAC has 3, 6, 12 and 24 units switched by BAND0 to BAND3 and no base, so band 0 runs on the tuning current alone.
- V-to-I. A 32/1 um NMOS with its gate on VCTRL and 11.1 kohm of rppd in its source, so gm R_vi is 5.7 to 10.5 over the corners and the gain is set by the resistor. Its drain is a fold node that a flipped voltage follower holds about 0.3 V below VDD, so it stays saturated at 1.14 V.
- Folding stage. A cascoded copy of the follower's input device feeds a 16/1 um NMOS diode, and a matching NMOS returns the current with its drain on V1 beside the DAC drains. Eight mirror units on the return diode take the follower's own sink current back out, so only the tuning current returns. The return is as long as a DAC unit, so it follows V1 no more than the DAC does.
- Pump reference. IBAND_CP sinks a twelfth of the reference current, the DAC's and the tuning current together, so the loop's crossover no longer depends on the band (Pump reference below).

RING_EN low opens the IBIAS_VCO input and pulls the mirror gate down, which turns off the DAC, the amplifier tails and the V4 sink. The pump reference's mirror gate is pulled to VSS as well. The folding stage's input gate is pulled to VDD and its return diode to VSS, and the V4 divider has its own series switch. V_bias is pulled to VSS and V_load to VDD. Stage 1 is held unbalanced (one output at VDD, the other at VSS) while the ring is off, so it leaves the balanced point at once when RING_EN rises.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VCTRL | input | 0.70 to 0.95 V, gate of the V-to-I only |
| BAND0 to BAND3 | input | CMOS levels, gates of NMOS switches |
| RING_EN | input | 1 runs the ring, 0 turns everything off |
| IBIAS_VCO | current in | 10 uA from the bias block, through 25 kohm into a diode NMOS |
| IBAND_CP | current out (sink) | a twelfth of the reference current for the pump, 9.43 uA in band 8 at 0.82 V at typical (Pump reference), none while RING_EN is low |
| OUTP, OUTN | output | stage 4 outputs, swing from VDD down toward V4 |

## Results

The bench is `python3 -m pllbench.osc`, and its deck holds the bias block, this block, vco_buffer and the divider's first cell (Divider load below), 100 fF on CLK_OUT and the wire loads of the analog top. Range and overlap count only control voltages between the VC_LOW and VC_HIGH trip points that the bench simulates on the real bias and pump. Each static point comes from its own run at a fixed supply, started from its operating point and read 48 ns after the ring's start pulse, and the 10 MHz tone runs at the corner's supply (Response to supply steps below).

These are development runs of the bench with SIGNOFF_CORNER set, on the schematics with the 48 um ring pairs (Ring at fast_hot_low below), with the band runs at 30 steps a cycle and the windows 8 ns after each control step. At that time the oscillator bench also held the static and dynamic rows, at one setting per target. Those rows now come from the supply bench below, at two settings per target, and the sign-off run's figures are in the README.

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| control window, VC_LOW to VC_HIGH (V) | 0.746 to 0.904 | 0.785 to 0.948 | 0.700 to 0.836 | |
| range_low, band 0 at VC_LOW (MHz) | 240.3 | 217.9 | 274.6 | at most 320 |
| range_high, band 15 at VC_HIGH (MHz) | 803.0 | 669.6 | 928.1 | at least 480 |
| band_overlap, least overlap of adjacent bands (%) | 31.1 | 16.4 | 30.6 | at least 10 |
| static_320 (%/%) | 0.055 | 0.103 | 0.046 | at most 0.15 |
| static_400 (%/%) | 0.063 | 0.115 | 0.041 | at most 0.15 |
| static_480 (%/%) | 0.070 | 0.133 | 0.058 | at most 0.15 |
| dynamic_320 (%/%) | 0.141 | 0.068 | 0.253 | at most 0.25 |
| dynamic_400 (%/%) | 0.050 | 0.110 | 0.176 | at most 0.25 |
| dynamic_480 (%/%) | 0.061 | 0.185 | 0.092 | at most 0.25 |
| band_480, vctrl_480 (V) | 5, 0.869 | 8, 0.816 | 3, 0.843 | |
| gain at band_480 (MHz/V) | 334 | 224 | 473 | |
| ring current (mA) | 2.01 | 2.21 | 1.86 | about 2 |

Every row is met at every corner but dynamic_320 at fast, which is 0.253 against 0.25. The gain spreads 2.1:1 over the corners, just over the plan's 2:1. Sign-off simulates the extracted core, which the layout notes compare with these figures (Extracted against schematic).

- The least overlap at slow is between bands 14 and 15. Band 15 gains little above 0.91 V there, where the current amplifier runs out of headroom (margins below).
- static_480 at slow is 0.133 against 0.15.
- dynamic_320 at fast misses by 0.003. The swing loop carries the supply rejection and lags the 10 MHz tone a little. It was 0.232 with 32 um pairs, and 0.242 with 48 um pairs of four fingers instead of eight.
- On the extracted core the oscillator bench took 24 minutes at slow on Magic's netlist in the sign-off run started 2026-12-22 at 22:57 UTC, and 12 to 13 minutes a corner on the combined netlist in the run started 2026-12-23 at 03:22 UTC, beside the other benches (simulation cost notes).

## Supply bench

The static and dynamic rows come from `python3 -m pllbench.supply` (signoff bench `supply`), on the oscillator bench's deck: bias, core, buffer and the divider's first cell with the analog top's wire loads. The loop locks wherever the search and the band moves leave VCTRL in its window, so each target is held at both ends of it.

1. The window. One run sweeps the pump's comparators up and down on the real bias. The window runs from VC_LOW's trip on the falling sweep to VC_HIGH's trip on the rising one, clipped to 0.70 to 0.95 V. Inside it the logic moves no band.
2. The bands at the window's bottom, middle and top, as staircases of four bands in two chains side by side (bands 0 to 7 and 8 to 15). A chain stops after a group whose last band starts above 480 MHz plus 2% at the window's bottom, since no band above it can reach a target. At tt, slow and fast in the sign-off run of 1486cd5 the chain of the upper bands stopped after bands 8 to 11, so bands 12 to 15 were not run.
3. For each target, the bands whose three points reach it or come within 2% of it, each at the control voltage where a parabola through its points gives the target. The highest and the lowest of them are tried.
4. One fixed-supply run at the corner's supply for each tried setting, and one secant step with the parabola's slope. A band whose corrected control voltage leaves the window gives way to the next band inward.
5. For each distinct setting, the 10 MHz tone run at the corner's supply and four fixed-supply runs at the other supplies, up to four runs at a time with one ngspice thread each.

A row's figure is the worst of its two settings. The README gives each setting's band, control voltage and figures from the sign-off run it names (Supply rows at each setting).

| Part of the bench at tt | CPU (s) |
|---|---|
| trip sweep and two probe runs | about 20 |
| band staircases, 12 bands at 3 points | 73 |
| runs that aim each setting at its target | 38 |
| tone runs, 5 settings | 83 |
| fixed-supply runs, 20 | 128 |

These are the run times the bench logged in a development run of `signoff sim signoff/pll.toml supply --corner tt` on the extracted core, which took 350 s of CPU and 2.2 minutes alone. Its figures equal those of the run before the chains stopped early, on the same deck. The bench took 764 s of CPU with the whole divider in the deck and all 16 bands scanned (Divider load below).

### Aiming each setting

The staircases read about 0.6% high at their own control voltage (322.0 MHz for 320 MHz at tt, band 2 at 0.805 V), because each point settles for only 8 ns after its control step while a fixed-supply run settles for 48 ns from its operating point. The aim run and its secant step bring every setting to within 0.05% of its target in the sign-off run, the worst 480.2 MHz at slow.

### Solver

The transient decks moved from ngspice's Sparse 1.3 solver to KLU. `.noise` reads wrong on KLU, so the noise decks keep Sparse. We ran the oscillator bench's band curves at tt on the extracted core both ways, with only the solver changed.

| Figure at tt | Sparse 1.3 | KLU |
|---|---|---|
| fmin_mhz | 221.997 | 222.001 |
| fmax_mhz | 756.592 | 756.546 |
| overlap_min_pct | 24.727 | 24.941 |
| vctrl_480 (V) | 0.867956 | 0.868016 |
| gain_mhz_per_v | 297.41 | 297.56 |
| CPU of the band curves, beside other jobs (s) | about 520 | 359 |

Every band point moved by 0.042% or less. The overlap moves most because it is a difference of two band ends.

## Divider load

The benches that run the ring without the loop drive only the divider's first cell (div23) from the buffer's CLK_DIV, with the second cell's clock gates as its load (`pllbench.spice.divider_input`). These are the oscillator, supply, model and plain-ring benches, the loop bench's preset runs, the pump bench's gain run and the buffer bench. At an even ratio that cell's program bit is low, so with its modulus input idle it divides by two as it does in the divider, and the buffer sees the same clock gates. The later cells and the ratio latches load only the first cell. 15 fF stands for the second cell's clock gates, 10.5 um of gate at about 1.5 fF/um from the operating point of the kit's devices, and 8 fF for the wire. The divider bench and the loop run keep the whole divider.

The whole divider has 180 transistors and its first cell 36, and the whole divider took about 60% of an oscillator run's time. The 480 MHz tone deck at tt took 40.3 s of CPU with the divider running, 34.2 s with it held in reset and 16.1 s with no divider at all. We ran each bench at tt on the extracted core with only the load changed. The runs with the whole divider are the development runs and the sign-off run of 74204cd that the README's Simulation cost names.

| Figure at tt | Whole divider | First cell |
|---|---|---|
| fmin_mhz | 222.001 | 221.973 |
| fmax_mhz | 756.546 | 756.498 |
| overlap_min_pct | 24.941 | 24.988 |
| gain_mhz_per_v, oscillator bench | 297.56 | 297.97 |
| static_320 %/%, band 2 at 0.799 V and band 1 at 0.908 V | 0.054, 0.055 | 0.053, 0.057 |
| static_400 %/%, band 4 at 0.820 V | 0.062 | 0.065 |
| static_480 %/%, band 7 at 0.749 V and band 6 at 0.857 V | 0.073, 0.077 | 0.074, 0.076 |
| dynamic_320 %/%, the same settings | 0.131, 0.225 | 0.133, 0.212 |
| dynamic_400 %/% | 0.035 | 0.027 |
| dynamic_480 %/% | 0.140, 0.094 | 0.142, 0.099 |
| bw_min_mhz, model | 1.327 | 1.313 |
| gain_min_mhz_per_v, model | 295.9 | 292.9 |
| duty_pct, 30 samples | 48.505 to 52.006 | 48.505 to 52.006 |
| pump slope_min_pct | 96.02 | 96.03 |

- Every band point and every setting moved by under 0.1%. Each setting's control voltage moved by 0.1 mV or less.
- The static figures moved by up to 0.002 %/% and the dynamic ones by up to 0.013 %/%, band 1 at 320 MHz going from 0.225 to 0.212. We did not trace which of the later cells' currents in the supply's 0.2 ohm made the difference.
- Each of the 30 duty-cycle samples moved by 0.0001 points or less.
- The model bench's jitter estimate went from 70.6 to 65.8 ps, because its kick runs moved back from band 7 at 0.751 V to band 6 at 0.868 V. Both give 480 MHz to within rounding at N = 12, so the choice between them turns on rounding (jitter notes, Divider load).

| Bench at tt, CPU alone (s) | Whole divider | First cell |
|---|---|---|
| osc | 361 | 196 |
| supply, all 16 bands scanned | 764 | 388 |
| model | 880 | 575 |
| pump | 213 | 168 |
| buffer, 30 samples | 346 | 95 |
| plain | 583 | 210 |

### Two points a band, tried and not taken

Range and overlap need each band only at the two trip points, so we also ran the oscillator bench with each band measured there alone, after the trip sweep, in place of the five control points. It took 88 s of CPU at tt in place of 196, but it read the least overlap as 19.8% in place of 25.0% and the gain as 281 MHz/V in place of 298, with fmin 222.23 MHz. Each step of such a staircase crosses the whole window, about twice the largest step of the five-point staircase, and each point still settles for only 8 ns. We take that to be the cause but did not check it with a longer settle. The bench keeps its five points.

## Reference current and margins

Development runs of `SIGNOFF_CORNER=<corner> python3 -m pllbench.core_op --band 15 --vctrl 0.91 --core build/combined/vco_core.spice` at tt, slow and fast, started 2026-12-23 08:57 UTC, on the extracted core (Magic's netlist of the layout of commit 3607ca1, parallel fingers combined) and the bias block's schematic, both at their DC operating point. They are the runs of the record of changes from the 0.13 um design (Runs), which also tables the Vds and Vdsat behind each margin. The ring sits at its balanced point there, so the margins of its own devices are only indicative. The replicas, amplifiers, DAC, folding stage and mirrors read true.

The reference current is the current of the reference diode, the band DAC plus the returned tuning current. Changes are over 1.14 to 1.26 V, as a share of the value at 1.20 V.

| Band 15, VCTRL 0.91 V | tt | slow | fast |
|---|---|---|---|
| reference current at 1.14 V (uA) | 169.7 | 159.3 | 184.5 |
| reference current at 1.20 V (uA) | 173.8 | 162.8 | 189.2 |
| reference current at 1.26 V (uA) | 177.8 | 166.2 | 193.8 |
| change over 1.14 to 1.26 V | 4.69 % | 4.25 % | 4.89 % |
| change of the tuning current alone | 0.66 % | 0.77 % | 0.58 % |
| change of the returned current | 4.64 % | 4.25 % | 4.76 % |
| change of DAC bit 3 alone | 4.71 % | 4.25 % | 4.95 % |
| change of the bias input (IBIAS_VCO) | 0.52 % | 0.54 % | 0.52 % |

The tuning current no longer follows V1, but the DAC and the returned copy still sink with their drains on V1, which rises with VDD. The reference current therefore still moves 4.3 to 4.9 % against the plan's 0.5 %. V4's tracking of VDD cancels what is left, and the static rows above are met with it, but only because the two slopes match.

Vds - Vdsat at 1.14 V in band 15, in mV, with the device's current in uA in brackets. The plan asks at least 50 mV of every device meant to saturate, and the last column names the corners where a device falls short.

| Device meant to saturate | tt | slow | fast | Under 50 mV at |
|---|---|---|---|---|
| current amplifier tail | 100 (39.7) | 81 (37.8) | 141 (44.4) | |
| current amplifier input on V3 | -47 (29.4) | -191 (28.5) | 17 (30.7) | every corner |
| current amplifier input on V1 | 153 (10.3) | 95 (9.3) | 163 (13.7) | |
| current amplifier output PMOS | 99 (170.6) | -21 (160.1) | 189 (179.8) | slow |
| current amplifier tail source | 561 (43.5) | 521 (40.7) | 600 (47.8) | |
| Mp1 | 265 (167.7) | 111 (154.4) | 291 (182.9) | |
| current replica pair | 1 (162.4) | 97 (150.6) | -7 (174.2) | tt, fast |
| current replica tail | 209 (162.4) | 155 (150.6) | 257 (174.2) | |
| sense device (base segment) | 487 (0.71) | 568 (0.50) | 490 (1.20) | |
| swing amplifier tail | 122 (9.4) | 67 (9.1) | 183 (10.0) | |
| swing amplifier input on V5 | 225 (4.7) | 204 (4.5) | 239 (4.9) | |
| swing amplifier input on V4 (output side) | 8 (4.8) | -36 (4.6) | 35 (5.1) | every corner |
| swing amplifier mirror load | 553 (4.8) | 539 (4.6) | 538 (5.1) | |
| swing replica pair | -49 (162.1) | -92 (149.0) | -24 (174.0) | every corner |
| swing replica tail | 201 (162.1) | 126 (149.0) | 255 (174.0) | |
| bias input diode | 211 (9.9) | 171 (9.5) | 218 (10.2) | |
| DAC bit 3 | 355 (63.3) | 306 (60.3) | 404 (67.0) | |
| V-to-I | 150 (46.9) | 87 (42.6) | 177 (53.2) | |
| fold input | 93 (65.4) | 70 (60.7) | 107 (72.1) | |
| fold common-gate device | 95 (18.5) | 50 (18.2) | 101 (18.9) | |
| fold sink cascode | 159 (18.5) | 86 (18.2) | 238 (18.9) | |
| fold sink | 91 (18.5) | 73 (18.2) | 96 (18.9) | |
| fold copy | 103 (65.6) | 87 (61.0) | 111 (72.1) | |
| fold copy cascode | 262 (65.6) | 203 (61.0) | 315 (72.1) | |
| return | 466 (50.9) | 426 (46.2) | 516 (58.8) | |
| ring tail (indicative) | 194 (646.6) | 130 (596.9) | 244 (693.8) | |
| ring pair (indicative) | 389 (323.3) | 362 (298.4) | 393 (346.9) | |

| Load | tt | slow | fast | Region |
|---|---|---|---|---|
| ring load (indicative) | -181 (323.3) | -203 (298.4) | -165 (346.9) | triode |
| swing replica load | 203 (162.1) | 206 (149.0) | 193 (174.0) | saturation |

- The current amplifier's input on V3 misses 50 mV at every corner and its output PMOS is in triode at slow. Its tail and V1 input keep at least 81 mV. The swing amplifier's input on V4 misses at every corner.
- The current loop does not balance in band 15 at 1.14 V. V3 sits 74 mV above V1 at tt, 190 mV at slow and 47 mV at fast. The gap narrows as VDD rises, to 45, 82 and 25 mV at 1.26 V.
- The V-to-I and the folding stage keep at least 70 mV at slow, except the fold common-gate device, which keeps 50 mV there.
- The swing replica pair runs in triode at every corner and the current replica pair sits at the edge of saturation at tt and fast. Both have their gates at VDD, as the conducting side of a ring stage does.
- The swing replica's load stands for a ring load at the bottom of the swing, where it carries the whole tail current. It reads about 200 mV beyond its saturation voltage at every corner, so it is saturated and not in triode, and a ring load that reaches the bottom of the swing leaves triode there too.

## Pump reference

The pump's current is a fixed share of the ring's whole reference current I_ref (I_tot above), so that the loop's crossover f_c = k p eta (R_f / R_vi) f_ref / (2 pi m) holds in every band (the clock generator architecture, Loop, and finding 22 of its design review). This block sets m = 12.

| Device | Size | Role |
|---|---|---|
| pump_copy | PMOS 5/0.5 um | one finger of the reference diode's 16, gate on V1, a sixteenth of I_ref |
| pump_sense | PMOS 5/0.5 um | gate on the copy's drain, holds that drain one unit Vsg below VDD |
| pump_sense_sink | NMOS 3 units of 0.5/2 um | runs the sense device at the copy's current |
| pump_cascode | PMOS 20/0.5 um | takes the copy's current into the mirror, gate from the sense device |
| pump_start | NMOS 0.5/4 um on the bias mirror | pulls the cascode's gate down |
| pump_mirror, pump_mirror_cascode | NMOS 3 units | mirror input, each unit 0.5/2 um under 10/0.5 um on the same gate |
| pump_output, pump_output_cascode | NMOS 4 units | IBAND_CP, four thirds of the copy |
| pump_off | NMOS 0.5/0.13 um | holds the mirror gate at VSS while RING_EN is low |

The reference diode's drain is its own gate, so each of its fingers runs at Vsd = Vsg. A copy straight into an NMOS diode sat 0.11 to 0.49 V further from VDD, and at 0.5 um a copy moves about 12 %/V with its drain. That first trial, into a mirror of 1/4 um units, gave 12 IBAND_CP / I_ref of 1.044 to 1.200 at tt (development runs of the deck below, schematic). The sense device now carries the copy's current, so its gate, the copy's drain, settles one unit Vsg below VDD where the diode's drain sits. A single 1/4 um NMOS at 1.3 uA gave 9 % more current with its drain at 0.8 V than at its own gate (tt, operating point), so each mirror unit has a wide cascode on its gate, and input and output units sit at one drain voltage. With no current the copy's drain could rest at VDD, which turns the sense device off and leaves the cascode off, so the start device holds the cascode's gate low while the bias runs.

### Ratio and reference current

Development runs of a DC deck at tt, slow and fast, on the schematics of the bias block and this block at their operating point. The deck is pllbench.core_op's, with the pump's own 160/4 um input diode on IBAND_CP in place of its 2/1 um load, so IBAND_CP sits 0.31 to 0.42 V below VDD as in the pump. Each cell gives 1.14 V, then 1.26 V. The 81 points (1.20 V as well) took 62 s on one core.

12 IBAND_CP / I_ref:

| Band, VCTRL | tt | slow | fast |
|---|---|---|---|
| 0, 0.70 V | 1.016, 1.018 | 1.015, 1.018 | 1.020, 1.022 |
| 0, 0.82 V | 1.014, 1.017 | 1.014, 1.016 | 1.018, 1.020 |
| 0, 0.95 V | 1.013, 1.015 | 1.012, 1.015 | 1.016, 1.018 |
| 8, 0.70 V | 1.008, 1.011 | 1.007, 1.009 | 1.011, 1.013 |
| 8, 0.82 V | 1.007, 1.010 | 1.006, 1.009 | 1.010, 1.013 |
| 8, 0.95 V | 1.007, 1.009 | 1.005, 1.008 | 1.010, 1.012 |
| 15, 0.70 V | 1.003, 1.007 | 1.001, 1.005 | 1.007, 1.010 |
| 15, 0.82 V | 1.002, 1.007 | 1.000, 1.005 | 1.006, 1.009 |
| 15, 0.95 V | 1.001, 1.006 | 0.999, 1.004 | 1.006, 1.009 |

I_ref, the reference diode's current (uA):

| Band, VCTRL | tt | slow | fast |
|---|---|---|---|
| 0, 0.70 V | 38.4, 40.3 | 35.7, 37.3 | 44.0, 46.2 |
| 0, 0.82 V | 46.9, 49.1 | 42.9, 44.7 | 54.0, 56.6 |
| 0, 0.95 V | 56.1, 58.5 | 50.6, 52.6 | 64.8, 67.7 |
| 8, 0.70 V | 101.1, 106.0 | 95.4, 99.6 | 110.3, 116.0 |
| 8, 0.82 V | 109.5, 114.7 | 102.5, 106.9 | 120.3, 126.3 |
| 8, 0.95 V | 118.6, 124.1 | 110.1, 114.8 | 130.9, 137.3 |
| 15, 0.70 V | 155.9, 163.5 | 147.5, 154.1 | 168.4, 177.0 |
| 15, 0.82 V | 164.2, 172.2 | 154.6, 161.3 | 178.2, 187.3 |
| 15, 0.95 V | 173.2, 181.5 | 162.1, 169.2 | 188.8, 198.3 |

- Every point is within -0.1 and +2.2 % of a twelfth, against the plan's 3 %.
- The copy carries 0.995 to 1.003 of a sixteenth. Its drain stays within -15 and +36 mV of V1.
- The rest is the NMOS mirror's, +0.3 to +1.9 %, largest in band 0 where its units carry 0.75 to 0.92 uA.
- In band 15 at 1.14 V, where V1 is 0.62 V, the PMOS cascode leaves saturation (by 107 mV at slow). The sense device then drives it harder and the copy still reads 0.995.
- The same deck on the extracted core (build/combined, from the layout notes' run) gave 0.999 to 1.022 at the 54 points at 1.14 and 1.26 V.

A transient of the same deck at tt (schematic, band 0 at 0.82 V, RING_EN raised at 20 ns, bands stepped to 15 at 400 ns) read 0.3 nA in IBAND_CP while RING_EN was low. After RING_EN rose the current came within 1 % of its 4.07 uA 170 ns later, as the bias block settled. After the band step it came within 1 % of 14.09 uA in 22 ns. It peaked at 14.86 uA, following V1's own dip, and did not ring.

### Current exponent and tuning efficiency

The loop filter needs p = d ln f / d ln I_ref and eta = R_vi dI_ref / dVCTRL at the 320, 400 and 480 MHz settings (N = 8, 10 and 12 at 40 MHz). These are development runs at tt, slow and fast on the schematics.

- The band and control voltage of each setting come from band curves made with the oscillator bench's functions (pllbench.osc.band_curves and setting_for, with bias, core, buffer and the divider then in the deck).
- f comes from one staircase of pllbench.core_op.transient (bias, core and buffer) at the setting's control voltage and 20 mV either side. I_ref comes from the DC deck above at the same three points.
- p is the ratio of the two central log slopes. R_vi is read at the setting as V(tune_source) over the V-to-I's current.
- Each corner took 185 to 284 s on one core, of which the band curves took 145 to 240 s.

| Setting | tt | slow | fast |
|---|---|---|---|
| 320 MHz, band and VCTRL (V) | 1, 0.846 | 3, 0.785 | 0, 0.790 |
| 400 MHz, band and VCTRL (V) | 3, 0.854 | 5, 0.851 | 1, 0.859 |
| 480 MHz, band and VCTRL (V) | 5, 0.872 | 8, 0.820 | 3, 0.846 |
| I_ref at 320, 400, 480 MHz (uA) | 57.8, 74.4, 91.8 | 63.1, 81.9, 102.4 | 54.0, 68.7, 85.0 |
| R_vi (kohm) | 11.12 | 12.46 | 9.92 |
| p at 320, 400, 480 MHz | 0.949, 0.913, 0.883 | 0.889, 0.849, 0.820 | 0.997, 0.968, 0.946 |
| eta at 320, 400, 480 MHz | 0.797, 0.795, 0.793 | 0.739, 0.737, 0.735 | 0.855, 0.849, 0.849 |
| p eta at 320, 400, 480 MHz | 0.756, 0.726, 0.701 | 0.657, 0.626, 0.603 | 0.853, 0.822, 0.804 |

- p eta spreads 1.41:1, from 0.603 (slow, 480 MHz) to 0.853 (fast, 320 MHz). p alone runs 0.82 to 1.00 here, above the 0.68 to 0.80 that the architecture quotes from the earlier band curves.
- The staircase's deck has no divider and runs 0.7 to 1.0 % above the band curves at each setting (322.3 against 320 MHz at tt). Only its slopes are used.
- Not run: p and eta on the extracted core, the crossings, and mismatch anywhere. The copy and sense devices are single 5/0.5 um fingers and the mirror units 0.5/2 um, so their random mismatch adds to the mirror's accuracy in the crossover's spread.

### Effect on the oscillator

The copy and its sense device draw two sixteenths of I_ref from the core's supply, where the old copy drew the pump's current from the pump's supply. With the 10 MHz tone run of the oscillator bench's functions (pllbench.osc.fixed_supply) at tt on the schematics, once with the previous netlist of this block and once with this one (development runs, about 1 min each):

| Setting | dynamic, previous (%/%) | dynamic, this design (%/%) | f, previous and this design (MHz) | core current, previous and this design (mA) |
|---|---|---|---|---|
| 320 MHz, band 1 at 0.846 V | 0.1429 | 0.1413 | 321.31, 321.05 | 1.356, 1.365 |
| 480 MHz, band 5 at 0.872 V | 0.0627 | 0.0623 | 481.03, 481.04 | 2.017, 2.032 |

The layout notes compare the whole oscillator bench on the extracted core (Pump reference there).

## Static residual by controller

Development runs of `SIGNOFF_CORNER=<corner> python3 -m pllbench.core_op --static BAND:VCTRL:400 --hold` on the schematic, with bias, core and buffer in the deck. Each supply (1.14, 1.20 and 1.26 V) is a separate run at a fixed supply, with 25 ns of settling. "Current held" holds V_bias at its operating-point value at 1.20 V, so the ring's tails no longer follow the current loop. "Swing held" holds V_load at its operating-point drive below VDD, so the loads no longer follow the swing loop. Slopes are signed, 1.14 to 1.20 V and then 1.20 to 1.26 V.

| Case | tt (band 3, 0.836 V) | slow (band 5, 0.837 V) | fast (band 1, 0.836 V) |
|---|---|---|---|
| frequency at 1.20 V, nothing held (MHz) | 406.0 | 408.3 | 404.2 |
| nothing held (%/%) | +0.089, +0.074 | +0.123, +0.111 | +0.042, +0.026 |
| current held (%/%) | +0.038, +0.029 | +0.072, +0.060 | +0.010, +0.005 |
| swing held (%/%) | -0.597, -0.583 | -0.583, -0.563 | -0.594, -0.579 |

- Holding V_bias lowers the slope by about 0.05 %/% at every corner, so the current loop adds a little to the residual rather than taking it out.
- With V_load's drive held the frequency falls about 0.6 %/% as VDD rises. The swing loop, with V4 rising 0.82 V per volt, takes that out and leaves the residual.

## Response to supply steps

The oscillator bench first read each static point 6 ns after its supply step, in one run that stepped the supply through its five levels. After a step the bias block's output takes about 100 ns to recover, and every mirror on its gate follows it, so a reading that early mixed the step response into the static slope. Waiting 150 ns after each step made the bench take 12 minutes at fast on its own and over 25 minutes in the sign-off run, where it timed out. The bench now runs each static point at a fixed supply from its own operating point, which is static by construction and takes about a third of the simulated time.

We ran the bench's deck at fast with band 0 held at a fixed control voltage and the supply stepped from 1.26 to 1.14 V in 2 ns (development runs, schematic). The frequency is taken over 11.5 ns windows, the bench's window at 320 MHz, and the excess is read against the window 115 ns after the step.

| Window start after the step (ns) | 6 | 18 | 30 | 50 | 115 | Excess at 6 ns |
|---|---|---|---|---|---|---|
| this design, 0.75 V (MHz) | 315.12 | 313.86 | 313.31 | 312.87 | 312.03 | 0.99 % |
| earlier V-to-I, 0.75 V (MHz) | 326.36 | 325.82 | 325.62 | 325.46 | 325.12 | 0.38 % |
| this design with a seven-unit DAC base put back, 0.70 V (MHz) | 411.53 | 410.76 | 410.44 | 410.16 | 409.71 | 0.44 % |

In both designs the mirror gate is 1.3 to 1.6 mV lower in the first window than 130 ns later. The dip of the V4 sink lifts V4 and raises the frequency. In the earlier design the dip of the DAC base lowered it again, while in this design band 0 draws nothing from the mirror, so only the V4 part is left.

The static rows of both designs, read 6 and 150 ns after each step and from fixed-supply runs, in development runs of the oscillator bench (schematic):

| Row (%/%), tt / slow / fast | read at 6 ns | read at 150 ns | fixed supply |
|---|---|---|---|
| this design, static_320 | 0.294 / 0.115 / 0.533 | 0.066 / 0.107 / 0.080 | 0.079 / 0.119 / 0.041 |
| this design, static_400 | 0.036 / 0.152 / 0.340 | 0.080 / 0.118 / 0.038 | 0.098 / 0.127 / 0.045 |
| this design, static_480 | 0.108 / 0.152 / 0.122 | 0.092 / 0.147 / 0.034 | 0.104 / 0.144 / 0.055 |
| earlier V-to-I, static_320 | 0.120 / 0.217 / 0.248 | 0.182 / 0.254 / 0.187 | not run |
| earlier V-to-I, static_400 | 0.113 / 0.120 / 0.147 | 0.185 / 0.140 / 0.126 | not run |
| earlier V-to-I, static_480 | 0.222 / 0.134 / 0.088 | 0.205 / 0.140 / 0.100 | not run |

Read at 150 ns, the step response has not quite died out, and the static rows differ from the fixed-supply runs by up to 0.04 %/% (static_320 at fast). Opening the fixed-supply windows 120 ns after the start pulse instead of 48 ns moved the static rows by at most 0.004 %/% and the dynamic rows by at most 0.012 %/% (tt and fast, development runs of the oscillator bench, schematic). The earlier design's static_400 at tt, met when read at 6 ns, misses when read at 150 ns. The dynamic rows moved by under 0.03 %/% between the three ways of reading.

## Ring at fast_hot_low

At the crossing fast_hot_low (ff, 1.14 V, 125 C, bcs passives) the ring's swing collapses in the top bands (the crossings notes). We traced it and tried a fix in development runs of `pllbench.core_op`, the oscillator deck and the oscillator bench on a copy of this netlist (schematic). We took the change and not the bench setting below.

The ring there runs as a near-linear oscillator with its stage gain near the four-stage limit of 1.41. The swing falls as the band current rises, from 0.27 V in band 0 at 0.70 V to under the bench's 0.1 V from band 9 at 0.95 V and band 12 at 0.70 V, against about 0.42 V in every band at the sign-off corners. Runs that step the band up from 11 to 15 collapse the same way, so it is the circuit's steady state and not a start-up fault. Neither controller sees the ring's amplitude.

- Both controllers reach the end of their range in the top bands there. The swing amplifier's V4 input leaves saturation from band 6 at 0.95 V, and V_load sits on the amplifier's floor of 0.49 V in band 15. The current amplifier's V3 input leaves saturation from band 3.
- These limits do not cause the collapse. With V_load held at 0.49 V the ring does not start at all, and at 0.53 V it swings 0.81 V, so a controller with more range would drive V_load lower and make it worse.
- The cause is the pair's gm. At 125 C and the ff currents the 32 um pair has a gm/Id of 10.8 /V in band 15, against 12.6 /V at tt, while the loads that the swing loop sets present about the same conductance per unit of current.

| Stage gain at the balanced point | tt | slow | fast | fast_hot_low |
|---|---|---|---|---|
| band 0, 0.70 V | 2.04 | 1.88 | 2.10 | 1.54 |
| band 9, 0.95 V | | | | 1.43 |
| band 15, 0.95 V | 1.68 | 1.61 | 1.69 | 1.42 |

The change widens the ring pairs from 32 to 48 um and the two replica pairs from 8 to 12 um, so that each replica stays a quarter of a stage. The wider pair alone raised static_400 at slow from 0.127 to 0.159 %/% and static_480 from 0.144 to 0.172, so the five sense segments (Mn4) are also twice as wide at the same length. The stage gain at fast_hot_low in band 15 rises to 1.58. Oscillator bench runs on the copy, schematic, the 32 um pair's figure first:

| Figure | tt | slow | fast | fast_hot_low |
|---|---|---|---|---|
| band 15 at 0.95 V (MHz) | 833.5, 784.5 | 685.7, 649.2 | 1015.8, 936.4 | 1083.7, 960.9 |
| least swing of any band window (V) | 0.418, 0.420 | 0.409, 0.416 | 0.409, 0.411 | 0.046, 0.308 |
| range_low, band 0 at VC_LOW (MHz) | 246.5, 234.0 | 220.0, 209.2 | 286.4, 267.8 | 384.8, 346.3 |
| range_high (MHz) | 820.8, 772.3 | 685.5, 649.0 | 973.9, 895.8 | |
| band_overlap (%) | 20.2, 23.8 | 8.1, 16.4 | 18.9, 25.3 | |
| static_320 (%/%) | 0.079, 0.062 | 0.119, 0.105 | 0.041, 0.040 | |
| static_400 (%/%) | 0.098, 0.064 | 0.127, 0.120 | 0.045, 0.055 | 0.016, 0.060 |
| static_480 (%/%) | 0.104, 0.068 | 0.144, 0.130 | 0.055, 0.066 | |
| dynamic_320 (%/%) | 0.171, 0.150 | 0.104, 0.082 | 0.232, 0.241 | |
| dynamic_400 (%/%) | 0.102, 0.054 | 0.110, 0.129 | 0.167, 0.134 | |
| dynamic_480 (%/%) | 0.085, 0.083 | 0.149, 0.183 | 0.091, 0.066 | |
| ring current (mA) | 2.07, 2.15 | 2.27, 2.39 | 1.91, 1.98 | |

- Every band lowers by 4 to 8 % at the sign-off corners, and the overlap at slow is met. The oscillator gain at the 480 MHz setting falls from 331 to 311 MHz/V at tt, 219 to 195 at slow and 461 to 451 at fast.
- dynamic_320 at fast is then the closest row, at 0.241 against 0.25.
- At fast_hot_low the bench stops after the band curves, because no band reaches 320 MHz inside the window (range_low misses there before and after the change). Its static_400 comes from separate fixed-supply runs at 1.14, 1.20 and 1.26 V.
- At the crossings, with the band runs at 30 steps a cycle, dynamic_480 at slow_cold rises from 0.219 to 0.270 %/% against 0.25, and the static rows at ff_wcs rise to 0.126 to 0.138 %/%.
- The divider bench's ring run at fast_hot_low has no operating point with the change while its deck holds `.option rshunt=1e10`. Without the shunt the ring swings 0.364 V at 961.8 MHz there.
- A wider swing replica load also restored the swing, but by raising V_load, and at 8 um it dropped band 15 at fast_hot_low to 393 MHz.

The loop and model benches then ran on the changed core at the three sign-off corners (development runs, schematic). The loop locked at each, and the model's rows moved little: bw_min 0.87, 0.77 and 0.74 MHz, bw_max 2.29, 2.27 and 2.44 MHz, jitter 91, 110 and 90 ps at tt, slow and fast. agree_settle moved from slow to tt, at 30.8 % (2.275 us against the model's 1.575 us), and is 10.1 % at slow and 6.8 % at fast. The ring pairs have been 48 um since.

The oscillator bench's band runs stop with "Timestep too small" at slow_cold (bands 0 to 3, at 241.6 ns, band 1 at 0.91 V) and ff_wcs (bands 4 to 7, at 289.6 ns, band 7 at 0.82 V). Both name node vdd, and neither falls on an input edge (development runs of the oscillator bench, schematic). Halving the maximum step, 30 steps a cycle in place of 15, lets both complete, with each band run still taking about a minute. This landing's core then misses static_480 at slow_cold (0.154 %/%) and band_overlap at ff_wcs (6.7 %). `.option rshunt=1e10` and method=gear each helped at ff_wcs only. The bench now runs its band runs at 20 steps a cycle and runs a band run that stops so again at 30.

## Earlier V-to-I

The design before this one had a plain V-to-I, an NMOS of 1.5/2 um with 3.6 kohm of rppd in its source and its drain on V1 through a series switch, and a DAC base of seven units. Its V-to-I ran in triode under V1, so its gain spread 3.3:1 over the corners. The sections below are its records, and in them "this design" means that earlier design. Its sign-off figures were read 6 ns after each supply step, and the table under Response to supply steps gives its static rows read at 150 ns. Read that way, its dynamic rows were 0.196, 0.141 and 0.146 at tt, 0.286, 0.170 and 0.165 at slow and 0.358, 0.252 and 0.164 at fast (development runs, schematic).

### Results

These are the oscillator rows of the sign-off run of this design (mauve-lock, Results), on the schematics. The bench is `python3 -m pllbench.osc`, and its deck holds the bias block, this block, vco_buffer and the divider running at RATIO = 4, 100 fF on CLK_OUT and the wire loads of the analog top. Range and overlap count only control voltages between the VC_LOW and VC_HIGH trip points that the bench simulates on the real bias and pump.

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| range_low, band 0 at VC_LOW (MHz) | 239.5 | 191.8 | 291.1 | at most 320 |
| range_high, band 15 at VC_HIGH (MHz) | 817.0 | 661.8 | 989.1 | at least 480 |
| band_overlap, least overlap of adjacent bands (%) | 15.7 | -33.0 | 26.5 | at least 10 |
| static_320 (%/%) | 0.113 | 0.219 | 0.248 | at most 0.15 |
| static_400 (%/%) | 0.131 | 0.117 | 0.145 | at most 0.15 |
| static_480 (%/%) | 0.220 | 0.135 | 0.114 | at most 0.15 |
| dynamic_320 (%/%) | 0.193 | 0.291 | 0.384 | at most 0.25 |
| dynamic_400 (%/%) | 0.143 | 0.173 | 0.257 | at most 0.25 |
| dynamic_480 (%/%) | 0.146 | 0.171 | 0.161 | at most 0.25 |

Range, static_400 and dynamic_480 are met at every corner. Overlap misses at slow, static_320 and dynamic_320 at slow and fast, static_480 at tt and dynamic_400 at fast.

Development runs of the same bench on the schematics, with SIGNOFF_CORNER set by hand, counted the band windows over a fixed control window of 0.74 to 0.91 V and add these figures.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| fmin_mhz (band 0 at 0.74 V) | 237.2 | 181.4 | 312.4 | |
| fmax_mhz (band 15 at 0.91 V) | 818.4 | 657.2 | 1017.5 | |
| overlap_min_pct | 21.8 | -21.8 | 42.3 | over 10 |
| band_480 / vctrl_480 (V) | 5 / 0.866 | 9 / 0.745 | 3 / 0.791 | |
| gain_mhz_per_v at band_480 | 315 | 153 | 502 | about 350 |
| ring_ma | 1.94 | 2.17 | 1.77 | about 2 |
| bench run time (min) | 6.8 | 5.4 | 6.7 | 5 |

Notes on the figures:

- 320 to 480 MHz is covered at every corner over the full control range 0.70 to 0.95 V. At the slow corner the gain falls to 125 to 210 MHz/V while the band step stays near 33 MHz, so adjacent bands leave gaps of up to 6 MHz inside the 0.74 to 0.91 V window.
- The static slope has opposite signs at the two corners (frequency rises with VDD at slow and falls at fast). The sense current is in weak inversion and grows at 125 C, so the share of the supply slope it removes moves with temperature.
- The typical band 0 at 0.70 V is 221 MHz and band 15 at 0.95 V is 828 MHz, so the top of the 250 to 1000 MHz plan is not reached at typical.
- IBIAS_VCO sits at 0.37 V at typical, a little under the 0.4 V that the bias block asks of its receiving diode.
- Every run starts the ring with a 1 ns low pulse on RING_EN, and at every corner the ring was oscillating when the first window opened 33 ns after the pulse.

The planted fault feeds the swing amplifier a fixed 0.75 V in place of V4. In the sign-off run it raises static_400 to 0.790 at tt, 1.047 at slow and 0.914 at fast, with the frequency now falling as VDD rises. A development run at tt with the fault put static_320_pct at 0.909 and static_480_pct at 0.648.

### Reference current and margins

Development runs of `SIGNOFF_CORNER=<corner> python3 -m pllbench.core_op --band 15 --vctrl 0.91` on the schematic, with the bias block and this block at their DC operating point. The ring sits at its balanced point there, so the margins of its own devices are only indicative. The replicas, amplifiers, DAC and mirrors read true.

The reference current is the current of the reference diode, the band DAC plus the tuning current.

| Band 15, VCTRL 0.91 V | tt | slow | fast |
|---|---|---|---|
| reference current at 1.14 V (uA) | 170.1 | 154.1 | 189.5 |
| reference current at 1.20 V (uA) | 175.0 | 158.0 | 195.5 |
| reference current at 1.26 V (uA) | 179.3 | 161.6 | 200.6 |
| change over 1.14 to 1.26 V | 5.30 % | 4.72 % | 5.66 % |
| change of the tuning current alone | 8.3 % | 8.2 % | 8.4 % |
| change of DAC bit 3 alone | 4.6 % | 4.1 % | 4.9 % |
| change of the bias input (IBIAS_VCO) | 0.42 % | 0.44 % | 0.43 % |
| IBAND_CP at 1.20 V (uA) | 12.07 | 11.02 | 12.89 |

V1 rises with VDD (0.589 to 0.704 V at tt), and both the DAC drains and the V-to-I's drain sit on it. The DAC follows V1 through its output conductance, and the V-to-I follows it more because it runs in triode under V1. The bias block adds little.

Vds - Vdsat at 1.14 V in band 15, in mV, with the device's current in uA in brackets. The plan asks at least 50 mV of every device meant to saturate, and the last column names the corners where a device falls short.

| Device meant to saturate | tt | slow | fast | Under 50 mV at |
|---|---|---|---|---|
| current amplifier tail | 15 (52.8) | -3 (47.1) | 58 (61.9) | tt, slow |
| current amplifier input on V3 | 16 (30.8) | -88 (29.3) | 69 (33.2) | tt, slow |
| current amplifier input on V1 | 94 (22.0) | 44 (17.8) | 102 (28.7) | slow |
| current amplifier output PMOS | 84 (177.8) | -31 (163.8) | 166 (193.5) | slow |
| current amplifier tail source | 512 (61.4) | 474 (54.0) | 551 (70.2) | |
| Mp1 | 347 (169.5) | 278 (153.0) | 362 (189.2) | |
| current replica pair | -71 (166.8) | -51 (151.2) | -72 (184.7) | every corner |
| current replica tail | 165 (166.8) | 105 (151.2) | 209 (184.7) | |
| sense device (base segment) | 396 (0.37) | 399 (0.25) | 403 (0.65) | |
| swing amplifier tail | 123 (9.5) | 68 (9.1) | 185 (10.1) | |
| swing amplifier input on V5 | 223 (4.7) | 202 (4.5) | 237 (5.0) | |
| swing amplifier input on V4 (output side) | 1 (4.8) | -40 (4.6) | 22 (5.1) | every corner |
| swing amplifier mirror load | 558 (4.8) | 541 (4.6) | 548 (5.1) | |
| swing replica pair | -39 (167.2) | -82 (150.8) | -16 (185.3) | every corner |
| swing replica tail | 171 (167.2) | 98 (150.8) | 219 (185.3) | |
| bias input diode | 211 (9.9) | 172 (9.6) | 218 (10.2) | |
| DAC bit 3 | 374 (64.2) | 328 (61.1) | 422 (67.9) | |
| V-to-I | -155 (31.0) | -167 (21.6) | -153 (42.2) | every corner |
| ring tail (indicative) | 180 (670.8) | 118 (607.9) | 225 (742.4) | |
| ring pair (indicative) | 384 (335.4) | 358 (304.0) | 386 (371.2) | |

| Device meant for triode | tt | slow | fast |
|---|---|---|---|
| ring load (indicative) | -181 (335.4) | -202 (304.0) | -168 (371.2) |
| swing replica load | 197 (167.2) | 203 (150.8) | 184 (185.3) |

- Eight devices meant to saturate miss the 50 mV rule. At slow the current amplifier's tail, both inputs and output PMOS all miss it.
- Neither loop reaches balance in band 15 at 1.14 V. V3 stays 26, 57 and 10 mV above V1 at tt, slow and fast, and V5 stays 19, 26 and 15 mV below V4 with V_load down at the swing amplifier's floor (0.40 V at tt). This is the limit met at band 15 in the design failures below, still present at the low supply.
- Both replica pairs, with their gates at VDD, run in triode at every corner.

### Static residual by controller

Development runs of `SIGNOFF_CORNER=<corner> python3 -m pllbench.core_op --static BAND:VCTRL:400 --hold` on the schematic, with bias, core and buffer in the deck. Each supply (1.14, 1.20 and 1.26 V) is a separate run at a fixed supply, with 25 ns of settling. "Current held" holds V_bias at its operating-point value at 1.20 V, so the ring's tails no longer follow the current loop. "Swing held" holds V_load at its operating-point drive below VDD, so the loads no longer follow the swing loop. Slopes are signed, 1.14 to 1.20 V and then 1.20 to 1.26 V.

| Case | tt (band 3, 0.82 V) | slow (band 6, 0.82 V) | fast (band 1, 0.82 V) |
|---|---|---|---|
| frequency at 1.20 V, nothing held (MHz) | 394.0 | 410.8 | 411.0 |
| nothing held (%/%) | +0.080, -0.007 | +0.132, +0.075 | +0.028, -0.099 |
| current held (%/%) | +0.042, +0.034 | +0.078, +0.063 | +0.014, +0.007 |
| swing held (%/%) | -0.582, -0.451 | -0.957, -0.459 | -0.560, -0.379 |

- Holding V_bias moves the slope by at most 0.11 %/%, so the current loop carries little of the supply rejection at 400 MHz.
- With V_load's drive held the frequency falls as VDD rises. The swing loop, with V4 rising 0.82 V per volt, takes almost all of that out.
- The fixed-supply slopes are of the same size as static_400 in the sign-off run, so this design shows no slow response to supply steps like the revised core's below.

## Revised core, tried and not taken

We redesigned the core so that its reference current would not follow VDD. The revised core met range, overlap and every controller margin, but it missed the static and dynamic rows at every corner, where the earlier design met static_400 and dynamic_480 at every corner. We went back to the design it came from, which the section Earlier V-to-I records.

### Design

- The band DAC and the V-to-I no longer sit on V1. Every DAC drain meets the others under a 60/0.5 um NMOS cascode, and IBIAS_VCO enters through 25 kohm of rppd so that its node, 0.25 V above the mirror gate, biases the cascodes. The DAC has no base, and BAND0 to BAND3 switch in 2, 4, 8 and 16 units.
- The V-to-I is a 32/1 um NMOS with 14 kohm of rppd in its source. Its drain is a fold node that a flipped voltage follower holds about 0.3 V below VDD, and a copy of the folded current returns through an NMOS mirror into the cascoded DAC node. Band 0 is that return plus the tuning current.
- V4 comes from a divider of ratio 0.98 with a cascoded sink, so it moves 0.96 V per volt of VDD. MIM capacitors bridge the top resistor and the V2 tap.
- The ring loads are 36/0.13 um and IBAND_CP is 4 + 2 x BAND pump units.
- Its reference current in band 15 moved 0.79, 1.05 and 0.59 % over 1.14 to 1.26 V at tt, slow and fast (the development run above, schematic). Every controller device meant to saturate kept at least 50 mV at slow, the smallest being the fold sink at 53 mV.

### Results

`python3 -m pllbench.osc` with SIGNOFF_CORNER set to tt, slow or fast, on the schematics, with the revised core and the junction bias described in Bias, section Junction CTAT share, tried and not taken.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| window_low_v, window_high_v | 0.738, 0.916 | 0.721, 0.891 | 0.738, 0.919 | at least 0.15 V apart |
| fmin_mhz (band 0 at VC_LOW) | 245.7 | 226.1 | 284.1 | at most 320 |
| fmax_mhz (band 15 at VC_HIGH) | 629.7 | 568.8 | 727.7 | at least 480 |
| overlap_min_pct | 43.0 | 11.9 | 49.0 | at least 10 |
| band_480, vctrl_480 (V) | 9, 0.834 | 11, 0.850 | 6, 0.856 | |
| gain_mhz_per_v at band_480 | 246 | 205 | 312 | |
| static_320_pct | 0.577 | 0.267 | 0.933 | at most 0.15 |
| static_400_pct | 0.428 | 0.207 | 0.844 | at most 0.15 |
| static_480_pct | 0.441 | 0.236 | 0.690 | at most 0.15 |
| dynamic_320_pct | 0.326 | 0.535 | 0.895 | at most 0.25 |
| dynamic_400_pct | 0.297 | 0.462 | 0.727 | at most 0.25 |
| dynamic_480_pct | 0.291 | 0.322 | 0.619 | at most 0.25 |
| ring_ma | 2.17 | 2.11 | 2.16 | about 2 |

The band curves of the same runs missed the plan's largest band step (0.88 of the narrower span at slow against 0.8) and its linearity (59 % at slow and 21 % at tt against 20 %). Both came from settling inside the staircase, since the current loop and V4 took more than the bench's 8 ns to settle after a band change.

To find out whether the bias block caused the misses, we ran the revised core on two other bias blocks (oscillator bench, schematic). Range and overlap were met in all three runs.

| Run | static 320, 400, 480 | dynamic 320, 400, 480 |
|---|---|---|
| landed bias, tt | 0.504, 0.332, 0.354 | 0.323, 0.225, 0.213 |
| junction bias with MIM capacitors from its PMOS gates SUM and amp_out to VDD, tt | 0.584, 0.456, 0.469 | 0.318, 0.292, 0.286 |
| the same, fast | 0.959, 0.869, 0.736 | 0.827, 0.685, 0.580 |

Neither bias block helped, so the cause lies in the revised core. Fixed-supply runs of the revised core gave under 0.15 %/% at every corner, while the staircase and the 10 MHz tone read much more, which is a slow response to supply steps. With V_bias held its frequency rose 0.30 to 0.34 %/% (fixed-supply runs of `pllbench.core_op --hold`, schematic). The current loop has to take that out through V3's slow pole, and the swing loop cancels what the current loop leaves. The small fixed-supply slope is the sum of the two, and it holds only once both loops have settled after a step. In the earlier design holding V_bias barely moves the slope, as its static residual shows. The revised core's static figures above were read 6 ns after each supply step, as the bench then did (Response to supply steps).

### Attempts

Each attempt is a full oscillator bench run at tt, slow and fast, on the schematics.

| Attempt | Corner | static 320, 400, 480 | dynamic 320, 400, 480 |
|---|---|---|---|
| 1. V4 coefficient 0.96 with a cascoded sink, fast folding stage, no DAC base | tt | 0.853, 0.329, 0.247 | 0.525, 0.382, 0.227 |
| | slow | 0.421, 0.246, 0.211 | 0.695, 0.538, 0.534 |
| | fast | 1.644, 0.880, 0.384 | 0.866, 0.627, 0.457 |
| 2. Fold sinks cascoded at 8/1 um, so the bias mirror recovers faster | tt | 0.879, 0.624, 0.454 | 0.590, 0.340, 0.226 |
| | slow | 0.466, 0.292, 0.214 | 0.761, 0.613, 0.599 |
| | fast | 1.358, 0.881, 0.696 | 0.777, 0.562, 0.385 |
| 3. MIM capacitors across V4's top resistor and the V2 tap | all | the results above | the results above |

### Failures on the way

Development runs of `pllbench.core_op` on the schematic unless named.

- With the DAC drains on V1 and the V-to-I in triode under V1, as in the earlier design, the reference current moved as shown under Reference current and margins. The cascoded DAC and the folded V-to-I brought it to 1.1 % at tt.
- A 64/2 um V-to-I halved its own supply slope but put about 2 pF of gate on VCTRL, and the band curves split by 10 MHz between even and odd bands (oscillator bench, tt). We kept 32/1 um.
- The first flipped follower slewed its input gate at 5 uA and the returned current lagged a control step by 8 ns (slow, band 11). Input and copy of 14/0.5 um, a 16 uA sink and no capacitor settle in 3 ns.
- The fold input, its common-gate device and the V-to-I share 1.14 V with no slack. At slow a 48/1 um input left 29 mV on the common-gate device and a 12/1 um input left -56 mV on itself. We settled on a 14/0.5 um input and a 0.3 V fold drop.
- Fold sinks of 16/4 um put 128 um2 of gate on the bias mirror, which took over 100 ns to recover from the RING_EN pulse (slow, band 12). Cascoded 8/1 um sinks brought that to about 60 ns.
- Ring loads of 72/0.13 um stopped the ring at slow from band 7 up. At half current a wide triode load sits at a small source-drain voltage and the stage gain at the balanced point falls below what four stages need.
- With V4 at the old 0.82 V per volt the fixed-supply slope was -0.36 %/% at tt in every band, and holding V_bias removed almost all of it. The cascoded sink and the 0.98 divider brought the fixed-supply slopes within 0.15 %/%.
- The bias mirror and V4 were still settling when the bench's first window opened 33 ns after the RING_EN pulse, so the first band of each group read 4 to 8 % high at slow.
- In the staircase V4 lagged each 30 mV supply step by 15 to 20 mV for tens of ns (slow, band 6). The capacitors of attempt 3 took the staircase slope from 0.45 to 0.31 %/% in that run. We first put the remainder on the bias block's output current, which bumps by about 1 % at each supply step and reaches V4 through its sink, but the runs on the other bias blocks above do not bear that out.

### Crossings

`python3 -m pllbench.osc` with SIGNOFF_CORNER set to a crossing, on the schematics, revised core and junction bias. Two of the four crossings were run.

- slow_cold (ss, 1.14 V, -40 C). The bench stopped with "no band reaches 480 MHz". Band 0 read 148.6 MHz at VC_LOW (0.717 V) and band 15 448.1 MHz at VC_HIGH (0.893 V), with at least 47.8 % overlap. The reference current in band 15 was 7 % lower than at slow while the frequency was 21 % lower, so the ring gave about 15 % less frequency per microampere at -40 C than at 125 C. We did not trace the cause.
- fast_hot_low (ff, 1.14 V, 125 C). The bench stopped because the ring's differential swing fell to 0.07 V in band 6 near the top of the control range. The 36/0.13 um loads at a small source-drain voltage are the likely cause, the same mechanism that stopped the ring with 72 um loads.

## Design failures

All on the schematics, except the two supply bench entries at the end, which ran on the extracted core.

- First ring with device capacitance only (tt, single-point deck, band 5 at 0.82 V) ran at 3.5 GHz with 0.2 V of swing. We added a MIM capacitor on every output node and set the band plan with it.
- With a 4/0.13 um pair the replica pair sat in triode at Vgs near 0.75 V. V3 stayed 76 mV above V1, V5 could not reach V4 with V_load at the amplifier's floor, and the ring did not oscillate (tt, band 5). We widened the pair and the loads.
- At band 15 (tt, 0.95 V) the current amplifier's tail went into triode once V1 fell to 0.6 V, and V3 sat 70 to 106 mV above V1. We cut the amplifier tail to a quarter of I_tot, raised the output mirror to 6.4 and doubled the reference diode.
- The first pump copy used 12 um long devices, which put about 2.5 pF on the mirror gate. After RING_EN rose the mirror gate took over 100 ns to settle (tt, band 5, gate voltages over time). We made the pump units 0.15/2.6 um and the gate now settles in about 10 ns.
- A deck started at a DC operating point with RING_EN already high does not oscillate within 60 ns (tt, band 5 and band 15), because nothing moves the ring off its balanced point. A 0.5 fC kick starts it at once. The start-up devices act on the rising edge of RING_EN, so the bench raises RING_EN at 2 ns.
- The V4 divider ratio is 0.95, but V4 moved only 0.80 V per volt of VDD (tt, band 5 at 1.14 and 1.26 V). The sink current rises by 4% for 0.1 V more on its drain. We kept the divider and set the total through the size of the sense device instead.
- At the top bands the ring's differential swing fell to 0.05 V (oscillator bench, tt, band 15 at 0.95 V) because the 16/0.13 um pair had moved into strong inversion and lost gain. Doubling the pair to 32 um restored 0.25 V of single-ended swing at band 15.
- The bias block's output takes about 100 ns to settle after RING_EN rises from a long off state (its output node swings from VDD to 0.39 V), and V4 drifts 20 mV in that time (tt, band 5, gate voltages over time). The bench now starts every run from the operating point with RING_EN high and pulses RING_EN low for 1 ns, after which V4 is within 1 mV in 45 ns.
- With V3's capacitor to VSS the dynamic sensitivity at 320 MHz was 0.93 %/% (tt, band 2 at 0.74 V, supply run alone). V3 could not follow V1 at 10 MHz, so Mp1's source-drain voltage moved with the tone. Tying the capacitor to VDD gave 0.22 %/%, and 150 fF more from V_load to VDD gave only 0.21, so we left V_load as it was.
- The same run read 0.22 %/% at 20 time steps a cycle and 0.17 at 40, so the supply run uses 40 steps a cycle.
- At the slow corner band 0 runs at 174 MHz, and the first group's windows, sized from a fixed guess of 190 MHz, held only two rising crossings (oscillator bench, slow). A short probe run of band 0 now sizes them.
- With the buffer and the running divider the full deck costs about 10 ms a time step, four to five times the core alone. A single staircase of all 80 band points took 15 minutes, so the bench now runs the bands in four groups, each with a window of 3.5 cycles and a step set by the fastest band the previous group predicts.
- With the fold sink's current left in the return, an 8/0.5 um return and 14 kohm of R_vi, band 0 read 322.5 MHz at 0.74 V at tt and 393.4 MHz at fast (development runs of `pllbench.core_op --curves 0.74 0.91`). Band 0 carried the fold sink's 18.5 uA on top of 30 uA of tuning current. Eight mirror units on the return diode now take the sink's current back out.
- The same 8/0.5 um return moved the reference current in band 0 by 5.0 % over 1.14 to 1.26 V (tt, 0.74 V, operating point), against 3.0 % for the earlier V-to-I, because its output conductance is high with its drain on V1. The return is now 16/1 um, as long as a DAC unit.
- With 10.6 kohm of R_vi band 0 read 320.1 MHz at 0.74 V at fast. We took 11.1 kohm.
- To keep a DAC base in band 0 we narrowed the V-to-I to 4/1 and 2/1 um so that its Vgs would rise. gm R_vi fell to 2.6 and 1.7 (operating point, tt). With gm R_vi of 3 or more the V-to-I runs near weak inversion, so its current at VC_LOW is set by R_vi and the gain, and a base would raise fmin past 320 MHz.
- The supply bench first aimed each setting with its band staircases alone. At tt the 320 MHz setting in band 2 then ran at 322.0 MHz in its fixed-supply run (supply bench, extracted core), since a staircase point settles for only 8 ns after its control step. Each setting now takes one aim run at the corner's supply and a secant step.
- To shorten the oscillator bench we read its band curves at the window's two ends only, in place of five points. At tt overlap_min fell from 24.73 to 19.70% and the gain at the 480 MHz setting from 297 to 282 MHz/V (development run, extracted core), because the larger control steps settle less in 8 ns. The bench keeps its five points.
