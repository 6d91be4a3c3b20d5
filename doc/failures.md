# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic simulations at the corner named.

## Dividers

- **No operating point with the TSPC dividers.** The dynamic nodes of div2 and div56 have no DC path, so ngspice stopped with "timestep too small" while looking for one. Benches that hold the dividers ramp the supply from zero, or start under `uic`, and every transient then runs from a power-up state.
- **Early stop at ff and 2 GHz.** With a 10 ps maximum step, the trapezoidal integration stopped at about 2.3 ns. The step is capped at 4 ps, and the divider bench checks that each run reaches its end time.
- **Case loop in the control language.** `let v = (a, b)` does not make a vector in ngspice, which broke the bench's loop over cases. The cases are held in list variables instead.

## Charge pump, PFD and tail

- **Up/down mismatch of −17 % to +8 %.** The first charge pump used plain 1:1 mirrors, whose output resistance let the currents follow vctrl. The down sink's gate is now set by an amplifier that holds a replica branch at vctrl.
- **Dump buffer starved at low vctrl.** Its NMOS input pair lost its tail current near 0.2 V. A PMOS input half in parallel keeps it working across the window.
- **Reset pulse of 232 ps.** Four stacked 1-fin inverters in the reset path made it long. It was cut to two inverters (133 ps at ss), still above the 40 ps target; see the PFD section of the datasheet for the current figure.
- **Floating filter node in DC runs.** The v2i's filter node has no DC path in a `.dc` sweep. The bench adds 1 GΩ to ground there.
- **Swept source kept its start value.** After a `.dc` sweep, a later operating point used vctrl = 0.2 V without warning. The bench resets the source with `alter`.
- **Tail source in triode.** The first tail left 0.067 V across its source device and gave 13 dB of supply rejection. The devices were enlarged and the cascode bias moved.
- **I0 mirror drain following the supply.** Without a cascode the fixed-current branch let the supply into the tail current (about 11 dB). An slvt cascode raised it to 20 dB at tt, still short of the 23 dB limit.

## Loop and benches

- **No operating point for the oscillator decks.** The dividers' dynamic nodes and the ring's metastable point stopped the operating-point search. The oscillator, start-up and loop decks run under `uic` from a power-up state, with one ring node given a starting value.
