# Simulation run time

Every figure here is CPU time of ngspice 45 on one thread (and of Icarus with cocotb for the logic), as the benches print it in their `cpu_*_s` figures. A figure from a CI run was taken with every core busy, which costs up to half again over a run alone.

Every limit inside a bench is a count: plateaus, holds and run lengths in simulated time, cycles in the logic bench. signoff's own `minutes` on each bench is the only time guard.

## Simulator rate

| Deck | Devices | Maximum step | Simulated time per CPU minute (tt, development runs before the split tail) |
|---|---|---|---|
| Tail, ring and restoring stages (`ring_tuning`, `ring_point`, `ring_startup`) | 158 | 4 ps | about 90 ns |
| Tail, ring and the I and Q buffers (`osc_trim`) | 294 | 4 ps | about 60 ns |
| I and Q buffers with the detector, driven by seven harmonics of the recorded ring nodes (`buffers`) | 211 | 4 ps | about 85 ns |
| Whole transistor loop (`loop`) | 474 | 5 ps | about 31 ns |

## Bench CPU time at tt

| Bench | CI run on commit 8a94483, tt | CI run on commit f165232, tt | Worst corner in that run | Budget |
|---|---|---|---|---|
| `blocks` | 2.8 min | 4.2 min | 4.9 min (ff) | 5 min |
| `loop` | 8.3 min | 9.2 min | 14.0 min (ff) | 14 min |
| `mismatch` | none | 4.5 min | 5.4 min (ss) | 8 min |
| `logic` | about 0.2 min (13 CPU-seconds in a development run; the bench prints cycles, not CPU) | the same | one run | 3 min |

`blocks` grew by the supply-jitter decks (17 s at tt), the jitter estimate (47 s) and the short runs that start the tail's filtered I0 gate at its operating point. The ff run sits 0.1 min under its budget. `loop` at ff took 14.0 CPU-minutes against 9.5 in the earlier run: the ring's restoring stages are four times wider and the PFD's drivers are skewed, and the ff run now takes smaller time steps. It has no margin left, and a lighter deck for ff is the next step if the design grows.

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

The whole of `.ci/run` on a clean clone of commit f165232 with an empty HOME took 35 minutes 11 seconds on 8 cores and 139.7 CPU-minutes (8330 s user and 50 s system, `/usr/bin/time`), with SIGNOFF OPEN and exit 0: the Python environment, the netlists and the tests, then the 19 bench runs of the specification rows (six `blocks`, six `loop`, six `mismatch`, one `logic`), then the three planted faults, which took 625 s of the run's wall time. The crossing target ran on the same machine beside the second half of that run, so the machine was busier than in a CI run alone.

| Part | CPU-minutes in that run |
|---|---|
| `blocks`, six runs | 25.7 |
| `loop`, six runs | 65.0 |
| `mismatch`, six runs | 27.0 |
| `logic`, the faults (four `blocks` runs and one `logic` run), the set-up and the tests | about 22 |
| Whole run | 139.7 |

A second run of `.ci/run` on a clean clone of commit 99bf02d (the same circuits and benches, with the decks' wall-clock limit removed) took 34 minutes 48 seconds and 137.7 CPU-minutes (8212 s user and 51 s system), SIGNOFF OPEN and exit 0, with the same figures. Three other simulations ran beside it for most of its length, and there `blocks` at ff took 5.3 CPU-minutes, over its budget of 5, and `loop` at ff 13.3. `blocks` at ff has no margin on a loaded machine, and its decks are the next to trim.

The budget for the whole run is 210 CPU-minutes with every bench of the specification in it. The flow (10 CPU-minutes, and 10 again for its fault) is not built yet, which leaves about 50 CPU-minutes of margin when it comes.

The crossing corners are a make target outside CI. `make -j3 crossings` ran every block's shortest deck at the four crossings in 76.5 CPU-minutes (4592 CPU-seconds of ngspice), beside the CI run above.
