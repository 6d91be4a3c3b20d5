# Simulation run time

Every figure here is CPU time of ngspice 45 on one thread, of Icarus with cocotb for the logic, and of the OpenROAD flow with every child for `flow`, as the benches print it in their `cpu_*_s` figures, counted deck by deck by the run class in `quadrant/run.py`. A figure from a CI run was taken with every core busy. The same decks cost up to a third more from one CI run to the next on this host, because its rate per Newton iteration moves with the load: the loop run at tt did the same 130442 iterations in 294 s of analysis in the CI run on commit ad35f2c and in 342 s in the run on commit 4f1a281. So a cut is judged on the work it removes (time points, decisions, router iterations), and a whole run on two clean clones of this session on the same host.

Every limit inside a bench is a count: plateaus, holds and run lengths in simulated time, decisions in the comparator search, cycles in the logic bench. signoff's own `minutes` on each bench is the only time guard.

## Whole CI run

We ran `.ci/run` under `/usr/bin/time` on clean clones with an empty HOME, one after another on the same 8-core host in the same session: commit ad35f2c, the signed-off design, then commit 4f1a281 with every cut below, then commit 969ba6a, where two of the blocks bench's cuts were undone because they moved its figures. Each ended SIGNOFF PASS with exit 0, every row met and all four planted faults caught.

| | Commit ad35f2c | Commit 4f1a281 | Commit 969ba6a |
|---|---|---|---|
| CPU, user and system | 159.4 CPU-minutes (9425.0 s and 137.9 s) | 129.6 CPU-minutes (7689.7 s and 88.7 s) | 138.2 CPU-minutes (8196.3 s and 97.6 s) |
| Wall time on 8 cores | 34 min 10 s | 25 min 33 s | 25 min 39 s |
| Rows, faults | 46 of 46, 4 of 4 | 48 of 48, 4 of 4 | 48 of 48, 4 of 4 |

The run on commit 969ba6a took 0.867 of the run on commit ad35f2c (138.2 against 159.4 CPU-minutes), within the 140 that the plan leaves for today's rows inside its 170, though the next run of the same code was not (below). Its loop runs did exactly the iterations of the runs on commit ad35f2c in 7 % more CPU, so at the first run's rate it would have taken about 129 CPU-minutes. The margin to 140 is under 2 CPU-minutes at the rate of that run. On a 2-core machine of this rate the whole run would take about 70 minutes.

A last run on a clean clone of commit ba88241, the same code as commit 969ba6a with the notes and the pending list, ended SIGNOFF PASS with exit 0, every figure the same as in the run on commit 969ba6a to its last printed digit, and took 148.3 CPU-minutes (8803.7 s and 95.7 s, 27 min 19 s on 8 cores), over the 140. Its loop runs did the same iterations as in the run on commit ad35f2c in 15 % more CPU (3096 against 2691 CPU-s), so the host ran slower through the session, and whether the whole run meets 140 is set by the host's rate as much as by the decks. We then ran commit ad35f2c once more on a clean clone, right after: 204.3 CPU-minutes (40 min 58 s on 8 cores), so the commit after the cuts took 0.726 of the commit before at the same hour's rate. The whole-run row stays in `signoff/pending`.

| Part | ad35f2c | 4f1a281 | 969ba6a | d4a54f9 |
|---|---|---|---|---|
| `blocks`, six runs | 23.8 | 23.9 | 27.9 | 24.8 |
| `tuning`, one run at tt | none | 0.9 | 1.0 | 0.9 |
| `loop`, six runs | 44.9 | 46.0 | 48.2 | 47.8 |
| `mismatch`, six runs | 40.8 | 39.6 | 42.6 | 40.4 |
| `flow`, one run | 11.3 | 7.0 | 8.1 | 7.5 |
| Fault reruns: blocks three times and once (ad35f2c) or tuning twice (after), and the flow once | 35.9 | 9.7 | 7.9 | 8.8 |
| `logic` and its fault's rerun, set-up, netlists and tests | about 2.6 | about 2.6 | about 2.4 | about 2.2 |
| Whole run (CPU-minutes) | 159.4 | 129.6 | 138.2 | 132.4 |

Most of the saving is in the faults and the flow. The band-weights and filter faults reran the whole blocks bench four times (23.2 CPU-minutes). They now rerun the tuning bench, which holds only the blocks bench's band table, operating point, pump and path decks and gives the same figures to the last digit (overlap 63.4112 % and bandwidth 21.5732 MHz at tt in a development run against the blocks bench of the CI run on commit ad35f2c), once each at tt. The flow and its fault rerun took 24.1 CPU-minutes and now take 14.1 in the last run.

### With the duty sensing and the logic's new order

The CI run on a clean clone of commit d4a54f9, which adds the duty sensing (four inverting stages with their filters in `cal_mux`), the logic's order of phase before duty with decision times from the measured settling, the mismatch bench's searches taken again at the applied codes and 1 TΩ from every node of the loop deck to ground, ended SIGNOFF PASS with exit 0, 48 of 48 rows and 4 of 4 faults. It took 132.4 CPU-minutes (7853.2 s user and 90.3 s system, 26 min 57 s on 8 cores), within the 140 that the plan leaves for today's rows, with nothing else running on the host. Commit ad35f2c, the signed-off design before the cuts, run on a clean clone right after it on the same host took 161.9 CPU-minutes (9585.1 s and 131.1 s, 31 min 28 s) and ended SIGNOFF PASS, so the design as it stands takes 0.818 of the design before the cuts at the same hour's rate, with the duty sensing's devices in every deck that holds the core. The column d4a54f9 above holds its parts. The loop's ff runs took 647 and 709 CPU-s in their main run against 614 and 600 in the run on commit 969ba6a, and the other loop runs 314 to 410 against 357 to 422. The mismatch bench's oscillator runs took about as long as before (222 to 419 CPU-s against 220 to 441), although the searches are now taken again at the applied codes, with a second check run where that moves a code.

The last CI run, on a clean clone of commit 35da4be (the same benches, decks, circuits and logic as commit d4a54f9, with the notes, the pending list and the committed core figures), ended SIGNOFF PASS with exit 0, 48 of 48 rows and 4 of 4 faults, and took 125.7 CPU-minutes (7452.6 s user and 88.0 s system, 27 min 7 s on 8 cores). Its benches took, in CPU-minutes a run: `blocks` 3.46 to 4.22 (ff the longest), `tuning` 0.99, `loop` 5.09 to 12.84 (ff with the wire loads doubled the longest), `mismatch` 5.05 to 7.80 (ss the longest) and `flow` 6.80, with 7.63 for its fault's rerun. So `blocks` at ff, `loop` at ff and `mismatch` at tt and ss stay over their budgets a run in that run too.

### With tracking, the loop at N = 10 and the reference watchdog

The CI run on a clean clone of commit 7ae7ef4, which adds the threshold DAC and the tracking that searches it, the mismatch bench's readings at every code that tracking visits, the transistor loop at N = 10, the reference watchdog and the bias line with nothing on it, ended SIGNOFF PASS with exit 0, 53 of 53 rows and 4 of 4 faults. It took 178.8 CPU-minutes (10632.9 s user and 97.0 s system, 38 min 41 s on 8 cores), over the plan's 170. Another design's simulations (two ngspice processes) ran on the host through it, and decks that did not change took 10 to 40 % more CPU than in the run on commit 35da4be (`ring_kicks` 26.0 against 35.7 CPU-s at tt, `mismatch_comp` 37.5 against 43.7), so part of the rise is the host's rate. The new work is the loop at N = 10 (154.6 to 288.1 CPU-s a run for its held run) and the mismatch bench's DAC decks (3 to 4 CPU-s a run) and tracking readings, which lengthen one oscillator run a seed by a 2 ns step of the phase code where tracking leaves the calibrated code.

| Part (CPU-minutes) | 35da4be | 7ae7ef4 |
|---|---|---|
| `blocks`, six runs | 22.6 | 29.0 |
| `tuning`, one run at tt | 1.0 | 1.2 |
| `loop`, six runs | 45.5 | 78.6 |
| `mismatch`, six runs | 37.4 | 49.7 |
| `flow`, one run | 6.8 | 8.4 |
| Fault reruns: tuning twice and the flow once | 10.1 | 8.9 |
| `logic` and its fault's rerun, set-up, netlists and tests | about 2.3 | about 3.1 |
| Whole run | 125.7 | 178.8 |

A second run, on a clean clone of commit 3ec8dd6 (the same benches, decks, circuits and logic, with the notes, plots, pending list and the committed core figures from the first), ended SIGNOFF PASS with exit 0, 53 of 53 rows and 4 of 4 faults, every printed figure the same as in the first run to its last digit, and took 168.0 CPU-minutes (9986.1 s user and 95.4 s system, 34 min 46 s on 8 cores), within the 170 by 2 CPU-minutes. The other design's simulations stopped about a third of the way through it. Its parts: `blocks` 26.4 (4.00 to 4.84 a run), `tuning` 1.0, `loop` 73.5 (8.99 to 17.06 a run), `mismatch` 47.3 (6.26 to 9.64 a run), `flow` 7.9 with 6.7 for its fault, the tuning faults 2.2, and about 3.3 for the rest. So the whole run sits at its budget, and the host's rate decides on which side.

