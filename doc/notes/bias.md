# Bias

## Design

The reference current is the sum of two shares that meet in one PMOS diode (SUM), and every output mirrors that diode.

- The PTAT share comes from a beta multiplier in weak inversion. The wide device is eight units of the diode, so the core resistor (60 kohm) carries n kT/q ln 8, about 70 mV at 27 C, and the core runs at 1.2 uA. Three core units copy it into SUM, about 3.5 uA.
- The CTAT share is the Vgs of a small NMOS at low current density, forced across 39 kohm by a follower, about 6.1 uA. The ratio of the two resistors sets the temperature slope to zero.
- The sensing device's drain sits two Vgs above ground and barely moves with VDD. It biases the NMOS cascodes of the core's wide device and of the PTAT copy, which removes most of the supply slope.
- The outputs are PMOS of 60/6 um, the same as the SUM diode. Three of them feed IBIAS_VCO, IBIAS_CP and the rppd ladder that gives VREF_LOW, VMID and VREF_HIGH.
- Start-up is a PMOS gate capacitor that couples START up with the supply. START drives a weak NMOS that pulls the PMOS gates of the core down. A copy of the core current discharges START once the core runs, so START rests at 0 V and no start-up device carries current afterwards.

Every resistor is rppd, so I_REF x R depends only on resistor ratios and on the two voltages.

## Ports

| Port | Direction | Load |
|---|---|---|
| IBIAS_VCO | current out, sourced from VDD | 10 uA into the ring's bias diode |
| IBIAS_CP | current out, sourced from VDD | 10 uA into the pump's bias diode |
| VMID | voltage, gate loads only | middle tap of the ladder, drives the preset switch |
| VREF_LOW | voltage, gate loads only | lowest tap of the ladder, input of the low window comparator |
| VREF_HIGH | voltage, gate loads only | top of the ladder, input of the high window comparator |

The receiving diode must hold its node between 0.4 and 0.9 V. Each reference has the ladder below it as its source impedance, 76 to 93 kohm, so they take gates and wire only, and a comparator's kickback settles with that resistance and the wire.

## Bench

`python3 -m pllbench.bias` is the sign-off bench (row bias_startup). Each output drives what it drives in the analog top. These are the ring's enable switch, bias diode of 4/1 um in four fingers and the gates of its band DAC, the pump's bias diode and the gates of its tails, the comparators' input pairs on the two window references, the preset switch on VMID, and the wire loads of the analog top. I_REF is read at IBIAS_VCO.

- Settling is the time from the end of a 1 us supply ramp until I_REF stays within 5% of its final value. It is run at -40 and 125 C with the corner's process, resistors and supply, each printed under its own name, and the worse is settle_us. A settling time of 0 means I_REF is already within 5% when the ramp ends. A reference that has not settled in the first half of the 4 us after the ramp fails the bench.
- The operating point is read at the corner's temperature. I_REF x R flatness is the spread of I_REF times an rppd of the ladder's length over -40 to 125 C, as a share of its mean.
- The supply figures come from a sweep of 1.14 to 1.26 V at the corner's temperature.

`pllbench.bias.settling_us(vdd, folder)` runs the same ramp at the corner's own temperature for the loop model.

## Results

`SIGNOFF_CORNER=<corner> python3 -m pllbench.bias` on this design, schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| Settling at -40 C (us) | 0 | 0.0035 | 0 |
| Settling at 125 C (us) | 0.0925 | 0.1725 | 0 |
| I_REF at the corner (uA) | 9.956 | 9.567 | 10.287 |
| VREF_LOW (V) | 0.740 | 0.777 | 0.683 |
| VMID (V) | 0.820 | 0.861 | 0.758 |
| VREF_HIGH (V) | 0.910 | 0.956 | 0.841 |
| I_REF x R spread, -40 to 125 C (%) | 0.72 | 0.36 | 2.53 |
| VMID span, -40 to 125 C (mV) | 6.7 | 14.0 | 19.4 |
| Supply slope of I_REF, 1.14 to 1.26 V (%/%) | 0.043 | 0.044 | 0.043 |
| VMID change, 1.14 to 1.26 V (mV) | 8.1 | 26.6 | 5.9 |
| Supply current (uA) | 43.1 | 42.0 | 44.0 |

