# Simulation run time

Every figure here is CPU time of ngspice 45 on one thread, measured on this project's 8-core machine while other runs shared it, so a figure can be 10 to 20 % above what an idle machine gives.

## Simulator rate

| Deck | Devices | Maximum step | Simulated time per CPU minute |
|---|---|---|---|
| Ring alone, ideal current into vring (`vco_tuning`) | 80 | 4 ps | about 190 ns |
| Oscillator with tail, buffers, pump and div2 (`osc_tuning`) | 315 | 4 ps | about 21 ns |
| Whole transistor loop (`loop`) | 469 | 5 ps | about 34 ns |

The loop deck is faster per device than the oscillator deck because most of its time is spent in lock, where the dividers and the PFD switch once a reference cycle and the step control takes longer steps between ring edges. The rates set the benches' lengths: tuning plateaus of 5 ns, trim runs of 6 ns and a loop run of 520 ns.

## Bench CPU time at tt

| Bench | Measured | Budget |
|---|---|---|
| `blocks` | 11.0 min (CI run, every core busy), 9.1 min (development run, machine half loaded) | 6 min |
| `loop` | 22.5 min (CI run, every core busy), 19.2 min (development run, machine half loaded) | 15 min |

`blocks` is above its budget because it carries runs that were budgeted elsewhere (the pump current at both ratios, the loop path delays, the tail noise), and the oscillator deck holds every block that loads the ring. `loop` measures the eight bands again before it closes the loop, because benches share no results.

The transistor loop passes its 15-minute budget. It stays inside the 30 minutes a corner that the specification allows for one closed-loop run in transistors, so the whole loop is still simulated in transistors at every corner and no run is shortened below settling. If a later block pushes it past 30 minutes, the loop bench will split into the two runs that the specification allows:

- a settling run with the oscillator and dividers behavioural, fitted at that corner to the tuning table and the path delays that `blocks` measures, and every other block in transistors,
- ten reference cycles on transistors alone, started in lock from the settled run's band, vctrl and phase, which must show the right divider count and a pump correction of the right sign.

## Whole CI run

The whole of `.ci/run` on a clean clone with an empty HOME took 46 minutes on 8 cores: about 1 minute for the Python environment, the netlists and the tests, 33 minutes for the specification rows (12 bench runs side by side) and 10 minutes for the planted fault (the block bench at three corners). This is inside the 120 minutes that CI allows, and above the 30 minutes that the project aims at.