In the first run, a run a bench, in CPU-minutes: `blocks` 4.38 to 5.59 (ff with the wire loads doubled the longest), `loop` 9.68 to 18.06 with both ratios (N = 12 alone 7.0 to 13.1, N = 10 alone 2.7 to 4.9), `mismatch` 6.64 to 10.25 (ss the longest) and `flow` 8.42, with 6.60 for its fault's rerun. The whole run and the blocks, loop and mismatch budgets stand on the pending list.

### With a settled start and the loop benches apart

We ran `.ci/run` under `/usr/bin/time` on clean clones with an empty HOME on one 8-core host in one session: commit 74880aa, the design before these changes, then commit dbd51e0, which starts the N = 12 loop run settled (a six-cycle run-in, one to three short runs of it to set vstart, and the model's start fitted on its last four edges), runs N = 10 as a bench of its own (`loop_n10`) and reads the start-up time against the band table's period. Neither run had the host to itself. Beside the run on commit 74880aa ran up to five development simulations of ours. The run on commit dbd51e0 was pinned to six cores with `taskset`, while a second clean clone of the same commit ran pinned to the other two (below) and one development simulation ran beside both. The mismatch bench, which did not change, took 9 % more CPU in the second run, so about a tenth of any rise is the host's rate.

| | Commit 74880aa | Commit dbd51e0 |
|---|---|---|
| CPU, user and system | 212.5 CPU-minutes (12628.4 s and 119.9 s) | 262.6 CPU-minutes (15628.2 s and 125.0 s) |
| Wall time | 47 min 13 s on 8 cores | 64 min 2 s on 6 cores |
| Verdict | SIGNOFF PASS, 53 of 53 rows, 4 of 4 faults | SIGNOFF OPEN, 51 of 53 rows (the start-up rows, listed), 4 of 4 faults |

| Part (CPU-minutes) | 74880aa | dbd51e0 |
|---|---|---|
| `blocks`, six runs | 35.0 | 36.1 |
| `tuning`, one run at tt | 1.1 | 1.5 |
| `loop`, six runs (both ratios before) | 93.0 | 104.0 |
| `loop_n10`, six runs | none | 32.1 |
| `mismatch`, six runs | 59.0 | 64.2 |
| `flow`, one run | 9.8 | 9.8 |
| Fault reruns: tuning twice and the flow once | 10.8 | 10.9 |
| `logic`, set-up, netlists and tests | about 3.8 | about 4.0 |
| Whole run | 212.5 | 262.6 |

The whole run is over the plan's 170 in both, and the change added about 30 CPU-minutes at the same rate. Most of it is the short runs of the run-in: 22.4 CPU-minutes over the six N = 12 runs (91, 216, 142, 70, 367 and 459 CPU-s at tt, tt doubled, ss, ss doubled, ff and ff doubled), of which ff spends 6 to 8 CPU-minutes a run on three short runs that cannot settle its run-in, because its edges carry the time grid's error (below). The two benches each run the bias and tuning decks, about 0.3 CPU-minutes a run more, and the run-in's two extra cycles cost about 0.3. The whole-run row stands on the pending list again.

A clean clone of the same commit ran beside it on two cores (`taskset -c 6,7`), and its end was not recorded. At 262 CPU-minutes a two-core machine would need over two hours.

### With the ff stages' load, on two cores

We ran `.ci/run` under `/usr/bin/time` on a clean clone of commit 7e502a4 with an empty HOME, pinned to two cores with `taskset -c 0,1`, the design of commit dbd51e0 with the dummy restoring stages ending in a buffer's 13-fin gates and 2 fF on the duty sensing stage (commit e7792a2), and the settled start's stop when no drift is left (commit 992b294). Up to four development simulations of ours ran on the other six cores beside it. It ended SIGNOFF OPEN with exit 0, 51 of 53 rows (the start-up rows at ss, listed) and 4 of 4 faults, and took 150.7 CPU-minutes (8943.3 s user and 98.1 s system) in 1 h 18 min 0 s on the two cores, within the plan's 170 CPU-minutes and CI's two hours. The commit before the change was not run again in this session, so the ratio to it on the same host is not measured. On this host the earlier runs had every core busy, which cost each deck more CPU than here: the loop's stepped run at ss did 28504 time points with one rejected in 339 CPU-s, against 28505 with one rejected in 496 CPU-s in the run on commit dbd51e0.

| Part (CPU-minutes) | dbd51e0, six loaded cores | 7e502a4, two cores |
|---|---|---|
| `blocks`, six runs | 36.1 | 24.3 (3.62 to 4.67 a run, ff the longest) |
| `tuning`, one run at tt | 1.5 | 0.8 |
| `loop`, six runs | 104.0 | 50.4 (6.09 to 10.86 a run, ff the longest) |
| `loop_n10`, six runs | 32.1 | 16.9 (2.24 to 3.22 a run) |
| `mismatch`, six runs | 64.2 | 41.3 (5.26 to 9.47 a run, ss the longest) |
| `flow`, one run | 9.8 | 6.7 |
| Fault reruns: tuning twice and the flow once | 10.9 | 7.6 |
| `logic`, set-up, netlists and tests | about 4.0 | about 2.6 |
| Whole run | 262.6 | 150.7 |

The N = 12 loop runs, in CPU-s and their own counts:

| Corner | Start decks | Run-in runs (count) | Stepped run | Run-in, largest move | Model agreement | Time points (rejected) |
|---|---|---|---|---|---|---|
| tt | 38 | 43 (1) | 392 | 0.21 ps | 4.05 % | 29840 (1) |
| tt, wire loads doubled | 31 | 126 (3) | 342 | 0.12 ps | 2.91 % | 31167 (1) |
| ss | 31 | 94 (2) | 339 | 0.17 ps | 3.85 % | 28504 (1) |
| ss, wire loads doubled | 28 | 38 (1) | 288 | 0.20 ps | 4.20 % | 28506 (1) |
| ff | 39 | 167 (3) | 427 | 0.27 ps | 6.83 % | 29958 (58) |
| ff, wire loads doubled | 28 | 144 (3) | 340 | 0.20 ps | 6.29 % | 30607 (49) |

Every run-in now moves under 0.3 ps a cycle over its last three cycles. Against the plan's budgets a run, the N = 12 bench is still over its 8 CPU-minutes at tt (8.15), tt with the wire loads doubled (8.58), ff (10.86) and ff with the wire loads doubled (8.77), the mismatch bench over its 5 at every corner but ff with the wire loads doubled (5.26 to 9.47), and the blocks bench over its 4 at tt (4.05), ss (4.12) and ff (4.67). The N = 10 bench, the flow and the logic are within theirs. These stand on the pending list.

### With the drift design and the trim's driven bits

We ran `.ci/run` under `/usr/bin/time` on clean clones with an empty HOME, one after the other in one session. The first was commit 06d0049, pinned to two cores with `taskset -c 0,1`: the drift design (commit cf3a14f), thr back to 32 after a TRIM rerun (commit b4f2b64), the trim's driven bits with the buffer deck at a 2 ps step and the mismatch bench's reads across straddled carries (commit ad4b178), and the crossings' new row, which CI does not run. Two simulations of a development study ran beside it for its first 25 minutes and up to four of our development runs later. It ended SIGNOFF FAIL with exit 1 after 1 h 58 min 51 s and 232.1 CPU-minutes (13812.7 s user and 113.5 s system), with 55 of 57 rows met and 4 of 4 faults caught. The lock and model-agreement rows gave no value at ff, where the N = 12 stepped run stopped on its time step 36.4 ns in (Design failures, The ff loop run stopped on its time step again after the trim's driven bits). The second was commit 6024e6b, which gives the loop deck 10 GΩ from every node instead of 100 GΩ, on all eight cores with nothing else on the host: it ended SIGNOFF PASS with exit 0, 57 of 57 rows and 4 of 4 faults, and took 223.1 CPU-minutes (13275.2 s user and 109.3 s system) in 35 min 54 s. Run eight at a time, the decks cost about as much as the two-core run's did beside other simulations.

| Part (CPU-minutes) | 7e502a4, two cores | 06d0049, two cores | 6024e6b, eight cores |
|---|---|---|---|
| `blocks`, six runs | 24.3 | 53.4 (7.5 to 10.4 a run, tt the longest) | 50.5 (7.7 to 9.0 a run) |
| `tuning`, one run at tt | 0.8 | 1.5 | 1.2 |
| `loop`, six runs | 50.4 | 51.9 for five runs (8.2 to 13.6 a run), ff stopped | 62.9 (8.4 to 12.8 a run, ff the longest) |
| `loop_n10`, six runs | 16.9 | 27.5 (3.7 to 5.4 a run) | 22.4 (3.2 to 4.4 a run) |
| `mismatch`, six runs | 41.3 | 64.7 (9.5 to 13.4 a run, ss the longest) | 63.9 (9.5 to 12.8 a run, ss the longest) |
| `flow`, one run | 6.7 | 10.2 | 8.6 |
| Fault reruns, `logic`, set-up, netlists, tests and the stopped ff run | about 10.2 | about 22.9 | about 13.6 |
| Whole run | 150.7 | 232.1 | 223.1 |

The flow and the N = 10 bench did the same work in the run on commit 06d0049 as in the one on commit 7e502a4, apart from one ring_point deck a run, and took 52 and 63 % more CPU, so much of the rise is the host's rate with the other simulations beside it. What the changes add, in development runs on one host:

- The buffer deck at 2 ps took 296 CPU-s at tt against 180 at 4 ps on the same drive, and the two decks are about half of a blocks run. At 4 ps the carry from 127 to 128 read backward at ff with the wire loads doubled, and 3 ps still put up to 0.08° on a code at tt.
- The drift decks, the ring's tuning at the other temperature ends, take 40 to 104 CPU-s a blocks run.
- The mismatch bench reads both codes of every carry that a seed's trip codes straddle, which makes a seed's verifying run 7 to 15 ns long at tt.

Both runs are over the plan's 170 CPU-minutes, and on two cores with other simulations beside it the first came within 69 s of CI's two hours even with its ff loop run stopped early. The whole run therefore stands on the pending list. The next cut has been measured but is not in the design: four periods a code instead of six in the buffer deck at 2 ps took 215, 201 and 242 CPU-s against 296, 295 and 282 at tt, ss and ff, with every code within 0.036° and every carry step within 0.005° of the six-period reading and the detector's figures unchanged (development runs, schematic). That is about 8 CPU-minutes over the six blocks runs.

A last run on a clean clone of commit da62a0c, the benches of commit 6024e6b with the notes, plots, pending list and committed core figures, on eight cores with an empty HOME, ended SIGNOFF PASS with exit 0, 57 of 57 rows and 4 of 4 faults, and took 222.0 CPU-minutes (13214.5 s user and 106.0 s system) in 36 min 29 s: `blocks` 48.3, `tuning` 1.1, `loop` 64.3, `loop_n10` 25.5, `mismatch` 62.2 and `flow` 8.1 CPU-minutes.

### With C2 at 180 fF, and back

We ran `.ci/run` under `/usr/bin/time` on clean clones with an empty HOME on eight cores while the filter's C2 was at 180 fF (Design failures, Lock across temperature):

- Commit a590897 was stopped by hand after about an hour. Up to eight crossing and development runs shared the host with it, and its blocks runs at tt and ff ended with no figures.
- Commit d570831, with the crossing runs held stopped until its faults, ended SIGNOFF FAIL with exit 1 in 37 min 16 s and 223.8 CPU-minutes (13311.2 s user and 115.0 s system). 55 of 57 items and 4 of 4 faults passed. The stepped N = 12 run at ff stopped on its time step, so the lock and model-agreement rows got no value there.
- Commits 1005298 and 4190380 were stopped by hand once their ff loop run had stopped on its time step.

| Part (CPU-minutes) | d570831 |
|---|---|
| `blocks`, six runs | 49.7 (7.4 to 8.9 a run) |
| `tuning`, one run at tt | 1.1 |
| `loop`, five runs | 48.9 (8.4 to 12.2 a run), ff stopped |
| `loop_n10`, six runs | 22.3 (3.4 to 4.1 a run) |
| `mismatch`, six runs | 63.7 (9.7 to 12.1 a run, ss the longest) |
| `flow`, one run | 8.2 |
| Fault reruns, `logic`, set-up, netlists, tests and the stopped ff run | about 29.9 |
| Whole run | 223.8 |

The filter went back to 250 fF, with every bench as in commit da62a0c. The run on a clean clone of commit b0b635c, alone on the host, ended SIGNOFF PASS with exit 0, 57 of 57 rows and 4 of 4 faults, in 33 min 32 s and 208.5 CPU-minutes (12407.4 s user and 103.3 s system): `blocks` 48.3 (7.1 to 8.9 a run), `tuning` 1.0, `loop` 58.2 (7.6 to 11.1 a run), `loop_n10` 21.3, `mismatch` 59.6 (8.6 to 12.6 a run) and `flow` 8.0 CPU-minutes, and about 12.1 for the fault reruns, `logic`, the set-up and the tests. That is still over the plan's 170.

`make -j6 crossings` with the new `held_margin` block and the ss_hot_high corner took 11296 CPU-seconds of ngspice over the five crossings (crossings note), beside the CI runs above, and the held_margin runs alone took 181 to 329 CPU-seconds a corner.

### With C2 at 180 fF and the divider clock's load

C2 went to 180 fF again, with 6 fF on divclk so that the ff loop run keeps its Newton iterates (Design failures, The ff stops were Newton iterates that ran away in the divider). The run on a clean clone of commit 4a2c11d, alone on the host on eight cores with an empty HOME, ended SIGNOFF PASS with exit 0, 57 of 57 rows and 4 of 4 faults, in 33 min 37 s and 211.9 CPU-minutes (12601.4 s user and 113.2 s system). Each bench's CPU is the sum of its runs' `cpu_total_s`.

| Bench | CPU-minutes |
|---|---|
| `blocks`, six runs | 46.9 (7.1 to 8.6 a run) |
| `tuning`, one run at tt | 1.2 |
| `loop`, six runs | 60.5 (8.1 to 13.1 a run, ff the longest) |
| `loop_n10`, six runs | 22.9 (3.4 to 4.3 a run) |
| `mismatch`, six runs | 59.8 (8.9 to 11.5 a run, ss the longest) |
| `flow`, one run | 8.1 |
| Fault reruns, `logic`, set-up, netlists and tests | about 12.5 |
| Whole run | 211.9 |

The N = 12 stepped run at ff took 149,035 Newton iterations with 17 rejected time points, and 146,585 with 18 with the wire loads doubled. That is still over the plan's 170.

The run on a clean clone of commit 59cfae7, the same design and benches with the documents, core figures and plots of the run above, ended SIGNOFF PASS with exit 0, 57 of 57 rows and 4 of 4 faults, and every figure in its `values.csv` equal to the run above. It took 220.6 CPU-minutes (13121.5 s user and 112.1 s system) in 35 min 4 s, alone on the host: `blocks` 49.0, `tuning` 1.3, `loop` 63.2, `loop_n10` 23.9, `mismatch` 61.8 and `flow` 7.9 CPU-minutes.

The last run, on a clean clone of commit 7cabbcc (the run-time note and pending list of the run above added), ended SIGNOFF PASS with exit 0, 57 of 57 rows and 4 of 4 faults, every figure in its `values.csv` again equal, and took 243.3 CPU-minutes (14480.9 s user and 117.2 s system) in 38 min 17 s, alone on the host: `blocks` 53.2, `tuning` 1.1, `loop` 71.5, `loop_n10` 26.2, `mismatch` 69.5 and `flow` 9.0 CPU-minutes. The same code thus cost 211.9 to 243.3 CPU-minutes in three runs on this host, 15 % apart, and every one is over the plan's 170.

`make -j3 crossings` on the circuits of commit 3a8c9bd, with ss_hot_high's nine blocks run by the same command four at a time beside it, took 7936 CPU-seconds of ngspice over the five crossings (crossings note). Development runs of the blocks and loop benches shared the host for its first 15 minutes.

## Loop runs deck by deck, before and after the settled start

CPU-s a run and the N = 12 stepped run's own counts, in the CI runs on clean clones of commits 74880aa (before) and dbd51e0 (after) above. Before, the `loop` column holds the start decks and the stepped run together.

| Corner | Before: `loop` N = 12 | Before: `loop` N = 10 | After: start decks | After: run-in runs (count) | After: stepped run | After: `loop_n10` bench | Iterations before → after | Time points (rejected) before → after |
|---|---|---|---|---|---|---|---|---|
| tt | 608 | 261 | 52 | 91 (1) | 593 | 351 | 135179 → 141577 | 28516 (2) → 29844 (2) |
| tt, wire loads doubled | 487 | 242 | 73 | 216 (3) | 648 | 290 | 137394 → 143217 | 29840 (1) → 31168 (1) |
| ss | 510 | 250 | 43 | 142 (2) | 496 | 292 | 114308 → 119924 | 27177 (1) → 28505 (1) |
| ss, wire loads doubled | 423 | 215 | 49 | 70 (1) | 540 | 265 | 112533 → 117951 | 27179 (1) → 28507 (1) |
| ff | 818 | 375 | 110 | 367 (3) | 1062 | 386 | 218168 → 237573 | 30178 (530) → 31837 (639) |
| ff, wire loads doubled | 942 | 267 | 99 | 459 (3) | 987 | 340 | 254271 → 257633 | 31788 (837) → 32990 (794) |

The stepped run is two reference cycles longer (1328 more time points at every corner). ff still does 7.5 Newton iterations a time point against 4.7 at tt.

The cause at ff was traced in development runs of a 4 ns slice of the ff run, by ranking every saved node by how far it missed a straight line through the two points before each cut step, and then holding blocks one at a time. Seven stages drive little more than their own drains: the last inverter of the dummy restoring stages on ph3, ph5 and ph7, and the inverting stage of each of the four duty-sensing cells, which drives only its 20 kΩ filter. At ff and −40 °C they swing rail to rail in about 4 ps, inside one 5 ps step, and overshoot both rails by about 35 mV, so Newton runs out of its iterations and the step is cut to an eighth on the ring edge that drives them. ff at 25 °C rejected 2 points and tt at −40 °C 3, against 20 at ff in the same slice. Removing both groups brought the slice to 4469 iterations and 3 rejected points (tt 4112 and 2).

| 4 ns slice, development runs | Iterations | Rejected |
|---|---|---|
| tt | 4112 | 2 |
| ff | 6763 | 20 |
| ff, band switches, comparator clock or phase detector held | 5910 to 6612 | 14 to 19 |
| ff, dummies' last inverter removed | 5998 | 16 |
| ff, sensing inverters removed | 5626 | 12 |
| ff, both removed | 4469 | 3 |
| ff, both loaded as a buffer's restoring stage is (13-fin gates on the dummies, 2 fF on the sensing stage) | 4580 | 2 |

