# Bias

## Design

The reference current is the sum of a PTAT share and a CTAT share. Both are currents through rppd, so I_REF x R depends only on resistor ratios, on kT/q and on a junction drop, and the references hold over process as well as temperature.

- The PTAT share comes from a beta multiplier in weak inversion. The wide device is eight units of the diode, so the core resistor (60 kohm) carries n kT/q ln 8, about 70 mV at 27 C, and the core runs at 1.2 uA. Four core units copy it into the PMOS diode SUM, 5.2 uA at typical.
- The CTAT share is the forward drop of a PMOS's p+ to n-well junctions, with the well on VSS and gate, source and drain tied. This is the vertical PNP of a CMOS bandgap with its base and collector on VSS. One core unit biases it at 0.72 V (typical, 27 C). A five-transistor amplifier holds the top of a 103 kohm resistor at that drop through a PMOS source, which carries 7.0 uA. A 0.15 pF Miller capacitor across that PMOS sets the loop's dominant pole.
- The ratio of the CTAT resistor to the core resistor sets the temperature slope of the sum to zero.
- The NMOS cascodes of the core's wide device and of the PTAT copy take their gate from two stacked diodes at one core unit, 0.59 V at typical, which barely moves with VDD.
- Each output is two PMOS in parallel, one copying SUM and one copying the CTAT source, each at 0.81 of its reference device. Three outputs feed IBIAS_VCO, IBIAS_CP and the rppd ladder that gives VREF_LOW, VMID and VREF_HIGH.
- Start-up is a PMOS gate capacitor that couples START up with the supply. START drives a weak NMOS that pulls the PMOS gates of the core down. A copy of the core current discharges START once the core runs, so START rests at 0 V and no start-up device carries current afterwards. The amplifier's tail and the junction's bias come from the core, so the CTAT share starts with it.

The junction device needs an n-well of its own tied to VSS in the layout. The kit's MOS model gives the junction an ideal forward law with no process corner, so the simulated spread of the CTAT share is zero. The spread of a real vertical PNP's drop is a few millivolts and is not in these figures.

## Ports

| Port | Direction | Value at typical |
|---|---|---|
| IBIAS_VCO | current out, sourced from VDD | 10.06 uA into the ring's bias input |
| IBIAS_CP | current out, sourced from VDD | 10.05 uA into the pump's bias diode |
| VMID | voltage, gate loads only | 0.827 V |
| VREF_LOW | voltage, gate loads only | 0.731 V |
| VREF_HIGH | voltage, gate loads only | 0.922 V |

The receiving diode must hold its node between 0.4 and 0.9 V. Each reference has the ladder below it as its source impedance, 73 to 92 kohm, so they take gates and wire only.

## Bench

`python3 -m pllbench.bias` is the sign-off bench (row bias_startup). Each output drives what it drives in the analog top: the ring's enable switch, bias diode and the gates of its DAC, the pump's bias diode and the gates of its tails, the comparators' input pairs on the two window references, the preset switch on VMID, and the wire loads of the analog top. I_REF is read at IBIAS_VCO. The ring's load is its bias input as last committed (switch, 4/1 um diode of four fingers and the DAC gates).

- settle_us is the time from the end of a 1 us supply ramp until I_REF stays within 5% of its final value. It is run at -40 and 125 C with the corner's process, resistors and supply, each printed under its own name, and the worse is settle_us. A reference that has not settled in the first half of the 4 us after the ramp fails the bench.
- The operating point is read at the corner's temperature. I_REF x R flatness is the spread of I_REF times an rppd of the ladder's length over -40 to 125 C, as a share of its mean.
- The supply figures come from a sweep of 1.14 to 1.26 V at the corner's temperature.

`pllbench.bias.settling_us(vdd, folder)` runs the same ramp at the corner's own temperature for the loop model.

## Results

Schematic, `python3 -m pllbench.bias` with SIGNOFF_CORNER set to each corner. The first three columns are the sign-off corners and the rest are the crossings.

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

The same ramp deck run by hand with 10 and 100 us ramps, at -40 and 125 C at tt, slow, fast, fast_hot_low, ss_bcs and ff_wcs, had I_REF within 5% of its final value when each ramp ended.

VMID stays within 0.805 to 0.841 V over all seven, 2.2% either side of its middle. I_REF now moves only with the sheet resistance, since I_REF x R no longer carries a threshold.

The window that the logic keeps comes from the pump's comparators against these references. `python3 -c "from pllbench import osc; print(osc.trip_points(VDD))"` with SIGNOFF_CORNER set (bias and pump on the schematic, VCTRL swept up and down) gives the narrower of the two sweeps' windows.

| Corner | VC_LOW trip (V) | VC_HIGH trip (V) | Width (V) |
|---|---|---|---|
| tt | 0.738 | 0.916 | 0.178 |
| slow | 0.721 | 0.891 | 0.171 |
| fast | 0.738 | 0.919 | 0.180 |
| slow_cold | 0.717 | 0.893 | 0.176 |
| fast_hot_low | 0.753 | 0.931 | 0.179 |
| ss_bcs | 0.741 | 0.918 | 0.177 |
| ff_wcs | 0.730 | 0.907 | 0.178 |

Every window lies inside 0.70 to 0.95 V, at least 17 mV from either end, and is at least 0.171 V wide.