## Window

The window that the logic keeps comes from the pump's comparators against these references. The oscillator bench simulates the trip points on the real bias and pump, and the sign-off run (mauve-lock, Results) gives these, schematic.

| Corner | VC_LOW trip (V) | VC_HIGH trip (V) | Width (V) |
|---|---|---|---|
| tt | 0.746 | 0.904 | 0.158 |
| slow | 0.785 | 0.948 | 0.163 |
| fast | 0.700 | 0.836 | 0.136 |

At fast the window is narrower than the plan's 0.15 V, and its low end is clipped at the bottom of the 0.70 to 0.95 V control range. The trip points follow the ladder, so the window carries the threshold spread described under the open items.

## Open items

- VMID is 41 mV high at slow and 62 mV low at fast, against a target of about 30 mV. The CTAT share carries the sensing device's threshold spread, about +31 mV at ss and 125 C and -33 mV at ff and -40 C against tt at the same temperatures, times the ladder's gain of about 2. A CMOS reference of this kind has a relative spread near the threshold spread over the threshold. At the slow_cold crossing VMID reads 0.875 V (bias bench, schematic).
- At slow, VREF_HIGH leaves 0.18 V across the ladder's PMOS at 1.14 V, and that PMOS is at the edge of saturation. Most of VMID's supply change at slow falls below 1.2 V, where VMID reads 0.880 V. The headroom problem goes away with the spread above, since VREF_HIGH below 0.94 V leaves 0.2 V.

## Junction CTAT share, tried and not taken

We replaced the NMOS threshold in the CTAT share with a junction drop to take out the threshold spread. The window then held at least 0.17 V wide at every corner and crossing, and VMID stayed within 2.2 % of its middle. But IBIAS_VCO moved by about 9 % at slow and at fast, in opposite directions, and with the ring core two oscillator rows that the sign-off run met went over their limits. We went back to this design.

### Why we tried it

We measured the Vgs of six NMOS and six PMOS geometries biased from the core at every corner and temperature, and fitted the best PTAT and CTAT weights by linear programming. The best single NMOS left VMID within 79 mV either side. Subtracting a PMOS share did not help, because NMOS and PMOS Vgs have nearly the same relative spread, so a mix that cancels the spread keeps almost no voltage. A share of VDD fitted the same points within 32 mV either side, but only because ss comes with 1.14 V and ff with 1.26 V, and it traded the process spread for a supply spread that fast_hot_low exposed.

### Design

- The CTAT share is the forward drop of a PMOS's p+ to n-well junctions, with the well on VSS and gate, source and drain tied. This is the vertical PNP of a CMOS bandgap with its base and collector on VSS. One core unit biases it at 0.72 V (typical, 27 C).
- A five-transistor amplifier holds the top of a 103 kohm resistor at that drop through a PMOS source, which carries 7.0 uA. A 0.15 pF Miller capacitor across that PMOS sets the loop's dominant pole.
- Four core units copy the PTAT share into SUM, 5.2 uA at typical.
- The NMOS cascodes take their gate from two stacked diodes at one core unit, 0.59 V at typical.
- Each output is two PMOS in parallel, one copying SUM and one copying the CTAT source.

The junction device needs an n-well of its own tied to VSS in the layout. The kit's MOS model gives the junction an ideal forward law with no process corner, so the simulated spread of the CTAT share is zero. A real vertical PNP's drop spreads by a few millivolts, which these figures do not hold.

### Results

