# Output buffer and divider

## Output buffer

The buffer turns the ring's differential output into two CMOS clocks, CLK_OUT for the system and CLK_DIV for the divider.

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | |
| OUTP, OUTN | input | Ring output, about 0.45 V swing from VDD down |
| CLK_DIV | output | Divider clock, high while OUTP is above OUTN |
| CLK_OUT | output | System clock into 100 fF, high while OUTN is above OUTP |

Two NMOS pairs with PMOS mirror loads take the ring output in opposite senses, so one amplifier rises through its mirror where the other falls directly. Each drives an inverter, and a weak cross-coupled inverter pair between the two inverter outputs holds them in antiphase. This averages the slow mirror edge of one path with the fast edge of the other. One path drives CLK_OUT through two inverters and the other drives CLK_DIV through two inverters with the same first stage, so the two cross-coupled nodes see the same load.

The tails mirror a diode fed through rppd from VDD. Their current follows the supply, as the input common mode does. Each ring output sees two 2 um by 0.13 um gates, about 4 fF each.

The pair width and the mirror length set the duty cycle's spread under mismatch. The first cut had 1.5 um pairs and 0.13 um mirrors, which gave a standard deviation of 0.93% at tt. Pairs of 2 um and mirrors of 3 um by 0.18 um bring it to about 0.75%. Longer mirrors pulled the duty cycle at 1.5 GHz down to 48%, so we stopped at 0.18 um. The PMOS of the two first inverters is 1.4 um, which puts their threshold near the middle of the amplifier swing and the mean duty cycle at 50%.

## 2/3 cell

`.subckt div23 VDD VSS CLK MODB_IN MODB_OUT P OUT RSTB`

| Port | Direction | Meaning |
|---|---|---|
| CLK | input | Cell clock, rising edges count |
| MODB_IN | input | Modulus from the next cell, active low, from the divider's reset in the last cell |
| MODB_OUT | output | Modulus to the previous cell, active low |
| P | input | 1 divides by 3 once in each output cycle of the chain |
| OUT | output | Cell output, the next cell's clock |
| RSTB | input | 0 holds the cell with OUT high and its modulus inactive, with MODB_IN inactive |

The cell has two true single-phase clock flops, each with its logic in the first stage.

- count' = not (count or (modulus and P))
- modulus' = modulus in and count

The count flop toggles, so the cell divides by 2. When the modulus flop is set and P is 1, count stays low for one more clock and the cell divides by 3. Each output cycle has exactly one clock with count high, so the modulus flop passes on one pulse, one input clock long, for each pulse from the next cell. This is the cell of "A Family of Low-Power Truly Modular Programmable Dividers in Standard 0.35-um CMOS Technology" (Vaucher et al., IEEE JSSC 2000, Section III), with the second prescaler latch folded into the modulus flop, since modulus can only be set when that latch would be.

Reset holds the cell as it is just after OUT rises, with count set and modulus clear. In the count flop it switches off the precharge of the second stage with a PMOS in series and pulls that stage low, so the output stage drives count high whether CLK runs or stands still. Count then holds the first stage low through its own pull-down. A release while CLK is high waits for the falling edge to precharge, and the next rising edge clears count.

The modulus flop keeps its second stage high and its output low in reset. Its first stage stays low only while MODB_IN is inactive, so the divider drives the last cell's MODB_IN from its reset, and each earlier cell then sees the next cell's modulus clear.

## Divider

`.subckt divider VDD VSS CLK_DIV RATIO0 RATIO1 RATIO2 DIV_RSTB FB CNT`

Three cells give N = 8 + 4 P2 + 2 P1 + P0, so P = RATIO and N runs from 8 to 15. FB is the last cell's output and CNT the second cell's, each through two inverters of their own so the port loads stay off the cell clocks. CNT makes two or three cycles per FB cycle and runs at a quarter of the input frequency at most.

The ratio bits pass through static master-slave latches. The masters are open while FB is low and the slaves while it is high, so the bits reach the cells just after an FB rising edge. The first swallow decision of a cycle comes eight input clocks after its FB rising edge, which leaves the bits settled, and each FB period is counted wholly with one ratio. In reset both latches are open, so a ratio set before release holds from the first cycle.

With DIV_RSTB low the chain holds the state it has just after an FB rising edge. FB and CNT are high and the bits follow RATIO. After release the first FB rising edge comes N input rising edges later, wherever the release falls within an input period, and each later one N edges after the one before. The loop releases the divider and the PFD together on a reference edge, so the first FB edge arrives close to the next reference edge.

