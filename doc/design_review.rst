Design review findings
======================

The plan was reviewed twice before design work, by reading and hand arithmetic only. The first review found
ten faults, the second three more. The figures in the failing cases are the reviewers' hand arithmetic on
the plan, not simulations. Each row below gives the failing case in the plan as reviewed, its severity,
the fix we made or will make, and the test or run that covers it. A row stays open until that test or run exists
in CI and its result is recorded. "Not covered yet" means exactly that: nothing in CI checks the finding today,
and the part it concerns is listed in ``signoff/pending``.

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
     - Oscillator bench rows static_320, static_400 and static_480 at every corner. Planted fault
       ``v4_fixed`` must fail static_400. Covered. The crossings are not run yet.
   * - 2
     - A beta multiplier on rppd alone gives I_REF from 0.55 to 1.9 times its 27 C value over temperature.
       Bands gap at the fast corner, and a loop locked at 27 C reaches the control rail by about 85 C.
     - high
     - A CTAT share holds I_REF R within 5% over -40 to 125 C. The logic moves the band by one on VC_LOW or
       VC_HIGH.
     - Oscillator rows range_low, range_high and band_overlap at every corner: covered. Bias bench row and the
       model's temperature ramp in lock: not covered yet.
   * - 3
     - One FB count in a 16-cycle window is 6.25%. The search can keep a band whose reach ends short of the
       target, and TRACK has no exit, so the part sits unlocked with cal_fail low.
     - high
     - Count CNT over contiguous windows, end on the nearer of the last two bands, hop one band on VC_LOW or
       VC_HIGH, and set cal_fail after a second hop.
     - Model lock_time at every corner and ratio, logic bench at band edges and with a calibration that cannot
       succeed. Not covered yet (logic and model not built).
   * - 4
     - A control range of 0.45 to 0.85 V sits on the threshold voltage. The V-to-I is dead below about 0.55 V and
       no single input pair follows the range at 1.14 V.
     - high
     - Control range 0.70 to 0.95 V, NMOS-input buffer, VMID 0.82 V, PMOS pump source sized for 0.19 V.
     - Pump bench with buffer tracking and up/down mismatch over the range at 1.14 V and at the slow-cold
       crossing. Not covered yet (the pump has a development bench only).
   * - 5
     - C1/C2 = 15 gave at best 61.9 deg less 7.7 deg for sampling. The slow RC corner fell to 45 deg with the
       controller pole. The crossover was quoted as bandwidth.
     - high
     - Crossover 1.2 MHz, C1/C2 near 25, zero at a fifth of the crossover, the controller pole in the model.
       Bandwidth rows take the least of crossover and -3 dB and the greatest -3 dB.
     - Model rows bandwidth_low, bandwidth_high and phase_margin, and the agreement rows. Not covered yet
       (model not built).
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
     - Loop bench row lock_typical, with the CI time in the README. Covered. Agreement rows not covered yet.
   * - 8
     - A window count in the FB domain reads 15 or 17 when the window edge falls in the synchroniser's aperture,
       and with no FB the handshake never returns.
     - medium
     - Free-running Gray counter on CNT sampled by REF, contiguous windows, a slip is a running difference of two,
       cal_fail on no count or a time-out.
     - Logic bench cases with no CNT, CNT swept across the REF edge, and 10,000 locked cycles. Not covered yet.
   * - 9
     - On wake, REF has set UP during standby. The first pump pulse is 25 ns, FB leads by up to 5 ns and loss of
       lock fires, so relock takes about 6 us.
     - medium
     - The detector is held in reset with the divider by DIV_RSTB and both are released on one reference edge.
       Loss of lock is masked after a wake until the first lock.
     - The detector and the divider share DIV_RSTB, the divider restarts so that its first FB edge comes N
       input edges after release, and the loop bench releases both together. Model relock_time and a transistor
       run through a wake: not covered yet.
   * - 10
     - ICP accepts every code. ICP = 7 against a nominal of 4 gives 2.6 to 4.2 MHz and about 35 deg.
     - medium
     - The model sweeps every pump multiple and the register accepts only those inside the loop rows.
     - Model output of accepted multiples and logic bench cases of refused writes. Not covered yet.
   * - 11
     - A band move in LOCKED always trips loss of lock. At ratio 11 a band 36 MHz off locks near 0.92 V, above
       VC_HIGH. After 64 cycles the band moves, the frequency jumps 10%, the phase error peaks near 10 ns and
       four flagged cycles drop lock.
     - high
     - In LOCKED, a band move ramps the band current from one code to the next over at least 20 us, so the phase
       error stays under 1 ns and lock holds.
     - A model case that runs well past first lock with a band move. Not covered yet (logic and model not
       built).
   * - 12
     - After a long standby the filter has drooped to near 0 V. On wake VC_LOW persists for 64 cycles while
       the loop slews, so the logic moves the band the wrong way, and a second move sets cal_fail.
     - medium
     - On wake with VC_LOW or VC_HIGH set, the sequencer goes through PRESET and SEARCH before TRACK.
     - A logic bench case with a fully discharged filter. Not covered yet (logic not built).
   * - 13
     - The range rows counted control voltages from 0.70 to 0.95 V, but the logic leaves a band below 0.74 V or
       above 0.91 V, so a fast corner could pass range_low with 320 MHz reachable only where the logic moves
       the band. Nothing said what a move below band 0 does.
     - medium
     - The oscillator bench measures range and overlap between the VC_LOW and VC_HIGH trip points. The band code
       saturates at 0 and 15.
     - Oscillator rows range_low, range_high and band_overlap, now measured between the trip points simulated on
       the real bias and pump at each corner. Covered. The saturation is a logic bench case, not covered yet.
