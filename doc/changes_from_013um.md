# Changes from the 0.13 um design

The ring core carries the oscillator of "Supply Noise Insensitive Ring VCO with On-Chip Adaptive Bias-Current and Voltage-Swing Control" (Park and Choi, IEEE ISCAS 2011) to IHP SG13G2 at 1.14 to 1.26 V. We kept its structure. The ring has four fully differential stages, each an NMOS pair with PMOS loads on V_load and one NMOS tail on V_bias. A replica current controller holds V3 at V1 through V_bias and takes a sense current set by V2 out of the replica (Section II.A). A swing controller holds the replica's low level V5 at V4 through V_load (Section II.B). What changed is how the reference current and V1, V2 and V4 are made, the device sizes that 1.14 V allows, and the tuning, which is now 16 bands with a folded V-to-I.

## Published figures beside ours

The reference's figures are typed in from the paper named above, in the section given. Type I is the reference's ring with controllers and Type II the same ring without them. Ours come from the sign-off run of commit 7d21d81 started 2026-12-26 10:55 UTC (README, Results), whose figures of the core and the loop rows here equal those of the run of 1486cd5 started 2026-12-24 16:38 UTC, unless the row names another run, but for the supply sensitivities, which moved by up to 0.007 %/%.

| Figure | Reference, Type I | Reference, Type II | Reference section | This design | Our run and view |
|---|---|---|---|---|---|
| process | 0.13 um CMOS | 0.13 um CMOS | III | IHP SG13G2, sg13_lv devices | design |
| supply | not stated in the text | not stated in the text | | 1.14 to 1.26 V, the specification's range | design |
| ring | four fully differential stages | four fully differential stages | II.C, III | four fully differential stages | design |
| tuning | one range on V_cont, not given in the text | not given in the text | II.B | 16 bands covering 320 to 480 MHz at every corner (Bands below) | sign-off run, extracted |
| static supply sensitivity (%/%) | 0.013, measured, supply moved by 5% either way at 0 V control | 0.53, measured | Abstract, III | 0.036 to 0.147 over the settings at both ends of the control window for 320, 400 and 480 MHz and the three corners | sign-off run, extracted |
| dynamic supply sensitivity (%/%) | 0.08, simulated, 10 MHz tone of 0.12 V | 0.879, simulated | Abstract, III | 0.030 to 0.368, 10 MHz tone of 24 mV, over 0.25 at two settings at fast | sign-off run, extracted |
| bias-current change with the supply | 70 uA over 5% either way, 276 uA without generators and sense device, simulated | | II.A | currents table under Voltage generators | core_op runs, extracted |
| phase noise | not given in the text | not given in the text | | no free-running figure on this core, loop jitter 57 to 78 ps rms from 10 kHz to 20 MHz | sign-off run, model, estimate, extracted |
| power (mW) | 19.56, simulated | 15.36, simulated | III | 3.27, analog top in lock at 480 MHz at tt | sign-off run, extracted |
| area (mm2) | 0.0066 (72 by 92 um) | 0.006 (72 by 84 um) | III | 0.0301 (199 by 152 um), ring, both controllers, band DAC, V-to-I, pump reference and MIM loads | `signoff run signoff/vco_core.toml --only drc,lvs,pex -v`, layout (layout notes) |

- The reference measures its static figure at 0 V of control, where its gain is small. Ours are taken at the highest and lowest bands that give each of 320, 400 and 480 MHz inside the control window, each at the control voltage that gives the target.
- Section III gives 0.08 %/% to Type II in one sentence. The abstract gives it to the ring with controllers, as does Section IV's factor of 10 between the two, and we follow them.
- The reference gives its power and area for the oscillator alone and states no frequency in the text, so the powers do not compare per hertz. Our area includes eight 15 by 15 um MIM load capacitors.

## Headroom at 1.14 V

The reference states no supply and no headroom in its text. Its stage stacks a PMOS load, the pair and the tail, and its current controller puts Mp1 above a replica of the delay stage (Mn1, Mn3) and the tail Mn2 on V_bias, with the sense device Mn4 beside them (Section II.A). We kept both stacks and sized them for 1.14 V.

