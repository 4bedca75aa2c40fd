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

## Results

Bench `python3 -m pllbench.bench_divider`, on the schematics. The buffer is driven by a sine of the ring's levels behind 3 kohm, with 10 fF on each ring output, and loads are 115 fF on CLK_OUT, 8 fF on CLK_DIV, 20 fF on FB and 25 fF on CNT. The counting runs drive CLK_DIV from a kit buffer and step through ratios 8 to 12, one FB period each, with each change halfway through a period. The frequency search takes three points, from the requirement up to twice it. The first-edge run drives CLK_DIV at 480 MHz from a kit buffer and resets and releases the divider once at each ratio 8 to 12. The releases fall from 0.1 to 0.85 of an input period after a rising edge, and the run checks that FB and CNT stay high while DIV_RSTB is low.

| Figure | tt | slow | fast |
|---|---|---|---|
| Highest frequency counting right at ratios 8 to 12 (GHz) | 2.52 | 1.85 | 2.50 |
| Margin over the ring's highest frequency (%) | 85 | 85 | 85 |
| CLK_OUT duty cycle at 480 MHz (%) | 49.97 | 50.23 | 49.82 |
| Buffer supply current at 480 MHz (uA) | 352 | 283 | 436 |
| Divider supply current at 480 MHz (uA) | 43 | 40 | 47 |
| Ring crossing to CLK_DIV (ps) | 297 | 371 | 246 |
| CLK_DIV rising edge to FB rising edge (ps) | 693 | 958 | 536 |
| Ratios of 8 to 12 where the first FB edge is not N input edges after release | 0 | 0 | 0 |

We take the ring's highest frequency as 1.36 GHz at tt (so that 1.5 GHz is the requirement there), 1.0 GHz at slow and 1.35 GHz at fast, until the oscillator bench measures it. Every point passed at every corner, so the highest frequency is the top of the search and a lower bound. A finer search with the same counting run took five points from 2.5 to 3.3 GHz at tt and fast and from 1.8 to 2.4 GHz at slow. It passed at 2.63 GHz and failed at 2.68 GHz at tt, passed at 1.87 GHz and failed at 1.90 GHz at slow, and passed up to 3.24 GHz at fast. The cells with the earlier reset state gave the same result at every point.

We swept the release across a CLK_DIV rising edge at 480 MHz and ratio 8, first in 40 ps steps and then in 1 ps steps around the change. The margin is the time from DIV_RSTB crossing VDD/2 to CLK_DIV crossing it. With a longer margin the edge is counted and the first FB edge comes N input edges after release. With a shorter margin, up to the edge itself, it comes N + 1 edges after release.

| Corner | Margin at which the edge stops being counted (ps) |
|---|---|
| tt | 222 |
| slow | 318 to 321 |
| fast | 165 |

At tt and fast the count changed cleanly within one step of the sweep. At slow the two releases between 318 and 321 ps gave N + 2 and N, and we have not looked at their waveforms. A release lands in that band with a chance of about 0.15% at 480 MHz.

The buffer alone, with 25 fF in place of the divider, holds the CLK_OUT duty cycle within 49.2 to 50.3% from 250 MHz to 1.5 GHz at tt, to 1.0 GHz at slow and to 1.35 GHz at fast.

The buffer alone at 480 MHz gives this duty cycle under mismatch, from 30 seeds with the kit's mismatch models.

| Corner | Mean (%) | Standard deviation (%) | Range (%) |
|---|---|---|---|
| tt | 49.97 | 0.76 | 48.4 to 51.4 |
| slow | 50.28 | 0.80 | 48.6 to 51.8 |
| fast | 49.85 | 0.74 | 48.5 to 51.2 |

With the oscillator's current schematic in place of the sine (bias, vco_core, this buffer and the divider with its earlier reset state at ratio 12, VCTRL at 0.82 V, band 0, 80 ns), the ring swung only 0.13 to 0.25 V. The buffer still gave a duty cycle of 49.9% at 931 MHz at tt, 50.1% at 669 MHz at slow and 48.8% at 1012 MHz at fast, and every FB period held 12 input edges.

We also ran resets with the clock stopped at each corner, with ratio 10 and a 1 GHz kit-buffer clock held high from 20 to 40 ns and low from 70 to 90 ns. DIV_RSTB was low from 25 to 50.8 ns and from 65 to 100.3 ns, so each reset starts or ends with the clock running. FB and CNT stayed high through both resets. The first FB edge came 10 input edges after each release, except after 50.8 ns at slow, where the release fell inside the window above and took 11. The divider drew 30 to 52 nA in reset with the clock stopped, against 76 to 104 nA for the cells with the earlier reset state at tt.

## Design failures

- First FB edge one input edge after release. The cells were held with every flop clear, so the first CLK_DIV rising edge after release set all three counts and made an FB edge, and the divider bench gave one input edge from release to the first FB edge at every corner. The loop releases the divider and the PFD on a reference edge, so the PFD would see FB about 22 ns ahead of the next reference edge and pump down for that long at every start and wake. Reset now holds the state just after an FB rising edge, with count set and modulus clear in every cell, and the first-edge run gives N input edges at every ratio and corner.
- Counting at slow. The first bench run at the slow corner failed at 1.1 GHz, with the first FB period counted as 9 where 8 was set. Saved waveforms of that run showed the retimed bits changing just after the FB edge, as designed. The FB delay was 0.9 ns, almost one input period, and the first FB edge after reset came about 40 ps earlier than the later ones, so the counting window began on the other side of an input edge. The bench now counts between points half an input period after the input edge that made each FB edge, and the same corner passes to 1.8 GHz.
- Double run. The first nominal deck had a .tran line and a control block with `run`, and in batch mode ngspice simulated it twice, which showed as two data summaries in the log. The bench now puts the `tran` command in the control block only, which took the tt bench from 2 min 7 s to 1 min 50 s.
