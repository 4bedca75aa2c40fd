Design review findings
======================

The plan was reviewed twice before design work, by reading and hand arithmetic only. The first review found ten
faults, the second three more. The figures in the failing cases of rows 1 to 13 are the reviewers' hand arithmetic
on the plan, not simulations. The first loop on transistors was then reviewed from its netlists, sign-off figures
and a few short runs of the project's decks (rows 14 to 18), and the revised oscillator budgets once more by
reading (rows 19 to 21), the drawn core's loop from its sign-off figures and notes (rows 22 to 26), and the revised
bandwidth and noise plan by reading and hand arithmetic (rows 27 to 31). The wide loop was reviewed from a
clean-clone run of ``.ci/run``, its lock transients and short reruns of the oscillator bench's decks (rows 32 to
34), and the changes that followed by reading and hand arithmetic (rows 35 to 39). The review of the supply bench
and the noise budget worked from a clean-clone run of ``.ci/run``, the supply bench's decks and the model's noise
sources (rows 40 to 43), and its revision by reading, hand arithmetic and small runs of the loop model (rows 44 to
47). The crossings of the supply bench landing come from a clean-clone run of ``make crossings`` (rows 48 and 49).
The sign-off cost landings were reviewed from a clean-clone run of ``.ci/run``, its ``make cost`` and a reading of
the shared-run code, the faults and the notes (rows 50 to 52), the specification against the project and the same
run (rows 53 to 60), and their revision by reading, hand arithmetic, runs of the loop model and a mismatch run of the
band DAC (rows 61 to 65). The control logic was reviewed at mode changes with a standalone Icarus testbench and the
project's own logic bench on copies (rows 66 to 70), the landed core under local mismatch with the supply bench's
decks and the kit's mismatch models (row 71), and the pump through a standby and a wake with a transistor run of the
analog top (row 72). Those failing cases are the simulated or computed figures that each
review gave. The clean-clone run of ``.ci/run`` on commit 7d21d81, started 2026-12-26 at 10:55 UTC, is the run that
the README names (Results). Rows that cite the earlier run of 1486cd5 give figures that the runs of 8440181 and
7d21d81 printed unchanged, the figures that those rows cite being among those that did not move. Each row below gives the failing case in the plan as reviewed, its
severity, the fix we made or will make, and the test or run that covers it. A row stays open until that test or run
exists in CI, or outside CI where the finding asks for a run there, and its result is recorded. "Not covered yet"
means exactly that: nothing in CI checks the finding today, and the part it concerns is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - V4 fixed at 0.75 V above VSS lets the swing grow from 0.39 to 0.51 V over 1.14 to 1.26 V. With the
       current held, 400 MHz moves from 462 to 353 MHz (2.7 %/%).
     - high
     - V4 tracks VDD with a coefficient near 0.9, chosen from the current loop's measured residual. The sense
       current scales with the band code.
     - Supply bench rows static_320, static_400 and static_480 at every corner, each at two settings. Planted
       fault ``v4_fixed`` must fail any static row that holds without it. Covered. ``make crossings`` ran outside
       CI on the extracted core (run started 2026-12-23 08:49 UTC, crossings notes), before the supply bench, so
       the oscillator bench held one setting a target. Every static row held there but static_400 and static_480
       at ff_wcs, 0.183 and 0.180 %/% (``signoff/pending``, crossings). At fast_hot_low no band reached 320 MHz
       inside the window, so no supply run took place. No crossings run of the supply bench at both settings is
       recorded yet (``signoff/pending``, crossings_supply).
   * - 2
     - A beta multiplier on rppd alone gives I_REF from 0.55 to 1.9 times its 27 C value over temperature.
       Bands gap at the fast corner, and a loop locked at 27 C reaches the control rail by about 85 C.
     - high
     - A CTAT share holds I_REF R within 5% over -40 to 125 C. The logic moves the band by one on VC_LOW or
       VC_HIGH.
     - Oscillator rows range_low, range_high and band_overlap at every corner, and the bias bench
       (row bias_startup, which also prints I_REF x R flatness over -40 to 125 C): covered. The model's
       temperature ramp in lock (``make temperature-ramp``), with curves measured at -40 and 125 C at typical:
       lock held with no band move (loop model notes, Temperature ramp).
   * - 3
     - One FB count in a 16-cycle window is 6.25%. The search can keep a band whose reach ends short of the
       target, and TRACK has no exit, so the part sits unlocked with cal_fail low.
     - high
     - Count CNT over contiguous windows, end on the nearer of the last two bands, hop one band on VC_LOW or
       VC_HIGH, and set cal_fail after a second hop.
     - Model row lock_time at every corner (worst of ratios 8 to 12, RTL in Icarus around the model), and the
       logic bench cases of lock at every ratio, a calibration that cannot succeed and band saturation. Covered.
   * - 4
     - A control range of 0.45 to 0.85 V sits on the threshold voltage. The V-to-I is dead below about 0.55 V and
       no single input pair follows the range at 1.14 V.
     - high
     - Control range 0.70 to 0.95 V, NMOS-input buffer, VMID 0.82 V, PMOS pump source sized for 0.19 V.
     - Pump bench (``pump``) prints the up/down mismatch over 0.70 to 0.95 V at 1.14 V at every corner. Covered.
       At the slow-cold crossing the mismatch reaches 59.8% (crossings notes), which is listed in
       ``signoff/pending``, crossings.
   * - 5
     - C1/C2 = 15 gave at best 61.9 deg less 7.7 deg for sampling. The slow RC corner fell to 45 deg with the
       controller pole. The crossover was quoted as bandwidth.
     - high
     - Crossover 1.2 MHz, C1/C2 near 25, zero at a fifth of the crossover, the controller pole in the model.
       Bandwidth rows take the least of crossover and -3 dB and the greatest -3 dB.
     - Model rows bandwidth_low, bandwidth_high and phase_margin at every corner, ratio and accepted pump
       code, and the loop bench's agreement rows on the 1 ns step. Covered. Rows still missed are listed in
       ``signoff/pending`` with their figures.
   * - 6
     - With a gain floor of 150 MHz/V, 16 bands at 0.6 of a span reach only 800 MHz.
     - medium
     - Gain about 350 MHz/V, band step at most half a span, 250 to 1000 MHz at typical.
     - Oscillator rows range_high and band_overlap. Covered.
   * - 7
     - A closed loop started at VMID adds up to 5% frequency error, a 4 to 5 ns phase peak and 0.7 us of
       acquisition, so the agreement rows would compare acquisition instead of the 1 ns step.
     - medium
     - The loop bench finds the band and control voltage for 480 MHz from its own oscillator runs, starts there
       with a 1 ns phase error, and stops 20 cycles after settling within 2%. One step is timed first.
     - Loop bench row lock_typical, with the CI time in the README, and the agreement rows agree_peak and
       agree_settle. Covered.
   * - 8
     - A window count in the FB domain reads 15 or 17 when the window edge falls in the synchroniser's aperture,
       and with no FB the handshake never returns.
     - medium
     - Free-running Gray counter on CNT sampled by REF, contiguous windows, a slip is a running difference of two,
       cal_fail on no count or a time-out.
     - Logic bench cases with no CNT, CNT swept across the REF edge, and 10,000 locked cycles. Covered.
   * - 9
     - On wake, REF has set UP during standby. The first pump pulse is 25 ns, FB leads by up to 5 ns and loss of
       lock fires, so relock takes about 6 us.
     - medium
     - The detector is held in reset with the divider by DIV_RSTB and both are released on one reference edge.
       Loss of lock is masked after a wake until the first lock.
     - The detector and the divider share DIV_RSTB, the divider restarts so that its first FB edge comes N
       input edges after release, and the loop bench releases both together. Model row relock_time and the
       logic bench's standby case: covered. The wake bench runs the analog top on transistors through 100 us of
       standby and the logic's wake at every corner, rows wake_relock and wake_lock_held: covered.
   * - 10
     - ICP accepts every code. ICP = 7 against a nominal of 4 gives 2.6 to 4.2 MHz and about 35 deg.
     - medium
     - The model sweeps every pump multiple and the register accepts only those inside the loop rows.
     - The model bench sweeps the codes accepted by the register and prints them, and the logic bench has
       cases of refused ratio and pump writes. Covered.
   * - 11
     - A band move in LOCKED always trips loss of lock. At ratio 11 a band 36 MHz off locks near 0.92 V, above
       VC_HIGH. After 64 cycles the band moves, the frequency jumps 10%, the phase error peaks near 10 ns and
       four flagged cycles drop lock.
     - high
     - In LOCKED, a band move ramps the band current from one code to the next over at least 20 us, so the phase
       error stays under 1 ns and lock holds.
     - Logic bench case of a band move in LOCKED around the model: covered, lock holds. The dither runs at the
       reference rate, so each cycle on the new code is a whole band step and the phase error reaches about
       1.6 ns at typical. The lock detector judges loss by the count alone while a move runs. This is listed in
       ``signoff/pending`` as band_move_phase.
   * - 12
     - After a long standby the filter has drooped to near 0 V. On wake VC_LOW persists for 64 cycles while
       the loop slews, so the logic moves the band the wrong way, and a second move sets cal_fail.
     - medium
     - On wake with VC_LOW or VC_HIGH set, the sequencer goes through PRESET and SEARCH before TRACK.
     - Logic bench case of a wake with a fully discharged filter. Covered.
   * - 13
     - The range rows counted control voltages from 0.70 to 0.95 V, but the logic leaves a band below 0.74 V or
       above 0.91 V, so a fast corner could pass range_low with 320 MHz reachable only where the logic moves
       the band. Nothing said what a move below band 0 does.
     - medium
     - The oscillator bench measures range and overlap between the VC_LOW and VC_HIGH trip points. The band code
       saturates at 0 and 15.
     - Oscillator rows range_low, range_high and band_overlap, now measured between the trip points simulated on
       the real bias and pump at each corner. Covered. The saturation is a logic bench case at both ends, covered.
   * - 14
     - The reference current follows the supply: +4.9% over 1.14 to 1.26 V at tt, band 5, because the DAC and
       the V-to-I sink with their drains on V1. V4's tracking cancels this at one setting only, so the static
       slope changes sign over the corners.
     - high
     - DAC behind cascodes and a folded V-to-I, then V4's coefficient set again from the current loop's residual.
     - Oscillator rows static and dynamic at every corner, and the table of reference current against supply
       in the core's notes. The rows are met with the folded V-to-I, whose tuning current moves under 0.8%.
       The reference current still moves 4.3 to 4.9%, because the DAC and the returned tuning current sink
       on V1, and stays open in ``signoff/pending``. A revised core with a cascoded DAC held it within 0.6 to
       1.1% but missed every dynamic row, so it was not taken.
   * - 15
     - The V-to-I is not degenerated (gm R 0.23 at slow), so the gain runs 148 to 513 MHz/V over the corners and
       adjacent bands overlap by -33% at slow.
     - high
     - gm R_vi of 3 or more, saturated at 1.14 V at slow, gain spread at most 2:1.
     - Oscillator row band_overlap at every corner and the gain in the core's notes. The folded V-to-I has
       gm R_vi of 5.7 to 10.5 and the gain spreads 2.1:1. With the ring pairs at 48 um the least overlap on
       the extracted core is 14.9% at slow, between bands 14 and 15 (sign-off run started 2026-12-23 11:07 UTC). Covered.
   * - 16
     - The current controller's amplifier leaves saturation at 1.14 V in the top band at slow (-3 mV on its
       tail, -88 mV on its input, -40 mV on the swing amplifier's input).
     - high
     - At least 50 mV of margin on every controller device meant to saturate.
     - The margin table at 1.14 V in the core's notes (development runs of ``pllbench.core_op``). Open, listed
       in ``signoff/pending``: the current amplifier still misses at slow and the swing amplifier's V4 input
       at every corner.
   * - 17
     - The band plan is wider than the specification needs, which only coarsens the step.
     - medium
     - Band 0 at most 305 MHz at fast and band 15 at least 550 MHz at slow, at the trip points, step at most
       0.8 of the narrower span.
     - Oscillator rows range_low, range_high and band_overlap at every corner. On the extracted core band 0
       is at most 253.0 MHz and band 15 at least 634.0 MHz, but the step from band 14 to 15 at slow is still
       over 0.8 of the span. Open, see ``signoff/pending``.
   * - 18
     - The phase-window flags are dead at the slow and cold crossing, so a lock detector on them would declare
       lock at any error.
     - medium
     - The flag latch samples after the window inverter has switched.
     - Pump bench figures flag_late, flag_early and flag_false at every corner, a pump bench run at the
       crossings, and the logic bench case with the flags held low. Covered.
   * - 19
     - A V-to-I under V1 cannot saturate, cascode or not.
     - high
     - Fold the V-to-I under a PMOS common-gate stage about 0.25 V below VDD, return its current through a
       cascoded mirror.
     - The margin table with the folding stage: the V-to-I keeps at least 77 mV and every folding device
       59 mV at slow. Covered. band_overlap is met, see row 15.
   * - 20
     - A 5% margin at the top does not cover extraction, so band 15 at 505 MHz falls to about 467 MHz at slow.
     - high
     - Band 15 at least 550 MHz at slow on the schematic, retuned from the measured extracted ratio.
     - Oscillator row range_high at every corner on the extracted core, 634.0 MHz at slow, and the drawn core's
       own row core_range_high, 631.5 MHz at slow (sign-off run started 2026-12-23 11:07 UTC). The extracted ring runs at 0.92 to 0.95 of
       its schematic (layout notes, Extracted against schematic), so the plan was not retuned. Covered.
   * - 21
     - Every band move in LOCKED trips loss of lock, since the step peaks the phase error near 4 ns.
     - medium
     - The move is ramped over at least 20 us, and the band code saturates.
     - Logic bench case of a band move in LOCKED: covered, with the phase error of row 11. The model's
       temperature ramp in lock on measured curves at typical needed no band move, so it does not exercise
       one (loop model notes, Temperature ramp).
   * - 22
     - The pump copies the band DAC and a small base, not the ring's whole reference current, so the crossover
       follows the DAC's share of I_ref. Band 0 gives bandwidth_low 0.83 (tt), 0.90 (slow) and 0.73 MHz (fast).
     - high
     - I_CP = k I_ref / m, so the crossover is free of band and ratio.
     - Model rows bandwidth_low, bandwidth_high and phase_margin at every corner, ratio and band, in CI. The core
       now copies I_ref / 12 into IBAND_CP, and the model bench prints every setting's crossover and -3 dB
       frequency (core notes, Pump reference; model notes).
   * - 23
     - Jitter estimate 98 to 112 ps, 85 to 90% of it the bias block's noise through the band DAC, worst where the
       closed-loop bandwidth is near 0.5 MHz.
     - high
     - A low-pass on every bias path into the ring except tuning, quieter reference mirrors, a ring budget of
       -98 dBc/Hz at 1 MHz and 480 MHz, and the wider loop of row 22.
     - Model row jitter at every corner with each share printed, in CI. ``make noise-transient``, outside CI,
       checks the ring's white part against free-running rings with seeded noise currents at tt: they sit 2.8 dB
       below the ISF's prediction, within 3 dB (jitter notes, Check against noisy transients). Open: the row is
       missed (``signoff/pending``, jitter).
   * - 24
     - Near balance the pump's switches never turn fully on within the reset pulse, so the loop creeps to a static
       offset of -23 (tt) and -45 ps (slow), and agree_settle is 26.3% at tt.
     - high
     - Reset delay at least twice the switches' turn-on time at the slow and cold crossing, no pass gate in the
       switch drive, and the model takes the measured charge per cycle.
     - The pump bench's charge slope rows pump_slope_min and pump_slope_max and its turn-on time at every corner,
       and agree_settle and agree_peak at every corner, in CI. The switches now turn on within a fifth of the
       reset delay and the model takes the measured charge curve, but the slope near balance still misses
       (``signoff/pending``, pump_slope_min and pump_slope_max).
   * - 25
     - A dither between two band codes at the reference rate adds the whole step's phase each cycle on the far
       code. The logic bench's band move peaks at 1.62 ns.
     - medium
     - Step the code once and let the frequency ramp through the reference filter.
     - Not covered yet (``signoff/pending``, band_move_phase and reference_filter).
   * - 26
     - At slow the ring's ISF mean equals its rms, so one device's noise reaches every stage through the
       controllers' shared nets.
     - high
     - ISF mean under a third of its rms at every corner.
     - The ISF table at every corner is in the jitter notes (Ring noise at every corner), from development runs
       outside CI. Open: the load's and the tail's means are 0.34 to 0.62 of their rms (``signoff/pending``,
       ring_noise).
   * - 27
     - A reference filter cut off while RING_EN is 0 cannot settle in the bias wait, so the first search decision
       can go either way and a later band move breaks the lock time.
     - high
     - The filter charges in the bias wait and holds its charge on standby, with QUIET from the sequencer.
     - Not covered yet: the reference filter is not built (``signoff/pending``, reference_filter).
   * - 28
     - A capacitor on V_load would make the ring follow its swing-held slope at 10 MHz, and the swing loop's unity
       gain is only 15 to 22 MHz on the extracted core.
     - high
     - No capacitor on V_load or V_bias, and a swing loop of at least 25 MHz at slow on the extracted core.
     - dynamic_320, dynamic_400 and dynamic_480 at every corner, in CI, missed at fast and slow. Not covered yet:
       the swing loop's unity gain (``signoff/pending``, swing_loop).
   * - 29
     - The jitter budget did not close: the reference path's white noise alone is about 34 Hz/rtHz, 14 ps.
     - high
     - A ring budget of -98 dBc/Hz and a reference path budget of 14 Hz/rtHz white.
     - Model row jitter with its shares, in CI and missed. ``make reference-noise``, outside CI, gives the
       reference path's white frequency noise at each corner with its shares by device (jitter notes, Reference
       path noise). Open: it is 52.7 to 60.2 Hz/rtHz (``signoff/pending``, reference_path_noise).
   * - 30
     - Two accepted pump codes cannot both fit between a 1.2 MHz crossover and a 2.7 MHz -3 dB point.
     - medium
     - One accepted pump code with a nominal crossover of 1.43 MHz.
     - bandwidth_low and bandwidth_high at every corner, in CI, and the logic bench's refused writes of every
       code but 3.
   * - 31
     - CI cannot reach 30 minutes as planned, since the loop bench and the faults that rerun long benches dominate.
     - medium
     - CI within 40 minutes: a shorter loop bench, faults aimed at short benches, runs side by side in the fault
       phase.
     - CI wall time and cost in the simulation cost notes. The loop bench stops once its error has held, the
       oscillator and supply benches run their simulations side by side, the pump's charge runs use Gear
       integration, and the V4 fault reruns only the supply bench. The swapped pump bits now fail bandwidth_high
       on the model bench (row 50). Idle clean clones of 4a5848d took 26 minutes on 8 cores of an earlier machine,
       and of 5ddc9ea, f11766a and 1b0e29d 44, 50 and 45 minutes on 8 cores of the EPYC machine. The wall-time
       bound gave way to that of row 52, at most 45 minutes on 8 otherwise idle cores, and the run of 7d21d81
       took 48 min 48 s (row 52).
   * - 32
     - CI took 228.8 CPU-minutes, and 118 min 47 s pinned to two cores, 73 s inside CI's 120-minute cut. The V4
       fault reran the whole oscillator bench, and the plain ring's comparison had left CI.
     - high
     - CI within 160 CPU-minutes and 35 minutes on 8 cores, with ``make compare`` back in ``make test``. The
       supply rows get a bench of their own, which the V4 fault reruns alone, and transient decks solve on KLU.
     - CPU and wall time of ``.ci/run`` in the simulation cost notes, bench by bench. Idle clean clones of
       4a5848d took 133.7 CPU-minutes and 26 minutes on 8 cores of an earlier machine, and those of 5ddc9ea
       and f11766a 254.1 and 266.4 CPU-minutes on 8 cores of the EPYC machine, whose speed moved by half within
       two hours. Each run records its CPU time and ``make cost`` sums it by bench. Benches of one signoff run
       shared their runs of the same deck from 1b0e29d, whose idle clean clones took 245.4 CPU-minutes on 8
       cores and 213.5 on 2 with the same figures, until row 51 took that out again. The CPU-minute bound gave
       way to the budget of 400 units of rows 52 and 65, and the run of 7d21d81 took 322.3 units. Covered.
   * - 33
     - The supply rows were held at one setting per target, while the loop locks anywhere in its control
       window. At tt the 480 MHz tone deck read 0.145 %/% at the loop's lock point against 0.093 at the
       bench's setting.
     - high
     - Each target is held at the highest and the lowest band that reach it inside the window, and the worst
       is the row's figure.
     - Supply bench rows static and dynamic at every corner, each setting's figure printed (README, Supply rows
       at each setting). Covered. dynamic_320 misses at fast at both settings (``signoff/pending``).
   * - 34
     - The least bandwidth at slow rests on the pump's charge slope near balance, 1.3 to 1.4 times its DC
       current, and the pump's switches turn on 26 (tt) to 38 ps (slow) apart.
     - medium
     - When the pump is made linear, the filter is chosen again for a crossover of 1.15 MHz or more at slow with
       the linear pump, and the switches' turn-on skew is held within 5 ps.
     - pump_slope_min, pump_slope_max and bandwidth_low at every corner on the same run. Open: the pump is not
       linear yet (``signoff/pending``, pump_slope_min and pump_slope_max).
   * - 35
     - The locked limits read the supply rows as figures of the oscillator bench, so a bench of their own would
       leave all six rows missing.
     - high
     - The locked rows read supply.static_*_pct and supply.dynamic_*_pct, limits unchanged.
     - ``signoff lock`` passes, and the supply rows are judged in the run of 1486cd5. Covered.
   * - 36
     - 160 CPU-minutes may not close: the review's hand arithmetic left about 195 to 230.
     - high
     - The budget stands for a two-core run within CI's 120 minutes. Where the levers do not close it, the run
       records where each CPU-minute goes and ci_time stays on pending with its figure.
     - CPU time by bench in the simulation cost notes. Pinned to two
       cores, the idle clean clone of 4a5848d ended in 61 minutes on an earlier machine, and those of 5ddc9ea
       and d5a3900 in 130 and 134 minutes on the EPYC machine, past CI's cut. The run of d5a3900 also failed
       when the flow bench passed its limit of 15 minutes, now 40. That of 1b0e29d ended in 108 minutes, inside
       the cut, with the flow at 727 s. The budget is now 400 units (rows 52 and 65), which the run of 7d21d81
       met with 322.3. Covered.
   * - 37
     - A fault aimed at a row that already fails catches nothing. Judged at both ends of the window, static_400
       or static_480 may miss, which would lose the V4 fault.
     - high
     - The V4 fault names spec:static_*, so any static row that holds without it catches it.
     - The faults check of the run of 1486cd5: ``v4_fixed`` put every static row at 0.69 to 1.28 %/% and was
       caught, and every static row holds without it. Covered.
   * - 38
     - A floor of 50 time steps a cycle for frequency and 200 for jitter would add about 55 CPU-minutes, while
       the benches run band curves at 20 a cycle and kicks at 100.
     - medium
     - No deck's time step goes coarser than today's, and any change of solver, integration, step or tolerance
       is compared on the same deck and recorded.
     - No step changed. The move to KLU is compared at tt in the core, loop and jitter notes
       (Solver), the pump notes (Benches) and the model notes (Bench time). The oscillator decks' move to the
       divider's first cell is compared at tt in the core notes (Divider load). Covered.
   * - 39
     - The hand-offs did not meet: a static miss at the new settings belongs to the reference current and V4,
       not to the quiet ring, and the window was not defined.
     - medium
     - The window runs from VC_LOW's trip on a falling control voltage to VC_HIGH's on a rising one. V4's
       coefficient is chosen against every setting the supply bench holds.
     - The supply bench's window and static rows at every setting and corner: every static row holds at every
       setting in the run of 1486cd5. V4's coefficient is not chosen again yet (``signoff/pending``,
       reference_current).
   * - 40
     - The jitter budget did not close at the worst setting, N = 8 at 320 MHz, where every source of frequency
       noise weighs most. Through the model's loop there, 14 Hz/rtHz of white frequency noise alone gives 7.6 to
       8.0 ps, not 6, and with the reference path's flicker corner as it is, 12 Hz/rtHz gives 10 to 11 ps. The
       run's sources scaled to the budgets (ring -98 dBc/Hz, bias path 14 Hz/rtHz white) give 13.3 to 17.8 ps.
     - high
     - A budget in ps at the worst setting, with the lines of row 46. As a guide the bias and reference path's
       white frequency noise is about 10 Hz/rtHz there, with a flicker corner of 300 kHz or less. The model bench
       prints each source's jitter in ps beside its share.
     - Model row jitter at every corner, in CI and missed (``signoff/pending``, jitter). It prints each source's
       share in %, not its ps. ``make reference-noise``, outside CI, gives the white part of row 29 and a flicker
       corner of 1.71 to 1.73 MHz at each corner's worst setting (jitter notes, Reference path noise). Not covered
       yet (``signoff/pending``, jitter_lines).
   * - 41
     - The noisy-transient check of the estimate draws its noise from trnoise after ``setseed``, which trnoise does
       not take. Two runs of one deck with ``setseed 5`` differ, where trrandom repeats exactly (ngspice 45). The
       check cannot be repeated, and its recorded seeds do not fix its runs.
     - medium
     - Noise currents from trrandom (Gaussian and held between samples, so the density rolls off as sinc^2) or from
       a PWL drawn with a fixed seed, and the check run again.
     - The check's rate against the prediction, rerun twice with one seed to the same figure.
       ``make noise-transient`` still draws from trnoise. Not covered yet (``signoff/pending``, noise_check_seed).
   * - 42
     - A band move through a low-pass at 30 kHz cannot stay within 0.5 ns. A band step moves the ring about 8%, and
       its initial rate through a 5.3 us time constant, against the loop's omega_n^2 of about 1.5e13 s^-2, leaves a
       phase error of about 1.0 ns.
     - high
     - The reference low-pass has its pole at 10 kHz or less, about 0.33 ns by the same arithmetic. Its capacitor
       still charges through the QUIET bypass in the bias wait.
     - The logic bench's band move in lock with its worst phase error at most 0.5 ns at every parameter set, and
       the temperature ramp. Not covered yet. The low-pass is not built (``signoff/pending``, reference_filter),
       and the band move case runs on the typical set and logs its worst phase error with no limit
       (``signoff/pending``, band_move_phase).
   * - 43
     - The ring does not reach its replica's swing. At tt in band 7 at 0.749 V, the loop's own lock point, every
       ring node runs from 0.976 to 1.189 V, while the replica sets its low level at V4, 0.49 V below the supply.
       The ring runs near-linear with a stage gain of 1.7 to 2.1, the swing loop holds the replica and not the
       ring, and the ring's noise is set on 0.21 V of swing.
     - medium
     - The ring's own swing at every corner, at the bands that reach 320 and 480 MHz, goes in the core's notes
       beside the replica's. The ring noise work weighs swing against current, up to 8 mA for the ring.
     - The ring's node swing at every corner in the core's notes, and the ring budget of -98 dBc/Hz at 1 MHz. Not
       covered yet. The core's notes give no node swing beside the replica's (``signoff/pending``, ring_swing), and
       the ring misses its budget (``signoff/pending``, ring_noise).
   * - 44
     - With QUIET at 0 the capacitor still sits on the summed-current diode, so after each code change it settles
       with C over the diode's Gm, and band 0 has no DAC current at all. With 30 pF, tau is 125 ns at code 8 but 1
       us at code 1. The search counts after a 100 ns wait, so at tt and N = 8 code 4 reads 438 MHz against 398,
       the search ends on band 0, which reaches 296 MHz, and lock comes after about 22 us. The model steps codes at
       once and would not see it.
     - high
     - While QUIET is 0 a floor current or a buffer settles the bypassed node within 1% of its final frequency in
       the 100 ns wait after a four-code step and at bands 0 and 1, at every corner.
     - A transistor run of code steps 8, 4, 2, 1 and 0 with QUIET at 0 at every corner, and the node's step
       response in the model's search. Not covered yet: the low-pass and its bypass are not built
       (``signoff/pending``, reference_filter).
   * - 45
     - The list of devices to quiet after the low-pass left out the reference diode and Mp1, which follow it and
       carry 28 to 33% of the white noise, 28 to 34 Hz/rtHz alone against 10.
     - high
     - Every device after the low-pass is listed, the reference diode and Mp1 among them, and the low-pass sits as
       late in the path as it can. Their headroom at 1.14 V at slow is checked.
     - ``make reference-noise``, outside CI, gives each device's share of the white part at tt, slow and fast
       (jitter notes, Reference path noise). Covered. The quieter mirrors are not built and their headroom is not
       checked (``signoff/pending``, reference_path_noise).
   * - 46
     - The per-source lines first set for row 40 (ring 8 ps, bias and reference path 6.5, pump 2 and filter
       resistor 2) held on the loop as it was, crossing over at 1.45 to 1.61 MHz at N = 8, but not at the plan's
       floor of 1.2 MHz. There the ring at -98 dBc/Hz gives 8.3 to 8.7 ps and the filter resistor up to 2.7. The
       reference filter's own rppd was in no line (0.7 to 2.7 ps), and a flicker corner read at 10 kHz would fail
       where the jitter is fine.
     - medium
     - At the floor the lines are ring 8.7 ps, bias and reference path with the reference filter's resistor 7.0,
       loop filter resistor 2.7 and pump 1.0, 11.5 ps in all. The row is the ps through the model's loop.
     - Model row jitter with each source in ps at every corner. The bench prints each source's share in %, and the
       reference filter, not built, is no source of it. Not covered yet (``signoff/pending``, jitter_lines).
   * - 47
     - The supply clause named the DAC, but in the filtered path the low-pass's copy is the device whose drain sits
       on V1. V1 moves 0.643 to 0.759 V over the supply range, a copy 0.5 um long moves about 12 %/V with its
       drain, and I_ref would move about 0.8% against 0.5%.
     - medium
     - Every device whose drain sets the reference current, the DAC and the low-pass's copy among them, sits under
       a cascode, never with its drain on V1.
     - The reference current against supply at every corner in the core's notes (Reference current and margins),
       today with the DAC on V1 as in row 14. Not covered yet: neither the cascoded DAC nor the low-pass's copy is
       built (``signoff/pending``, reference_current and reference_filter).
   * - 48
     - The sign-off corners pair fast devices with -40 C, but band 0, which carries tuning current alone, runs
       fastest hot. At fast_hot_low (ff, 1.14 V, 125 C, bcs passives) band 0 reads 337.0 MHz at the VC_LOW trip
       point, against range_low's 320 and the plan's 305. A floor current for row 44 would raise it further. Band
       overlap at ss_bcs is 1.57%, between bands 10 and 11, and about 9.2% between bands 3 and 4.
     - high
     - The band plan's low end is judged at fast_hot_low as well as at the fast corner. Band 0 at the VC_LOW trip
       point is at most 305 MHz at both, any floor current included, and overlap at least 10% at ss_bcs.
     - The oscillator bench at fast_hot_low and ss_bcs by ``make crossings``, with range and overlap in the
       crossings notes. The run of row 1 gives band 0 at 338.1 MHz at the VC_LOW trip point at fast_hot_low, and a
       least overlap at ss_bcs of 1.1%, 9.5% between the bands that reach 320 to 480 MHz. Covered. Both miss, and
       the band plan is not changed yet (``signoff/pending``, crossings).
   * - 49
     - Judged at both ends of the window, the supply rows miss more at the crossings than the crossings notes say.
       At ff_wcs static reads 0.174, 0.212 and 0.214 %/% at 320, 400 and 480 MHz and dynamic_480 0.308, and at
       slow_cold dynamic reads 0.303 at 400 and 0.454 at 480 MHz. V4's coefficient is chosen at the sign-off
       corners only, and the swing loop is slowest at ss and -40 C.
     - medium
     - V4's coefficient is chosen against every setting the supply bench holds, at the sign-off corners and at
       ff_wcs. The swing loop's bandwidth is checked at slow_cold as well as at slow.
     - The supply bench at ff_wcs and slow_cold by ``make crossings``, which now runs it, but no such run is
       recorded (row 1). V4's coefficient is not chosen again and the swing loop is not measured at slow_cold. Not
       covered yet (``signoff/pending``, crossings_supply).
   * - 50
     - No circuit fault moved a row of the model, which the specification asks of one of the two. The V4 fault
       failed the supply bench's static rows and the pump DAC fault failed pump_ratio, so nothing showed that a
       slip in a block reaches the model through the parameters that the model bench measures. The pump DAC fault
       gives k = 7 for the accepted code 3, which takes the greatest bandwidth to about 3.7 to 4.1 MHz.
     - high
     - The pump DAC fault fails bandwidth_high, so its fault phase reruns the model bench at every corner.
       pump_ratio stays a row of the pump bench.
     - The faults check of the run of 7d21d81: ``pump_dac_bits`` put bandwidth_high at 4.03 to 4.46 MHz over the
       three corners and was caught (pump notes, Pump DAC fault). Covered.
   * - 51
     - Benches of one sign-off run shared ngspice runs. A bench that asked for a deck that another bench had run
       copied that bench's files and recorded no CPU, and the shared run's log was not checked again. In the run
       reviewed 27 of 414 runs came from another bench, the model bench's band curves among them, so a bench's
       figure rested on a run made in another bench's folder and under its limits.
     - high
     - Every bench makes each run that it reads, in its own folder, and checks its log. The time record beside
       each log and ``make cost`` stay.
     - ``make cost`` fails on a deck without a time record of its own. In the run of 7d21d81 it counted 528
       ngspice runs, each timed in its own bench's folder, and unit tests cover a copied deck. Covered.
   * - 52
     - The CI budget in CPU-minutes could not be judged from one machine to the next. The same benches took 107.2
       CPU-minutes on one machine, 133.7 on another and 245.4 on a third, where one deck moved from 10.2 to 16.1 s
       within two hours. Three landings went to CI cost while no circuit changed.
     - medium
     - CI runs on 8 cores, aims at 30 minutes and ends well inside its 120-minute cut, at most 45 minutes on 8
       otherwise idle cores. Its cost is counted in units of a fixed deck (row 65), and a change that adds
       simulation gives its added units.
     - The wall time and ``make cost`` of each landing's clean-clone run in the simulation cost notes. The run of
       7d21d81 took 322.3 units, and the notes give what its changes added: the cost is covered. It took 48 min
       48 s on 8 cores, over the 45 minutes, on a machine whose fixed deck took 40.1 s against 31.9 s in the run
       before: not covered (``signoff/pending``, ci_wall_time).
   * - 53
     - The agreement rows compared the transistors with a model partly fitted to the same transistor run. The loop
       bench's model drew its band curve through the point where the transistor loop locked and left leakage out,
       so the rows did not test the parameters that the model bench extracts, and an error in its gain or band
       curve would pass them.
     - high
     - The model of the step takes every parameter from block runs at the corner, made with the model bench's own
       measurement functions: the preset band's staircase, a held run at the preset, the pump's DC currents,
       leakage and charge curve, the filter, the controller pole and the reset delay. No figure of the closed-loop
       run feeds it.
     - agree_peak and agree_settle at every corner: 3.9, 16.7 and 4.6% and 9.3, 7.7 and 5.4% at tt, slow and fast
       in the run of 7d21d81, within 20 (loop notes, Model agreement). Covered. The staircase's slip that lowers
       the model's overshoot at slow and fast is listed (``signoff/pending``, staircase_wait).
   * - 54
     - An extractor given a file cut at a line boundary returned a figure. A 400 MHz tone waveform over a 100 to
       300 ns window read 0.201 %/%, and cut after 130 ns it read 0.147 %/% with no error. Only a cut inside a
       line was caught.
     - high
     - Every extractor fails when its data does not cover the window it is asked for.
     - Unit tests that cut table files at a line boundary inside the window for the frequency, static, dynamic and
       trip-point readers, each of which must fail. Covered.
   * - 55
     - The specification asks for a short fixed-seed mismatch run where matching matters, but only the buffer's
       duty cycle has samples. The pump's up and down currents, which set the static offset and the spur, and the
       band DAC's units, which set the band steps that band_overlap rests on, are judged on nominal devices only.
     - medium
     - Rows with 30 fixed-seed samples at tt from short DC benches, for the pump's up/down mismatch and for each
       band step of the DAC against its nominal. Row 62 replaces the pump's row with pump_ratio under mismatch.
     - The mismatch rows in every sign-off run. In the loop configuration only duty_cycle has samples. Not covered
       yet (``signoff/pending``, mismatch).
   * - 56
     - The logic bench runs around parameter sets committed in tests/cases, which CI does not rebuild and which
       nothing ties to the blocks that made them. After a block change the cases would run on stale loop
       parameters and pass.
     - low
     - Each parameter set records the sha256 of every committed file that its netlists come from, the blocks'
       schematics and, for the extracted core, the layout script and the finger combiner. A unit test fails when
       one of them has changed since the set was made.
     - The unit test on the committed parameter sets, which ``make cases`` remade with equal figures. Covered.
   * - 57
     - The documents claimed more for the layout than was checked. signoff notes that density rules run only on
       cells marked for them and that antenna rules are not run, while the README and the datasheet said the core
       had no DRC error in the kit's deck. The kit's own KLayout LVS had no recorded run, and the documents gave
       an area of 29327 um2 where the sign-off report gives 30141.
     - medium
     - The documents say which rules were not run. A pending row whose reason starts with 'tool:' holds the
       antenna rules, and the kit's KLayout antenna deck on the core stands in, by ``make antenna``. The kit's LVS
       names its run, and the area comes from the run the README names.
     - ``make antenna`` (run started 2026-12-25 17:58 UTC) flags 36 violations on nine gates of the ports RING_EN
       and BAND0 to BAND2, which stand (``signoff/pending``, antenna). The kit's LVS matched in its run started
       17:59 UTC, and the area of 30141 um2 is that of the run of 7d21d81 (layout notes, Results). Covered.
   * - 58
     - This table ended at row 39, and two of its rows were stale. Row 9 called a transistor run through a wake
       not covered with no pending row for it, and row 1 said the crossings were not run.
     - medium
     - The table carries every finding with its test or run, and whatever it calls not covered stands in
       ``signoff/pending``.
     - This table against the review at each landing. It holds rows 1 to 72, row 1 names the crossings run and row
       9 the wake bench. Covered.
   * - 59
     - Two worst-value picks of binding rows had no test with unequal values in both orders, the least band
       overlap and the worse of the supply bench's two settings, which was picked inline.
     - medium
     - Each pick is a function with unit tests of unequal values in both orders.
     - Unit tests of the least overlap (oscillator bench) and of the worse setting (supply bench), with the worse
       value first and last, and a supply figure that is not a number, which must fail. Covered.
   * - 60
     - The datasheet's power leaves out the logic, and the standby current is not measured. The power row judges
       the analog top in the closed loop, while a user needs the whole IP's power and its standby current.
     - low
     - The logic's power from the flow's routed netlist at its clocks, with the activity stated, and the analog
       standby current from a transistor run in standby, both in the datasheet beside the power row.
     - The flow bench's power figure and a standby operating point, each naming its run. The flow bench gives no
       power, and the datasheet says that standby current has not been measured. Not covered yet
       (``signoff/pending``, power_standby).
   * - 61
     - The band DAC as drawn would fail its own step row, and the plan had no DAC matching budget. Its bits are 3,
       6, 12 and 24 units of a 1 by 1 um NMOS, each unit's current varies by about 4.5%, and the step from code 7
       to 8 sums the variance of all 45 units, about 10% of the step. A 30-sample run of the DAC alone at tt gave a
       sigma of 9.6% at that step, a worst step error of 24.1% and a step beyond 5% in 28 of 30 samples. At slow a
       step 10% long leaves about 6% overlap and one 20% long opens a gap.
     - high
     - A DAC matching budget, with the sigma of the worst step at most 1.5% of a step. BAND is decoded into 15
       equal unit cells of about 9 um2, or the binary units grow to about 45 um2, under the cascode of row 47 with
       its headroom checked at 1.14 V at slow. The sense segments that the band code weights follow suit.
     - The DAC step row with 30 samples at tt. There is no such row or bench. Not covered yet (``signoff/pending``,
       mismatch).
   * - 62
     - The pump's up against down DC mismatch cannot fail its row and does not set the offset it names. Its sigma
       of 0.6 to 1.0% gives 1.6 to 3.4 ps of offset against a limit of 20, about 0.1 fC beside the 2 to 3.5 fC of
       charge at zero error that sets the loop's offset. Matching matters in the pump's reference copy, whose sigma
       of about 2.7% moves the crossover by as much. That keeps the specification's 1 to 3 MHz but not the plan's
       floor of 1.2 MHz at slow, where the nominal crossover is 1.206 MHz.
     - medium
     - No up/down mismatch row, and the plan says why. pump_ratio takes 30 samples at tt, each within its 97 to
       103%, which asks for a reference copy near 1% sigma.
     - pump_ratio with 30 samples. It runs on nominal devices today. Not covered yet (``signoff/pending``,
       mismatch).
   * - 63
     - The mismatch rows as first planned read figures that other benches measure, the 480 MHz setting's control
       voltage and the pump's reset delay, which benches may not share. Made inside each sample they cost about 83
       s a sample and take the run past its budget.
     - high
     - The mismatch benches run at fixed inputs, the pump at code 3 and 0.82 V as pump_ratio is, the DAC at a fixed
       VCTRL, and the supply row at one band and control voltage written into the bench. A sample is then a few
       operating points or two short fixed-supply runs.
     - The cost of each mismatch bench beside the others (simulation cost notes). No mismatch bench exists. Not
       covered yet (``signoff/pending``, mismatch).
   * - 64
     - agree_peak tests the model's frequency at the preset to about 0.02%. It is the overshoot past the final
       error, and a 1 ns step from a preset that is 0.1 MHz off adds a frequency step, which moved agree_peak from
       8.1 to 2.3 or 22.5% at tt. The model also started from the transistor run's first measured error, not from
       the 1 ns step.
     - medium
     - One held oscillator run at the exact preset voltage, long enough to read within 10 kHz, through which the
       model's curve passes, and the model starts at the 1.000 ns step. The sensitivity goes in the loop notes.
     - agree_peak at every corner in the run of 7d21d81, from a 300 ns held run read over its last 200 ns. The
       loop notes give 156.5, 192.5 and 130.9 ps of overshoot per MHz at tt, slow and fast. Covered.
   * - 65
     - The cost budget fitted only on the cheapest reading. From about 225 units, runs of its own for every bench,
       the pump fault on the model bench and the mismatch samples would add about 68, and the unit was to be timed
       on an idle machine while the benches run on busy cores.
     - medium
     - The budget is 400 units, with the fixed deck timed as the least of three runs after the sign-off runs, and
       each piece of work gives its expected units.
     - ``make cost`` in units at each landing, failing over 400. The run of 7d21d81 counted 322.3 units of a 40.1
       s deck (simulation cost notes). Covered.
   * - 66
     - Two RATIO writes on consecutive bus cycles can lose the search request. Each accepted write flips one
       toggle into the reference domain, and two flips within 20 ns cancel before a reference edge samples them.
       RATIO then reads the new value while the divider stays at the old N, and the logic reports lock with no
       cal_fail and no error, in two of ten pclk phases. Two clears of loss_of_lock back to back cancel the same
       way.
     - high
     - Each request crosses as a Gray count of accepted writes, or by request and acknowledge, and any change
       requests a search. Outside PRESET the sequencer also requests a search whenever the divider's ratio differs
       from the register's.
     - A logic bench case of two writes on consecutive pclk cycles at several phases, each ending locked at the
       last value written. Not covered yet (``signoff/pending``, logic_mode_changes).
   * - 67
     - The divider and detector are not held between SEARCH and TRACK. The sequencer leaves PRESET with DIV_RSTB
       high and TRACK's first step sets it high again, so the pump starts against a detector and divider that ran
       free through the search. Holding them moved the worst lock time at tt from 6.58 to 6.40 us.
     - medium
     - DIV_RSTB is low on entry to TRACK from SEARCH, and the first step releases divider and detector together.
     - The logic bench's lock cases checking DIV_RSTB low for at least one reference cycle between SEARCH and the
       pump's enable. Not covered yet (``signoff/pending``, logic_mode_changes).
   * - 68
     - A search abandoned by a ratio write or a disable can end on the edge where the new one starts, and its
       result is taken. TRACK then starts in the band searched for the old ratio, and the restarted search runs on
       and loads the tracker again in lock, down to band 0, in two of 30 write offsets.
     - medium
     - The band search runs only while the sequencer is in SEARCH and returns to idle otherwise.
     - A logic bench case sweeping a ratio write across the search's last cycles, checking the tracked band
       against the one searched for the new ratio and no band change in lock. Not covered yet
       (``signoff/pending``, logic_mode_changes).
   * - 69
     - A bus reset alone leaves RATIO and the divider out of step. presetn resets the register block and its
       toggles, while the reference domain is reset by rst_n only, so whether the reset reads as a write depends on
       how many writes came before. After two writes RATIO reads 8 while the loop stays locked at N = 12.
     - medium
     - The register block is reset by rst_n, synchronised to pclk, as well as by presetn, and the reference side
       acts on the ratio value, not on a toggle's parity.
     - A logic bench case of presetn alone after one and after two writes. Not covered yet (``signoff/pending``,
       logic_mode_changes).
   * - 70
     - A loss of lock on the reference cycle of a standby request or a ratio write is not recorded, since the
       sequencer checks those before lock_lost and sets loss_of_lock only in that branch. Five of fourteen
       positions of a CONTROL write lost it.
     - low
     - Every lock_lost pulse sets loss_of_lock, outside the state's priority chain.
     - A logic bench case of a loss of lock on the cycle of a standby request. Not covered yet
       (``signoff/pending``, logic_mode_changes).
   * - 71
     - Local mismatch moves the ring's frequency at a fixed code and control voltage with a sigma of 9.0% at the
       480 MHz setting at tt (372 to 569 MHz over 30 samples), 8.2% of it from the controllers and replicas. Band 0
       at the VC_LOW trip at fast spreads with a sigma of 16.6%, and two of 30 samples run above 320 MHz, so
       range_low fails on about one part in fifteen there. The static sensitivity itself holds under mismatch.
     - high
     - The controllers and replicas are sized for matching, with the ring's frequency at a fixed code and control
       voltage spreading by at most 4.5% (sigma) at the 480 MHz setting and 6% in band 0 at the VC_LOW trip, and
       the band plan's ends hold over 3 sigma of that spread.
     - Mismatch rows at tt with 30 samples of that spread and of the static row, and the range ends under
       mismatch at fast, fast_hot_low and slow outside CI. Not covered yet (``signoff/pending``, mismatch).
   * - 72
     - The pump's sink reference and cascode bias fed each other and stayed off after standby, so relock failed.
     - high
     - A keeper holds the pump's reference through standby, and only PRESET parks the branches.
     - The wake bench's and model bench's wake rows. Covered.
