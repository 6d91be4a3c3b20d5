Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and again later by a second reading of the plan. The first transistor loop was then reviewed by reading its netlists and benches and by rerunning it (F1 to F6), and the plan as revised from those findings was reviewed once more (P1 to P5). Each finding below was shown with a failing case. The table keeps the case, its severity, the fix that went into the design, and the test or run that covers it. A row whose part is not built yet names the bench case that will cover it, and that part stands on the pending list in ``signoff/pending``.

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
     - ``blocks`` prints ``trim_pull_ppm``, the ring frequency change between trim codes 0 and 255, held by the project's row ``trim_pull``. Worst 27 ppm (ss) in the CI run on commit 8a94483.
   * - R2
     - A band plan of wide binary units left 16.7 % overlap at ss, and a sign-only search with 32-cycle counts chose a band that needed −12.1 % of a −12 % window.
     - blocks
     - The band unit is about a tenth of the fixed node capacitance. The search counts 64 cycles a bit and keeps the nearer of the two bracketing bands.
     - ``range_*`` and ``band_overlap`` rows from ``blocks`` at every corner, with the overlap taken between adjacent codes. The planted fault ``band_weights_swapped`` drives the switches from the wrong bits and fails the overlap row. The logic bench case ``far_band`` puts the target nearer the slower of two bracketing bands and checks that it is kept.
   * - R3
     - With the comparator offset inside the signal, the two input orders disagree, so the trim stops anywhere within ±2.6° and ``cal_fail`` never rises at the end stop.
     - blocks
     - The trim is searched in each input order and the mean of the two trip codes is applied. ``cal_fail`` rises when either trip code or the mean is out of range.
     - Logic bench cases ``offset_plus`` and ``offset_minus`` (an offset of 4° each way, the applied code within one step of the true code) and ``beyond_range`` (``cal_fail`` set, ``locked`` low). A 4° offset (35 mV) lies beyond the duty trim's reach in each order, so these two cases run with ``freeze_duty`` set and judge the phase search alone, and ``duty_offset`` runs the whole calibration with 10 mV. The planted fault ``integrator_ignores_swap`` fails the logic bench. The ``iq_error`` rows on the mismatch bench were missed, 2.32° at ss (2.37° with the wires doubled) in the CI run on a clean clone of commit f165232 after three attempts. What remained was the duty spread of the four chains, which the duty calibration of G2 now takes out. The part of the comparator's offset that the swap did not cancel (up to 4.05 mV at ss) came from the mismatch of its 2-fin regular-Vt swap gates, through which the pair's gates recover from the clock's kick. On 8-fin super-low-Vt gates it is at most 0.01° of phase in the CI run on a clean clone of commit 7510e4c, where the worst error is 2.06° (ss), 2.11° with the wire loads doubled.
   * - R4
     - A single 2 ns RC after the XOR left ±1.5° to ±2.8° of ripple, sampled at a fixed phase because twice the output frequency is an exact multiple of the reference.
     - blocks
     - Two RC sections of about 1.5 ns each.
     - ``blocks`` prints ``qpd_ripple_deg``, held by the project's row ``qpd_ripple``. Worst 0.026° (ff) in the CI run on commit 8a94483.
   * - R5
     - I at 50.5 % and Q at 49.5 % duty leave Q's rising edge 1.8° late and its falling edge 1.8° early after a perfect XOR trim.
     - blocks
     - The I/Q error is measured on the edges at the pins, the worse of rising and falling. The I and Q chains are identical and self-biased.
     - ``tests/test_measure.py`` (synthetic edges with unequal duty, both orders); the ``iq_error`` rows on the mismatch bench, which takes the worse of rising and falling edges at the pins (missed, see R3).
   * - R6
     - A weak cross-coupled pair lets the ring settle latched in common mode from a supply ramp. The count reads zero and the sequence waits forever.
     - blocks
     - The cross-coupled pair is strong enough that the common-mode latch is unstable at every corner. The sequencer checks activity, kicks and flags a dead ring.
     - ``blocks`` prints the start-up time from a ramp and from the latched state, held by the project's row ``startup``. Logic bench cases ``dead_ring`` (three kicks, then ``dead_ring``) and ``kick_start`` (a ring that starts after a kick locks).
   * - R7
     - A binary feedback count sampled by the reference reads 63 to 65 or a mid-carry value while locked, so loss of lock fires in a locked loop.
     - blocks
     - A Gray-coded feedback counter, captured on the falling reference edge. Lock within one count, loss after two windows off by two.
     - Logic bench case ``edge_jitter``: feedback edges moved to the reference edge plus a seeded offset within ±30 ps for 16 windows after lock, with no loss of lock. A zero-delay RTL simulation cannot show a capture in the middle of a carry, so the case checks ordering only.
   * - R8
     - With a fixed charge-pump current, the loop gain spread across the control window moved the bandwidth to 18.4 to 24.1 MHz.
     - blocks
     - The charge-pump current is a scaled copy of the running tail current, so the loop gain does not follow the control voltage. The tail targets 34 dB of supply rejection.
     - ``tail_rejection`` rows from ``blocks``, worst 27.3 dB (ss, wire loads doubled) in the CI run on commit 8a94483. The sampled model gives the bandwidth from the pump current and oscillator gain measured at tt, 19.3 MHz.
   * - R9
     - About 150 ps of divider and PFD delay on the noisy rail adds 2 to 2.8 ps peak-to-peak in band.
     - margin
     - The model takes the supply sensitivity of both path delays from the transistor benches.
     - Not built yet: ``supply_jitter`` rows of the model, listed in ``signoff/pending``.
   * - R10
     - A naive trim search over 16 seeds costs about 160 CPU-minutes a corner.
     - blocks
     - Mismatch seeds use the detector's response at two codes and one verifying run. The simulator's rate is measured first and the bench lengths are set from it.
     - The run-time note records each bench's CPU time from the CI runs on commits 8a94483 and f165232. See F1 and P1.
   * - R11
     - A binary search ends up to one step from the target, so the quantisation is one step, not half.
     - margin
     - An 8-bit trim of about 0.2° a step, with one full step in the I/Q budget.
     - ``trim_step`` rows from ``blocks``. Worst 0.24° (ss) in the CI run on commit 8a94483, 0.16 to 0.17° at tt.
   * - S1
     - Locked at 3.75 GHz, a band that tops out at 3.70 GHz leaves the feedback 1.33 % slow. Each 64-cycle window differs by 0 or 1, so loss of lock never fires and ``locked`` stays high while the loop slips a cycle every 75.
     - logic
     - Once lock is declared, the count difference is accumulated across windows without clearing, and loss of lock is declared when its magnitude reaches two.
     - Logic bench case ``band_slow``: after lock the band runs 1.33 % slow even at the top of the window, loss of lock within three windows of the moment it rails, then a new search and lock on another band. The logic judges lock on free-running counters (see P4) rather than on an accumulated window difference.
   * - S2
     - The 10 µA bias mirror carries a relative current noise of about 1.7e-14 /Hz, which the ring turns into about 5.9 ps rms in the loop, past the 5 ps limit on its own.
     - jitter
     - The case held in part (4.9 ps at tt from the tail alone). I0 now has its own tail device whose gate is filtered at 27 kHz (6 MΩ, 1 pF to vdd, bypassed under preset), and only the Gm share passes through an unfiltered mirror, at a ratio of 4.5.
     - ``blocks`` prints ``tail_jitter_ps``, held by the project's rows ``tail_jitter`` and ``tail_jitter_wire2x`` (at most 1.5 ps): 1.15, 1.32 and 1.28 ps at tt, ss and ff, and 1.36 ps at worst with the wires doubled (ff), in the CI run on a clean clone of commit f165232.
   * - S3
     - ``locked`` rises before the quadrature search, which then steps Q by up to 12.8° on the live clock.
     - logic
     - The ``locked`` pin stays low until trim calibration is done or trim is frozen. Frequency lock is an internal flag, and the lock time is measured to the pin's edge.
     - Every logic bench case checks on each cycle that ``locked`` is never high before ``cal_done`` (unless the trim is frozen) nor together with ``cal_fail``.
   * - S4
     - The supply-jitter figure leaves out the restoring stages, trim loads and output inverters, so 10.3 ps at the pins reads as 8.3 ps.
     - jitter
     - The delay sensitivity from ring node to loaded pin, at the worse of trim codes 0 and 255 and of both edges, is measured on its own deck and added at the pins in the model's supply jitter. The buffers moved to low- and super-low-Vt devices, which cut it from about −0.24 to −0.09 ps/mV at tt.
     - ``blocks`` prints ``buffer_delay_ps_per_mv`` and ``supply_buffer_ps``: −0.090, −0.134 and −0.060 ps/mV at tt, ss and ff in the CI run on a clean clone of commit f165232. The ``supply_jitter`` rows.
   * - F1
     - The whole CI took about 234 CPU-minutes alone and 390 beside other runs, and the bench driver's 30-minute wall-clock limit stopped four of the six loop runs, so the lock and power rows gave no value.
     - blocks
     - Every limit inside a bench is a count. ``blocks`` takes each figure from the smallest deck that loads its block with the next stage: the tuning table from the tail and ring with their restoring stages, the band stepped mid-run; the ring pull from one run with the I and Q buffers; the trim steps and the detector from the buffers driven by the recorded ring waveform; the pump current from operating points. ``loop`` measures only its own operating point and starts from a snapshot of the running oscillator and dividers with the filter, tail and pump at their operating points.
     - The run-time note gives each bench's CPU time from the CI runs on clean clones of commit 8a94483 (blocks 2.8, loop 8.3 CPU-minutes at tt, 77.9 for the whole run) and of commit f165232, with the jitter, supply-jitter and mismatch benches in it (blocks 4.2, loop 9.2, mismatch 4.5 CPU-minutes at tt, worst corners 4.9, 14.0 and 5.4, and 139.7 for the whole run).
   * - F2
     - The tail's current noise alone gives 4.86, 5.57 and 4.72 ps rms at tt, ss and ff (model estimate from ``.noise``).
     - jitter
     - I0 has its own tail device with its gate filtered below 100 kHz at every corner (27 kHz at tt) and a PMOS bypass under preset. The Gm share is mirrored 4.5 times, with its degeneration cut to 4.1 kΩ, and the regulated cascode's amplifiers run at 40 µA for less noise on the cascode gate. The oscillator decks and the loop bench start the filtered gate at its operating point.
     - ``tail_jitter`` rows (at most 1.5 ps) and the ``jitter`` rows: the tail's share is 1.15, 1.32 and 1.28 ps at tt, ss and ff, and the integrated jitter 1.77, 2.09 and 1.83 ps (2.12 ps at worst with the wires doubled, ss), model estimates in the CI run on a clean clone of commit f165232.
   * - F3
     - The lock error is mostly a static phase offset (8.4, 14.2 and 4.6 ps at tt, ss and ff).
     - margin
     - The offset was nearly all pump charge: the steering pairs broke before they made, so UP delivered 1.13 fC against 1.36 fC for DOWN at tt. The path asymmetry is under 1 ps. The PFD's output drivers are skewed so that each switch makes before its dump switch breaks.
     - ``loop`` prints ``static_offset_ps``: −0.09 ps at tt and −2.6 ps at ss in the CI run on a clean clone of commit f165232, against lock errors of 1.1 and 1.3 ps. The spur estimate from the vctrl ripple, ``spur_dbc``, is −77 and −80 dBc there.
   * - F4
     - The leaf schematics place devices on a grid joined by labels, with no wire.
     - review
     - Every leaf cell is drawn with wires in signal-flow order, supplies at top and bottom, inputs on the left and outputs on the right. Labels remain on ports, on long nets (clocks, bias lines, the divider's count bits) and on internal nets that a bench or an upper level reaches by name. The size comments stay beside their devices or their group.
     - ``tests/test_schematics.py`` holds each netlist to the one written before the redraw (``make reference-netlists``): the same devices, models, sizes and ports, and the same connections up to the names of internal nets that nothing reaches. Every cell passes, the new ``trim_driver`` with it. ``outbuf`` changed after its redraw when the trim driver went in, and its reference was written again in that change. The drawings were checked by eye as PNG exports, not opened in the xschem window.
   * - F5
     - The tail rejects 26 to 28 dB, so the supply-induced jitter reaches about 8.6 ps at ss before the path delays.
     - jitter
     - The tail's I0 gate follows vdd through its filter capacitor, and the Gm share passes through a mirror of 4.5, which raised the rejection at 20 MHz into the ring to 37.8, 31.1 and 42.3 dB at tt, ss and ff. The rejection against tone comes from ``.ac`` of the tail into the held ring node, checked against the transient at 2, 6, 20 and 60 MHz (within 0.11 dB, before the split). The buffers' delay sensitivity was cut to about 0.09 ps/mV at tt.
     - ``supply_jitter`` rows: 2.98, 5.36 and 2.42 ps at tt, ss and ff, and 6.19 ps at worst with the wires doubled (ss), with the worst tone at 5 to 8 MHz, model estimates with the transistor sensitivities in the CI run on a clean clone of commit f165232. The stretch row of 6 ps is met at every corner as drawn and missed at ss with the wires doubled.
   * - F6
     - The loop gain follows the corner (Icp·Kvco from 0.68 to 1.40 of its tt value).
     - margin
     - None to the loop. The model takes each corner's own pump current, oscillator gain, filter and delays from the same run, and the jitter and supply jitter are taken at each corner's own loop gain, at both ratios, the worse kept.
     - ``phase_margin``, ``jitter`` and ``supply_jitter`` rows at every corner, in the CI run on a clean clone of commit f165232.
   * - P1
     - Loaded, a 100 ps step settled within 2 ps only after 200 to 250 ns, about 16 CPU-minutes of loop.
     - blocks
     - The 16 measured cycles come once the model of the corner's own loop (its pump current, oscillator gain and filter from the same run) has brought the step within 2 ps. A fixed 170 ns had sized every corner by the slowest, and left the ff run at 14.0 CPU-minutes against its 14. Every run from the snapshot also kicked vctrl by 11 to 19 mV under uic, so the edges ran about 20 ps early before the step. Two short runs now measure the kick and the later runs start vctrl below it, and the step is 25 ps after four reference cycles, which settles in 64 to 77 ns instead of 106 to 144 ns. In the CI run on a clean clone of commit 7510e4c the six loop runs took 0.88 million ngspice iterations against 1.26 million before (71 against 96 to 107 CPU-minutes), with model agreement 3.3 to 10 % of the step (schematic). The ff runs still take 15.2 and 15.3 CPU-minutes against the 14, and the plan's 8 a run for both ratios is not reached.
     - ``loop`` at every corner; the run-time note. The mismatch bench runs one oscillator run a seed with the code stepped mid-run and one verifying run, 5.4 CPU-minutes at worst (ss) in the CI run on commit f165232 against its 8.
   * - P2
     - A mirror ratio of 8 leaves about 2.5 ps of tail jitter at ss.
     - margin
     - The Gm share alone passes through an unfiltered mirror, at a ratio of 4.5 (see F2).
     - ``tail_jitter`` rows, see F2.
   * - P3
     - The path line of the supply-jitter budget was 1.5 ps where 2.2 ps follows, and nothing raised the rejection.
     - blocks
     - The path line is taken from the measured delay sensitivities of the reference and feedback paths, with their signs, shaped by the closed loop. The rejection rose with the split tail (see F5) rather than with the amplifier's gain, which was found not to set it below 20 MHz.
     - ``supply_jitter`` rows, see F5. ``blocks`` prints ``supply_paths_ps`` (0.91 ps at ss in the CI run on a clean clone of commit f165232).
   * - P4
     - A 64-cycle window reads errors under 1.56 % as 0 or 1, so a loop railed with a 1 % error stays locked while it slips.
     - blocks
     - Lock and loss of lock are judged on free-running reference and feedback counters: lock when their difference has stayed within one of its start value for four windows, loss when it moves by two from its value at lock.
     - Logic bench case ``railed_slip`` (``locked`` falls before the plant has slipped three cycles) and ``band_slow``.
   * - P5
     - A binary search always ends inside the range, so ``cal_fail`` never rose, and with the mean applied a drift smaller than the comparator offset was not followed.
     - blocks
     - One more decision at each order's end code marks it out of range. While locked, each order tracked its own trip code, one step a decision in alternate windows, and the mean was applied. That tracking moved Q in lock and was replaced (G1 and H2 below).
     - Logic bench cases ``beyond_range`` and ``q_drift`` (offset 2°, drift 1.5°, the applied code within one step of the new true code).

Findings while completing the design
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The trim loads' bit lines carry the loads' charge at the clock. Driven through 1 kOhm, as a register output would, the carry from code 127 to 128 was −2.05° at ss, so the trim was not monotonic.
     - blocks
     - A local driver of two inverters on bits 6 and 7 in each output buffer (``trim_driver``), whose output PMOS is a quarter of the fins it holds high. Every bench drives the trim bits through 1 kOhm with real edges.
     - ``trim_step`` rows on ``blocks``: 0.276° at worst (ss) and 0.317° with the wire loads doubled (tt) in the CI run on a clean clone of commit 7817a64. The crossing runs give 0.428° at worst (ff with slow passives).
   * - C2
     - The planted fault that leaves the fast corner out of the flow's repair left the fast hold slack at +8.9 ps, and with no hold repair at all it was still +7.7 ps, so no slip in the fast repair could show.
     - review
     - The constraints carry a 20 ps clock uncertainty for hold as for setup, because the flow times neither crosstalk nor an extracted layout. The fast corner's hold paths now need their own repair (29 hold buffers).
     - ``flow`` bench: hold slack 19.6 ps (fast) and 64.2 ps (slow) with the uncertainty, and the planted fault ``flow_no_fast_hold`` caught at −2.7 ps, in the CI run on a clean clone of commit 6c387ba.
   * - C3
     - A fixed 170 ns of settling sized every corner's loop run by the slowest one, and the ff run took 14.0 CPU-minutes against its 14.
     - blocks
     - The run after the step lasts until the model of the corner's own loop has brought the step within 2 ps.
     - ``loop`` at every corner, lock error 2.69 ps at worst as drawn (ff), 12.4 and 13.0 CPU-minutes at ff in the CI run on a clean clone of commit 7817a64; ``tests/test_loop.py`` for the settling time.
   * - C4
     - The tail's own bench found no operating point at −40 °C after the tail was split.
     - review
     - The preset test's filter node returns to mid-supply, each sweep starts at its nominal point, and the bias diodes have a ``.nodeset``.
     - ``make crossings``: the tail rejects 29.2 and 39.5 dB at ss_cold and ff_slow_passives, and every crossing row passes (schematic). ``make cells CORNER=ff`` still fails on this deck's transient start.


Review of the release candidate
-------------------------------

The release candidate was reviewed by reading its benches and reports (G1 to G7, with the plan's answers H1 to H5). The rows below are the ones built so far. The others stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In LOCKED the integrator set trimq to one order's trip code for 12 cycles of every 64-cycle window with ``locked`` high, so clk_q stepped by the comparator's offset (about 1.3° for one sigma) during traffic, and the mismatch bench measured only at the mean code.
     - fails in use
     - trimq stays on the applied code through LOCKED. A threshold DAC (``thr_dac``, two matched R-2R ladders behind 300 kΩ onto avg_x and avg_xn, about 1 mV a code, zero at code 32 by symmetry) shifts the detector's output instead, and tracking searches its code in both comparator orders with Q held (H2). The applied code moves by one code at most once a round of 96 cycles. The mismatch bench runs the same rule on each seed from its calibrated codes, reads the pins at every code it visits, and gives the worst edge over them as a row of its own.
     - Every logic bench case checks that trimq equals the applied code on every cycle in LOCKED and CAL_FAIL and that ``thr`` is 32 outside tracking; ``track_hold_plus`` and ``track_hold_minus`` hold a ±2° comparator offset through a 1° drift over 28 windows (development run of the cocotb bench). The project rows ``iq_error_lock`` and ``iq_error_lock_wire2x`` on ``mismatch``: in a development run at ss (schematic) tracking left three of the eight seeds one code from the calibrated code, and the worst edge over every code visited is 1.22°, the same seed and edge as after calibration.
   * - H2
     - Deciding at the applied code in both orders and moving only when the two agree leaves a dead zone as wide as the comparator's offset, so a 1° drift would never be followed.
     - fails in use
     - The two orders' threshold codes t0 and t1 each carry the comparator's offset with opposite signs, so their sum measures the detector's output at the applied code to one DAC code with the offset cancelled. The applied code moves down when t0 + t1 − 63 ≤ −2 and up when it is ≥ +2. A move past code 0 or 255 or an order beyond the DAC's reach sets ``cal_fail`` with CALSTAT bit 5 or 6, with the state left in LOCKED.
     - The logic bench's ``track_hold_plus`` and ``track_hold_minus`` end within 0.02° of quadrature at the pins, where an unfollowed drift would read 1.00°, ``track_range_end`` and ``track_dac_range`` read the CALSTAT bits and ``q_drift`` follows 1.5° under a 2° offset (development runs of the cocotb bench). The DAC's step and reach by corner are in the datasheet, from development runs of its deck (schematic).
   * - G2
     - The XOR detector nulls the mean of the four edge errors, so a duty difference between I and Q stays on the edges. In seed 2 at ss, I was 0.96 % longer than Q, and the worst edge after trim was 2.06° (limit 2°) with a trim step of 0.28°. The bench's phase code also came from a straight line through two codes, up to 0.7° from the logic's own.
     - blocks
     - Each output buffer has a 5-bit resistor trim into its restoring stage's self-bias node, a pure duty change of about 0.2 % a code. A selector (``cal_mux``) puts each output's filtered mean on the comparator, I and Ib against the filtered mean of an inverting stage that each drives (J1 below), Q against I and Qb against Ib, and the logic searches the four duty codes in both comparator orders after the phase search, at the phase code that it found (360 cycles, J3 below). The mismatch bench takes the codes from the logic's search on the seed's transistor comparator and the pins' means, and takes the phase search again from the detector read at the applied code. The plan's duty codes on the phase trim's two loads were not built, because in development runs they were not monotonic at ff and lost a sixth of their reach at 3.125 GHz (mismatch note, Duty trim for the calibration).
     - ``iq_error`` and ``iq_error_wire2x`` on ``mismatch``, the project's ``iq_error_stretch`` and ``duty_calibrated`` rows, and the logic bench's ``duty_trim``, ``duty_offset``, ``duty_beyond_range`` and ``mode_freeze_duty`` cases. In the CI run on a clean clone of commit 8107083 (schematic) the worst edge after calibration is 0.87° (tt), 1.02° (ss) and 0.83° (ff), and 1.57° at ss with the wire loads doubled, and the phase code lies within 0.99 codes of the detector's balance in every seed. ``--duty-curve`` on seed 3 at tt, a development run, gave the two-code line's duty codes on the measured 32-code curve. The 0.5° stretch row is missed and listed.
   * - H3
     - Edges that follow the ring's crossing exactly can still differ by 0.7 to 1.0 % of duty between I and Q, because the ring's own crossing duty differs by up to ±0.5 % between the stages that give them, so coupling the complementary outputs cannot hold the 0.3 % that the I/Q row needs.
     - blocks
     - The duty is calibrated as in G2, each output with its own code, because the two pairs' differences are unrelated. The duty that the comparison reads is the output's mean, which sits 0.23 to 0.65 % below the crossing duty over the corners, and a fixed reference divider 0.44 % below mid-supply first stood in for that (J1 below). The phase code pulls each output's duty, so the duty is searched after the phase (J3 below).
     - ``duty_calibrated`` and ``duty_calibrated_wire2x`` (50 ± 0.5 %) on ``mismatch``: 49.51 % (ff, wire loads doubled) to 50.40 % (ss) over the seeds in the CI run on a clean clone of commit 8107083 (schematic), met with 0.01 % to spare.

   * - G3
     - A die that chose its band at one end of −40 to 125 °C and moved to the other left the band's 0.2 to 0.5 V window at ss: 3.75 GHz by 2.14 % (band 1 chosen cold, judged hot) and 0.31 % (band 0 chosen hot, judged cold), and 3.125 GHz by 0.70 % (band 2 chosen hot), while tt kept 3.50 % and ff 8.70 % at worst (development runs of the drift measurement of commit c473e40, schematic). The loop would rail, slip and take the loss-of-lock path, a band search of about 3 µs in traffic.
     - fails in use
     - The V2I has a wider Gm share (R1 1.75 kΩ, Gm mirror 3) and a PTAT share of the I0 reference (two 32-fin devices over 2.0 kΩ, sized to keep I0 at ss and 125 °C), so the tail rises with temperature and each band tunes further (H1). The blocks bench replays the logic's band search on the band table at both temperature ends, at the corner's own process, supply and passives, and judges every band that it can choose at the other end for both ratios.
     - ``drift_margin`` and ``drift_margin_wire2x`` on ``blocks``, at least the 3 % drift allowance at every corner: 3.66 % at ss (4.34 % with the wire loads doubled), 5.78 % at ff and 11.85 % at tt in the CI run on a clean clone of commit 6024e6b (schematic), the figure being the worst over the bands the search can choose, both ratios and both directions.
   * - H1
     - With three band bits, half the top band step (3.9 %) and one count of the nearer-band check (1.56 %) took 7.2 % of a half-range of +8.2 and −6.9 % at ss, so a tail coefficient alone would have had to cancel about 98 % of a 10 % drift.
     - fails in use
     - The wider Gm share widens the ss range about mid-window to +11.9 to +12.8 % and −10.0 to −10.6 %, so the lower half-range holds 10.0 % = 3.9 % + 1.56 % + 4.5 %, of which 3 % is the stated drift allowance. With the PTAT share anchored at the hot end, a band and control voltage held fixed at ss lose 5.9 % (band 0) to 1.7 % (band 7) from −40 to 125 °C against 9.7 to 6.0 % before, so the tail cancels 39 to 72 % of the ring's drift, short of the three quarters that the plan asks for (pending list, ``drift_cancellation``). The ibias diode runs above weak inversion, so the sink rises by only 5 to 7 % over the range (development runs of the drift measurement and the V2I of commit 634f290, schematic).
     - The drift rows above with their allowance as a number, and the overlap, tail rejection, phase margin, bandwidth and range rows at every corner: in the same run the overlap is at least 65.3 % (ss), the tail rejection at least 31.4 dB (ss, wire loads doubled), the phase margin at least 59.3° (ss, wire loads doubled), the lowest band 2.86 GHz at most (ff) and the highest 4.24 GHz at least (ss, wire loads doubled), and the bandwidth 20.36 MHz at tt.
   * - G4
     - Every register but the feedback counter runs on ref_clk, so a stopped reference left ``locked`` high while the PFD held DN and vctrl fell to its rail, and the loss was flagged three cycles after the reference returned.
     - fails in use
     - A watchdog in the fb_clk domain (``quadrant_ref_watchdog``) samples a toggle of the reference through two synchroniser flops on the falling edge of fb_clk, and raises its alarm after three falling edges with no change. The ``locked`` pin is the sequencer's flop gated by the alarm, so it falls without a ref_clk edge, and STATUS reads ``lost`` from the alarm while the reference is stopped. The alarm is armed only from frequency lock (CAL, LOCKED, CAL_FAIL), and reaches the reference domain through a synchroniser, where it takes the loss path.
     - The logic bench's ``ref_stop_n12`` and ``ref_stop_n10``: the alarm on the fifth falling fb_clk edge after the first missing reference edge at both ratios (16.9 ns with the ring slowed at its rail), ``locked`` low until relock, and relock 3.200 µs after the reference returns (development runs of the cocotb bench). The flow constrains the crossing (``make flow``, development run: no violations, setup slack 0.167 ns at the slow Liberty).
   * - H5
     - A watchdog sampling the reference on fb_clk's rising edge would read a missing edge about one cycle in sixteen in lock, and an alarm that clears at the first edge it sees lets ``locked`` rise before the reference domain has seen the loss.
     - fails in use
     - The toggle is sampled on the falling edge of fb_clk, at least 1.29 ns from either clock's rising edge (fb_clk is high for 50.4 % of its period at N = 12 and 40.3 % at N = 10 in a development run of the dividers at tt, schematic). The alarm clears only on the third falling fb_clk edge after the sequencer has left lock.
     - The logic bench's ``edge_jitter``: feedback edges ±30 ps about the reference in random order for 10,000 cycles in lock, with no alarm and ``locked`` high throughout; a build that sampled on the rising edge never locked in it, and a build whose alarm cleared at once failed the stop cases (development runs).
   * - G5
     - The datasheet asked for 20 fF on ibias, the loop bench carried 200 fF because 20 fF had stopped the ff loop on its time step at ibias, and the block benches fed ibias from an ideal source, so the line that the IP needs was not the one it was verified with.
     - costs margin
     - The stop is numerical. In the CI deck of commit 3cbcf9a the ff run stops again at 16.72 ns with ibias still to 9.3 µV peak to peak, and runs through with ibias declared after the core, with 20 fF, or with a shunt, and the run without a shunt first warns of a singular matrix at a model's internal node. Every node of the loop deck carries 100 GΩ to ground, which moves the tt figures by at most 0.05 ps. Nothing is put on ibias inside v2i, because every 100 fF on the line delays the ring's start from a supply ramp by about 3 ns against the 10 ns start-up row. Every bench feeds ibias from a 10 µA source with nothing on the line, and the datasheet states that line and how much of the generator's own noise reaches the tail.
     - The loop bench at tt, ss, ff and ff with the wire loads doubled on the new deck (development runs, schematic), and the CI run that the datasheet names. The failures note holds the waveform evidence.
   * - G6
     - ``benches/loop.sp`` held ratio at vdd, so the 3.125 GHz mode had never been closed on transistors in CI.
     - blocks
     - The ratio is a deck parameter. The loop bench closes the transistor loop at N = 10 from the shared tuning run, started in lock, without the step, for one lead cycle and 16 measured cycles, and counts the clk_i edges in each reference cycle. The project rows ``lock_n10`` and ``lock_n10_wire2x`` hold its lock error to 20 ps, and ``lock_n10_count`` to exactly ten edges a cycle.
     - The N = 10 lock error is 0.94 ps at tt, 2.56 ps at ss, 4.59 ps at ff and 6.13 ps at ff with the wire loads doubled, with ten clk_i edges in every cycle (development runs, schematic), and the CI run that the datasheet names.
   * - H4
     - Six more loop runs at 7.7 to 11.3 CPU-minutes would not fit the CI budget.
     - blocks
     - The N = 10 run starts in lock from the tuning run that the N = 12 run shares, and holds for 17 cycles without a step, so it costs 2.8 to 4.8 CPU-minutes against its 5 (development runs on a loaded host, run-time note).
     - The run-time note's table deck by deck, and the whole CI run's CPU in the closing figures.
   * - G7
     - A CTRL write of ratio 10 in the two synchroniser cycles after the release of ``rst_n``, while STATUS already read BIAS, was dropped, and the loop locked at 3.75 GHz. The datasheet also left the loss-of-lock time, the comparator's offset and the usable mismatch range unstated, its model example read a file that a checkout does not hold, and the model note's tt row (19.3 MHz) predated the figures table's 21.6 MHz.
     - costs integration
     - The register block leaves reset on ``rst_n`` itself. Its registers hold their value while ``reg_we`` is low, so a release near a clock edge cannot upset them, and a CTRL or LOCKCFG write on the first edge after the release is kept for the sequencer. The datasheet states from which edge each write is taken, the loss-of-lock time, the phase trim's direction, steps and reach by corner, and the comparator's offset with the usable mismatch range. The core figures of tt, ss and ff are kept in the checkout (``quadrant/cores``, generated by ``make cores`` from a sign-off run, which each file names), and the model example loads them. The model note's rows come from the same run as the figures table. The datasheet's tracking section states the dead zone and step rate by corner (G1, H2).
     - The logic bench's start cases write CTRL on the first rising edge after the release (``start_n10`` sets N = 10 there, ``start_freeze_duty`` sets ``freeze_duty``), and ``cal_before_lock`` writes LOCKCFG there. ``ratio_from_release`` writes ratio 10 on each of the first four edges after the release, in four starts, and each locks at 3.125 GHz in 3.506 µs. Each checks the ratio pin or the written setting, and all pass in a development run of the bench. ``tests/test_core_figures.py`` runs the datasheet's model example on the committed files and checks that they give the phase-margin (61.5°, ss) and bandwidth (21.6 MHz, tt) rows of the CI run on a clean clone of commit d4a54f9.


Review of the signed-off design
-------------------------------

The signed-off design was reviewed by reading its benches, reports and run times (J1 to J8, with the plan's answers K1 to K5). The rows below are the ones built so far. The others stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The calibrated duty met its 50 ± 0.5 % row at 49.509 % (ff, wire loads doubled), and its error followed the corner: each pin's mean sits 0.23 to 0.65 % of a period below its crossing duty, and the reference divider was fixed 0.44 % below mid-supply.
     - costs margin
     - I and Ib are each compared with an inverting stage that the pin itself drives (``duty_sense``, super-low-Vt 20 P and 22 N fins, four in ``cal_mux`` so that every pin carries the same load), whose output is averaged by the same two RC sections. A resistor ratio to the supply on the stage's side (2.9 MΩ against 20 kΩ, the same at every corner because the resistors scale together) takes out the stage's own offset of −0.17 %. The divider is gone. The mismatch bench takes the duty codes again from the pins read at the applied codes, because its two-code line had hidden up to 0.96 codes on the favourable side (failures note).
     - Balance against a 50 % crossing duty within 0.023 % at tt, ss and ff with the wire loads as drawn and doubled, against −0.18 to +0.24 % before, and −0.065 to +0.079 % over the eight seeds at ss (development runs of ``make duty-sense``, schematic). ``duty_calibrated`` and ``duty_calibrated_wire2x`` in the mismatch bench: 49.73 to 50.15 % over the seeds at ss, tt, and ff and ss with the wire loads doubled (development runs, schematic), and in the CI run the datasheet names.
   * - J2
     - The duty search added 1.23 µs after the four lock windows, and the lock row read 4.35 µs of 5 at every corner, so no other calibration step fitted.
     - costs margin
     - The calibration starts on the first 64-cycle lock window whose count lies within one of its target, and the other three windows run beside it. ``locked`` still waits for frequency lock, and the sequencer stays in CAL until both are reached. Without frequency lock after 16 windows of ACQUIRE and CAL the band search starts again. Each search decision waits for the settling of the code step before it, measured at ss on the schematic, and one more cycle because cmp_out is read an edge after the comparator latches. A phase order takes 86 cycles and a duty order 45, so the lock time is 564 + 2 · 86 + 8 · 45 = 1096 cycles.
     - The logic bench's start cases read 3.506 µs at N = 10 and N = 12, and ``start_freeze_duty`` 2.418 µs, where the fourth lock window ends after the trim search (development runs of the cocotb bench on Icarus). ``cal_before_lock`` asks for 15 lock windows and checks that CAL starts one window after the loop closes and that ``locked`` waits for the fifteenth. The start cases, ``cal_before_lock``, ``beyond_range``, ``duty_trim`` and ``duty_offset`` check each order's hold times against the settling (logic note, Decision times).
   * - J3
     - The duty search ran at phase code 128, and the phase search then pulled the duty by up to 0.96 codes on Q and Qb (seed1, ff, wire loads doubled), up to 0.59° of the worst edge.
     - costs margin
     - The phase is searched first and the duty after it, whether or not the phase search ended in range. trimq stays on the applied phase code through the duty search.
     - The logic bench checks in every start case, in ``duty_trim``, ``duty_offset`` and in ``beyond_range`` (a phase search out of range) that ``sense`` went through the phase and then I, Ib, Q and Qb, and that trimq held the applied code through every duty decision. The mismatch bench searches in the same order. In its development runs (schematic, eight seeds) the applied phase code pulls a pin's duty by at most 0.12 duty codes (ff with the wire loads doubled), and a duty code of all four outputs moves the four-edge mean by at most 0.018°.
   * - J4
     - Both searches keep a bit on decision 0, so each order returns the last code below the flip and the mean of two orders sits on average half a code below the balance.
     - costs margin
     - None in the logic (K1). A binary search resolves the flip to one code, so the applied code is within one code of the balance, a quarter code low on average with an offset, about 0.05 % of duty and 0.07° of phase, and the budgets count it. The datasheet states the rounding.
     - The mismatch bench's ``code_error_max`` and ``duty_offset_codes`` of each output at every corner, taken from the readings at the applied codes: −0.95 to +0.42 codes in development runs (schematic).
   * - J6
     - After a duty search out of range, setting ``freeze_trim`` raised ``locked`` with ``cal_fail`` high while clk_q was 1 % off.
     - fails in use
     - ``locked`` rises only when frequency lock holds and the trim and the duty have each been calibrated in range or frozen. A code written by the host, or a search cut short by a freeze, counts only while its freeze is set.
     - The logic bench's ``duty_fail_freeze_trim`` (``locked`` stays low), ``duty_fail_freeze_duty`` (``locked`` rises within two cycles) and ``duty_fail_freeze_both`` cases, ``trim_freeze_mid_search`` (``locked`` falls when ``freeze_trim`` is cleared after a search cut short), and the bench's own check on every cycle that ``locked`` is low outside LOCKED and CAL_FAIL and never high with ``cal_done`` low.
   * - J7
     - The whole CI run took 247 CPU-minutes on one host and 165 on another, over two hours on a 2-core machine against CI's limit, with the N = 10 and drift rows still to come. The flow's detailed router did 9 of its 13 CPU-minutes, and the band-weights and filter faults reran the whole blocks bench four times.
     - fails in use
     - The two faults rerun a short tuning bench that holds only the blocks bench's band, operating-point, pump and path decks, with overlap and bandwidth rows at tt. The flow pads every cell by one site, routes clocks from M2 and nothing above M5, and derates M2 in global routing, so the detailed router ends in four iterations. The comparator's trips come from one ngspice run a seed with 81 decisions instead of 144. The blocks bench shares the I0-gate start between its tuning, operating-point and trim decks and shortens its latched start-up and path-delay runs. Cuts that moved figures were undone (failures note, Run time).
     - ``.ci/run`` under ``/usr/bin/time`` on clean clones in one session on one host: 159.4 CPU-minutes on commit ad35f2c, 138.2 on commit 969ba6a (within 140), every figure of the loop, mismatch and logic benches the same to its last printed digit, and the blocks bench's PFD delay within 0.11 ps (run-time note). The loop, mismatch and blocks benches are still over their budgets a run, and the flow at its budget, and stand on the pending list.
   * - J8
     - An integrator had to guess the order and polarity of the comparisons, the decision times, the lock time with ``freeze_duty``, which freeze releases which failure, whether ``cal_done`` is set in CAL_FAIL, when CALSTAT clears and when a CTRL write after reset is taken.
     - costs integration
     - The datasheet states each of these for the logic, with the decision times step by step and the lock time of 1096 cycles (3.51 µs). Its power and duty trim section states that a duty code moves both edges of its output, how far it moves the four-edge mean, and the phase and duty detectors' gains.
     - The datasheet's start-up and calibration sections, from the logic bench's development run, and its duty trim section, from development runs of the mismatch bench and of the duty sensing (schematic).
   * - K3
     - A replica of the output stage with an input of its own crosses at its own duty under mismatch, so I and Ib trimmed to it would carry its mismatch to all four pins.
     - blocks a row
     - No replica: the sensing stage is driven by the pin itself, and its own mismatch enters at half weight, since the pin's mean and the stage's move in opposite directions with the pin's duty.
     - The eight seeds of ``make duty-sense`` at ss spread the balance of I and Ib by −0.065 to +0.079 % (development run, schematic), and the calibrated duty rows above.
   * - K4
     - A 5 CPU-minute loop run cannot settle its 25 ps step, because the run needs its run-in, about 70 ns of settling and the 16 measured cycles, about 135 ns at 17 to 21 ns a CPU-minute.
     - blocks a row
     - The N = 12 run keeps its 25 ps step and is budgeted at 8 CPU-minutes. The ff run costs half again over tt because it takes 6.4 Newton iterations a time point against 4.6 and rejects about 50 points in 20 ns against one, at the same cost an iteration, and no tolerance, solver or time grid cut the iterations without moving the edges.
     - The loop bench's own counts (186156 iterations at ff and 130442 at tt, the same in the CI runs on commits ad35f2c, 4f1a281 and 969ba6a) and its run times in the run-time note. The ff run took 10.7 CPU-minutes in the CI run on commit 969ba6a, and stands on the pending list.
   * - K5
     - A TRIM written under ``freeze_trim`` after the duty search left the duty calibrated at another code, up to 0.36° more on the worst edge, and nothing searched it again.
     - costs margin
     - A TRIM write with ``freeze_trim`` set, while ``freeze_duty`` is clear, runs the duty search again at the written code in CAL, with ``locked`` low until it ends. The trim is not searched again. With ``freeze_duty`` set a TRIM write only moves the code.
     - The logic bench's ``trim_write_rerun`` case (``locked`` low and the state CAL through the search, trimq on the written code, each output searched again and within one step of 50 %, the trip codes unchanged, ``locked`` high again after it, and no search with ``freeze_duty`` set) and ``mode_freeze_trim``.

Review of the design with tracking, the watchdog and N = 10
-----------------------------------------------------------

The design at commit 74880aa was reviewed by reading its new cells, logic, loop deck and logs and by rerunning its whole CI (L1 to L7, with the plan's answers M1 to M5). The rows below are the ones built so far. The others stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1, M1
     - The phase trim stepped backward where its large bits carry: 127 to 128 by 0.17 to 0.25° as drawn and 0.38° with the wire loads doubled (ff, 3.75 GHz), and 63 to 64 by 0.21 to 0.27°, because bit 7 was worth 1 to 2 % less than bits 0 to 6 together. The seeds' phase trip codes lie around 128, and the mismatch bench's straight line over two codes had no carry in it.
     - costs margin
     - Bits 4 to 7 sit behind local drivers and have 17, 34, 68 and 136 load fins, so that every carry from bit 4 up moves by about one code less 17 times the share that every driven bit loses alike. Matched segments the size of bit 6 were not used, because they keep the carry from 63 to 64 at every segment (M1). The blocks bench reads both sides of every carry into bits 4 to 7, and 191 to 192, at both frequencies and prints the smallest signed step. Its buffer deck runs at a 2 ps step, because the 4 ps step put up to 0.2° of integration error on a code's phase at ff and turned the carry from 127 to 128 backward on its own (Design failures, Output buffers, trim, detector and comparator). The mismatch bench reads both sides of any carry that a seed's two trip codes straddle, and tracking's emulation follows the detector's curve through every code read.
     - ``trim_carry_step`` and ``trim_carry_step_wire2x`` on ``blocks`` (above zero): 0.135° at ff and 0.136° with the wire loads doubled at worst (3.125 GHz), every carry into bits 4 to 7 and from 191 to 192 at least that far forward, in the CI run on a clean clone of commit 6024e6b (schematic). The largest-step and reach rows still hold, at 0.248° (ss, wire loads doubled) and 12.36° (ff, wire loads doubled) at worst.
   * - L3, M3
     - The model-agreement figure carried the loop run's start. At ss the run-in's edges moved 2.9, 0.7 and 0.3 ps from cycle to cycle, and after the step's overshoot they drifted from 5.2 to 1.0 ps over the last 25 cycles, so the row read 17.4 % of its 20 %. A model fed a start 0.1 % off would replay a 10 to 13 ps excursion with its own error.
     - blocks a row
     - Every run from the snapshot restarts the ring about 1 % slow for 2.5 ns, which moves the first cycle by 1 to 3 ps whatever the start, so the run-in is six cycles and its last three are judged. Short runs of the run-in alone set vstart, at most three, with the model's slope for the first step and secant steps after it. The model takes the state that the run-in's last four edges measure (phase, frequency and the filter's split) and carries it through the step. The row stays at 20 % and the step at 25 ps, and every model parameter still comes from the block benches of the same corner.
     - ``model_agreement`` and its twin: 3.84 % at ss (17.38 % before), 9.44 % at worst (ff), in the CI run on a clean clone of commit dbd51e0 against commit 74880aa on the same host, and 6.83 % at worst (ff) in the CI run on a clean clone of commit 7e502a4, where the run-in moved at most 0.12 to 0.27 ps a cycle over its last three cycles at every corner and wire load. The loop bench prints ``lead_move_ps``, ``lead_frequency_ppm``, ``lead_residual_ps``, ``start_probes`` and ``vstart_shift_mv``.
   * - L4
     - The start-up time read 7.62 ns from the blocks bench's 10 ns run and 8.24 ns from a 14 ns run of the same deck at tt, because each period was compared with the run's own last periods while the I0 gate and vring still settled.
     - costs margin
     - A start is now the first full-swing edge from which every period lies within 10 % of the ring's own period at the deck's band and held control voltage, read from the band table. The figure is the same for every run long enough to hold it (8.24 ns at tt from 10 to 20 ns). The same figure at ss is 10.16 ns, over the project's own 10 ns row, so the start-up rows stand on the pending list. The tail, kick, trim and path-delay decks were read again with later windows, and what moved is listed.
     - ``startup`` and its twin (pending), the run-time note's table of figures against run length, and the pending list's ``window_dependent_figures``.
   * - L5
     - The crossing corners described the design before the duty sensing, the logic's new order and the threshold DAC.
     - blocks the release
     - Every block's shortest bench ran again at the four crossings on the circuits of commit ad4b178. Three rows of 64 failed: the start from the supply ramp at ss and −40 °C is not steady within 11.5 ns (8.63 ns before the drift design), and the tail bench's fixed 400 Ω load reads 11.6 and 10.5 dB at ff_hot_low and ss_fast_passives. The tail row is now read into the running ring as well (``tail_ring``), where it is met at all four crossings from 28.15 dB.
     - The crossings note from ``make crossings`` (development runs, schematic). The cold start and the fixed-load rows are on the pending list.
   * - L6, M4, M5
     - The whole CI took 196 CPU-minutes on one host against 170, with the loop bench 87 of them, and the ff loop run did 7.2 Newton iterations a time point against 4.7 at tt with 530 rejected points.
     - fails in use
     - The N = 10 and N = 12 runs are two benches, ``loop_n10`` and ``loop``, each with its own time-out, so they run side by side. The settled start's short runs added 22 CPU-minutes. At ff the dummy restoring stages and the duty sensing stages, which drive almost nothing, switch rail to rail inside one 5 ps step; they now end in a buffer's 13-fin gates and carry 2 fF, which cut the ff stepped run's rejected points from 639 to 58 and its CPU by about half, for 0.02 mW. The settled start stops early once its run-in has no drift left. No unstepped twin run was added. The benches are budgeted again in the run-time note.
     - ``.ci/run`` under ``/usr/bin/time`` on clean clones: 212.5 CPU-minutes for commit 74880aa and 262.6 for commit dbd51e0 on a loaded host, then 150.7 CPU-minutes in 1 h 18 min on two cores (``taskset``) for commit 7e502a4, within 170 and CI's two hours. The N = 12 loop, blocks and mismatch benches are still over their budgets a run at some corners (pending list), with the run-time note's deck-by-deck tables of the loop runs and the budgets shared again.
   * - L7
     - An integrator still had to guess at ten points of the datasheet.
     - costs integration
     - The datasheet states each once: the watchdog's alarm time in ring cycles, tracking next to wide and backward trim steps, thr outside tracking and at reset, the DAC's settling at a decision, the move's place in a round, the latency of a cleared freeze and STATUS 0xA4, STATUS and the falling edge of locked in a TRIM rerun, the time-out after a calibration started off frequency, the threshold's reach of 32 and 31 codes, and the pins' frequency before locked rises.
     - The datasheet's integration and calibration sections. Development runs of the logic bench gave the move's place, the reach and the thr cases. The held-out integration bench was not run again.
   * - Held band
     - A band picked at −40 °C, held at 125 °C, read 54.0° (ss) and 51.2° (ff, passives +20 %) at 0.735 V.
     - fails a row
     - C2 at 180 fF, and 6 fF on divclk for the ff loop run.
     - The crossings' ``held_margin`` row.