`python3 -m pllbench.bias` with SIGNOFF_CORNER set to each corner, on the junction bias, schematic. The first three columns are the sign-off corners and the rest are the crossings.

| Figure | tt | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| Settling at -40 C (us) | 0.48 | 0.74 | 0.27 | 0.74 | 0.34 | 0.61 | 0.35 |
| Settling at 125 C (us) | 0.34 | 0.51 | 0.10 | 0.51 | 0.13 | 0.41 | 0.17 |
| I_REF at the corner (uA) | 10.06 | 8.73 | 11.31 | 9.01 | 11.22 | 11.01 | 9.15 |
| VREF_LOW (V) | 0.731 | 0.713 | 0.732 | 0.712 | 0.743 | 0.734 | 0.724 |
| VMID (V) | 0.827 | 0.806 | 0.828 | 0.805 | 0.841 | 0.830 | 0.818 |
| VREF_HIGH (V) | 0.922 | 0.899 | 0.924 | 0.898 | 0.938 | 0.925 | 0.913 |
| I_REF x R spread, -40 to 125 C (%) | 1.07 | 0.97 | 2.69 | 0.97 | 2.31 | 1.84 | 1.35 |
| VMID span, -40 to 125 C (mV) | 10.8 | 7.2 | 23.2 | 7.2 | 18.5 | 15.3 | 12.2 |
| Supply slope of I_REF, 1.14 to 1.26 V (%/%) | 0.037 | 0.061 | 0.014 | 0.026 | 0.052 | 0.063 | 0.013 |
| VMID change, 1.14 to 1.26 V (mV) | 7.2 | 8.0 | 6.0 | 5.5 | 10.7 | 10.4 | 5.4 |
| Supply current (uA) | 49.7 | 45.4 | 54.1 | 42.9 | 58.6 | 57.3 | 43.7 |

Trip points from `python3 -c "from pllbench import osc; print(osc.trip_points(VDD))"` with SIGNOFF_CORNER set, bias and pump on the schematic and VCTRL swept up and down, as the narrower of the two sweeps' windows.

| Corner | VC_LOW trip (V) | VC_HIGH trip (V) | Width (V) |
|---|---|---|---|
| tt | 0.738 | 0.916 | 0.178 |
| slow | 0.721 | 0.891 | 0.171 |
| fast | 0.738 | 0.919 | 0.180 |
| slow_cold | 0.717 | 0.893 | 0.176 |
| fast_hot_low | 0.753 | 0.931 | 0.179 |
| ss_bcs | 0.741 | 0.918 | 0.177 |
| ff_wcs | 0.730 | 0.907 | 0.178 |

IBIAS_VCO of each version from a DC operating point at the corner's temperature into a 4/1 um diode of four fingers, schematic.

| Corner | This design (uA) | Junction bias (uA) | Change |
|---|---|---|---|
| tt | 9.96 | 10.06 | +1.0% |
| slow | 9.57 | 8.73 | -8.8% |
| fast | 10.29 | 11.31 | +9.9% |
| slow_cold | 9.90 | 9.02 | -8.9% |
| fast_hot_low | 10.19 | 11.22 | +10.0% |
| ss_bcs | 12.35 | 11.02 | -10.8% |
| ff_wcs | 8.18 | 9.15 | +11.8% |

This design's I_REF x R follows the threshold, which partly offsets the ring's own process spread. With the junction bias I_REF moves only with the sheet resistance, and the ring's band plan has to cover its own spread.

### With the ring core

`SIGNOFF_CORNER=<corner> python3 -m pllbench.osc` with the junction bias and the ring core described in VCO core, section Design, schematic. The windows are the trip points above.