IBIAS_VCO against the earlier bias (NMOS threshold as the CTAT share), from a DC operating point of each version at the corner's temperature into a 4/1 um diode of four fingers:

| Corner | Before (uA) | Now (uA) | Change |
|---|---|---|---|
| tt | 9.96 | 10.06 | +1.0% |
| slow | 9.57 | 8.73 | -8.8% |
| fast | 10.29 | 11.31 | +9.9% |
| slow_cold | 9.90 | 9.02 | -8.9% |
| fast_hot_low | 10.19 | 11.22 | +10.0% |
| ss_bcs | 12.35 | 11.02 | -10.8% |
| ff_wcs | 8.18 | 9.15 | +11.8% |

The earlier I_REF x R followed the threshold (0.848 V at fast and 0.993 V at slow against 0.921 V at typical, with R an rppd of the earlier ladder's length), which partly offset the ring's own process spread. The ring's band plan must now cover that spread by itself.

## Open items

- The ladder's output PMOS keep 14 to 21 mV of Vds above the model's saturation voltage at 1.14 V and 125 C at ff and at ss with bcs resistors, with VREF_HIGH near 0.93 V. VMID moves at most 10.7 mV from 1.14 to 1.26 V there.
- The supply slope of I_REF is 0.013 to 0.063 %/% over the seven corners, against 0.043 to 0.045 %/% at tt, slow and fast before, and it is largest at 125 C. A supply sweep by hand at slow puts most of it in the PTAT core, whose current moves 0.054 %/%, while the CTAT source moves 0.007 %/%. Longer core PMOS (4/8 um) only took the slope from 0.062 to 0.057 %/%.
- The CTAT amplifier's input on the junction side keeps 41 mV above saturation at slow_cold, and the core's cascode 46 mV at ss_bcs. Every other core, cascode, amplifier, CTAT source and output device keeps at least 50 mV at slow, slow_cold, ss_bcs and fast_hot_low (all at 1.14 V), diodes aside, from operating points by hand with the model's saturation voltage.

## Design failures

**Threshold spread of the CTAT share.** The earlier CTAT share was the Vgs of a small NMOS at low current density, forced across 39 kohm by a follower. VMID was 0.861 V at slow, 0.758 V at fast, 0.875 V at slow_cold and 0.736 V at ff_wcs against 0.820 V at typical, and the window at fast was clipped to 0.700 to 0.836 V. Cause: the CTAT share carried the sensing device's threshold spread (about 35 mV at ss or ff) times the ladder's gain of about 2. A CMOS reference of this kind has a relative spread near that of the threshold. We measured the Vgs of six NMOS and six PMOS geometries biased from the core at every corner and temperature, and fitted the best PTAT and CTAT weights by linear programming. The best single NMOS left VMID within 79 mV either side, and subtracting a PMOS share did not help, because NMOS and PMOS Vgs have nearly the same relative spread, so a mix that cancels the spread keeps almost no voltage. Adding a share of VDD fitted the same points within 32 mV either side, but only because ss comes with 1.14 V and ff with 1.26 V there, and it traded the process spread for a supply spread that fast_hot_low exposed. Fix: the junction drop held across rppd by an amplifier. VMID now spans 36 mV over the seven corners.

**Amplifier pair out of saturation at slow_cold.** The first amplifier had a 10/2 um pair and a 20/6 um PMOS source. At slow_cold the source needed 0.62 V of Vsg, which put the amplifier's output at 0.52 V, below the pair's common source, and the junction-side input went 51 mV into triode. The resistor's top then sat 11.5 mV below the junction. Fix: a 6/4 um pair, whose higher Vgs lowers the common source, and a 60/6 um PMOS source with a lower Vsg. The offset is now 0.6 to 2.4 mV at every corner.

**Output and cascode margins.** With 60/6 um PTAT devices and 20/6 um CTAT copies, the ladder's CTAT copy was 26 mV into triode at 1.14 V at fast_hot_low and 22 mV at ss_bcs, and the core's cascode kept 32 mV at ss_bcs. Fix: 120/6 um SUM with 97.2/6 um copies, CTAT copies of 48.9/6 um, an 8/1 um core cascode (32/1 um on the PTAT copy to match) and a 1.5/2 um upper cascode diode. Settling rose from 0.14 to 0.48 us at typical through the larger gate load.

**Core followed the supply.** The first cut had no cascodes. At typical its supply slope was 0.36 %/%, and the core resistor voltage alone moved 0.32 %/%. Cause: the wide core device's drain follows VDD while the diode's does not, and weak-inversion DIBL turns that into a ratio error that the core's positive feedback amplifies. Lengthening the core NMOS from 2 to 8 um still left 0.21 %/% on the core resistor voltage. Fix: NMOS cascodes on the wide device and on the PTAT copy. The slope fell to 0.04 %/% at all three corners.

**Output PMOS short of headroom at slow.** With output PMOS of 20/4 um, the slow corner (1.14 V) gave an output change of 3.5% from 0.4 to 0.9 V, and the ladder's PMOS was in triode, which held VREF_HIGH at 0.934 V. Fix: long output PMOS with the SUM diode of the same length.

**Start-up needed, though the core leaks into life.** With the start-up pull-down disabled, the 1 us ramp settled 1.5 us after its end at typical and had not settled 5 us after it at fast. With it, settling was 0.17 us or less. On a 100 us ramp START never rises much, because the wide device's leakage exceeds the diode's and the core starts by itself near 0.65 V.
