# VCO core

## Design

The ring has four fully differential stages. Each stage is an NMOS pair of 32/0.13 um, two PMOS loads of 20/0.13 um whose gates share V_load, and one NMOS tail of 10/0.3 um on V_bias. Every output node carries a 15 x 15 um MIM capacitor, so the band plan does not rest on device capacitance alone. Stage 4 drives OUTP/OUTN and crosses back into stage 1.

The reference current I_tot is the band DAC current plus the tuning current. Both sink from one wide PMOS diode, and the diode's gate is V1. Mp1 is a copy of that diode and feeds V3.

- Current controller (after "Supply Noise Insensitive Ring VCO with On-Chip Adaptive Bias-Current and Voltage-Swing Control", Section II.A). V3 carries a quarter-size replica half-stage (pair gate at VDD, tail on V_bias) and the sense device Mn4 (gate at V2). The amplifier holds V3 at V1. Because V1 is the diode's own gate, it rises one for one with VDD and Mp1 always runs at a source-drain voltage equal to its Vsg. The replica tail carries I_tot minus I_sense and each ring tail is four times the replica.
- The amplifier is a differential pair with diode loads whose output PMOS feeds a diode NMOS (bias_master) that sets V_bias. V_bias is therefore a low-impedance node and the 0.6 pF on V3 is the loop's only slow pole. The amplifier's tail is a quarter of I_tot and its output mirror is 6.4, so the loop is balanced near 0.8 I_tot in every band and only the sense current and mismatch need correcting.
- Mn4 is split into a base segment and four binary segments weighted like the band DAC and switched with the band bits, so I_sense keeps the same share of the band current in every band.
- Swing controller (Section II.B). A quarter-size replica stage (load on V_load, pair gate at VDD, tail on V_bias) gives V5, and a five-transistor amplifier drives V_load so that V5 equals V4.
- V4 comes from an rppd divider off VDD (ratio 0.95) with a constant sink current pulled from its top node. At typical V4 is 0.72 V at 1.2 V and moves 0.82 V per volt of VDD, which with the sense device left the smallest static slope at 400 MHz. V2 is a tap at 0.63 of V4. The sink is a mirror of IBIAS_VCO, so its current times the rppd resistance is flat over temperature.
- Band DAC. IBIAS_VCO enters a diode of four 1/1 um units of 2.5 uA. The DAC is 7 units of base plus 3, 6, 12 and 24 units switched by BAND0 to BAND3.
- V-to-I. An NMOS of 1.5/2 um with its gate on VCTRL and 3.6 kohm of rppd in its source adds I_tune to I_tot.
- IBAND_CP is a second, smaller DAC on the same mirror gate and the same band bits, 0.15/2.6 um per unit.

RING_EN low opens the IBIAS_VCO input and pulls the mirror gate down, which turns off the DAC, the amplifier tails and the V4 sink. The V-to-I and the V4 divider have their own series switches. V_bias is pulled to VSS and V_load to VDD. Stage 1 is held unbalanced (one output at VDD, the other at VSS) while the ring is off, so it leaves the balanced point at once when RING_EN rises.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VCTRL | input | 0.70 to 0.95 V, gate of the V-to-I only |
| BAND0 to BAND3 | input | CMOS levels, gates of NMOS switches |
| RING_EN | input | 1 runs the ring, 0 turns everything off |
| IBIAS_VCO | current in | 10 uA from the bias block into a diode NMOS |
| IBAND_CP | current out (sink) | copy of the band current for the pump, 5.0 uA in band 5 at typical |
| OUTP, OUTN | output | stage 4 outputs, swing from VDD down toward V4 |

## Results

`python3 -m pllbench.osc` from the repository root, with SIGNOFF_CORNER set by hand, on the schematics. The deck holds the bias block, this block, vco_buffer and the divider running at RATIO = 4, 100 fF on CLK_OUT and the wire loads of the analog top. The band windows of these development runs use the control window 0.74 to 0.91 V. The bench now counts range and overlap between the VC_LOW and VC_HIGH trip points that it simulates on the real bias and pump, and the README gives the sign-off run's figures.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| fmin_mhz (band 0 at 0.74 V) | 237.2 | 181.4 | 312.4 | |
| fmax_mhz (band 15 at 0.91 V) | 818.4 | 657.2 | 1017.5 | |
| overlap_min_pct | 21.8 | -21.8 | 42.3 | over 10 |
| band_480 / vctrl_480 (V) | 5 / 0.866 | 9 / 0.745 | 3 / 0.791 | |
| gain_mhz_per_v at band_480 | 315 | 153 | 502 | about 350 |
| static_320_pct | 0.113 | 0.219 | 0.248 | 0.15 |
| static_400_pct | 0.131 | 0.117 | 0.145 | 0.15 |
| static_480_pct | 0.220 | 0.135 | 0.114 | 0.15 |
| dynamic_320_pct | 0.193 | 0.291 | 0.384 | 0.25 |
| dynamic_400_pct | 0.142 | 0.173 | 0.257 | 0.25 |
| dynamic_480_pct | 0.146 | 0.171 | 0.161 | 0.25 |
| ring_ma | 1.94 | 2.17 | 1.77 | about 2 |
| bench run time (min) | 6.8 | 5.4 | 6.7 | 5 |

Notes on the figures:

- 320 to 480 MHz is covered at every corner over the full control range 0.70 to 0.95 V. At the slow corner the gain falls to 125 to 210 MHz/V while the band step stays near 33 MHz, so adjacent bands leave gaps of up to 6 MHz inside the 0.74 to 0.91 V window.
- The static slope has opposite signs at the two corners (frequency rises with VDD at slow and falls at fast). The sense current is in weak inversion and grows at 125 C, so the share of the supply slope it removes moves with temperature.
- The typical band 0 at 0.70 V is 221 MHz and band 15 at 0.95 V is 828 MHz, so the top of the 250 to 1000 MHz plan is not reached at typical.
- IBIAS_VCO sits at 0.37 V at typical, a little under the 0.4 V that the bias block asks of its receiving diode.
- Every run starts the ring with a 1 ns low pulse on RING_EN, and at every corner it is oscillating when the first window opens 33 ns after the pulse.

The planted fault feeds the swing amplifier a fixed 0.75 V in place of V4. At typical it moves static_400_pct from 0.131 to 0.790 (and static_320_pct to 0.909, static_480_pct to 0.648), with the frequency now falling as VDD rises.

## Design failures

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