With that load the whole ff loop bench did 159694 iterations over 28713 points with 68 rejected at N = 12, against 218168, 30178 and 530, and its N = 12 decks took 696 CPU-s against 860 (development runs of the design before the settled start). The load is in the design from commit e7792a2. The added gates dissipate 0.018 to 0.020 mW, and the 2 fF moves the blocks bench's detector gain at ff from 7.965 to 7.278 mV/° (pending list). Rerun from one start state at 2.5 ps steps, the N = 10 lock error at ff moves by only 0.01 ps with the load (1.613 against 1.602 ps), while at 5 ps the mean edge error reads about 4 ps where 2.5 ps gives −0.8 ps, so the ff edge errors still carry the 5 ps grid's own error.

With the load in place the ff run-in settles. Development runs of commit 992b294, with up to five of our simulations on the host, gave at N = 12:

| Corner | Run-in, largest move | Short runs | Model agreement | Stepped run (CPU-s) | Whole bench (CPU-s) | Time points (rejected) |
|---|---|---|---|---|---|---|
| tt, wire loads doubled | 0.12 ps | 3 | 2.91 % | 432 | 629 | 31167 (1) |
| ff | 0.27 ps | 3 | 6.83 % | 538 | 796 | 29958 (58) |
| ff, wire loads doubled | 0.20 ps | 3 | 6.29 % | 517 | 766 | 30607 (49) |

The ff stepped run cost about half of its 1062 and 987 CPU-s in the CI run on commit dbd51e0. The N = 10 bench took 215 and 205 CPU-s at ff as drawn and with the wire loads doubled, with 19 and 13 rejected points, and read lock errors of 5.23 and 6.11 ps. The mismatch bench at ff with the wire loads doubled and at ss read the same I/Q error at ss (1.22°) and 0.80° at ff with the wire loads doubled, with the calibrated duty at 49.81 % there.

The settled start also stops now when the run-in's last moves centre within 0.1 ps of zero, because no start voltage can then take more than 0.1 ps off its largest move. None of the runs above stopped that way.

## Budgets a run, from the measured runs

The plan's 170 CPU-minutes on the CI host are shared again from the run on commit dbd51e0, with room kept for the work still to come: the drift decks (about 0.7 to 1.9 CPU-minutes a blocks run in development runs), the trim's carries and the comparator's room (mismatch and blocks decks), and Qb's own phase search (mismatch bench). Measured figures carry the load of that run.

| Bench | Runs | Measured a run, dbd51e0 | Measured a run, 7e502a4 | Budget a run | Budget, all runs |
|---|---|---|---|---|---|
| `blocks`, with the drift decks to come | 6 | 5.6 to 7.0 | 3.6 to 4.7 | 4.5 | 27 |
| `tuning` and its two faults | 3 | 1.2 to 1.5 | 0.7 to 0.8 | 1 | 3 |
| `loop`, N = 12 | 6 | 11.3 to 26.2 | 6.1 to 10.9 | 8 | 48 |
| `loop_n10` | 6 | 4.4 to 6.4 | 2.2 to 3.2 | 4 | 24 |
| `mismatch`, with the carries, the room and Qb's search to come | 6 | 8.8 to 13.2 | 5.3 to 9.5 | 6 | 36 |
| `flow` and its fault | 2 | 9.8 and 8.6 | 6.7 and 6.2 | 7 | 14 |
| `logic`, its fault, set-up, netlists and tests | 1 | about 4 | about 2.6 | 4 | 4 |
| Reserve | | | | | 14 |
| Whole run | | 262.6 | 150.7 | | 170 |

In the run on commit dbd51e0 every bench but the flow's was over this share. In the run on commit 7e502a4 on two cores the whole run is inside it with 19 CPU-minutes to spare, the blocks bench at ff (4.67), the N = 12 loop at tt and ff, as drawn and with the wire loads doubled (8.15 to 10.86), and the mismatch bench at tt and at ss as drawn and doubled (7.06 to 9.47) are still over their share a run, and the three benches total 116.0 CPU-minutes against their 111.

## Budgets a run

| Bench | Budget a run (plan, Verification) | ad35f2c | 969ba6a | d4a54f9 | Status |
|---|---|---|---|---|---|
| `blocks` | 4 | 3.72 to 4.36 (ff the longest) | 4.20 to 5.05 (ff the longest) | 3.78 to 4.64 (ff the longest) | missed, listed in `signoff/pending` |
| `loop`, N = 12 | 8 | 5.05 to 11.40 (ff with the wire loads doubled the longest) | 6.25 to 10.71 (ff the longest) | 5.52 to 12.12 (ff with the wire loads doubled the longest) | missed, listed |
| `mismatch` | 5 | 5.28 to 8.69 (ss with the wire loads doubled the longest) | 5.58 to 8.88 (ss the longest) | 5.45 to 8.38 (ss the longest) | missed, listed |
| `flow` | 8 | 11.34, and 12.75 for its fault | 8.15, and 5.93 for its fault (6.99 and 7.31 in the run on commit 4f1a281) | 7.48, and 6.87 for its fault | met in the last run |
| `logic` | 2 | about 0.4 | about 0.4 (24.3 CPU-s in a development run) | about 0.4 (24.1 CPU-s in a development run) | met |
| `tuning` | none of its own | none | 0.99 | 0.90 | |

The benches' decks did less work after the cuts, but the host ran slower in the last run, so the per-run figures of that run are not below those of the first. Counted in work, the comparator decks took 81 decisions a run instead of 144, the flow's detailed router four iterations instead of six, and the blocks bench's start-up and path-delay decks 4 and 7 ns instead of 10 ns. The loop and the seeds' oscillator runs, which are most of the loop and mismatch benches, did exactly the work they did before.

## Loop at both ratios

The loop bench now closes the transistor loop at N = 10 as well, held in lock for 16 reference cycles from a start in lock, with no step, ahead of the N = 12 run. The bias and tuning decks serve both ratios, and each ratio runs its own operating-point, pump and start decks. The bench prints the decks of the N = 10 run under their own names (`cpu_ring_point_n10_s`, `cpu_pump_n10_s`, `cpu_loop_n10_s`). These are development runs on this host while other benches ran beside them, with the loop deck's final shunt of 100 GΩ, so they are not CI figures.

| Deck (CPU-s a run) | tt | ss | ff | ff ×2 |
|---|---|---|---|---|
| `bias` | 0.1 | 0.1 | 0.0 | 0.0 |
| `ring_tuning`, both ratios | 10.9 | 14.3 | 15.5 | 19.8 |
| `ring_point` at N = 10 | 4.4 | 4.4 | 5.2 | 5.3 |
| `pump` at N = 10 | 1.7 | 0.4 | 0.4 | 0.4 |
| `loop` at N = 10: the start decks and the held run | 204.1 | 161.5 | 279.2 | 276.6 |
| N = 10 run (budget 300) | 210.2 | 166.3 | 284.8 | 282.3 |
| `ring_point` at N = 12 | 5.1 | 4.4 | 7.2 | 8.1 |
| `pump` at N = 12 | 0.4 | 0.5 | 0.4 | 0.9 |
| `loop` at N = 12: the start decks and the stepped run | 512.8 | 444.8 | 738.4 | 889.5 |
| N = 12 run with the shared decks (budget 480) | 529.3 | 464.1 | 761.6 | 918.4 |
| **total** | 739.5 | 630.4 | 1046.4 | 1200.6 |

The N = 10 run took 2.8 to 4.8 CPU-minutes against its budget of 5, with ff the longest, as drawn and with the wire loads doubled (×2). The N = 12 run took 7.7 to 15.3, against 5.5 to 12.1 CPU-minutes a run in the CI run on commit d4a54f9 and 6.9 at ss for the bench before the change in a development run on the same host the same day. Its decks differ only in the bias line and the shunt, which add no work (below), so it stays over its budget of 8 at tt and ff, and in `signoff/pending`. ss and tt with the wire loads doubled were not run with the final deck. The host's rate moved within the day: the stepped run at tt did 135179 Newton iterations in 474 s of analysis with the 100 GΩ shunt and 135175 in 382 s with 1 TΩ an hour earlier, so the shunt adds no work and the per-run figures above carry the host's load.

## What was cut

- Faults: the tuning bench above. Its overlap and bandwidth rows stand at tt only, because `band_overlap`, `bandwidth` and their twins judge every corner on the blocks bench.
- Flow: one free site of padding on each side of every cell, clock nets from M2, no routing above M5, and M2 derated to 0.8 in global routing, so that the detailed router's first pass leaves 364 violations instead of 636 and it ends in four iterations instead of six (the last a cheap pass on the guides instead of a costly pass on stubborn tiles). The metrics and IR-drop reports, which no row reads, are not made. The routed design is a different one, so every flow figure moved (below).
- Mismatch: each seed's comparator search runs in one ngspice process, over ±24 mV in the same 0.1875 mV cells, with the second order started from the negative of the first order's trip. Every trip of the CI run on commit ad35f2c lay within 15 mV, and the second order's within one cell of that start. The search ends in the same cell as before, so every trip and code is the same.
- Blocks: the tuning, operating-point and trim decks reuse the I0-gate start that the first of them found, and fall back to the search when it misses its 0.1 mV. In every run of the CI run on commit ad35f2c each of them after the first had needed exactly one short run, which is the first nanosecond of the deck itself. The latched start-up run is 4 ns instead of 10 (every run of the CI run on commit ad35f2c gave the same start time from 3 ns), and the path-delay deck reads one reference cycle after 3 ns instead of 10 ns of run.
- Loop: the runs after the start run keep only the 13 vectors that the bench reads instead of 1446, which saves memory and no CPU, and the deck prints ngspice's accepted and rejected time points.

