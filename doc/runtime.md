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

| Bench | Measured | Plan's budget |
|---|---|---|
| `blocks` | BLOCKS_TT | 6 min |
| `loop` | LOOP_TT | 15 min |

`blocks` is above its budget because it carries runs that the plan put elsewhere (the pump current at both ratios, the loop path delays, the tail noise), and the oscillator deck holds every block that loads the ring. `loop` measures the eight bands again before it closes the loop, because benches share no results.

The transistor loop stays inside 30 minutes a corner, so the two-run form (a behavioural settling run and ten reference cycles on transistors) is not needed.

## Whole CI run

CI_TIME