| Figure | slow | fast |
|---|---|---|
| fmin_mhz (band 0 at VC_LOW) | 180.6 | 304.6 |
| fmax_mhz (band 15 at VC_HIGH) | 642.0 | 1044.4 |
| overlap_min_pct | -8.8 | 39.5 |
| band_480, vctrl_480 (V) | 9, 0.796 | 3, 0.788 |
| gain_mhz_per_v at band_480 | 162 | 494 |
| static_320_pct | 0.230 | 0.612 |
| static_400_pct | 0.140 | 0.174 |
| static_480_pct | 0.187 | 0.101 |
| dynamic_320_pct | 0.289 | 0.548 |
| dynamic_400_pct | 0.165 | 0.374 |
| dynamic_480_pct | 0.189 | 0.167 |
| ring_ma | 2.08 | 1.89 |

Against the sign-off run, static_400 at fast rose from 0.145 and static_480 at slow from 0.135, so both rows now fail. static_320, dynamic_320 and dynamic_400 at fast, already missed, got worse. Overlap at slow improved but still misses.

### Failures on the way

Operating points and bias bench runs on the schematic.

- The first amplifier had a 10/2 um pair and a 20/6 um PMOS source. At slow_cold the source needed 0.62 V of Vsg, which put the amplifier's output below the pair's common source, and the junction-side input went 51 mV into triode. The resistor's top then sat 11.5 mV below the junction. A 6/4 um pair and a 60/6 um PMOS source bring the offset to 0.6 to 2.4 mV at every corner.
- With 60/6 um PTAT devices and 20/6 um CTAT copies, the ladder's CTAT copy was 26 mV into triode at 1.14 V at fast_hot_low and 22 mV at ss_bcs, and the core's cascode kept 32 mV at ss_bcs. A 120/6 um SUM with 97.2/6 um copies, 48.9/6 um CTAT copies, an 8/1 um core cascode and a 1.5/2 um upper cascode diode fixed the margins. Settling at typical rose from 0.14 us to the figure in the results through the larger gate load.
- The ladder's output PMOS kept only 14 to 21 mV above saturation at 1.14 V and 125 C at ff and at ss with bcs resistors. The amplifier's junction-side input kept 41 mV at slow_cold and the core's cascode 46 mV at ss_bcs.
- A supply sweep at slow put most of the supply slope in the PTAT core, whose current moved 0.054 %/%, while the CTAT source moved 0.007 %/%. Core PMOS of 4/8 um only took the slope from 0.062 to 0.057 %/%.

## Design failures

Bias bench runs on the schematic.

**Core followed the supply.** The first cut had no cascodes. At typical its supply slope was 0.36 %/%, and the core resistor voltage alone moved 0.32 %/%. The wide core device's drain follows VDD while the diode's does not, and weak-inversion DIBL turns that into a ratio error that the core's positive feedback amplifies. Lengthening the core NMOS from 2 to 8 um still left 0.21 %/% on the core resistor voltage. We added NMOS cascodes on the wide device and on the PTAT copy, biased from the CTAT sensing drain. The slope fell to 0.04 %/% at all three corners, and the PTAT voltage fell from 80 to 70 mV, which needed a new resistor ratio.

**Output PMOS short of headroom at slow.** With output PMOS of 20/4 um, the slow corner bench (1.14 V) gave an output change of 3.5% from 0.4 to 0.9 V, and the ladder's PMOS was in triode, which held VREF_HIGH at 0.934 V. With 60/6 um output PMOS and SUM diode the change at slow is 1.8%. VREF_HIGH then rose to its value in the results, which is the open item above. Devices of 120/6 um put VMID at 0.871 V and still moved VMID by 14 mV on a 60 mV supply step, and 80/8 um slowed start-up to 0.9 us at slow through the gate load on SUM, so we stayed at 60/6.

**Start-up needed, though the core leaks into life.** With the start-up pull-down disabled, the 1 us ramp settled 1.5 us after its end at typical and had not settled 5 us after it at fast. With it, settling is 0.17 us or less. On a 100 us ramp START never rises much, because the wide device's leakage exceeds the diode's and the core starts by itself near 0.65 V. That leakage start is what covers slow ramps, and it held at all three corners.
