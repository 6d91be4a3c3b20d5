Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and again later by a second reading of the plan. Each finding below was shown with a failing case. The table keeps the case, its severity, the fix that went into the design, and the test or run that covers it. A row whose part is not built yet names the bench case that will cover it, and that part stands on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim load on the ring nodes pulled the ring by 0.39 % a step. The search's first trial moved it 12.4 %, past the control window, so the loop lost lock.
     - blocks
     - The trim load sits in each output buffer after the restoring stage, and the I buffer takes the complement code. Every ring phase sees one identical restoring-stage input.
     - ``blocks`` prints ``trim_pull_ppm``, the ring frequency change between trim codes 0 and 255, held by the project's row ``trim_pull``. Worst 103 ppm (ff) in the CI run.
   * - R2
     - A band plan of wide binary units left 16.7 % overlap at ss, and a sign-only search with 32-cycle counts chose a band that needed −12.1 % of a −12 % window.
     - blocks
     - The band unit is about a tenth of the fixed node capacitance. The search counts 64 cycles a bit and keeps the nearer of the two bracketing bands.
     - ``range_*`` and ``band_overlap`` rows from ``blocks`` at every corner, with the overlap taken between adjacent codes. Worst overlap 40 % (ss) in the CI run. The planted fault ``band_weights_swapped`` drives the switches from the wrong bits and fails the overlap row. The logic bench case with the target in the far part of a step is not built yet.
   * - R3
     - With the comparator offset inside the signal, the two input orders disagree, so the trim stops anywhere within ±2.6° and ``cal_fail`` never rises at the end stop.
     - blocks
     - The trim is searched in each input order and the mean of the two trip codes is applied. ``cal_fail`` rises when either trip code or the mean is out of range.
     - Not built yet: ``iq_error`` rows of the mismatch bench, and logic bench cases with an offset and with a mismatch beyond the trim range.
   * - R4
     - A single 2 ns RC after the XOR left ±1.5° to ±2.8° of ripple, sampled at a fixed phase because twice the output frequency is an exact multiple of the reference.
     - blocks
     - Two RC sections of about 1.5 ns each.
     - ``blocks`` prints ``qpd_ripple_deg``, held by the project's row ``qpd_ripple``. Worst 0.027° (tt) in the CI run.
   * - R5
     - I at 50.5 % and Q at 49.5 % duty leave Q's rising edge 1.8° late and its falling edge 1.8° early after a perfect XOR trim.
     - blocks
     - The I/Q error is measured on the edges at the pins, the worse of rising and falling. The I and Q chains are identical and self-biased.
     - ``tests/test_measure.py`` (synthetic edges with unequal duty, both orders); ``iq_error`` rows once the mismatch bench exists.
   * - R6
     - A weak cross-coupled pair lets the ring settle latched in common mode from a supply ramp. The count reads zero and the sequence waits forever.
     - blocks
     - The cross-coupled pair is strong enough that the common-mode latch is unstable at every corner. The sequencer checks activity, kicks and flags a dead ring.
     - ``blocks`` prints the start-up time from a ramp and from the latched state, held by the project's row ``startup``. Worst 1.24 ns (ff) in the CI run. The logic's dead-ring case is not built yet.
   * - R7
     - A binary feedback count sampled by the reference reads 63 to 65 or a mid-carry value while locked, so loss of lock fires in a locked loop.
     - blocks
     - A Gray-coded feedback counter, captured on the falling reference edge. Lock within one count, loss after two windows off by two.
     - Not built yet: logic bench case with feedback edges ±30 ps around the reference.
   * - R8
     - With a fixed charge-pump current, the loop gain spread across the control window moved the bandwidth to 18.4 to 24.1 MHz.
     - blocks
     - The charge-pump current is a scaled copy of the running tail current, so the loop gain does not follow the control voltage. The tail targets 34 dB of supply rejection.
     - ``tail_rejection`` rows from ``blocks``, worst 25.9 dB (ff) in the CI run. The first-cut model gives the bandwidth from the measured pump current and oscillator gain, 19.3 MHz at tt.
   * - R9
     - About 150 ps of divider and PFD delay on the noisy rail adds 2 to 2.8 ps peak-to-peak in band.
     - margin
     - The model takes the supply sensitivity of both path delays from the transistor benches.
     - Not built yet: ``supply_jitter`` rows of the model.
   * - R10
     - A naive trim search over 16 seeds costs about 160 CPU-minutes a corner.
     - blocks
     - Mismatch seeds use the detector's response at two codes and one verifying run. The simulator's rate is measured first and the bench lengths are set from it.
     - The run-time note records the measured rate and each bench's CPU time. The loop bench takes 22.5 CPU minutes at tt, past the plan's 15, and the two-run form is planned there.
   * - R11
     - A binary search ends up to one step from the target, so the quantisation is one step, not half.
     - margin
     - An 8-bit trim of about 0.2° a step, with one full step in the I/Q budget.
     - ``trim_step`` rows from ``blocks``. Worst 0.23° (ss) in the CI run, about 0.2° at tt.
   * - S1
     - Locked at 3.75 GHz, a band that tops out at 3.70 GHz leaves the feedback 1.33 % slow. Each 64-cycle window differs by 0 or 1, so loss of lock never fires and ``locked`` stays high while the loop slips a cycle every 75.
     - logic
     - Once lock is declared, the count difference is accumulated across windows without clearing, and loss of lock is declared when its magnitude reaches two.
     - Not built yet: a logic bench case with the feedback 1.33 % slow after lock.
   * - S2
     - The 10 µA bias mirror carries a relative current noise of about 1.7e-14 /Hz, which the ring turns into about 5.9 ps rms in the loop, past the 5 ps limit on its own.
     - jitter
     - The case holds in part. Our ring follows f ∝ I^0.6, not f ∝ I, and a ``.noise`` run of the tail referred to vctrl and shaped by the loop gives about 4.9 ps rms at tt from the tail alone, which leaves no room for the other sources. A 1 MΩ and 2 pF filter on the mirror gate cut it to about 3.2 ps, but its capacitor charged too slowly at start-up, so it was taken out until it has a fast start-up path. Still open.
     - ``blocks`` prints ``tail_jitter_ps`` (model estimate). The jitter rows wait for the model.
   * - S3
     - ``locked`` rises before the quadrature search, which then steps Q by up to 12.8° on the live clock.
     - logic
     - The ``locked`` pin stays low until trim calibration is done or trim is frozen. Frequency lock is an internal flag, and the lock time is measured to the pin's edge.
     - Not built yet: logic bench checks that ``locked`` is low while the trim code moves.
   * - S4
     - The supply-jitter figure leaves out the restoring stages, trim loads and output inverters, so 10.3 ps at the pins reads as 8.3 ps.
     - jitter
     - The supply sensitivity of the delay from ring node to loaded clock pin, at the worst trim code, is measured and added to the model's supply jitter at the pins.
     - ``blocks`` prints the buffer's delay sensitivity. The model's ``supply_jitter`` rows are not built yet.
