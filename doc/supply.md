# Supply-induced jitter

A supply tone reaches the clock pins in three ways, and the model in `quadrant/supply.py` takes each from its own schematic bench at the corner of the run:

- The tail current follows the supply, so the ring's frequency is modulated. The loop removes that phase modulation inside its bandwidth and lets it through above.
- The reference path (the PFD from its ref input to up) and the feedback path (ring node through the divider buffer, div2 and div56 to fb, and the PFD from fb to dn) change their delays with the supply. The loop passes the difference of the two to the ring, with the peaking of its closed-loop transfer.
- The output buffer (restoring stage, trim loads, inverters and 25 fF) changes its delay with the supply after the loop, so that change reaches the pins whole.

`blocks` prints `supply_jitter_ps` for a 5 mV sine at the worst of 24 tones from 1 to 200 MHz (ten a decade from 1 MHz, the last one moved to 200 MHz), at both ratios and each ratio's own operating point and loop gain. The worse ratio is kept. The figure is a model estimate built from schematic sensitivities.

## Model

The ring's frequency moves by Kvdd = α·f0·Y(f)/I per volt of supply, where Y is the tail's complex supply admittance dI/dVDD from `.ac`, I the tail current and α = d ln f / d ln I. α is the ratio of the ring's relative tuning slope (Kvco/f0 at the operating point of the corner's own tuning table) to the tail's relative Gm (Gm/I, from a small-signal run of the same bench). A tone of amplitude A and frequency fm then moves the ring's edges by Kvdd·A/(2π·f0·fm) each way.

The loop samples the edge error once a reference period, so a tone near or above fref/2 is not simply shaped by 1/(1 + G). With Gc the continuous loop gain and G(z) its alias sum on the unit circle, the ring's part at the pins is shaped by

```
|1 − Gc(fm) / (1 + G(z))| + Σ(m ≠ 0) |Gc(fm + m·fref)| / |1 + G(z)|,   z = exp(j2π·fm/fref)
```

The first term is 1/(1 + G) below fref/2 and tends to 1 above it. The sum holds the images that the sampled correction puts at fm + m·fref. A change of the edge times at the PFD is seen only at reference edges, so the path delays are shaped by the sum of |Gc(fm + m·fref)| / |1 + G(z)| over every m, which is the closed-loop transfer G/(1 + G) below fref/2.

The reference and feedback delays respond to the same rail within a path delay (about 150 ps) of each other, far shorter than a period of any tone, so the net path sensitivity is taken with its measured sign, S_ref − S_fb. The three parts are then summed by magnitude, which bounds any phase between them:

```
pins p-p = 2·|Kvdd|·A/(2π·f0·fm)·Tring(fm) + 2·|S_ref − S_fb|·A·Tpath(fm) + 2·|S_buf|·A
```

Tring and Tpath are the two shapes above, and the worst tone is the one where the sum is largest.

## Benches

| Deck | What it holds | Result | CPU at tt (s) |
|---|---|---|---|
| `tail_ac.sp` | V2I into a ring node held at the running ring's voltage, pump copy loaded by the CP | I, Gm, Y(f) from 1 to 400 MHz | 0.7 |
| `reference_supply.sp` | PFD and pump on the rail, ref and fb from drivers on a quiet supply, rail stepped by ±10 mV | ref to up and fb to dn delay change | 3.4 |
| `feedback_supply.sp` | ring-node sine through 100 Ω, divider buffer, div2, div56 and the PFD input, rail stepped | ring node to divclk and divclk to fb delay change | 8.2 |
| `buffer_supply.sp` | ring-node sine through 100 Ω into two output buffers at codes 0 and 255 with 25 fF, rail stepped | worst of rising and falling edges at both codes | 2.3 |

The running ring's node impedance is far below the tail's output impedance, so a held node takes the same current as the ring. The transient of the running ring agrees with `.ac` within 0.11 dB at every corner (table below, `make rejection CORNER=<corner>`). The delay benches step the rail from vdd − 10 mV to vdd + 10 mV in 50 ps and compare the mean delay before the step with the mean delay after it, once the restoring stage's self-bias has settled. These are low-frequency sensitivities. The ring-node drive does not follow the rail, because the ring runs from its tail.

