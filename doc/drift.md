# Lock across temperature

The band search chooses a band once, at whatever temperature the die has then, and the loop must hold that band while the die moves anywhere in −40 to 125 °C. We hold it with a V2I whose tail follows temperature and whose window is wider than before, and we judge it with `drift_margin_pct`, which the blocks bench prints at every corner.

## The figure

`quadrant/drift.py` runs the ring's tuning deck (`ring_tuning`, the tail and ring with their restoring-stage loads, three control voltages) at both ends of the temperature range, at the corner's own process, supply and passives. The header is the corner's with only its `.temp` line changed, in a folder of its own under the run. Where the corner already sits at an end (ss at 125 °C, ff at −40 °C) the bench's own band table stands in for that end, so ss and ff add one end and tt adds two.

At each end the band search of the logic is replayed on the band table with the loop open at the preset control voltage (vdd/2):

- the bisection keeps a trial band whose count reaches the 64-cycle window,
- the kept band and the next slower one are counted again, and the slower one is kept only if its error is strictly smaller,
- every count may read any whole number within one edge of its exact value.

Every band that some set of readings leaves is then judged at the other end: the margin is how far the target lies inside that band's tuning from 0.2 to 0.5 V, in percent of the target, negative outside. The figure is the worst over the bands the search can choose, both ratios (3.125 and 3.75 GHz) and both directions (chosen cold and judged hot, chosen hot and judged cold). The bench also prints each direction and ratio on its own (`drift_margin_pct_m40_3p750` is the band chosen at −40 °C for 3.75 GHz, judged at 125 °C) with the band behind it.

The margin carries the drift itself, because the band is judged on the tuning measured at the other end. The row asks for 3 % on top of it (`drift_margin`, `drift_margin_wire2x`), the drift allowance of the design below.

## Before the change

Development runs of the drift measurement of commit c473e40 (`python -m quadrant.bench drift`), with the V2I of commit c3af979 (schematic):

| Corner | Chosen cold, judged hot: 3.125 / 3.75 GHz | Chosen hot, judged cold: 3.125 / 3.75 GHz | Worst |
|---|---|---|---|
| tt | 5.69 % (band 5) / 3.73 % (band 2) | 4.99 % (band 4) / 3.50 % (band 1) | 3.50 % |
| ss | 1.36 % (band 3) / −2.14 % (band 1) | −0.70 % (band 2) / −0.31 % (band 0) | −2.14 % |
| ff | 10.07 % (band 7) / 11.28 % (band 4) | 8.70 % (band 7) / 8.78 % (band 3) | 8.70 % |

At ss a band and control voltage held fixed lose 9.7 % (band 0) to 6.0 % (band 7) at mid-window from −40 to 125 °C with that tail, while a band tunes +8.2 to +8.7 % and −6.9 to −7.3 % about mid-window at 125 °C, and the top band step is 7.8 %. Half a step (3.9 %) and one count (1.56 %) leave about 1.5 % of the lower half-range for drift, against nearly 10 %.

## The design

The V2I (xschem v2i) changes in three places, each size with its reason beside it on the schematic:

- **Wider Gm share.** The degeneration R1 is 1.75 kΩ instead of 4.1 kΩ and the Gm mirror is 3 instead of 4.5 (Gm reference 35 fins, Gm tail 105). The tail moves by about 1.4 times as much across the window.
- **PTAT share of the I0 reference.** Two 32-fin lvt devices in series, gates on ibias, over R5 (2.0 kΩ, the filter's resistor kind), sink about 21 µA from the I0 reference at ss and 125 °C. The fixed mirror from ibias is cut from 20 to 9 fins, so I0 keeps its old value at ss and 125 °C (0.718 against 0.726 mA, development run of the V2I alone at a fixed ring voltage) and falls towards the cold end (0.697 against 0.750 mA at ss and −40 °C).
- **Pump copy.** The I0 copy is cut from 1/33 to 1/46 (9 fins of a 414-fin I0 tail) and the Gm copy to 1/52.5 (2 fins of 105), which keeps the loop gain at tt.

Note that the sink is only weakly PTAT. The ibias diode runs at 2.5 µA a fin, above weak inversion, so the sink's current rises by only 5 to 7 % from −40 to 125 °C, not by the 71 % of a true PTAT source (development runs of the V2I alone). It mainly replaces part of the fixed mirror, whose own current falls by about 3 % over the range. Most of the tail's rise with temperature comes from the Gm share, whose input pair conducts more at a fixed control voltage as its threshold falls. At ss the mid-window tail rises by 10.6 % from −40 to 125 °C against 2.8 % before.

At ss with the new tail a band and control voltage held fixed lose 5.9 % (band 0) to 1.7 % (band 7) from −40 to 125 °C, and a band tunes +11.9 to +12.8 % and −10.0 to −10.6 % about mid-window at 125 °C (development run of the drift bench at ss with the V2I of commit 634f290, schematic). The top band step is still 7.8 %. The allowance follows from the smaller half-range at ss: 10.0 % = 3.9 % (half the top step) + 1.56 % (one count) + 4.5 %, of which 3 % is the stated drift allowance.

A first draw with a 192-fin sink kicked ibias by 19 mV when the loop restarted from its snapshot, through the sink's gate capacitance, and put the model comparison at ss at 41 % (Design failures, Lock across temperature). The 32-fin pair loads ibias with a sixth of that gate.

The architecture plan (Range) records a draw of the same kind that kept 9.89, 9.47 and 7.86 % at tt, ss and ff. Only its resistor, mirror, sink and copy ratios are recorded, and with those and a 30-fin Gm reference the tt bandwidth left its row (Design failures, Lock across temperature), so the Gm reference, the sink's resistor and the Gm copy here are sized anew and give their own figures below.

## Results

Blocks bench runs after the change (`python -m quadrant.bench blocks --corner X`, and `--cwire 3e-16` for the wire loads doubled), commit 634f290, schematic and model as each row states:

| Row | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| Lowest band at 0.2 V (at most 3.125 GHz) | 2.495 | 2.490 | 2.123 | 2.118 | 2.855 | 2.849 |
| Highest band at 0.5 V (at least 3.75 GHz) | 4.914 | 4.870 | 4.277 | 4.237 | 5.484 | 5.437 |
| Band overlap (at least 20 %) | 75.7 | 76.6 | 65.3 | 66.4 | 84.9 | 85.4 |
| Tail rejection (at least 23 dB) | 37.7 | 36.6 | 32.1 | 31.4 | 38.5 | 36.7 |
| Trim step (at most 0.5°) | 0.218 | 0.210 | 0.278 | 0.261 | 0.287 | 0.395 |
| Trim reach (at least 8°) | 13.57 | 13.60 | 17.78 | 17.82 | 11.62 | 11.62 |
| Trim pull (at most 1000 ppm) | 1.8 | 14.3 | 10.4 | 13.5 | 25.4 | 20.6 |
| Lock time (at most 5 µs) | 3.51 | 3.51 | 3.51 | 3.51 | 3.51 | 3.51 |
| Phase margin (at least 55°) | 64.2 | 62.6 | 59.4 | 59.3 | 65.0 | 65.2 |
| Bandwidth, N = 10 / 12 (18 to 22 MHz at tt) | 20.4 / 19.7 | 20.5 / 23.7 | 21.5 / 18.1 | 21.7 / 18.1 | 24.8 / 24.6 | 23.6 / 21.8 |
| Integrated jitter (at most 5 ps) | 1.78 | 1.80 | 2.26 | 2.26 | 1.77 | 1.84 |
| Supply-induced jitter (at most 10 ps) | 3.20 | 3.58 | 5.93 | 6.75 | 2.68 | 3.29 |
| Tail jitter (at most 1.5 ps) | 1.03 | 1.07 | 1.18 | 1.13 | 1.12 | 1.16 |
| Start-up (at most 10 ns) | 7.31 | 7.49 | 7.41 | 7.40 | 6.15 | 6.14 |
| Detector ripple (at most 0.1°) | 0.0125 | 0.0126 | 0.0060 | 0.0057 | 0.0343 | 0.0324 |
| Pump current (µA) | 20.7 | 20.9 | 19.1 | 19.4 | 23.1 | 22.1 |
| Drift margin (at least 3 %) | 11.85 | 12.17 | 3.66 | 4.34 | 5.78 | 5.95 |
| chosen cold, 3.125 / 3.75 GHz | 11.85 / 13.14 | 12.17 / 13.65 | 9.39 / 5.41 | 8.91 / 4.69 | 5.78 / 15.13 | 5.95 / 15.42 |
| chosen hot, 3.125 / 3.75 GHz | 12.54 / 12.35 | 12.89 / 12.92 | 3.66 / 3.92 | 4.34 / 4.95 | 8.63 / 10.24 | 8.82 / 9.86 |
| CPU of the blocks bench (s) | 420 | 381 | 355 | 413 | 414 | 441 |

Every blocks row of the specification and of the project holds at every corner, as drawn and with the wire loads doubled. The bandwidth row judges tt alone, and there both ratios lie inside 18 to 22 MHz (20.4 and 19.7 MHz). With the wire loads doubled the N = 12 point at tt moves onto the upper, steeper half of band 2's curve and reads 23.7 MHz, which no row judges. The loop gain at ss has risen against tt (N = 10 at 21.5 MHz against 16.6 MHz before), because the Gm share's width grows more at ss than the pump copy falls, and the phase margin there is 59.4° against 61.5° before.

Before the change the same rows read, each at its worst corner in the CI run on a clean clone of commit 7ae7ef4 (schematic and model): lowest band 2.85 GHz (ff), highest band 3.98 GHz (ss), overlap 47.7 % (ss), tail rejection 31.3 dB (ss), trim step 0.268° (ss), trim reach 11.6° (ff), lock time 3.51 µs, phase margin 61.5° (ss), bandwidth 21.6 MHz (tt), integrated jitter 2.10 ps (ss), supply-induced jitter 5.25 ps (ss, 6.34 ps with the wire loads doubled), tail jitter 1.32 ps (ss), start-up 7.62 ns (tt) and detector ripple 0.0295° (ff).

Loop benches after the change (`python -m quadrant.bench loop --corner ss` and `loop_n10`), commit 634f290, schematic: the loop at ss gave 4.31 % on the model-agreement row, 1.62 ps of lock error and 1.76 mW, and the N = 10 run 2.71 ps with 10 clk_i edges in each cycle. Both ff runs stopped on "timestep too small" at ibias, N = 12 113.2 ns into its stepped run and N = 10 41.6 ns into its held run (Design failures, Lock across temperature).

### With the ff stages' load

Branch drift2 carries the drift commits onto commit 992b294, whose dummy restoring stages end in 13-fin gates, whose duty sensing stage carries 2 fF and whose N = 12 loop bench starts settled. The tables below are development runs of branch drift2 (schematic): `loop` at ss, ff and ff with the wire loads doubled, and `blocks` at ss and ff, on commit b347dc8, and every other run on commit ff93185, which changes the N = 10 bench's start and nothing else (×2: wire loads doubled).

The blocks bench gives the figures of commit 634f290 above to within their printed digits, except in the first three rows below, which stand here with the drift margin and the bench's CPU:

| Row | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|
| Start-up (at most 10 ns) | 7.92 | 8.10 | 9.91 | 9.91 | 6.15 | 6.14 |
| Trim step (at most 0.5°) | 0.217 | 0.210 | 0.277 | 0.261 | 0.258 | 0.400 |
| Detector ripple (at most 0.1°) | 0.0133 | 0.0127 | 0.0060 | 0.0057 | 0.0341 | 0.0324 |
| Drift margin (at least 3 %) | 11.85 | 12.17 | 3.66 | 4.34 | 5.78 | 5.95 |
| CPU of the blocks bench (s) | 295 | 287 | 269 | 238 | 304 | 271 |

The start-up figure is now read against the band table's period, as on commit 992b294, where the V2I before the change reads 8.24, 10.16 and 6.51 ns at tt, ss and ff (8.16, 10.17 and 6.47 ns with the wire loads doubled, development runs of branch startup-length). With the drift V2I ss starts 0.25 ns sooner and meets the row, by 0.09 ns. The trim step and the detector ripple moved with what changed on the main line since commit c3af979, the ff stages' load among it, which these runs do not separate. Every blocks row of the specification and of the project is met at every corner.

The N = 12 loop bench goes through at every corner, ff included:

| Figure | Row | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|---|
| Model agreement | at most 20 % | 5.98 % | 2.60 % | 4.31 % | 2.97 % | 7.13 % | 10.03 % |
| Lock error | at most 20 ps | 2.08 ps | 1.34 ps | 1.63 ps | 0.59 ps | 1.48 ps | 3.78 ps |
| Power in lock at 3.75 GHz | at most 14 mW at tt | 2.08 mW | 2.11 mW | 1.77 mW | 1.80 mW | 2.72 mW | 2.69 mW |
| Reference spur | at most −35 dBc (stretch, as drawn) | −71.4 dBc | −92.1 dBc | −75.9 dBc | −91.2 dBc | −72.9 dBc | −64.5 dBc |
| Run-in's largest move, short runs | | 0.12 ps, 2 | 0.11 ps, 3 | 0.12 ps, 3 | 0.33 ps, 3 | 0.41 ps, 2 | 0.50 ps, 2 |
| Stepped run: iterations, time points (rejected) | | 124082, 27863 (1) | 121876, 27845 (1) | 109228, 26516 (1) | 105404, 25854 (1) | 160480, 29309 (45) | 158797, 29423 (81) |
| CPU of the bench (s) | | 474 | 520 | 567 | 436 | 699 | 653 |

In the CI run on a clean clone of commit dbd51e0, with the V2I before the change and without the ff load, the same rows read 4.03, 4.68, 3.84, 4.23, 9.44 and 9.06 % of model agreement and 2.31, 3.22, 2.08, 1.32, 1.71 and 3.66 ps of lock error, and the ff stepped runs did 237573 and 257633 iterations with 639 and 794 rejected time points (model and run-time notes). With the load the ff runs go through, and their rejected points fall to 45 and 81.

The N = 10 bench first read 24.88 ps at ff against its row's 20 ps, with a mean edge error of 19.66 ps, because its start ran the ring 0.25 % slow (Design failures, Lock across temperature). Its vstart now takes one more secant step beside the first estimate:

| Figure | Row | tt | tt ×2 | ss | ss ×2 | ff | ff ×2 |
|---|---|---|---|---|---|---|---|
| Lock error held at N = 10 | at most 20 ps | 1.26 ps | 2.19 ps | 2.04 ps | 1.87 ps | 2.17 ps | 3.43 ps |
| clk_i edges a cycle | exactly 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| vstart moved by the extra step | | +0.01 mV | +0.02 mV | +0.26 mV | +0.37 mV | +2.10 mV | +1.91 mV |
| Held run: iterations, time points (rejected) | | 48572, 11120 (1) | 47974, 11122 (1) | 45534, 11116 (1) | 45108, 11118 (1) | 55148, 11156 (9) | 59583, 11253 (42) |
| CPU of the bench (s) | | 182 | 161 | 177 | 153 | 240 | 237 |

The CI run on commit dbd51e0 read 0.94, 2.40, 2.56, 2.90, 4.59 and 6.13 ps with the first estimate and the V2I before the change. Every loop row is met at every corner.

The CI run on a clean clone of commit 6024e6b (schematic), which holds the change with the trim's driven bits and the loop deck's 10 GΩ shunt, met every row. The drift margin reads 11.85, 12.17, 3.66, 4.34, 5.78 and 5.95 % at tt, tt ×2, ss, ss ×2, ff and ff ×2 against the 3 % allowance, and the model agreement 6.68, 1.82, 5.44, 3.21, 9.99 and 12.58 %. The tail's coefficient cancels 39 to 72 % of the ring's drift at ss, less than the three quarters that the plan asks for, and the crossing corners found the start from the supply ramp at ss and −40 °C slower than before the change (Design failures, Crossing corners). Both stand on the pending list.

## Cost

The drift adds three tuning decks and a bias operating point a run at ss and ff (39.4 CPU-s at ss, 45.4 with the wire loads doubled, 39.8 at ff), and six decks and two operating points at tt (112 CPU-s, 88 with the wire loads doubled), in the blocks bench runs above. That is 10 to 27 % of a blocks run. The band choice and margins are arithmetic on the tables.

On branch drift2 the blocks bench took 238 to 304 CPU-s a run against the 270 (4.5 CPU-minutes) of the run-time note's budgets, the N = 12 loop bench 436 to 699 against 480, and the N = 10 bench 153 to 240 against 240, on a host shared with other simulations. The refined N = 10 start adds one ring_point deck, about 5 CPU-s a run.