- Ring pair 48/0.13 um in eight fingers, so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit. The wide pair also needs less Vgs, which leaves the tail more Vds.
- Ring tail 10/0.3 um, long for output resistance, sized for 0.3 V at the slow corner in the top band.
- Ring loads 20/0.13 um, wide so that V_load stays above the swing amplifier's floor at slow.
- Sense device Mn4 in five segments 8 um long, a base and one for each band bit, switched with the band code. It carries a few microamperes from V3 and keeps a large margin.
- V1 is the gate of an 80/0.5 um reference diode and Mp1 is a copy of it, so Mp1's source-drain voltage equals its own Vsg once V3 equals V1. The width keeps V1 within 0.56 V of VDD in the top band.
- The current amplifier's tail is a quarter of the reference current and its output mirror is 6.4, with an 8/0.26 um input pair, so the tail stays saturated with V1 near 0.6 V.
- The V-to-I is folded under a PMOS common-gate stage about 0.3 V below VDD (design review finding 19), since it cannot saturate under V1.

Vds, Vdsat and their difference (rounded on its own, so it may differ by 1 mV from the two rounded columns) at 1.14 V in band 15 at 0.91 V, in mV, from the core_op runs on the extracted core (Runs below). Each corner has its own process, resistors, capacitors and temperature, but every column is at 1.14 V. The ring sits at its balanced DC point there, so its own devices are indicative only. The replicas, amplifiers, DAC, folding stage and mirrors read true. At fast, 0.91 V lies above the control window (Bands below), so that column describes a setting the logic leaves.

| Ring, replicas and sense | tt Vds | tt Vdsat | tt margin | slow Vds | slow Vdsat | slow margin | fast Vds | fast Vdsat | fast margin | Note |
|---|---|---|---|---|---|---|---|---|---|---|
| ring load (indicative) | 102 | 282 | -181 | 109 | 312 | -203 | 94 | 259 | -165 | triode by design |
| ring pair (indicative) | 535 | 145 | 389 | 527 | 165 | 362 | 526 | 133 | 393 | |
| ring tail (indicative) | 503 | 309 | 194 | 505 | 375 | 130 | 519 | 275 | 244 | |
| reference diode | 514 | 176 | 338 | 512 | 212 | 300 | 490 | 152 | 338 | |
| Mp1 | 441 | 176 | 265 | 322 | 212 | 111 | 443 | 152 | 291 | |
| current replica pair | 181 | 180 | 1 | 289 | 192 | 97 | 165 | 172 | -7 | gate at VDD |
| current replica tail | 518 | 309 | 209 | 529 | 375 | 155 | 532 | 275 | 257 | |
| sense device Mn4, base segment | 699 | 212 | 487 | 818 | 250 | 568 | 697 | 206 | 490 | |
| swing replica load | 494 | 291 | 203 | 526 | 320 | 206 | 461 | 267 | 193 | saturated at the bottom of the swing |
| swing replica pair | 136 | 184 | -49 | 113 | 205 | -92 | 149 | 173 | -24 | gate at VDD |
| swing replica tail | 511 | 309 | 201 | 501 | 375 | 126 | 530 | 275 | 255 | |

| Controllers, DAC and V-to-I | tt Vds | tt Vdsat | tt margin | slow Vds | slow Vdsat | slow margin | fast Vds | fast Vdsat | fast margin | Under 50 mV at |
|---|---|---|---|---|---|---|---|---|---|---|
| current amplifier tail source | 737 | 176 | 561 | 733 | 212 | 521 | 753 | 153 | 600 | |
| current amplifier tail | 259 | 159 | 100 | 281 | 200 | 81 | 276 | 136 | 141 | |
| current amplifier input on V3 | 97 | 144 | -47 | 30 | 221 | -191 | 138 | 121 | 17 | tt, slow, fast |
| current amplifier input on V1 | 275 | 122 | 153 | 247 | 152 | 95 | 267 | 104 | 163 | |
| current amplifier output PMOS | 445 | 347 | 99 | 384 | 404 | -21 | 496 | 307 | 189 | slow |
| swing amplifier tail | 276 | 154 | 122 | 266 | 198 | 67 | 310 | 127 | 183 | |
| swing amplifier input on V5 | 346 | 121 | 225 | 354 | 150 | 204 | 340 | 100 | 239 | |
| swing amplifier input on V4 | 132 | 124 | 8 | 119 | 155 | -36 | 138 | 104 | 35 | tt, slow, fast |
| swing amplifier mirror load | 732 | 179 | 553 | 755 | 216 | 539 | 692 | 154 | 538 | |
| bias input diode | 365 | 154 | 211 | 370 | 198 | 171 | 345 | 127 | 218 | |
| DAC bit 3 | 510 | 154 | 355 | 505 | 198 | 306 | 531 | 127 | 404 | |
| V-to-I | 289 | 139 | 150 | 266 | 178 | 87 | 292 | 115 | 177 | |
| fold input | 320 | 226 | 93 | 336 | 265 | 70 | 309 | 201 | 107 | |
| fold common-gate device | 280 | 185 | 95 | 273 | 223 | 50 | 259 | 158 | 101 | |
| fold sink cascode | 295 | 136 | 159 | 260 | 174 | 86 | 349 | 111 | 238 | |
| fold sink | 245 | 154 | 91 | 271 | 198 | 73 | 223 | 127 | 96 | |
| fold copy | 329 | 226 | 103 | 352 | 265 | 87 | 312 | 201 | 111 | |
| fold copy cascode | 439 | 178 | 262 | 416 | 213 | 203 | 470 | 155 | 315 | |
| return | 626 | 159 | 466 | 628 | 203 | 426 | 650 | 134 | 516 | |