CLK_DIV is not synchronous to the reference, so a release can fall just before a CLK_DIV rising edge. The release reaches the count flops through three inverters, and their second stage must precharge before CLK rises. A release that crosses VDD/2 less than a set time before the CLK_DIV edge therefore does not count that edge, and the first FB edge comes N + 1 input edges after it. That time is in the table below.

## Benches

Two command benches cover these blocks at each corner, both on the schematics with the analog top's wire loads.

`python3 -m pllbench.divider` holds the divider to its speed row (divider.speed_margin_pct).

- The oscillator's highest frequency comes from a 50 ns run of bias, vco_core, this buffer and the divider in band 15 with VCTRL at 0.95 V behind 3 kohm and 0.2 pF, read at CLK_DIV from 35 ns on. CLK_OUT carries 115 fF. A ring that swings less than 0.1 V fails the bench.
- The counting runs drive CLK_DIV from a kit buffer and step through ratios 8 to 12, one FB period each, with each change halfway through a period. FB and CNT each drive a kit inverter, with 8 fF on CLK_DIV, 12 fF on FB and 20 fF on CNT. The search starts at 1.1 times the oscillator's top and takes at most three points up to twice that. When the top point passes, the bench prints fmax_is_search_top = 1 and the margin is a lower bound.
- delay_ps is the mean time from a CLK_DIV rising edge to the FB rising edge that it makes, at 480 MHz and ratio 8, from the second FB edge after release on. `pllbench.divider.delay_s(vdd, folder)` returns it for the loop model.
- `python3 -m pllbench.divider --release` adds the first-edge run. It resets and releases the divider once at each ratio 8 to 12 at 480 MHz, with the releases from 0.1 to 0.85 of an input period after a rising edge, checks that FB and CNT stay high while DIV_RSTB is low and counts the input edges from each release to the first FB edge. Sign-off leaves it out, since it takes as long as the rest of the bench.

`python3 -m pllbench.buffer` holds the buffer to the duty-cycle row (buffer.duty_pct). A sine of the ring's levels drives OUTP and OUTN at 480 MHz through 3 kohm each, with 10 fF of wire on each. CLK_OUT carries 100 fF and 15 fF of wire, and CLK_DIV drives the divider's first cell, as in the oscillator bench (VCO core notes, Divider load). The duty cycle is read at VDD/2 over the 8 cycles after 10 cycles of settling. Under `--samples`, signoff hands each sample a header with the kit's mismatch sections (mos_tt_mismatch and the like) and `.option seed=N`, and sets SIGNOFF_SEED. Run by hand with SIGNOFF_SEED set, the bench builds the same header itself. Seeds 1 and 2 gave 49.39% and 50.21% under signoff and by hand alike.

## Results

The divider and buffer figures in these notes were made by hand while the bias block was being revised in the work tree, some of them on the junction CTAT share that was not taken. The figures on the blocks of this landing are the sign-off run's, in the README, and those at the crossings are in the crossings notes.

Schematic. The counting and delay figures come from `python3 -m pllbench.divider` with SIGNOFF_CORNER set, run by hand with the last committed vco_core in place of the one in the work tree, whose rework was under way (see below). The duty cycle under mismatch comes from `signoff sim signoff/pll.toml buffer --corner C --samples 30`, and without mismatch from `python3 -m pllbench.buffer`.

| Figure | tt | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| Oscillator top, band 15 at 0.95 V (MHz) | 832 | 652 | 1057 | 670 | 1033 | 861 | 789 |
| Highest frequency counting right at ratios 8 to 12 (GHz) | 1.83 | 1.43 | 2.32 | 1.47 | 2.27 | 1.34 | 1.74 |
| Margin over the oscillator's top (%) | 120 | 120 | 120 | 120 | 120 | 55.6 | 120 |
| CLK_DIV rising edge to FB rising edge at 480 MHz (ps) | 682 | 941 | 527 | 905 | 627 | 941 | 527 |
| CLK_OUT duty cycle, no mismatch (%) | 49.98 | 50.26 | 49.83 | 50.62 | 49.90 | 50.46 | 49.64 |
| Buffer supply current, no mismatch (uA) | 352 | 283 | 435 | 288 | 354 | 300 | 396 |

A margin of 120% means the search passed at its top point, twice the requirement, so it is a lower bound. An earlier finer search with the same counting run passed at 2.63 GHz at tt, 1.87 GHz at slow and 3.24 GHz at fast. `python3 -m pllbench.divider --release` at tt gave N input edges from release to the first FB edge at every ratio.