The four decks add about 15 CPU-seconds to `blocks` at tt (17 s with the machine loaded, where the whole bench took 188 s), and the model about 0.1 s.

## Results

The design as it stands, with the split tail and the low-Vt buffers, gave these figures in the CI run on a clean clone of commit f165232 (`.ci/run`, the benches' folders under `build/signoff/quadrant/spec/`) (model estimates with the transistor sensitivities). The development runs after this table came before the split tail.

| Corner | Wire loads | Jitter (ps p-p) | Worst tone (MHz) | Ring (ps) | Paths (ps) | Buffer (ps) | Tail rejection at 20 MHz (dB) | Buffer (ps/mV) |
|---|---|---|---|---|---|---|---|---|
| tt | as drawn | 2.98 | 6.3 | 1.40 | 0.69 | 0.90 | 37.8 | −0.090 |
| tt | doubled | 3.31 | 5.0 | 1.44 | 0.94 | 0.93 | 37.9 | −0.093 |
| ss | as drawn | 5.36 | 6.3 | 3.11 | 0.91 | 1.34 | 31.1 | −0.134 |
| ss | doubled | 6.19 | 6.3 | 3.67 | 1.12 | 1.39 | 29.5 | −0.139 |
| ff | as drawn | 2.42 | 7.9 | 1.22 | 0.60 | 0.60 | 42.3 | −0.060 |
| ff | doubled | 3.07 | 6.3 | 1.46 | 0.99 | 0.63 | 40.8 | −0.063 |


Runs: `python -m quadrant.bench blocks --corner <corner> --folder build/run/final_<corner>` (and `--cwire 3e-16` in `build/run/final_tt_w2`, `build/run/e_ss_w2` and `build/run/final_ff_w2`), schematic sensitivities and the model. The ratio is the worse of the two at that corner.

| Corner | N | Jitter (ps p-p) | Worst tone (MHz) | Ring (ps) | Paths (ps) | Buffer (ps) | α | Kvdd at 1 MHz (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 5.55 | 6.3 | 3.08 | 1.53 | 0.94 | 0.60 | 85.0 |
| ss | 12 | 8.24 | 5.0 | 4.97 | 1.89 | 1.37 | 0.55 | 112.9 |
| ff | 10 | 4.19 | 7.9 | 2.50 | 1.04 | 0.64 | 0.65 | 66.9 |
| tt, wire loads doubled | 12 | 5.66 | 6.3 | 3.09 | 1.57 | 0.99 | 0.60 | 85.1 |
| ss, wire loads doubled | 12 | 8.80 | 5.0 | 5.14 | 2.22 | 1.44 | 0.54 | 114.5 |
| ff, wire loads doubled | 10 | 4.40 | 7.9 | 2.49 | 1.22 | 0.69 | 0.65 | 66.7 |

| Corner | Buffer (ps/mV) | Reference path (ps/mV) | Feedback path (ps/mV) | Divider buffer alone (ps/mV) | Net path (ps/mV) |
|---|---|---|---|---|---|
| tt | −0.094 | −0.064 | −0.204 | −0.064 | 0.139 |
| ss | −0.137 | −0.100 | −0.274 | −0.083 | 0.174 |
| ff | −0.064 | −0.035 | −0.128 | −0.042 | 0.093 |
| tt, wire loads doubled | −0.099 | −0.079 | −0.223 | −0.068 | 0.143 |
| ss, wire loads doubled | −0.144 | −0.118 | −0.322 | −0.086 | 0.204 |
| ff, wire loads doubled | −0.069 | −0.041 | −0.150 | −0.044 | 0.109 |

The figure below shows the model's estimate against tone frequency at tt and at the worst corner. `make plots` draws it from the sign-off run that the datasheet names, and `make supply-plot` draws the same from blocks runs of its own into build/plots.

![Supply-induced jitter against tone frequency](plots/signoff_supply_jitter.png)

The specification's limit of 10 ps holds at every corner, and the 6 ps stretch row holds at tt and ff but not at ss, where the ring alone gives 5.0 ps. At the worst tone the tail's rejection is the ring's whole lever, because the loop's error transfer is about 0.5 there.

Tail rejection from `.ac` into the held ring node, N = 12 operating point of each run above (dB):

| Tone (MHz) | 1 | 2 | 5 | 6.3 | 10 | 20 | 50 | 100 | 200 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 31.6 | 31.6 | 31.5 | 31.4 | 31.3 | 30.5 | 27.2 | 22.6 | 17.0 |
| ss | 28.8 | 28.8 | 28.7 | 28.7 | 28.4 | 27.5 | 23.7 | 18.9 | 13.2 |
| ff | 32.4 | 32.3 | 32.3 | 32.2 | 32.0 | 31.1 | 27.4 | 22.6 | 16.9 |

`.ac` against the transient of the running ring (`python -m quadrant.supply rejection`, runs `build/run/rejection_<corner>`; the 2 and 6 MHz transients fit half a period of the tone):

| Tone (MHz) | tt .ac | tt transient | ss .ac | ss transient | ff .ac | ff transient |
|---|---|---|---|---|---|---|
| 2 | 31.56 | 31.60 | 28.82 | 28.93 | 32.57 | 32.60 |
| 6 | 31.46 | 31.51 | 28.70 | 28.80 | 32.46 | 32.49 |
| 20 | 30.50 | 30.48 | 27.52 | 27.52 | 31.39 | 31.36 |
| 60 | 26.12 | 26.06 | 22.62 | 22.62 | 26.73 | 26.65 |

The same transients also give the ring's frequency modulation from its own edges. At 60 MHz it agrees with α·f0·|Y|/I within 7 % (149, 234 and 149 MHz/V against 159, 230 and 151 MHz/V at tt, ss and ff). At 6 MHz the edges show 51, 71 and 66 MHz/V against 86, 114 and 78 MHz/V, so the model is conservative near the worst tone by up to 4.5 dB. The cause is not settled: the half-period fit at 6 MHz, or a direct supply dependence of the ring's loads that opposes the tail's, can each give it.

## Output buffer

The restoring stage's inverter is biased at its own switching point, about half the supply, where an rvt device has little overdrive, and it gave a third of the buffer's supply sensitivity. The inverter is super-low Vt and the stage that isolates it from the trim drivers is low Vt. The four inverters after it are low Vt as well, which cuts their delay and its change with the supply. The buffer path went from −0.236 to −0.094 ps/mV at tt and from −0.190 to −0.064 ps/mV at ff, and it is −0.137 ps/mV at ss. Because the divider buffer is the same cell, the feedback path fell too.

The stronger drivers make the trim loads relatively lighter:

| Corner | Trim step (deg) | Trim reach, weaker side (deg) | Duty of I at 3.75 GHz (%) |
|---|---|---|---|
| tt | 0.146 | 13.8 | 49.67 |
| ss | 0.178 | 18.1 | 49.87 |
| ff | 0.134 | 11.8 | 49.38 |
| tt, wire loads doubled | 0.137 | 13.8 | 49.67 |
| ss, wire loads doubled | 0.176 | 18.1 | 49.89 |
| ff, wire loads doubled | 0.133 | 11.8 | 49.38 |

The buffer's own testbench (`python -m quadrant.spice benches/outbuf_trim.sp --corner <corner>`, a sine of the ring's swing through 2 kΩ) gives:

| Corner | Duty at 3.75 GHz (%) | Power a buffer at 3.75 GHz (µW) | Delay change, codes 0 and 255 (ps/mV) |
|---|---|---|---|
| tt, rvt buffer before the change | 50.22 | 110.0 | −0.214, −0.228 |
| tt | 50.99 | 123.5 | −0.084, −0.086 |
| ss | 50.82 | 105.8 | −0.116, −0.126 |
| ff | 51.11 | 152.5 | −0.053, −0.053 |

The five buffers and three dummy restoring stages on the ring add about 0.1 mW at tt, against a power limit of 14 mW. The sine drive reads the duty 0.7 to 1.7 % higher than the ring's own waveform, which the block bench uses.

## Limits

- The delay sensitivities are low-frequency values. The restoring stage's self-bias settles in about 1 to 3 ns, so above about 100 MHz its part of the buffer's sensitivity may differ.
- The tail bench holds the ring node. It covers the tail's admittance and its drain capacitance to the rail, but not any dependence of the ring's frequency on the rail through the loads on its nodes (see the 6 MHz comparison above).
- The delay benches run at 3.75 GHz and serve both ratios.