- The current amplifier's input on V3 and the swing amplifier's input on V4 miss the plan's 50 mV at every corner, and the current amplifier's output PMOS is in triode at slow. The fold common-gate device sits at 50 mV at slow. Every other device that must saturate, the replica pairs aside, keeps at least 67 mV.
- The current loop does not reach balance in band 15 at 1.14 V. V3 sits above V1 at every corner and supply (values table below), most at slow, where at 1.14 V the output PMOS is in triode. Mp1 then runs at less source-drain voltage than the diode it copies, and as VDD rises V3 closes in on V1, so Mp1's current rises faster than the reference current (currents table below).
- The swing loop keeps V5 14 to 26 mV below V4 with its V4 input at or past the edge of triode. The offset moves by under 1 mV over the supply range, so it shifts the swing but not its supply slope.
- The replica pairs are not held to the 50 mV rule. Their gates sit at VDD, as the conducting side of a ring stage does, and they copy it there.
- The swing replica's load stands for a ring load at the bottom of the swing, where it carries the whole tail current. It reads about 200 mV beyond its saturation voltage at every corner, so a ring load that reaches the bottom of the swing leaves triode there.
- The same command on the schematic at tt gives every margin within 8 mV of the extracted core's (Runs below), so these margins belong to the design and not to the layout.

## Voltage generators

| Generator | Reference (Section II) | This design |
|---|---|---|
| V1 | its own generator, rising with VDD so that Mp1's source-drain voltage stays constant | the gate of the reference diode that sinks the band DAC and the returned tuning current |
| V2 | its own generator, rising with VDD so that the sense current rises with it | a tap at 0.63 of V4 on the V4 divider |
| V4 | independent of the supply, so the swing from VDD to V4 grows with VDD | an rppd divider off VDD (ratio 0.95) with a sink that mirrors IBIAS_VCO pulled from its top node, referred to VSS and tracking VDD |

Node voltages in band 15 at 0.91 V from the core_op runs on the extracted core (Runs below), in V.

| Node | tt 1.14 V | tt 1.20 V | tt 1.26 V | slow 1.14 V | slow 1.20 V | slow 1.26 V | fast 1.14 V | fast 1.20 V | fast 1.26 V |
|---|---|---|---|---|---|---|---|---|---|
| V1 | 0.626 | 0.683 | 0.741 | 0.628 | 0.686 | 0.744 | 0.650 | 0.708 | 0.766 |
| V2 | 0.417 | 0.447 | 0.478 | 0.401 | 0.432 | 0.463 | 0.435 | 0.466 | 0.497 |
| V3 | 0.699 | 0.741 | 0.786 | 0.818 | 0.803 | 0.826 | 0.697 | 0.743 | 0.791 |
| V4 | 0.665 | 0.713 | 0.762 | 0.640 | 0.689 | 0.738 | 0.694 | 0.743 | 0.792 |
| V5 | 0.646 | 0.695 | 0.744 | 0.614 | 0.663 | 0.712 | 0.679 | 0.728 | 0.778 |
| V_bias | 0.695 | 0.695 | 0.695 | 0.756 | 0.761 | 0.762 | 0.644 | 0.644 | 0.643 |
| V_load | 0.408 | 0.466 | 0.524 | 0.385 | 0.439 | 0.496 | 0.448 | 0.507 | 0.566 |

Currents in band 15 at 0.91 V from the same runs. Changes are over 1.14 to 1.26 V, as a share of the value at 1.20 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| reference current at 1.20 V (uA) | 173.8 | 162.8 | 189.2 |
| change of the reference current | 4.69 % | 4.25 % | 4.89 % |
| change of the tuning current | 0.66 % | 0.77 % | 0.58 % |
| change of DAC bit 3 | 4.71 % | 4.25 % | 4.95 % |
| change of Mp1's current | 5.17 % | 6.24 % | 5.31 % |
| sense current, Mp1's less the replica tail's, at 1.14 and 1.26 V (uA) | 5.3, 8.5 | 3.8, 5.7 | 8.7, 14.1 |
| change of the replica tail's current, which the ring's tails copy | 3.44 % | 5.20 % | 2.62 % |
| change of the swing, VDD - V4 | 4.58 % | 4.26 % | 4.83 % |

