# Oscillator core layout

## Floorplan

`make gds` runs `layout/vco_core.py`, which places the kit's nmos, pmos, rppd and cmim PCells and draws every wire itself. The result is build/gds/vco_core.gds and the picture doc/plots/vco_core_layout.png.

The core is six rows of devices stacked from the bottom. A row wired upwards opens a channel of Metal4 tracks above it, one track per net, and the row above is wired down into the same channel with its devices flipped so that their straps face it. Each terminal reaches its track on one Metal3 wire. Nets that appear in more than one channel, and every port but OUTP and OUTN, run on a Metal3 trunk in a spine on the left edge.

| Row | Contents | Channel |
|---|---|---|
| resistors | the six rppd resistors as straight segments in series, the sense segments and their switches | bias |
| band_dac | bias diode, DAC bits and switches in one run of 1/1 um fingers, pump copies, enable inverter | bias |
| fold_nmos | tuning V-to-I, fold sinks and return, both amplifier tails, both input pairs | fold |
| fold_pmos | reference diode, Mp1, fold PMOS, amplifier loads | fold |
| ring_nmos | the four ring stages, then the replica and swing pairs and their tails | ring |
| ring_pmos | ring loads, swing load, swing amplifier loads | ring |

Both input pairs and the replica pairs are common centroid in unit devices, ordered dummy A B B A dummy, with the dummies' gate, source and drain on VSS. The ring load capacitors sit on Metal5 and TopMetal1 over their own stage, the p side over ring_nmos and the n side over ring_pmos. Each top plate reaches its node's track through a TopMetal1 strap and an island of Metal5 in the ring channel. The bottom plates reach VSS on Metal4 strips inside the rows. The 20 um capacitor on V3 sits over the right end of fold_nmos and band_dac with its bottom plate on VDD. A p-tap ring on VSS surrounds the core, p-taps sit between the NMOS devices of every row, and each PMOS row has one n-well tied to VDD by n-taps along it.

The ring runs in the order of stages 1, 2, 4, 3 along the row, with stages 4 and 3 drawn as the mirror image of 1 and 2. Each node then spans one or two stages, and the wiring of the right half mirrors the left. A ring pair and a ring load take their gate out beside the device rather than across it, and every ring node has an empty track on either side in the ring channel.

The taps are drawn rather than taken from the kit's ntap1 and ptap1 cells. The kit's KLayout LVS counts those cells as devices, which the schematic does not hold.

## Schematic changes

Only finger counts changed, so that the fingers stay near 5 um tall. W, L and the junction fields are as before.

| Device | ng before | ng now |
|---|---|---|
| pair1a to pair4b | 4 | 8 |
| load1a to load4b | 2 | 4 |
| reference_diode, mp1 | 4 | 16 |
| amp1_tail_source | 2 | 4 |
| tune | 4 | 8 |
| dac_switch1 | 1 | 2 |
| dac_switch2 | 1 | 4 |
| dac_switch3 | 1 | 8 |

The amplifier and replica pairs are drawn as two parallel units of one finger each, which both LVS tools merge into the schematic's device.

## Results

All figures come from the extracted layout of build/gds/vco_core.gds as `make gds` writes it.

| Check | Run | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/vco_core.toml --only drc,lvs,pex -v` | no violation |
| LVS, Magic and netgen | same run | 107 devices and 12 ports match |
| LVS, kit's KLayout deck | `make lvs-klayout` | netlists match |
| Area | same signoff run | 24720 um2, 190 by 130 um with the guard ring |
| Wiring capacitance | same signoff run, pex | 1698 fF over all nets |

The kit's KLayout reader takes devices only as M, R and C lines, so `make lvs-klayout` compares a copy of the schematic in build/lvs_klayout with its X lines renamed. It runs with `--combine_devices --purge` so that parallel units merge and the shorted dummies drop. Signoff's LVS also accepts the long resistors drawn as segments in series.

Ring node wiring capacitance is the sum of the extracted wiring capacitors on each node in build/extracted/vco_core.spice, written by `signoff extract signoff/vco_core.toml vco_core`. The MIM capacitors themselves are devices there and are not included.

| Node | Wiring (fF) |
|---|---|
| n1 | 30.1 |
| p1 | 26.8 |
| n2 | 27.1 |
| p2 | 27.7 |
| n3 | 25.6 |
| p3 | 26.2 |
| OUTN | 29.9 |
| OUTP | 27.1 |

Each is about 8% of the 340 fF that a 15 um MIM gives at typical. About 7 fF of each is the coupling between the drain and source fingers of its own ring pair, which the PCell draws. Another 6 to 8 fF goes to VSS, most of it at the edge of the MIM capacitor and under its bottom plate. A trial layout without the capacitors gave OUTN about 4 fF less to VSS. n1 and p1 carry the start-up devices as well. A second empty track around each ring node made no difference and cost area, so the layout keeps one.

## Fault test

tests/faults/missing_contact.patch drops the Via3 that joins the IBAND_CP track to its spine trunk. Applied in a copy of the project and rebuilt with `make gds`, `signoff run signoff/vco_core.toml --only lvs` fails there because port IBAND_CP lacks the five pump devices, while the same command passes on the clean tree.

## Not done

We have not simulated the extracted netlist, so the frequency that the ring reaches with this wiring is not known yet. The core's area is larger than its devices need. The rows are of unequal length, and the upper right corner above fold_pmos is empty.