With the vco_core of the work tree, `signoff sim signoff/pll.toml divider --corner tt` met the row with margins of at least 120% in each run, while the oscillator top moved from 832 to 661 MHz as that rework went on. At fast it gave 763 MHz with only 0.2 V of ring swing. At slow that version stopped in band 15 at 0.95 V (0.07 V of swing) with the present bias current of 8.73 uA, and ran once 0.84 uA was added to IBIAS_VCO. At ss_bcs it stopped too (0.03 V of swing). The bench fails in both cases, as it must.

| Buffer figure, 30 mismatch samples | tt | slow | fast |
|---|---|---|---|
| Duty cycle, mean (%) | 49.88 | 50.15 | 49.72 |
| Standard deviation (%) | 0.72 | 0.76 | 0.70 |
| Range (%) | 48.50 to 52.01 | 48.66 to 52.34 | 48.43 to 51.76 |
| Supply current (uA) | 343 to 360 | 278 to 287 | 422 to 447 |

Sample 13 gives the highest and sample 12 the lowest duty cycle at all three corners.

## Earlier runs

These came from the development bench that preceded the two above, on the same buffer, cell and divider schematics.

We swept the release across a CLK_DIV rising edge at 480 MHz and ratio 8, first in 40 ps steps and then in 1 ps steps around the change. The margin is the time from DIV_RSTB crossing VDD/2 to CLK_DIV crossing it. With a longer margin the edge is counted and the first FB edge comes N input edges after release. With a shorter margin, up to the edge itself, it comes N + 1 edges after release.

| Corner | Margin at which the edge stops being counted (ps) |
|---|---|
| tt | 222 |
| slow | 318 to 321 |
| fast | 165 |

At tt and fast the count changed cleanly within one step of the sweep. At slow the two releases between 318 and 321 ps gave N + 2 and N, and we have not looked at their waveforms. A release lands in that band with a chance of about 0.15% at 480 MHz.

The buffer alone, with 25 fF in place of the divider, held the CLK_OUT duty cycle within 49.2 to 50.3% from 250 MHz to 1.5 GHz at tt, to 1.0 GHz at slow and to 1.35 GHz at fast.

With the oscillator's schematic of that time in place of the sine (bias, vco_core, this buffer and the divider with its earlier reset state at ratio 12, VCTRL at 0.82 V, band 0, 80 ns), the ring swung only 0.13 to 0.25 V. The buffer still gave a duty cycle of 49.9% at 931 MHz at tt, 50.1% at 669 MHz at slow and 48.8% at 1012 MHz at fast, and every FB period held 12 input edges.

We also ran resets with the clock stopped at each corner, with ratio 10 and a 1 GHz kit-buffer clock held high from 20 to 40 ns and low from 70 to 90 ns. DIV_RSTB was low from 25 to 50.8 ns and from 65 to 100.3 ns, so each reset starts or ends with the clock running. FB and CNT stayed high through both resets. The first FB edge came 10 input edges after each release, except after 50.8 ns at slow, where the release fell inside the window above and took 11. The divider drew 30 to 52 nA in reset with the clock stopped.

## Design failures

- First FB edge one input edge after release. The cells were held with every flop clear, so the first CLK_DIV rising edge after release set all three counts and made an FB edge, and the divider bench gave one input edge from release to the first FB edge at every corner. The loop releases the divider and the PFD on a reference edge, so the PFD would see FB about 22 ns ahead of the next reference edge and pump down for that long at every start and wake. Reset now holds the state just after an FB rising edge, with count set and modulus clear in every cell, and the first-edge run gives N input edges at every ratio and corner.
- Counting at slow. The first bench run at the slow corner failed at 1.1 GHz, with the first FB period counted as 9 where 8 was set. Saved waveforms of that run showed the retimed bits changing just after the FB edge, as designed. The FB delay was 0.9 ns, almost one input period, and the first FB edge after reset came about 40 ps earlier than the later ones, so the counting window began on the other side of an input edge. The bench now counts between points half an input period after the input edge that made each FB edge, and the same corner passes to 1.8 GHz.
- Operating point of the oscillator-top deck. At slow_cold and fast_hot_low the deck's operating point failed after gmin and source stepping, with the earlier bias as with the present one. The deck now sets `.option rshunt=1e10`, which draws at most 0.1 nA from any node, and both corners converge.
- Double run. The first nominal deck had a .tran line and a control block with `run`, and in batch mode ngspice simulated it twice, which showed as two data summaries in the log. The bench now puts the `tran` command in the control block only, which took the tt bench from 2 min 7 s to 1 min 50 s.