- V1. We made V1 the gate of the reference diode rather than a generator of its own. The band DAC and the tuning current enter the replica's reference current, so that the current controller holds both against the supply and every stage keeps a single tail, and the diode gives a V1 that follows VDD (0.96 V per volt at every corner) with no extra circuit. Mp1 is a copy of the diode, so its current copies the reference current. The cost is that the DAC and the returned tuning current sink with their drains on V1 and rise with it, so the reference current moves about nine times the plan's 0.5 % (design review finding 14, currents table). The folded tuning current alone moves little, and DAC bit 3 moves as much as the whole. A revised core with a cascoded DAC held the reference current nearly flat but missed the static and dynamic rows, so it was not taken (core notes, Revised core).
- V2. The reference raises the sense current with the supply through its own generator. We tap V2 off the V4 divider, so it rises 0.51 V per volt of VDD, and the sense current grows by half or more over the supply range. The replica tail's current therefore moves 1.0 to 2.7 points less than Mp1's. Mn4's segments switch with the band bits, so the sense current keeps its share of the band current and the residual is the same in every band.
- V4. The reference holds V4 fixed, so its swing grows with VDD and pulls the frequency down against what its current controller leaves. In this design a fixed V4 pulls far too hard, since the current loop passes on a reference current that moves under 5 % while a fixed V4 lets the swing grow by about a quarter (hand arithmetic of design review finding 1). The planted fault `v4_fixed`, which fixes V4 in schematic and layout, put static_400 at 0.912 %/% at tt and 0.783 at slow in the sign-off run of commit 3607ca1 started 2026-12-23 03:22 UTC, and every static row at 0.69 to 1.28 %/% over the three corners in the run of 1486cd5 started 2026-12-24 16:38 UTC (layout notes, Fault test). We refer V4 to VSS and let it track VDD, 0.81 to 0.82 V per volt at the three corners, so that the swing grows about as fast as the reference current (currents table). The plan asked for a coefficient near 0.9. The divider's ratio is 0.95, and the sink's output conductance brings the slope down to what the table shows, which with the sense device gave the smallest static slope at 400 MHz (core notes, Design). The sink mirrors IBIAS_VCO, so its drop across the top rppd is flat over temperature.

## Bands

The reference tunes over one range with its control voltage V_cont (Section II.B) and has no band switch. We need 320 to 480 MHz from ss at 125 C to ff at -40 C, with a loop bandwidth held by construction, so the oscillator gain must be low and set by a resistor. A single range wide enough for the process and temperature spread would need several times that gain.

- The band DAC copies the bias block's IBIAS_VCO (10 uA into four 2.5 uA units) in 3, 6, 12 and 24 units switched by BAND0 to BAND3, with no base. It sinks from the reference diode, so the band code scales the replica's reference current and every ring tail with it. IBAND_CP is a smaller copy on the same gate and bits for the pump.
- The tuning current comes from a 32/1 um NMOS on VCTRL with 11.1 kohm of rppd in its source, so the gain is set by the resistor. Its drain sits on a fold node held about 0.3 V below VDD (0.31 to 0.34 V at 1.14 V in the core_op runs) and its current returns beside the DAC on V1. Band 0 runs on the tuning current alone.
- The logic keeps VCTRL between the trip points of the pump's two comparators, VC_LOW and VC_HIGH, against the bias block's ladder. A VC_LOW or VC_HIGH that persists for 64 reference cycles moves the band by one.

Band plan from the sign-off run of commit 7d21d81 started 2026-12-26 10:55 UTC, extracted core.

| Figure | tt | slow | fast |
|---|---|---|---|
| control window, VC_LOW to VC_HIGH trip (V) | 0.746 to 0.904 | 0.785 to 0.948 | 0.700 to 0.836 |
| band 0 at VC_LOW (MHz) | 222.0 | 202.4 | 252.6 |
| band 15 at VC_HIGH (MHz) | 756.5 | 631.8 | 872.9 |
| band 15 at 0.91 V, core alone (MHz) | 762.7 | 631.6 | 896.4 |
| least overlap of adjacent bands (%) | 25.0 | 14.6 | 26.5 |
| band and control voltage at lock, 480 MHz (V) | 7, 0.748 | 9, 0.822 | 4, 0.822 |
| oscillator gain at the preset (MHz/V) | 300 | 202 | 418 |

