# Closed loop

## Bench

The loop bench (`python3 -m pllbench.loop`, row `loop` in `signoff/pll.toml`) runs the whole analog top, `analog/pll_analog.spice`, on transistors at ratio 12 with the pump multiple k = 4. It works in three steps.

1. Two or three short oscillator runs (bias, ring, buffer and running divider) find the band and control voltage for 480 MHz at the corner. The first run measures bands 0 and 15 at 0.82 V and predicts the band from the linear DAC, the next measures that band at 0.74, 0.82 and 0.91 V, and a neighbour is tried if 480 MHz is out of its reach.
2. A release run with the reference held low finds where the first feedback edge lands after DIV_RSTB rises.
3. The loop run starts from the preset band and control voltage (an initial condition on both filter nodes), releases the divider and detector at 150 ns, and starts the reference 1 ns ahead of the first feedback edge. It runs for 120 reference cycles.

Digital inputs come from kit inverters, the reference from a 100 ps pulse behind 200 ohm, and every logic output is loaded with a kit inverter. The bench prints `locked`, `power_mw`, `settle_us`, `peak_error_ps` and the preset it used, and writes `phase_errors.csv` in its run folder. Lock means the phase error at the detector inputs settles within 2% of the 1 ns step (20 ps) and holds for 20 cycles, with no slipped cycle and a final error inside the 1 ns window.

## Model agreement

After the transistor run the bench runs the sampled loop model (doc/notes/model.md) through the same step, on parameters it measures at its own corner in a minute or two.

| Parameter | Measurement |
|---|---|
| Preset band's curve | the three preset runs, as a parabola through their points |
| Pump up and down current at ICP = 3 | operating points of bias, core and pump in the preset band with VCTRL held at 0.74, 0.82 and 0.91 V, less the idle current |
| R_f, C1, C2 | fit to the filter's admittance in an .ac |
| Current controller's pole | .ac from VCTRL to V_bias at the preset |
| Reset delay | the shorter of UP and DN when REF and FB rise together into the detector and pump |

The model starts at the preset control voltage with the transistor run's first phase error and runs as many cycles. The bench prints

- agree_peak_pct, the model's overshoot against the transistors'. The overshoot is the largest excursion past the final error after the error first crosses it, since the first cycles' 1 ns is set by the bench itself.
- agree_settle_pct, the model's settling time to 20 ps of the final error, held 20 cycles, against the transistors'.

Both are in % of the transistor figure. `phase_errors.csv` holds the model's error beside the transistors'.

The clean-clone sign-off run that the README names gave these figures (schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Overshoot after the 1 ns step, transistors and model (ps) | 240.6, 219.2 | 152.3, 172.6 | 108.3, 180.2 |
| Settling to 20 ps, transistors and model (us) | 2.125, 1.775 | 2.025, 2.075 | 1.300, 1.400 |
| agree_peak_pct | 8.9 | 13.3 | 66.4 |
| agree_settle_pct | 16.5 | 2.5 | 7.7 |
| Pump current and controller pole in the model (uA, MHz) | 20.6, 316.5 | 27.9, 269.9 | 16.6, 353.5 |

At fast the transistor loop overshoots little, and the model overshoots by 72 ps more, so agree_peak misses there. The cause is not traced yet.

An earlier run by hand at tt, on a revised ring core that was not taken (locked at band 9 and 0.791 V), gave 136.3 ps against 158.5 ps of overshoot and 2.075 us against 1.750 us of settling.

The behavioural loop in `bench/behavioural/loop.spice` closes the same loop on ideal blocks with the first-cut filter. In a run of that deck at ratio 12 it settled within 20 ps after 65 reference cycles, which set the 120 cycles of the transistor run. It is a development aid only.

## Design failures

- **Double simulation.** The first decks had both a `.tran` line and `run` in their control block. In batch mode ngspice then simulates twice, as two data summaries in one log of the divider bench showed. The benches now give the analysis inside the control block only.
- **No operating point with the divider running.** With DIV_RSTB high at time zero the oscillator deck had no operating point (tt, gmin and source stepping both failed). The ring sits at its balanced point, the buffer gives the divider a mid-level clock and the dynamic latches have no consistent state. The divider is now held in reset until the ring runs.
- **Ring start.** At its operating point with RING_EN high the ring stays balanced. RING_EN is high for the operating point and is pulsed low for 1 ns at 1 ns, as the ring's own bench does.
- **Preset 2.3% off.** The first loop run at tt (schematic, run by hand) started 2.3% fast (24.43 ns feedback period against 25 ns) and the phase error peaked at 2.4 ns before the loop settled at 0.735 V against a preset of 0.764 V. The preset runs measured the first step 15 ns after the ring started, while the controllers were still settling, and read the band low. The first step is now held 110 ns and each later step 40 ns.
- **Detector size.** The first detector timed its phase window and flag sampling with inverter chains and had 270 MOS devices, over a third of the loop. The first tt loop run (schematic, run by hand) took 39 minutes at 26 ms a step. The detector now times them with rppd and MIM delays and has 78 devices.
- **First feedback edge.** The first divider reset left FB low, so the first FB edge came one input cycle after release, about 22 ns ahead of the next reference edge. The divider now resets into the state just after an FB edge, and the first FB edge comes N input edges after release.
- **Model against transistors, first comparison.** With straight segments between the preset points, the model's overshoot was 148 ps against 228 ps and its settling 1.65 us against 2.35 us (tt, schematic, loop bench run by hand and the model offline on its measured parameters). The preset's straight-line interpolation had put the ring 0.6 MHz (0.12%) above 480 MHz at the preset, as a fit of FB frequency against VCTRL over the run showed, so the transistor loop met a frequency step besides the 1 ns. The chord also gave 282 MHz/V above the preset against 298 MHz/V from that fit. A parabola through the three points gives 480.4 MHz and 298 MHz/V there. The overshoots then agreed within 1%, and the settling times still differed by 25%, since the transistor tail decays more slowly and carries about 10 ps of cycle-to-cycle noise about its -15 ps offset.

