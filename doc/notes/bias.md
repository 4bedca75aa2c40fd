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

| Port | Direction | Value at typical |
|---|---|---|
| IBIAS_VCO | current out, sourced from VDD | 9.95 uA into a diode NMOS |
| IBIAS_CP | current out, sourced from VDD | 9.95 uA into a diode NMOS |
| VMID | voltage, gate loads only | 0.820 V |
| VREF_LOW | voltage, gate loads only | 0.740 V |
| VREF_HIGH | voltage, gate loads only | 0.910 V |

The receiving diode must hold its node between 0.4 and 0.9 V. Each reference has the ladder below it as its source impedance, 76 to 93 kohm, so they take gates and wire only, and a comparator's kickback settles with that resistance and the wire.

## Results

`python3 -m pllbench.bench_bias` with SIGNOFF_CORNER set, on the schematic. Loads are a diode sg13_lv_nmos of 2/1 um on each current output and 20 fF on each reference. I_REF is read at IBIAS_VCO, and R is an rppd of the ladder's total length.

| Figure | tt | slow | fast |
|---|---|---|---|
| I_REF (uA) at the corner | 9.95 | 9.56 | 10.28 |
| I_REF at -40 / 27 / 125 C (uA) | 10.04 / 9.95 / 9.81 | 9.89 / 9.77 / 9.56 | 10.28 / 10.23 / 10.23 |
| I_REF x R at -40 / 27 / 125 C (V) | 0.920 / 0.920 / 0.926 | 0.997 / 0.994 / 0.992 | 0.848 / 0.852 / 0.869 |
| I_REF x R spread, -40 to 125 C | 0.71% | 0.44% | 2.52% |
| VMID / VREF_LOW / VREF_HIGH (V) | 0.820 / 0.740 / 0.910 | 0.861 / 0.777 / 0.956 | 0.758 / 0.684 / 0.842 |
| Supply slope of I_REF, 1.14 to 1.26 V (%/%) | 0.043 | 0.045 | 0.043 |
| VMID change, 1.14 to 1.26 V (mV) | 8 | 26 | 6 |
| Output change, node 0.4 to 0.9 V | 1.41% | 1.81% | 1.42% |
| Settling after a 1 us ramp (us) | 0 | 0.17 | 0 |
| Supply current (uA) | 43.1 | 42.0 | 44.0 |

The corner columns hold the corner's process, resistors and supply, with temperature swept. A settling time of 0 means I_REF is within 5% of its final value when the ramp ends. Every corner also starts on a 100 us ramp, and on 3, 10 and 30 us ramps.

## Open items

- VMID is 41 mV high at slow and 62 mV low at fast, against a target of about 30 mV. The CTAT share carries the sensing device's threshold spread, about +31 mV at ss and 125 C and -33 mV at ff and -40 C against tt at the same temperatures, times the ladder's gain of about 2. A CMOS reference of this kind has a relative spread near the threshold spread over the threshold, and only a junction-based CTAT share would cut it. The ss and -40 C crossing gives 0.875 V.
- At slow, VREF_HIGH at 0.956 V leaves 0.18 V across the ladder's PMOS at 1.14 V, and that PMOS is at the edge of saturation. VMID then moves 26 mV from 1.14 to 1.26 V, most of it below 1.2 V, and reads 0.880 V at 1.2 V. The headroom problem goes away with the spread above, since VREF_HIGH below 0.94 V leaves 0.2 V.

## Design failures

**Core followed the supply.** The first cut had no cascodes. At typical its supply slope was 0.36 %/%, and the core resistor voltage alone moved 0.32 %/%. Cause: the wide core device's drain follows VDD while the diode's does not, and weak-inversion DIBL turns that into a ratio error that the core's positive feedback amplifies. Lengthening the core NMOS from 2 to 8 um still left 0.21 %/% on the core resistor voltage. Fix: NMOS cascodes on the wide device and on the PTAT copy, biased from the CTAT sensing drain. The slope fell to 0.04 %/% at all three corners, and the PTAT voltage fell from 80 to 70 mV, which needed a new resistor ratio.

**Output PMOS short of headroom at slow.** With output PMOS of 20/4 um, the slow corner bench (1.14 V) gave an output change of 3.5% from 0.4 to 0.9 V, and the ladder's PMOS was in triode, which held VREF_HIGH at 0.934 V. Fix: 60/6 um output PMOS and SUM diode, 1.8% at slow. VREF_HIGH then rose to 0.956 V, which is the open item above. Devices of 120/6 um put VMID at 0.871 V and still moved VMID by 14 mV on a 60 mV supply step, and 80/8 um slowed start-up to 0.9 us at slow through the gate load on SUM, so we stayed at 60/6.

**Start-up needed, though the core leaks into life.** With the start-up pull-down disabled, the 1 us ramp settled 1.5 us after its end at typical and had not settled 5 us after it at fast. With it, settling is 0.17 us or less. On the 100 us ramp START never rises much, because the wide device's leakage exceeds the diode's and the core starts by itself near 0.65 V. That leakage start is what covers slow ramps, and it held at all three corners.