- The plan asks band 0 at VC_LOW at most 305 MHz at fast and band 15 at VC_HIGH at least 550 MHz at slow, and both hold. The step from band 14 to 15 at slow exceeds the plan's 0.8 of the narrower span, which is listed in `signoff/pending` (band_plan).
- The window at fast is narrower than the plan's 0.15 V, and its low end is clipped at 0.70 V (bias notes, Window).

## Power

The table of published figures gives both powers. The reference's controllers add 4.2 mW, 27 % over its ring without them. Our figure is the analog top's supply power in lock (loop bench). The ring's own current, the greater of its two 480 MHz settings, is 2.15, 2.39 and 1.98 mA at tt, slow and fast in the supply bench of the sign-off run named above (extracted core). In the `make compare` step of the same run the plain ring drew 1.29 mA at tt (schematic) at its own 480 MHz setting, band 3 at 0.703 V against bands 6 and 7 at 0.857 and 0.749 V, so the two currents do not separate the controllers' share.

At 1.14 V in band 15 at tt the ring's four tails carry 2.59 mA (indicative, core_op run). The controllers' branches that the run reports (reference diode, Mp1, both amplifiers and the current amplifier's output, the swing replica, and the folding stage's input and copy) carry 0.89 mA more, 35 % of the ring's current at every corner. The V4 divider and the folding stage's bias branch are not counted. Four of those branches carry a quarter of a stage's current each (the reference diode, Mp1 into the current replica, the output into the bias master, and the swing replica), and they alone are a quarter of the ring's current.

## Compensated against plain ring

The same four stages with their tails on a fixed mirror of the reference current and their load gates on a fixed voltage, our counterpart of the reference's Type II, are simulated beside the compensated ring at every corner (`doc/notes/ring_plain.md` has the whole table). In the `make compare` step of the sign-off run named above, the plain ring at tt moved 16.5 to 18.3 %/% statically over 1.14 to 1.20 V, the supplies at which it swings, and 12.3 to 13.4 %/% with the 10 MHz tone, against 0.056 to 0.076 and 0.030 to 0.218 %/% for the compensated ring at the worse of its two settings, and at slow and fast it reached none of 320, 400 and 480 MHz.

The reference's Type II moves 0.53 %/% (Section III), and its text does not say how that ring is biased. Ours keeps the compensated ring's devices, whose loads need the swing loop to hold their overdrive, so without it the overdrive follows the supply one for one and the stage gain sits near its limit.

## Runs

The four runs in the table are development runs of `python3 -m pllbench.core_op --band 15 --vctrl 0.91` on commit e7f605c with the device matching of pllbench/core_op.py described below, whose core schematic and layout are those of commit 3607ca1, with SIGNOFF_DIR set to a scratch folder. Each is a DC operating point of the bias block and the core at 1.14, 1.20 and 1.26 V, with the supply set by the script, and took 2 to 3 s.

| Run | Corner | Netlist | Started (UTC) |
|---|---|---|---|
| `SIGNOFF_CORNER=tt python3 -m pllbench.core_op --band 15 --vctrl 0.91 --core build/combined/vco_core.spice` | tt, 27 C, typical resistors and capacitors | extracted core, combined fingers | 2026-12-23 08:57 |
| the same with `SIGNOFF_CORNER=slow` | ss, 125 C, wcs resistors and capacitors | extracted core, combined fingers | 2026-12-23 08:57 |
| the same with `SIGNOFF_CORNER=fast` | ff, -40 C, bcs resistors and capacitors | extracted core, combined fingers | 2026-12-23 08:57 |
| `SIGNOFF_CORNER=tt python3 -m pllbench.core_op --band 15 --vctrl 0.91` | tt, 27 C, typical resistors and capacitors | schematic | 2026-12-23 08:57 |

The script reports each device under its schematic instance name, while Magic numbers the devices of build/combined/vco_core.spice (dated 2026-12-23 08:49 UTC). Magic keeps the schematic's names on the ports and on every internal net that these devices touch, so the script reads each device from the extracted instance with the same model, gate, bulk, and drain and source in either order, and where several match, from the one with the same total width. It stops with an error when a device matches no instance or several. The three runs on the extracted core printed the same figures, to the last digit, as earlier runs on a scratch copy of the same netlist with its instances renamed by hand, and the schematic run printed the same as before the matching was added.
