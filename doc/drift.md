# Lock across temperature

The band search picks a band once, with the loop open and vctrl held at preset (vdd/2), at whatever temperature the die has when the loop starts. The loop must then hold its target on that band anywhere from −40 to 125 °C. Two parts of the V2I make room for it:

- The Gm share is about 1.4 times wider than before (R1 1.75 kΩ, Gm mirror ratio 3), so at ss each band tunes 8.9 to 17.3 % from preset to either end of the control window, where it tuned 6.2 to 10.0 %.
- The I0 reference carries a PTAT share, so the tail current at mid-window rises 18 to 23 % from −40 to 125 °C and takes back most of the ring's own slowing. Its value at ss and 125 °C, where the bands sit lowest, stays as it was.

Half a band step, one count of the band search and a drift allowance of 3 % of the target then fit in the narrowest half-range of the control window at ss. The `drift_margin` row holds the result at every corner.

## Tail

The PTAT share comes from N39 and N40, two lvt devices of 192 fins in series with their gates on ibias, and R5 (9.5 kΩ) from their source to vss. They are 48 times the width of the ibias diode, so R5 carries the difference of the two gate-source voltages at two current densities, which rises with temperature. The sink drains from pgate0d, beside the fixed part of the reference (N3 and N4, now 2.25 times ibias), so the I0 gate filter takes out its supply ripple and noise before it reaches the tail. Its current follows 1/rscale, like the Gm share's.

The Gm reference (N34 and N35, 60 fins) and the Gm tail (N36, 180 fins) run near the I0 reference's current density. The cascode that holds the Gm reference's drain beside the I0 reference's drain matches them only at equal density, and at twice the density the Gm mirror ratio rose from 3.07 to 3.94 between −40 and 125 °C at ff.

The pump takes a copy of the tail current at 1/44 (I0) and 1/45 (Gm) instead of 1/33, so that Icp·Kvco, which follows Gm/k, stays where it was. The bandwidth at tt is 21.5 MHz (21.6 MHz before).

Tail current into a ring held at 0.35 V (development runs, schematic), at the bottom, middle and top of the control window:

| Corner | Design | −40 °C (mA) | 125 °C (mA) | Middle, 125 against −40 °C |
|---|---|---|---|---|
| tt | before | 0.803, 0.930, 1.079 | 0.840, 0.979, 1.186 | +5.2 % |
| tt | after | 0.655, 0.840, 1.062 | 0.822, 1.010, 1.277 | +20.3 % |
| ss | before | 0.781, 0.885, 1.007 | 0.803, 0.910, 1.046 | +2.8 % |
| ss | after | 0.617, 0.767, 0.948 | 0.755, 0.905, 1.096 | +18.0 % |
| ff | before | 0.826, 0.988, 1.180 | 0.882, 1.082, 1.425 | +9.5 % |
| ff | after | 0.710, 0.945, 1.228 | 0.914, 1.163, 1.574 | +23.1 % |

The design takes ibias as constant over temperature. A bias current with a coefficient of its own adds it to the whole tail.

## Budget at ss

The narrowest half-range is at ss and 125 °C, from preset (0.3325 V) down to 0.2 V in band 0. Band tables from `python -m quadrant.drift --corner ss` (development runs, schematic):

| Share of the frequency at preset | Before | After |
|---|---|---|
| Half-range, band 0 at 125 °C, down from preset | 6.2 % | 8.9 % |
| Half the step from band 0 to band 1 at preset | 4.25 % | 4.25 % |
| One count of the 64-cycle band search | 1.56 % | 1.56 % |
| Left for drift | 0.4 % | 3.1 % |

The drift allowance is therefore 3 % of the target, for the change of a band's frequency at fixed control voltage from one end of the temperature range to the other. Every other half-range at ss is wider (9.0 to 9.4 % down and 12.7 to 13.5 % up at 125 °C, 11.9 to 17.3 % at −40 °C), and tt and ff are wider still.

