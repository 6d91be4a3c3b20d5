# Simulation run time

Every figure here is CPU time of ngspice 45 on one thread (and of Icarus with cocotb for the logic), as the benches print it in their `cpu_*_s` figures. A figure from a CI run was taken with every core busy, which costs up to half again over a run alone.

Every limit inside a bench is a count: plateaus, holds and run lengths in simulated time, cycles in the logic bench. signoff's own `minutes` on each bench is the only time guard.

## Simulator rate

| Deck | Devices | Maximum step | Simulated time per CPU minute (tt, development run) |
|---|---|---|---|
| Tail, ring and restoring stages (`ring_tuning`, `ring_point`, `ring_startup`) | 153 | 4 ps | about 90 ns |
| Tail, ring and the I and Q buffers (`osc_trim`) | 289 | 4 ps | about 60 ns |
| I and Q buffers with the detector, driven by seven harmonics of the recorded ring nodes (`buffers`) | 211 | 4 ps | about 85 ns |
| Whole transistor loop (`loop`) | 469 | 5 ps | about 31 ns |

## Bench CPU time at tt

| Bench | Before (CI run of the first loop) | CI run on commit 8a94483, tt | Worst corner in that run | Budget |
|---|---|---|---|---|
| `blocks` | 11.0 min | 2.8 min | 3.1 min (ff) | 5 min |
| `loop` | 22.5 min | 8.3 min | 9.5 min (ff) | 14 min |
| `logic` | none | about 0.2 min (13 CPU-seconds in a development run; the bench prints cycles, not CPU) | one run | 3 min |

`blocks` was cut by taking each figure from the smallest deck that loads its block with the next stage. The tuning table comes from the tail and ring with their restoring stages, the band stepped mid-run (three runs of 14.7 ns against eight runs of 15 ns of the whole oscillator). The trim steps and the detector come from the I and Q buffers driven by the ring's own waveform, recorded in the one run that also gives the ring pull (one run at each frequency, six ring periods a code, against 25 runs of the oscillator). The pump current comes from operating points.

`loop` no longer measures the eight-band table. It finds its band from one run at mid-window, and its control voltage from two plateaus of that band. It starts from a snapshot of the running oscillator and dividers with the filter, tail and pump at their operating points, so a lead-in of six reference cycles is enough before the 50 ps step. The run then lasts 170 ns, the settling of the slowest closed-loop pole at ss, plus the 16 measured cycles, about 243 ns of simulated time.

Breakdown of tt development runs alone on the machine, CPU seconds (the buffer bench was lengthened afterwards to six ring periods a code and 36 ns of detector holds, which brought `blocks` to 171 s):

| blocks | s | loop | s |
|---|---|---|---|
| `ring_tuning`, three runs | 29 | `ring_tuning`, one run | 9 |
| `osc_trim` | 16 | `ring_point` | 4 |
| `buffers`, two runs | 32 | `pump` | 0.2 |
| `tail_rejection` | 34 | `loop`, two short start runs and the closed loop | 503 |
| `ring_startup`, two runs | 6 | | |
| `path_delay`, `pump`, `tail_noise` | 10 | | |
| logic lock time (cocotb, two start cases) | 5 | | |
| total | 132 | total | 517 |

The whole transistor loop stays well inside the 30 minutes a corner that the specification allows for one closed-loop run, so the two-run form (a behavioural settling run and ten cycles on transistors) is not used.

## Whole CI run

The whole of `.ci/run` on a clean clone of commit 8a94483 with an empty HOME took 16 minutes 45 seconds on 8 cores and 77.9 CPU-minutes (4650 s user and 22 s system, `/usr/bin/time`): the Python environment, the netlists and the tests, then the 13 bench runs of the specification rows (six `blocks`, six `loop`, one `logic`), then the three planted faults (`band_weights_swapped` reruns `blocks` at three corners, `filter_c2_large` at tt, `integrator_ignores_swap` reruns `logic`), which took 297 s of the run's wall time. The run used about 4.6 cores on average, so the machine was not full, and a loaded run will cost more a bench.

| Part | CPU-minutes in that run |
|---|---|
| `blocks`, six runs | 16.7 |
| `loop`, six runs | 49.8 |
| `logic` and the faults (four `blocks` runs and one `logic` run) | about 11.5 |
| Whole run | 77.9 |

The budget for the whole run is 210 CPU-minutes with every bench of the specification in it. The mismatch bench (six runs of at most 8) and the flow (10, and 10 again for its fault) are not built yet, which leaves about 60 CPU-minutes of margin when they come.