Tried and undone, each in `doc/failures.md`: shorter band plateaus and trim pull windows, and shorter detector holds in the blocks bench (they moved the trim step at ff with the wire loads doubled from 0.351 to 0.308° or 0.364°); warm starts and shorter holds in the mismatch bench (the rows read the runs' own settling, and the calibrated duty at ff is 0.009 % inside its limit); KLU, a coarser time grid and one reference pulse train in the loop (KLU stopped the ff run, and the grid moved the feedback edges by 1 to 2.5 ps). The loop's tolerances do not set its cost: `vntol` ten times larger gave 0.7 % fewer iterations, and `reltol` 2e-3 gave more.

## Why the loop costs half again at ff

The loop run at ff does as many time points as at tt (29176 against 28522 accepted, 27500 of them set by the 5 ps maximum step), but 6.4 Newton iterations a point against 4.6 (186156 against 130442 iterations) and about 50 rejected points in 20 ns against one. Each rejection cuts the step to an eighth, and they fall on edges that repeat with the 3.75 GHz ring cycle, not on the reference source's edges. An iteration costs the same at both corners (3.4 to 3.5 ms in slices run side by side), 93 % of it in device evaluation and 5 % in factoring and solving. The N = 12 run needs its run-in, about 70 ns of settling and the 16 measured cycles, about 135 ns at 50 steps a cycle, so at this host's rate the ff run stays near 10 CPU-minutes.

## Same figures

Every figure of the loop, mismatch and logic benches in the run on commit 969ba6a equals that of the run on commit ad35f2c to its last printed digit, at every corner and wire load (25, 502 and 45 figures a run). In the blocks bench only the PFD delay moved, by 0.0002 to 0.105 ps, because the path-delay deck reads an earlier reference cycle, and with it the phase margin by 0.0003° and the pump's jitter share by 0.000003 ps, at tt, and at tt and ss with the wire loads doubled. The flow's figures moved with the routed design: setup slack 0.4944 to 0.4366 ns, hold slack 0.0195 to 0.0180 ns (fast corner), slow-corner hold 0.0638 to 0.0617 ns, fast-corner setup 0.9300 to 0.9215 ns, area 312.68 to 314.13 µm², cells 2585 to 2594 and power 0.3056 to 0.3074 mW. The routed wire is 7792 µm against 7131 µm, and hold repair put in 146 buffers against 139 (development runs). The planted hold fault fails `hold_slack` as before.

## Figures against run length

A figure read from a run must not move with the run's length. The start-up figure did: the test of steadiness took its reference from the last four rises of the run, while after a supply ramp the I0 gate and vring settle for more than 10 ns (at tt the period is 285 ps at 10 ns and 274.6 ps at 20 ns). The start-up time is now the first full-swing rise at a restoring stage's output from which every later period lies within 10 % of the period that the band table gives for the deck's band and the control voltage that preset holds (read between 1.5 and 2.5 ns), with at least four such periods. The ramp run lasts 11.5 ns, so that it holds a start at the row's 10 ns, and the latched run 3 ns.

The start-up deck at tt, ramp and latched start, at several lengths (development runs of branch startup-length, schematic, in ns). "Before" is the old reference from the run's last rises, "after" the band table's period (276.1 ps). A dash is a run too short to hold the figure, which reads nan.

| Run length | 6 | 8 | 10 | 11.5 | 14 | 20 |
|---|---|---|---|---|---|---|
| Ramp start, before | 5.024 | 6.632 | 7.622 | 7.933 | 8.238 | 8.238 |
| Ramp start, after | – | – | 8.238 | 8.238 | 8.238 | 8.238 |

| Run length | 3 | 4 | 6 | 10 |
|---|---|---|---|---|
| Latched start, before and after | 0.603 | 0.603 | 0.603 | 0.603 |

At each corner, the bench's lengths against a long run (development runs, schematic, in ns; ×2: wire loads doubled). Every start reads the same rise at every length that holds it. The deck's own period at 20 ns (274.6, 274.7 and 271.1 ps at tt, ss and ff) lies 0.04 to 0.54 % below the band table's, and gives the same rises.

| Corner | Ramp, before, 10 ns | Ramp, before, 20 ns | Ramp, after, 11.5 ns | Ramp, after, 20 ns | Latched, before, 4 ns | Latched, after, 3 and 10 ns |
|---|---|---|---|---|---|---|
| tt | 7.622 | 8.238 | 8.238 | 8.238 | 0.603 | 0.603 |
| ss | 7.622 | 10.163 | 10.163 | 10.163 | 0.677 | 0.677 |
| ff | 6.514 | 6.514 | 6.514 | 6.514 | 0.563 | 0.563 |
| tt ×2 | 7.567 | 8.163 | 8.163 | 8.163 | 0.790 | 0.790 |
| ss ×2 | 7.618 | 10.169 | 10.169 | 10.169 | 0.744 | 0.744 |
| ff ×2 | 6.472 | 6.472 | 6.472 | 6.472 | 0.572 | 0.572 |

So the start-up row, at most 10 ns, is missed at ss as drawn and with the wire loads doubled (design failures note, Split tail). The two runs cost 10.8 CPU-s at tt against 10.2 for the runs of 10 and 4 ns, and 63.8 against 62.0 over the six corners and loads in the same development runs (14.5 ns of simulated time against 14). The blocks bench at tt gave every figure of the bench on the commit before it to the last printed digit, except `startup_ramp_ns` and `startup_ns` (7.62218 to 8.23817 ns).

We checked the other decks that were cut for CPU the same way, at tt, once at the bench's length and once with the measured window later or the run longer (development runs of branch startup-length, schematic). The resolution is the last digit that the datasheet prints for the row's figure (three significant figures). `tail_noise` and `tail_ac` are small-signal analyses with no run length, and `outbuf_trim`, a cell bench outside CI, was not run.

| Deck | Figure (row) | Bench | Window later or run longer | Move | CPU-s, bench against later |
|---|---|---|---|---|---|
| `tail_rejection` | tail rejection, dB (at least 23) | 37.03 | 37.34 with the tone's half period from 6 ns, 37.74 over a whole period from 3 ns | +0.31, +0.72 | 22.3 against 29.9 and 44.1 |
| `ring_kicks` | integrated jitter at the worse ratio, N = 12, ps (at most 5) | 1.812 | 1.816 with the kicks 2 ns later | +0.004 (+0.021 at N = 10, which the row does not read) | 30.2 against 34.1 |
| `ring_kicks` | ISF rms, rad/fC, and ring phase noise at 1 MHz | 0.01469, −85.58 dBc | 0.01458, −85.56 dBc | −0.8 %, +0.02 dB | |
| `osc_trim` | trim pull at 3.75 and 3.125 GHz, ppm (at most 1000) | 8.75, 6.09 | 1.21, −4.10 with each window 2 ns later | −7.5, −10.2 | 22.8 against 29.8 |
| `osc_trim` | ring frequency at 3.75 and 3.125 GHz, vring and the recorded drive | | | 0.2 and 9.7 ppm, under 0.02 mV, under 0.004° | |
| `buffers` | largest trim step at 3.75 and 3.125 GHz, ° (at most 0.5) | 0.254, 0.165 | 0.219, 0.178 with each code held 10 periods instead of 6 | −0.035, +0.013 | 129.9 against 165.2 |
| `buffers` | trim reach, ° (at least 8) | 16.32, 13.62 | 16.36, 13.57 | +0.04, −0.05 | |
| `buffers` | detector gain, mV/°, and ripple, ° (at most 0.1) | 7.32, 0.0128 | 6.91, 0.0135 with holds of 20 and 16 ns | −5.7 %, +0.0007 | |
| `path_delay` | divider and PFD delays, ps | 40.509, 45.52 | 40.509, 45.65 over 14 ns, 40.509, 45.72 one reference cycle later | 0, +0.20 | 8.2 against 17.0 |
| `path_delay` | phase margin, ° (at least 55), and bandwidth, MHz (18 to 22) | 63.646, 21.573 | 63.646, 21.573 | under 0.001 | |

The kick and path-delay decks hold their rows' figures. Three do not, and were not mended, because each needs a longer run or a new reading of every trim figure:

- Tail rejection. The tail current still moves by 0.2 µA in the nanosecond after the window opens, a nanosecond after preset is released, and by about 0.1 µA over tens of nanoseconds, as large as the tone that 5 mV at 20 MHz puts on it (0.1 µA), so the fit over half a period carries the drift. On one 53 ns run, windows from 9 and 15.5 ns read 37.52 dB and from 28 ns 36.69 dB. The figure is resolved to about ±0.5 dB, 14 dB inside its limit.
- Trim pull. Each window holds about six periods, and the before-and-after mean cancels only a linear drift, so the pull is resolved to about 10 ppm, 1 % of its limit.
- Trim step. Every code's phase moves by up to ±0.06° when its read window moves by four periods, with no sign pattern along the codes, as the interpolation error of the 4 ps time grid predicts (design failures note, Trim steps read high at ss). The largest step moved from the 127 to 128 carry (0.254°) to the 63 to 64 carry (0.219°). The same error reaches 0.37° at ff and 3.75 GHz. The detector's gain moves with its holds through the settling fit, as the failures note records for shorter holds.

## Deck by deck

CPU-s a run in the CI run on a clean clone of commit ad35f2c, then in the CI run on a clean clone of commit 969ba6a (×2: wire loads doubled). The `logic` deck of the blocks bench is the logic's lock time on Icarus.

**blocks** (CPU-s a run, before → after)

| Deck | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| `bias` | 0.1 → 0.1 | 0.0 → 0.1 | 0.1 → 0.1 | 0.0 → 0.1 | 0.0 → 0.0 | 0.0 → 0.0 |
| `ring_tuning` | 36.7 → 32.7 | 30.4 → 36.3 | 34.8 → 31.8 | 29.1 → 31.6 | 44.3 → 43.4 | 35.3 → 42.9 |
| `osc_trim` | 19.6 → 21.4 | 21.4 → 23.6 | 19.9 → 20.1 | 19.3 → 24.2 | 22.0 → 22.6 | 20.9 → 29.2 |
| `buffers` | 72.1 → 85.6 | 72.4 → 98.0 | 70.9 → 77.0 | 69.7 → 93.8 | 77.3 → 84.9 | 76.5 → 102.4 |
| `tail_rejection` | 19.8 → 23.8 | 19.0 → 25.6 | 18.7 → 20.4 | 18.4 → 24.2 | 22.3 → 29.6 | 22.7 → 30.4 |
| `ring_startup` | 11.6 → 9.3 | 12.0 → 13.7 | 10.9 → 8.0 | 11.3 → 9.3 | 13.7 → 11.9 | 13.5 → 11.0 |
| `pump` | 0.4 → 0.7 | 0.4 → 0.5 | 0.4 → 0.4 | 0.4 → 0.4 | 0.4 → 0.4 | 0.4 → 0.4 |
| `path_delay` | 9.2 → 13.6 | 9.3 → 7.9 | 9.1 → 6.9 | 9.9 → 8.2 | 8.9 → 7.4 | 9.6 → 7.4 |
| `tail_noise` | 0.4 → 1.1 | 0.4 → 0.5 | 0.3 → 0.4 | 0.5 → 0.8 | 0.5 → 0.5 | 0.7 → 0.6 |
| `logic` | 3.7 → 6.1 | 3.6 → 5.3 | 3.4 → 4.3 | 3.6 → 4.7 | 3.4 → 4.5 | 4.4 → 4.3 |
| `reference_supply` | 3.5 → 6.1 | 3.4 → 5.0 | 3.4 → 4.4 | 3.5 → 4.4 | 3.4 → 3.9 | 3.6 → 4.3 |
| `feedback_supply` | 8.7 → 17.4 | 8.7 → 9.9 | 8.6 → 12.2 | 8.4 → 10.9 | 8.7 → 10.5 | 9.4 → 11.6 |
| `buffer_supply` | 2.9 → 4.1 | 2.9 → 3.9 | 2.8 → 3.6 | 2.9 → 3.4 | 2.9 → 4.3 | 3.3 → 3.4 |
| `tail_ac` | 0.7 → 0.8 | 0.7 → 0.8 | 0.5 → 0.5 | 0.6 → 0.7 | 0.7 → 1.1 | 0.7 → 0.8 |
| `ring_kicks` | 25.9 → 33.9 | 26.9 → 31.6 | 24.0 → 33.0 | 26.2 → 29.1 | 29.7 → 42.6 | 30.4 → 30.4 |
| `edges` | 12.3 → 13.7 | 12.3 → 16.6 | 12.2 → 22.8 | 13.3 → 14.7 | 12.7 → 14.9 | 13.1 → 12.9 |
| `edges_noise` | 2.8 → 3.0 | 3.0 → 3.2 | 3.1 → 4.0 | 3.8 → 3.3 | 3.0 → 3.0 | 3.5 → 2.8 |
| `ring_noise` | 1.3 → 1.4 | 1.3 → 1.4 | 1.1 → 1.3 | 1.3 → 1.4 | 6.9 → 7.1 | 6.5 → 6.9 |
| `pump_noise` | 1.1 → 1.0 | 0.9 → 1.0 | 0.7 → 0.7 | 1.1 → 1.1 | 1.0 → 1.1 | 0.9 → 1.0 |
| **total** | 232.6 → 275.9 | 229.1 → 284.7 | 224.8 → 251.9 | 223.3 → 266.2 | 261.8 → 293.7 | 255.4 → 302.7 |

**tuning** (CPU-s a run, before → after)

| Deck | tt |
|---|---|
| `bias` | — → 0.0 |
| `ring_tuning` | — → 30.8 |
| `osc_trim` | — → 20.3 |
| `pump` | — → 0.4 |
| `path_delay` | — → 7.9 |
| **total** | — → 59.4 |

**loop** (CPU-s a run, before → after)

| Deck | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| `bias` | 0.1 → 0.1 | 0.0 → 0.1 | 0.1 → 0.1 | 0.1 → 0.1 | 0.0 → 0.1 | 0.0 → 0.0 |
| `ring_tuning` | 13.2 → 12.5 | 10.8 → 14.0 | 16.8 → 15.5 | 9.8 → 11.7 | 14.3 → 21.6 | 13.3 → 16.7 |
| `ring_point` | 7.5 → 4.7 | 5.5 → 5.1 | 6.6 → 4.6 | 5.3 → 5.4 | 5.9 → 6.4 | 6.8 → 5.5 |
| `pump` | 0.4 → 0.3 | 0.4 → 0.4 | 0.5 → 0.4 | 0.4 → 0.5 | 0.4 → 0.4 | 0.4 → 0.4 |
| `loop` | 320.5 → 421.9 | 425.2 → 414.6 | 278.8 → 357.6 | 376.5 → 357.1 | 508.5 → 614.4 | 663.3 → 599.7 |
| **total** | 341.7 → 439.5 | 441.9 → 434.2 | 302.8 → 378.2 | 392.0 → 374.8 | 529.1 → 642.8 | 683.9 → 622.3 |

**mismatch** (CPU-s a run, before → after)

| Deck | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| `delvtrand` | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 |
| `bias` | 0.1 → 0.1 | 0.1 → 0.1 | 0.1 → 0.1 | 0.1 → 0.1 | 0.0 → 0.1 | 0.0 → 0.0 |
| `ring_tuning` | 13.5 → 14.9 | 10.3 → 19.4 | 12.2 → 11.3 | 9.4 → 14.3 | 22.1 → 16.3 | 13.0 → 17.0 |
| `ring_point` | 7.4 → 4.5 | 5.1 → 6.7 | 6.9 → 4.5 | 4.7 → 6.1 | 6.5 → 5.3 | 5.7 → 5.6 |
| `mismatch_ring` | 31.2 → 34.2 | 32.4 → 37.4 | 29.7 → 32.1 | 35.2 → 34.8 | 42.8 → 50.1 | 44.6 → 47.2 |
| `mismatch_osc` | 258.0 → 314.3 | 283.4 → 328.2 | 341.8 → 440.5 | 393.5 → 407.4 | 178.4 → 220.3 | 222.7 → 224.3 |
| `mismatch_comp` | 66.6 → 42.2 | 76.4 → 44.9 | 67.3 → 44.2 | 78.7 → 41.5 | 66.9 → 42.5 | 82.3 → 44.3 |
| **total** | 376.8 → 410.2 | 407.7 → 436.7 | 458.0 → 532.7 | 521.5 → 504.2 | 316.6 → 334.5 | 368.3 → 338.5 |

### Deck by deck with the duty sensing

CPU-s a run in the CI run on a clean clone of commit 969ba6a, then in the CI run on a clean clone of commit d4a54f9 (×2: wire loads doubled).

**blocks** (CPU-s a run, before → after)

| Deck | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| `bias` | 0.1 → 0.0 | 0.1 → 0.0 | 0.1 → 0.1 | 0.1 → 0.0 | 0.0 → 0.1 | 0.0 → 0.0 |
| `ring_tuning` | 32.7 → 30.1 | 36.3 → 28.0 | 31.8 → 28.7 | 31.6 → 25.8 | 43.4 → 45.9 | 42.9 → 33.6 |
| `osc_trim` | 21.4 → 21.9 | 23.6 → 18.9 | 20.1 → 18.6 | 24.2 → 18.3 | 22.6 → 24.3 | 29.2 → 20.6 |
| `buffers` | 85.6 → 83.2 | 98.0 → 77.4 | 77.0 → 80.6 | 93.8 → 82.2 | 84.9 → 92.0 | 102.4 → 96.3 |
| `tail_rejection` | 23.8 → 21.3 | 25.6 → 21.6 | 20.4 → 20.2 | 24.2 → 21.2 | 29.6 → 22.8 | 30.4 → 26.4 |
| `ring_startup` | 9.3 → 8.0 | 13.7 → 10.2 | 8.0 → 7.7 | 9.3 → 8.4 | 11.9 → 9.8 | 11.0 → 11.1 |
| `pump` | 0.7 → 0.4 | 0.5 → 0.3 | 0.4 → 0.4 | 0.4 → 0.4 | 0.4 → 0.4 | 0.4 → 0.5 |
| `path_delay` | 13.6 → 6.4 | 7.9 → 9.5 | 6.9 → 6.5 | 8.2 → 8.5 | 7.4 → 6.7 | 7.4 → 8.0 |
| `tail_noise` | 1.1 → 0.4 | 0.5 → 0.4 | 0.4 → 0.3 | 0.8 → 1.0 | 0.5 → 0.5 | 0.6 → 0.7 |
| `logic` | 6.1 → 2.0 | 5.3 → 2.2 | 4.3 → 3.3 | 4.7 → 2.9 | 4.5 → 2.0 | 4.3 → 2.1 |
| `reference_supply` | 6.1 → 3.4 | 5.0 → 3.9 | 4.4 → 3.4 | 4.4 → 4.1 | 3.9 → 3.6 | 4.3 → 3.9 |
| `feedback_supply` | 17.4 → 8.8 | 9.9 → 10.7 | 12.2 → 8.5 | 10.9 → 12.5 | 10.5 → 9.2 | 11.6 → 9.9 |
| `buffer_supply` | 4.1 → 3.3 | 3.9 → 3.2 | 3.6 → 2.9 | 3.4 → 4.4 | 4.3 → 3.0 | 3.4 → 6.9 |
| `tail_ac` | 0.8 → 0.6 | 0.8 → 0.8 | 0.5 → 0.5 | 0.7 → 0.8 | 1.1 → 0.7 | 0.8 → 0.8 |
| `ring_kicks` | 33.9 → 26.7 | 31.6 → 29.7 | 33.0 → 26.4 | 29.1 → 29.0 | 42.6 → 31.3 | 30.4 → 30.4 |
| `edges` | 13.7 → 12.7 | 16.6 → 15.0 | 22.8 → 13.4 | 14.7 → 13.7 | 14.9 → 15.5 | 12.9 → 12.4 |
| `edges_noise` | 3.0 → 2.7 | 3.2 → 3.4 | 4.0 → 3.1 | 3.3 → 3.7 | 3.0 → 3.0 | 2.8 → 2.7 |
| `ring_noise` | 1.4 → 1.3 | 1.4 → 1.6 | 1.3 → 1.6 | 1.4 → 1.2 | 7.1 → 7.0 | 6.9 → 6.5 |
| `pump_noise` | 1.0 → 1.0 | 1.0 → 1.0 | 0.7 → 0.7 | 1.1 → 1.0 | 1.1 → 1.0 | 1.0 → 1.0 |
| **total** | 275.9 → 234.2 | 284.7 → 237.8 | 251.9 → 226.9 | 266.2 → 239.2 | 293.7 → 278.6 | 302.7 → 273.8 |

**tuning** (CPU-s a run, before → after)

| Deck | tt |
|---|---|
| `bias` | 0.0 → 0.0 |
| `ring_tuning` | 30.8 → 28.2 |
| `osc_trim` | 20.3 → 19.1 |
| `pump` | 0.4 → 0.4 |
| `path_delay` | 7.9 → 6.4 |
| **total** | 59.4 → 54.1 |

**loop** (CPU-s a run, before → after)

| Deck | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| `bias` | 0.1 → 0.0 | 0.1 → 0.1 | 0.1 → 0.1 | 0.1 → 0.1 | 0.1 → 0.0 | 0.0 → 0.0 |
| `ring_tuning` | 12.5 → 10.8 | 14.0 → 13.1 | 15.5 → 11.6 | 11.7 → 10.3 | 21.6 → 14.6 | 16.7 → 13.1 |
| `ring_point` | 4.7 → 4.4 | 5.1 → 5.0 | 4.6 → 4.5 | 5.4 → 4.5 | 6.4 → 5.3 | 5.5 → 4.8 |
| `pump` | 0.3 → 0.4 | 0.4 → 0.4 | 0.4 → 0.4 | 0.5 → 0.5 | 0.4 → 0.3 | 0.4 → 0.5 |
| `loop` | 421.9 → 363.4 | 414.6 → 410.3 | 357.6 → 314.4 | 357.1 → 316.7 | 614.4 → 646.7 | 599.7 → 708.9 |
| **total** | 439.5 → 378.9 | 434.2 → 428.9 | 378.2 → 331.0 | 374.8 → 332.1 | 642.8 → 667.0 | 622.3 → 727.4 |

**mismatch** (CPU-s a run, before → after)

| Deck | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| `delvtrand` | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 | 0.0 → 0.0 |
| `bias` | 0.1 → 0.1 | 0.1 → 0.0 | 0.1 → 0.1 | 0.1 → 0.0 | 0.1 → 0.1 | 0.0 → 0.0 |
| `ring_tuning` | 14.9 → 10.6 | 19.4 → 10.6 | 11.3 → 10.6 | 14.3 → 9.5 | 16.3 → 15.8 | 17.0 → 16.6 |
| `ring_point` | 4.5 → 4.5 | 6.7 → 4.5 | 4.5 → 4.3 | 6.1 → 4.1 | 5.3 → 5.3 | 5.6 → 5.8 |
| `mismatch_ring` | 34.2 → 31.6 | 37.4 → 32.7 | 32.1 → 30.5 | 34.8 → 34.7 | 50.1 → 42.0 | 47.2 → 41.9 |
| `mismatch_osc` | 314.3 → 307.5 | 328.2 → 286.9 | 440.5 → 419.0 | 407.4 → 404.9 | 220.3 → 227.1 | 224.3 → 221.8 |
| `mismatch_comp` | 42.2 → 38.7 | 44.9 → 41.0 | 44.2 → 38.4 | 41.5 → 41.2 | 42.5 → 40.6 | 44.3 → 40.7 |
| **total** | 410.2 → 393.0 | 436.7 → 375.8 | 532.7 → 502.8 | 504.2 → 494.4 | 334.5 → 330.9 | 338.5 → 326.9 |

## Simulator rate

| Deck | Devices | Maximum step | Simulated time per CPU minute (tt, development runs before the split tail) |
|---|---|---|---|
| Tail, ring and restoring stages (`ring_tuning`, `ring_point`, `ring_startup`) | 158 | 4 ps | about 90 ns |
| Tail, ring and the I and Q buffers (`osc_trim`) | 294 | 4 ps | about 60 ns |
| I and Q buffers with the detector, driven by seven harmonics of the recorded ring nodes (`buffers`) | 211 | 4 ps | about 85 ns |
| Whole transistor loop (`loop`) | 474 | 5 ps | about 31 ns |

## Earlier runs, bench by bench at tt

| Bench | CI run on commit f165232, tt | CI run on commit 7817a64, tt | CI run on commit 6c387ba, tt | CI run on commit 7510e4c, tt | CI run on commit 8107083, tt | Worst run in that run | Budget |
|---|---|---|---|---|---|---|---|
| `blocks` (`quadrant/blocks.py`) | 4.2 min | 4.6 min | 5.9 min | 7.5 min | 7.5 min | 8.8 min (ff), 7.1 min (ff, wire loads doubled) | 5 min |
| `loop` (`quadrant/loop.py`) | 9.2 min | 10.2 min | 14.1 min | 11.9 min | 11.6 min | 14.6 min (ff), 13.8 min (ff, wire loads doubled) | 14 min |
| `mismatch` (`quadrant/mismatch.py`) | 4.5 min | 5.1 min | 7.0 min | 9.3 min | 12.3 min | 14.5 min (ss), 12.2 min (ss, wire loads doubled) | 8 min |
| `logic` (`quadrant/logic.py`) | about 0.2 min | the same | the same | the same | about 0.3 min | one run | 3 min |
| `flow` (`quadrant/flow.py`) | none | about 7.1 min (424 CPU-s of the whole bench with every child, `/usr/bin/time`, in a development run on two cores) | 13.2 min (791.6 s, printed by the bench as `cpu_total_s`) | 13.7 min (820.7 s) | 20.1 min (1206.4 s) | one run | 10 min |

The duty calibration came in before the run on commit 8107083. The mismatch bench's first run of each seed holds a duty step for 4 ns and a phase step for 2 ns after its 6 ns start (12 ns against 8 ns, scaled by rscale · cscale), and three seeds at ss needed a second check run, so the bench took 12.3 CPU-minutes at tt and 14.5 at ss against 9.3 and 10.9. The logic grew by the duty search (2585 cells against 2091), and the flow took 20.1 CPU-minutes against 13.7, most of it in detailed routing. The loop and blocks benches took about as long as before, with the loop at ff 14.6 CPU-minutes against 15.3.

A larger time step was tried for the mismatch bench's oscillator deck in a development run at ss (all eight seeds, schematic): a 6 ps step instead of 4 ps took the deck from 668 to 500 CPU-s, but moved the worst I/Q error from 1.02° to 1.59°, so the 4 ps step stays.

The run on commit 6c387ba was made on a slower machine than the two before it. Its loop and mismatch decks are the same as in the run on commit 7817a64, and they took 35 to 38 % more CPU (loop at tt 847 s against 612 s). Every budget is missed in that run, and the misses stand in `signoff/pending`. The `blocks` bench lost about a tenth of its decks' work before that run, all of it without changing what is measured but for the tail's tone fit:

- each oscillator deck starts the search for its I0 gate's initial value from the last deck's answer, which takes 11 short runs of 1 ns instead of 18;
- `ring_tuning` stops at the end of its eighth plateau instead of one dwell later;
- the tail rejection is fitted over half a period of the 20 MHz tone (about a hundred ring periods) instead of a whole one, which halves the `tail_rejection` deck (31.3 against 31.1 dB at ss);
- the tail's `.noise` runs once a ratio.

In development runs at ff on this machine these took the bench from 429 to 401 CPU-s under the same load.

The trim driver (two inverters on bits 6 and 7 in every output buffer) and the benches' 1 kOhm trim sources made every deck with a buffer slower, and `blocks` at ff runs over its budget: 5.49 and 5.62 CPU-minutes as drawn and with the wire loads doubled. A first driver on bits 4 to 7 cost more still (the ff run took 5.7 to 7.0 CPU-minutes in development runs); halving it and cutting the detector's holds in the buffer run from 20 and 16 ns to 16 and 12 ns did not bring ff under 5. The overrun stands in `signoff/pending`. The decks to trim next are `buffers` (73 CPU-s at ff in a development run), `ring_tuning` (53) and `tail_rejection` (50).

The loop bench was cut before the run on commit 7510e4c. Every run from the snapshot had put 11 to 19 mV on vctrl within 50 ps of its start under uic, so the feedback edges ran about 20 ps early for the first cycles, as large a disturbance as the step itself. Two runs of 0.25 ns from the snapshot now measure that kick and the later runs start vctrl lower by it, so the edges before the step stay within 2.4 ps at tt and 6 ps at ss and ff. With a clean lead-in the step is 25 ps after four cycles instead of 50 ps after six, and it settles within 2 ps in 64 to 77 ns instead of 106 to 144 ns, so a main run is about 137 ns instead of 179 to 217 ns. The model agreement row still resolves the model's error at that step: 3.3 to 10 % of the step against the row's 20 % (5.5 % at worst with the 50 ps step). The lock rows read the end of the step's slow tail more than before (1.4 to 5.2 ps against 0.7 to 4.7 ps), far inside their 20 ps. Counted in ngspice's iterations, which do not depend on the machine, the six main runs took 0.88 million against 1.26 million in the run on commit 1064a8d, 30 % fewer.

`loop` now runs after the step until the model of that corner's own loop has brought the step within 2 ps (about 128, 144 and 106 ns at tt, ss and ff) instead of a fixed 170 ns, which took the ff run from 14.0 to 9.0 CPU-minutes in a development run before the trim drivers, and to 12.4 and 13.0 in this CI run with them.

CPU seconds of the decks of each bench at tt in the CI run on commit f165232 (the machine loaded by the other benches of that run):

| blocks | s | mismatch | s |
|---|---|---|---|
| `ring_tuning`, three runs with their 1 ns start runs | 36.4 | `ring_tuning` and `ring_point` for the operating point | 18.6 |
| `osc_trim` | 20.4 | `mismatch_ring`, eight seeds with their start runs | 34.8 |
| `buffers`, two runs | 66.1 | `mismatch_osc`, sixteen runs | 151.4 |
| `tail_rejection` | 39.3 | `mismatch_comp`, 144 single decisions | 65.6 |
| `ring_startup`, two runs of 10 ns | 12.6 | `delvtrand` and `bias` | 0.1 |
| `path_delay`, `pump`, `tail_noise`, `bias` | 12.1 | | |
| supply jitter: `reference_supply`, `feedback_supply`, `buffer_supply`, `tail_ac` | 16.7 | | |
| jitter: `ring_kicks`, `edges`, `edges_noise`, `ring_noise`, `pump_noise` | 47.3 | | |
| logic lock time (cocotb, two start cases) | 2.4 | | |
| total | 253.3 | total | 270.4 |

The whole transistor loop stays inside the 30 minutes a corner that the specification allows for one closed-loop run, so the two-run form (a behavioural settling run and ten cycles on transistors) is not used.

## Earlier whole runs

The whole of `.ci/run` on a clean clone of commit 8107083 with an empty HOME took 46 minutes 12 seconds on 8 cores and 247 CPU-minutes (14670 s user and 136 s system, `/usr/bin/time`), with SIGNOFF PASS and exit 0, over the budget of 210. The four planted faults took 789 s of its wall time, and all four were caught.

| Part | CPU-minutes in that run | In the run on commit 7510e4c |
|---|---|---|
| `blocks`, six runs | 43.9 | 45.6 |
| `loop`, six runs | 68.7 | 71.2 |
| `mismatch`, six runs | 67.9 | 54.5 |
| `flow`, one run | 20.1 | 13.7 |
| the faults' reruns, `logic`, the set-up and the tests | about 46.2 | about 46.6 |
| Whole run | 246.8 | 231.6 |

The mismatch bench and the flow took 19.8 CPU-minutes more, for the duty calibration. On a 2-core machine of this rate the run would take about 247 / 2 = 124 minutes, over CI's limit of two hours.

The run on a clean clone of commit 7510e4c before it:

The whole of `.ci/run` on a clean clone of commit 7510e4c with an empty HOME took 49 minutes 0 seconds on 8 cores and 232 CPU-minutes (13776 s user and 121 s system, `/usr/bin/time`), with SIGNOFF OPEN and exit 0, over the budget of 210. The four planted faults took 917 s of its wall time, and all four were caught.

| Part | CPU-minutes in that run | In the run on commit 6c387ba |
|---|---|---|
| `blocks`, six runs | 45.6 | 38.4 |
| `loop`, six runs | 71.2 | 95.9 |
| `mismatch`, six runs | 54.5 | 46.8 |
| `flow`, one run | 13.7 | 13.2 |
| the faults' reruns, `logic`, the set-up and the tests | about 46.6 | about 34.8 |
| Whole run | 231.6 | 229.1 |

The loop's share fell by a quarter, and the blocks and mismatch decks, which did not change but for the comparator's swap gates, took 19 and 16 % more CPU than in the run on commit 6c387ba, so the host was slower again. On a 2-core machine of this rate the run would take about 232 / 2 = 116 minutes and the waits on the longest runs, close to CI's limit of two hours.

The run on a clean clone of commit 6c387ba before it:

The whole of `.ci/run` on a clean clone of commit 6c387ba with an empty HOME took 46 minutes 26 seconds on 8 cores and 229 CPU-minutes (13653 s user and 93 s system, `/usr/bin/time`), with SIGNOFF OPEN and exit 0, over the budget of 210. The four planted faults took 680 s of its wall time, and all four were caught.

| Part | CPU-minutes in that run |
|---|---|
| `blocks`, six runs | 38.4 |
| `loop`, six runs | 95.9 |
| `mismatch`, six runs | 46.8 |
| `flow`, one run | 13.2 |
| the faults' reruns (four `blocks`, one `logic`, one `flow`), `logic`, the set-up and the tests | about 34.8 |
| Whole run | 229.1 |

On a 2-core machine of this rate the run would take about 229 / 2 = 115 minutes and the waits on the longest runs, close to CI's limit of two hours, so the loop runs, which take two fifths of it, come first in the budget work.

The run on a clean clone of commit 447e1f3, where the benches moved into their own modules with no deck changed, printed every figure of every bench as the run on commit 6c387ba did, to the last digit. It took 55 minutes 45 seconds and 262 CPU-minutes (15597 s user and 122 s system), with three development benches at tt running beside it for its first 20 minutes, so its CPU figures are higher than that run's and are not taken as the design's (`blocks` 48.5, `loop` 101.5, `mismatch` 53.9 and `flow` 15.4 CPU-minutes).

The run on a clean clone of commit 1064a8d, with nothing else on the machine, printed the same figures again and took 54 minutes 21 seconds and 282 CPU-minutes (16772 s user and 128 s system): `blocks` 55.0, `loop` 107.3, `mismatch` 59.3 and `flow` 16.6 CPU-minutes, and `loop` at tt 1179 s against 847 s in the run on commit 6c387ba. The same decks therefore vary by up to two fifths from run to run on this machine, and every budget is missed in all three runs.

The run on commit 7817a64 before it:

The whole of `.ci/run` on a clean clone of commit 7817a64 with an empty HOME took 35 minutes 20 seconds on 8 cores and 163.8 CPU-minutes (9726 s user and 102 s system, `/usr/bin/time`), with SIGNOFF OPEN and exit 0: the Python environment, the netlists and the tests, then the 20 bench runs of the specification rows (six `blocks`, six `loop`, six `mismatch`, one `logic`, one `flow`), then the four planted faults, which took 674 s of the run's wall time. The whole run stays inside its budget of 210 CPU-minutes. A run on a 2-core machine, where each bench has a core to itself, would take about 164 / 2 = 82 minutes plus the waits on the longest runs.

| Part | CPU-minutes in that run |
|---|---|
| `blocks`, six runs | 29.9 |
| `loop`, six runs | 64.4 |
| `mismatch`, six runs | 31.9 |
| `flow` and its fault, `logic`, the other faults (four `blocks` runs and one `logic` run), the set-up and the tests | about 37.7 |
| Whole run | 163.8 |

The bench figures above are ngspice's own CPU seconds as each bench prints them. An earlier CI run on a clean clone of commit 7edcc60 (the same circuits with the loop bench's bias line at 20 fF and the band-weights fault not yet redrawn) failed: the ff loop run stopped on its time step at ibias, and the fault's patch no longer applied to the redrawn band capacitor.

The crossing corners are a make target outside CI. `make -j3 crossings` ran every block's shortest deck at the four crossings in 76.5 CPU-minutes (4592 CPU-seconds of ngspice), beside the CI run of commit f165232. The tail and output-buffer rows were run again on the circuits of commit 7817a64, and the crossing note's table counts 4623 CPU-seconds for the whole set as it stands.