## Ring drift and its cancellation

The ring alone, fed by an ideal 1.0 mA, slows from −40 to 125 °C by 11.8 % in band 0 and 8.3 % in band 7 at ss, 10.7 and 7.5 % at tt, and 9.6 and 6.8 % at ff (`vco_tuning`, development runs of `.venv/bin/python -m quadrant.spice benches/vco_tuning.sp --corner ss --temp -40` and its like). The tail's coefficient cannot follow the band, so it is set for the fast bands at ss, which hold 3.75 GHz there and have the least room, and the slow bands end up over-cancelled.

Change of each band's frequency at mid-window from −40 to 125 °C, oscillator with its tail (band tables of `python -m quadrant.drift`, development runs, schematic), and the share of the ring's own drift that the tail takes back:

| Corner | Design | Band 0 | Band 3 | Band 7 | Taken back, band 0 and band 7 |
|---|---|---|---|---|---|
| tt | before | −7.5 % | −5.7 % | −4.0 % | 30 %, 47 % |
| tt | after | +0.5 % | +2.8 % | +4.8 % | 105 %, 164 % |
| ss | before | −9.7 % | −7.7 % | −6.0 % | 18 %, 28 % |
| ss | after | −1.4 % | +1.1 % | +3.3 % | 88 %, 140 % |
| ff | before | −4.5 % | −3.0 % | −1.4 % | 53 %, 79 % |
| ff | after | +2.3 % | +4.1 % | +6.0 % | 124 %, 188 % |

The shares compare the oscillator at mid-window with the ring at 1.0 mA, so they are estimates. The tail takes back at least three quarters of the drift in every band at every corner. At ff the slow bands now move up by more than the old tail let them move down, but the window there is the widest (14.5 to 16.2 % on either side of preset at 125 °C).

## Margin at the other end

The band that the search keeps is found from each band's frequency at preset by the rule of the control logic: a binary search for the slowest band whose count reaches the 64-cycle window, then the nearer of that band and the next by their counts, the faster one on a tie. Each count may fall one edge either way with the phase of the feedback clock, so every band that some rounding of the five counts keeps is taken, and the margin is that of the worst of them. The margin is how far the target lies inside the band's frequencies from 0.2 to 0.5 V at the other end, as a share of the target, negative outside.

| Corner | Target | Chosen at | Band before | Margin before | Band after | Margin after |
|---|---|---|---|---|---|---|
| tt | 3.125 GHz | −40 °C | 5 | 5.69 % | 3 or 4 | 5.05 % |
| tt | 3.125 GHz | 125 °C | 4 | 4.99 % | 4 | 14.35 % |
| tt | 3.75 GHz | −40 °C | 2 | 3.73 % | 1 | 10.65 % |
| tt | 3.75 GHz | 125 °C | 1 | 3.50 % | 1 | 15.55 % |
| ss | 3.125 GHz | −40 °C | 3 | 1.35 % | 2 | 10.28 % |
| ss | 3.125 GHz | 125 °C | 2 | −0.70 % | 2 | 14.06 % |
| ss | 3.75 GHz | −40 °C | 1 | −2.14 % | 0 | 8.81 % |
| ss | 3.75 GHz | 125 °C | 0 | −0.31 % | 0 | 13.38 % |
| ff | 3.125 GHz | −40 °C | 7 | 10.07 % | 7 | 8.07 % |
| ff | 3.125 GHz | 125 °C | 7 | 8.70 % | 7 | 17.81 % |
| ff | 3.75 GHz | −40 °C | 4 | 11.28 % | 3 | 9.70 % |
| ff | 3.75 GHz | 125 °C | 3 or 4 | 8.78 % | 4 | 12.32 % |

The worst margin is 5.05 % (tt, 3.125 GHz chosen at −40 °C) against −2.14 % before (ss, 3.75 GHz chosen at −40 °C). The blocks bench gives the same worst figures at each corner (5.05, 8.81 and 8.07 % at tt, ss and ff, development runs), and 5.44 % at tt and 7.78 % at ss with the wire loads doubled (development run at tt, `signoff sim` of the blocks bench at ss). ff with the wire loads doubled was not run.

