# Simulation run time

Every figure here is CPU time of ngspice 45 on one thread (and of Icarus with cocotb for the logic), as the benches print it in their `cpu_*_s` figures, counted deck by deck by the run class in `quadrant/run.py`. A figure from a CI run was taken with every core busy, which costs up to half again over a run alone.

Every limit inside a bench is a count: plateaus, holds and run lengths in simulated time, cycles in the logic bench. signoff's own `minutes` on each bench is the only time guard.

## Simulator rate

| Deck | Devices | Maximum step | Simulated time per CPU minute (tt, development runs before the split tail) |
|---|---|---|---|
| Tail, ring and restoring stages (`ring_tuning`, `ring_point`, `ring_startup`) | 158 | 4 ps | about 90 ns |
| Tail, ring and the I and Q buffers (`osc_trim`) | 294 | 4 ps | about 60 ns |
| I and Q buffers with the detector, driven by seven harmonics of the recorded ring nodes (`buffers`) | 211 | 4 ps | about 85 ns |
| Whole transistor loop (`loop`) | 474 | 5 ps | about 31 ns |

## Bench CPU time at tt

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

## Whole CI run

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