## The row

`blocks.drift_margin_pct` is the worst margin above over both targets and both directions, and the bench also prints each target's and each direction's figure. The corner's own band table serves the end of the temperature range where the corner stands, and the ring tuning deck runs again at the other end (both ends at tt) with the corner's process, supply and passives. That run has a folder of its own, whose header is the corner's with only its `.temp` line changed, and its I0 gate is settled and started at that temperature as in every oscillator deck. A header without exactly one `.temp` line fails the bench.

Each other end costs three tuning decks and one operating point: 29 CPU-s at ss and at ff and 76 CPU-s at tt, where both ends run (development runs, `cpu_ring_tuning_m40c_s` and `cpu_ring_tuning_125c_s`). A blocks run takes 277, 323 and 327 CPU-s at ss, ff and tt in these runs, against 236 at tt before, so every corner is now over the plan's 4 CPU-minutes a run.

## Other rows

Development runs of the blocks bench on this design and on the one before it, as drawn (schematic and model):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Lowest band, bottom of the window (GHz) | 2.50 | 2.31 | 2.11 | 2.03 | 2.85 | 2.57 |
| Highest band, top of the window (GHz) | 4.55 | 4.63 | 3.98 | 4.08 | 5.02 | 5.14 |
| Band overlap (%) | 63.4 | 76.7 | 47.7 | 64.0 | 78.0 | 86.5 |
| Tail rejection (dB) | 37.0 | 37.8 | 31.3 | 31.3 | 39.8 | 38.4 |
| Phase margin (°) | 63.7 | 63.7 | 61.5 | 59.3 | 65.4 | 64.9 |
| Bandwidth, N = 10 and 12 (MHz) | 21.6, 20.8 | 21.5, 21.1 | 16.6, 18.6 | 21.8, 20.7 | 22.6, 22.7 | 24.6, 25.2 |
| Lock time (µs) | 3.51 | 3.51 | 3.51 | 3.51 | 3.51 | 3.51 |
| Integrated jitter (ps) | 1.81 | 1.96 | 2.10 | 2.10 | 1.85 | 1.85 |
| Tail jitter (ps) | 1.15 | 1.11 | 1.32 | 1.27 | 1.28 | 1.18 |
| Supply jitter (ps) | 3.06 | 3.16 | 5.19 | 4.96 | 2.46 | 2.72 |
| Start-up (ns) | 7.62 | 7.75 | 7.62 | 7.64 | 6.51 | 6.96 |
| Trim step, trim reach (°) | 0.254, 13.6 | 0.236, 13.6 | 0.268, 17.7 | 0.271, 17.8 | 0.251, 11.6 | 0.262, 11.6 |
| Trim pull (ppm) | 8.7 | 5.9 | 1.8 | 4.2 | 16.5 | 3.4 |
| Pump current (µA) | 28.5 | 20.1 | 25.1 | 20.1 | 30.6 | 21.8 |
| Drift margin (%) | 3.50 | 5.05 | −2.14 | 8.81 | 8.70 | 8.07 |

The tt run before the change predates the drift row, and its drift margin comes from `python -m quadrant.drift` on the same design. The wider Gm share raised Kvco by 1.39 to 1.64 times and the copy ratio cut the pump current by 0.70 to 0.80 times, so the loop gain at ss now sits near tt's (21.8 against 16.6 MHz before) and ff's moved up (25.2 against 22.7 MHz). The pump's share of the jitter rose from 0.60 to 0.87 ps at tt with the smaller pump current. The tail's share fell at every corner, because the Gm share passes through a mirror of 3 instead of 4.5 and the I0 tail carries less current. With the band-weights fault's patch the tuning bench now reads 7.3 % of overlap at tt (development run), so the wider windows still leave that fault caught by the 20 % row.
