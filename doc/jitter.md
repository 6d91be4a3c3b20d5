# Integrated jitter

The integrated jitter of crux-quadrant is estimated by the loop model from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure and plot on this page is an estimate of that kind (model from the ISF and `.noise`), never a measured random jitter. The `blocks` bench computes it at each corner's own loop gain, at both ratios, and prints the worse of the two as `jitter_ps`. The code is in `quadrant/jitter.py`.

Each source gives a one-sided output phase-noise density S(f) in rad²/Hz, shaped by its own transfer function. The shares add as powers, and the jitter of a density is

```
σt = √(∫ S(f) df, 10 kHz to 100 MHz) / (2π f0)
```

with f0 the output frequency (3.75 GHz at N = 12, 3.125 GHz at N = 10). G is the open-loop gain of the sampled loop model (`model.discrete_gain`) at the corner's pump current, filter and oscillator gain (`model.loop_from_core`).

| Source | Density at the output | Printed as |
|---|---|---|
| Ring, thermal and flicker | Sring,free · \|1/(1+G)\|² | `jitter_ring_ps` |
| Tail and bias | Kvco² · Sv / f² · \|1/(1+G)\|², Sv referred to vctrl | `jitter_tail_ps` |
| Pump and filter resistor | Kvco² · (Si·\|Z\|² + 4kTR·\|ZC2/(R+ZC1+ZC2)\|²) / f² · \|1/(1+G)\|² | `jitter_pump_ps` |
| PFD, divider and reference path | (2π f0)² · St · \|G/(1+G)\|², St referred to the PFD input | `jitter_paths_ps` |
| Output buffer | (2π f0)² · St at the pin, unshaped | `jitter_buffer_ps` |

The bench also prints `jitter_ps_n10`, `jitter_ps_n12`, `jitter_worst_ratio`, the free-running ring's phase noise at 1 MHz (`ring_phase_noise_1mhz_dbc`) and the rms of the ring's impulse sensitivity per charge (`ring_isf_rms_rad_per_fc`). The densities of every source are written to `jitter.json` in the run folder.

## Ring

The ring's impulse sensitivity comes from charge kicks in `benches/ring_kicks.sp`. The tail, the ring and its eight restoring stages run at the operating point of N = 12 and then of N = 10 (band and vctrl from the tuning table), and 16 kicks of 0.5 fC (about 2 % of the node charge) land on ph0 at each point. The kicks are 3.382 periods apart, so they step through the cycle by the golden fraction. The rising and falling crossings of all four differential pairs are fitted together as a straight line per crossing, a common slow drift of the period and a delay step at each kick, leaving out the two periods after each kick while the swing settles. The step gives the ISF per unit charge, h(θ) = −2π·Δt/(T·q), with the phase taken from the last ph0−ph4 rising crossing before the kick. The eight nodes are alike by symmetry, so ph0 stands for all of them.

`benches/ring_noise.sp` then holds vring and the eight phases at the voltages of 16 evenly spaced points of one cycle, taken from the same run just before the first kick, and `.noise` gives the noise current into ph0 at each point. This is the short-circuit noise current of every device on the node at its bias of that moment, thermal and flicker together. At each point the white floor W(θ) is the median density from 100 MHz to 1 GHz, and the excess above it is the flicker part F(θ, f). The noise is cyclostationary, so its modulation is folded into an effective ISF:

```
Sφ'(f) = 8 · ( mean over θ of h²·W  +  (mean over θ of h·√F(f))² )
Sring,free(f) = Sφ'(f) / (2π f)²
```

White noise passes through the rms of the effective ISF and flicker through its mean. The single-sideband phase noise in dBc/Hz is 10·log10(S/2).

## Tail, pump and filter

The tail and bias path is `tail_noise.sp`, the same `.noise` run that gives `tail_jitter_ps`. Its noise current into the ring is referred to vctrl by the V2I's own gain, so Kvco turns it into frequency noise.

`benches/pump_noise.sp` takes the pump's output noise current into vctrl, held at the lock point, once with both switches on and once with both off. In lock both switches conduct only for the PFD's reset overlap, whose width comes from the edge run below (37 ps at tt, 49 ps at ss). The pump's density is the white floor with both switches on times that duty, its flicker excess times the duty squared, and the idle pump's density throughout. The resistor's 4kTR reaches vctrl through the divider of C1 and C2.

## Edges

`benches/edges.sp` drives the I buffer (25 fF load) and the divider buffer from the ring node recorded at N = 12, and runs div2, div56, the PFD and the pump with it. Every node voltage is written over one reference cycle. A switching node of a chain is taken at its last crossing of mid-swing before the chain's output edge:

- the I buffer, up to the rising edge of clk_i,
- the feedback path, from the divider buffer to the rising edge of fb,
- the PFD, from fb to dn and from the reference input to up.

Only nodes that reach a device gate count, read from the netlist, because a node inside a series stack does not time its gate's output. `benches/edges_noise.sp` holds every node at the voltages of each such moment and takes the noise current into the switching node, and the node's capacitance C from its admittance at 1 GHz. A noise charge q moves the crossing by q/(C·slew), so with I = C·slew and the transition window τ (half the swing over the slew) the node's white noise gives an edge-time variance Wτ/(2I²), and its flicker excess gives an edge-time density (τ/I)²F(f). Independent edge-time errors, one an edge at rate fs, have the one-sided density 2σ²/fs.

The PFD, divider and reference paths are referred to the PFD input at fref and pass through the closed loop. Only the part of the buffer's white noise below 100 MHz counts, which is √(2·100 MHz/f0) of its per-edge rms. The edge chains run at N = 12 and serve both ratios.

## Results

The design as it stands, with the split tail, gave these figures in the CI run on a clean clone of commit f165232 (`.ci/run`, the benches' folders under `build/signoff/quadrant/spec/`). Every figure is a model estimate from the ISF and `.noise`, in ps rms from 10 kHz to 100 MHz at the worse ratio. The development runs after this table came before the split tail, when the tail alone gave about 5 ps.

| Corner | Wire loads | Total | Ring | Tail | Pump and R | Paths | Buffer | Free ring at 1 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | as drawn | 1.77 | 1.15 | 1.17 | 0.61 | 0.29 | 0.04 | −87.7 dBc/Hz |
| tt | doubled | 1.97 | 1.34 | 1.25 | 0.64 | 0.31 | 0.04 | −86.8 dBc/Hz |
| ss | as drawn | 2.09 | 1.40 | 1.33 | 0.65 | 0.44 | 0.06 | −87.2 dBc/Hz |
| ss | doubled | 2.12 | 1.31 | 1.41 | 0.72 | 0.50 | 0.06 | −87.3 dBc/Hz |
| ff | as drawn | 1.83 | 1.10 | 1.32 | 0.58 | 0.22 | 0.05 | −87.5 dBc/Hz |
| ff | doubled | 1.91 | 1.15 | 1.37 | 0.60 | 0.24 | 0.04 | −87.2 dBc/Hz |


Every figure below is a model estimate from the ISF and `.noise`, from one `blocks` run a corner on commit 4d7d296, with the V2I of the first loop (`python -m quadrant.bench blocks --corner CORNER --folder build/run/blocks-CORNER`, and `--cwire 3e-16` for the doubled wire loads). Shares are in ps rms from 10 kHz to 100 MHz at the worse ratio, which was N = 10 in every run. The drift term of the kick fit came after these runs. On the tt kick run it moves the ISF rms by less than 0.1 %.

| Run | Ring | Tail | Pump and R | Paths | Buffer | Total, N = 10 | Total, N = 12 | Free ring at 1 MHz |
|---|---|---|---|---|---|---|---|---|
| tt, `blocks-tt` | 1.25 | 4.96 | 0.60 | 0.25 | 0.04 | 5.16 | 5.07 | −87.2 dBc/Hz |
| ss, `blocks-ss` | 1.50 | 5.89 | 0.69 | 0.36 | 0.06 | 6.13 | 5.83 | −86.6 dBc/Hz |
| ff, `blocks-ff` | 1.08 | 5.07 | 0.58 | 0.18 | 0.03 | 5.22 | 4.88 | −87.6 dBc/Hz |
| tt, cwire 0.3 fF, `blocks-tt-wire2x` | 1.19 | 4.92 | 0.61 | 0.24 | 0.04 | 5.11 | 5.03 | −87.6 dBc/Hz |
| ss, cwire 0.3 fF, `blocks-ss-wire2x` | 1.46 | 5.82 | 0.70 | 0.42 | 0.07 | 6.06 | 5.72 | −86.8 dBc/Hz |
| ff, cwire 0.3 fF, `blocks-ff-wire2x` | 1.07 | 5.03 | 0.58 | 0.19 | 0.03 | 5.18 | 4.84 | −87.6 dBc/Hz |

| Intermediate figure (model estimate) | tt | ss |
|---|---|---|
| Ring ISF per charge, rms, N = 10 / N = 12 | 0.0124 / 0.0148 rad/fC | 0.0129 / 0.0156 rad/fC |
| Rms residual of the kick fit, N = 10 / N = 12 | 4 / 13 fs | 15 / 21 fs |
| PFD reset overlap, pump duty | 36.7 ps, 1.15 % | 48.6 ps, 1.52 % |
| Edge-time rms a cycle: I buffer, feedback path, PFD from fb, PFD from ref | 175, 492, 286, 278 fs | 253, 707, 473, 487 fs |

The tail is the whole story. Its 4.96 ps at tt and 5.89 ps at ss are the first loop's figures (design review, finding F2), and alone they break the specification's 5 ps at every corner. Without it the other sources sum to 1.4 ps at tt, 1.7 ps at ss and 1.2 ps at ff, each inside its budget in the plan (ring 2.0, pump and resistor 1.0, paths 1.0, buffers 1.0 ps). With the split tail and its filtered I0 gate at its budget of 1.5 ps, the sum would be about 2.3 ps at ss. The jitter rows stay open until the new V2I is measured by the same bench.

The free ring's −87.2 dBc/Hz at 1 MHz is about 5 dB above the design map's −92.6 dBc/Hz. The map took one inverter pair's noise at the trip point in band 3 at 1 mA. Here every device on the node counts (the cross-coupled pair, the band switches and the restoring stage), at the loop's own band and current, through the cycle.

The ring's share is larger at ss because the loop gain there is 0.68 of tt (design review, finding F6), so the loop suppresses less of the ring's noise around 10 MHz. The paths grow at ss because the slow, hot logic has slower edges with the same noise.

![Phase noise by source at tt](plots/signoff_phase_noise_tt.png)

![Phase noise by source at the corner with the most jitter](plots/signoff_phase_noise_worst.png)

The plots are model estimates drawn by `make plots` from the sign-off run that the datasheet names, at tt and at the corner with the most jitter. `make jitter-plots` draws the same from blocks runs of its own into build/plots.

## Cross-check in transient

`make jitter-check` runs the ring once more outside CI with noise in it, to check the ISF estimate on its own. The tail, the ring and its restoring stages run at the N = 12 operating point with a seeded Gaussian current source on each node (`trrandom`, a new value every 2 ps, ngspice option `seed`). Each source is white with the cycle's mean of the white floor from `.noise`, raised 25 times in power so that the jitter stands well above the simulator's own. The edges of ph0−ph4 over 160 ns go through `measure.integrated_jitter` (time-interval error, Hann-windowed periodogram, summed over the band) from 40 MHz to 1 GHz, the band that the run resolves. The same run without the sources gives the simulator's floor, which is taken out as a power. The estimate for the same stationary sources is 8·hrms²·W / (2π f)², integrated over the same band.

The output of `make jitter-check CORNER=tt` on commit 4d7d296, with cwire at 0.15 fF, was:

```
.venv/bin/python -m quadrant.jitter check --corner tt
check_band = 2
check_vcontrol = 0.365037
check_white_a2_per_hz = 1.93904e-22
check_source_sigma_ua = 34.8123
check_isf_rms_rad_per_fc = 0.0141503
check_transient_ps = 3.84605
check_noiseless_ps = 0.000449994
check_measured_ps = 3.84605
check_isf_estimate_ps = 2.91604
check_ratio = 1.31893
check_cyclostationary_estimate_ps = 2.49973
check_kick_cpu_s = 15.863
check_transient_cpu_s = 835.439
check_noiseless_cpu_s = 860.641
```

| Cross-check at tt, N = 12 (band 2, vctrl 0.365 V) | Value |
|---|---|
| Mean white floor of the node noise from `.noise` | 1.94·10⁻²² A²/Hz |
| Source rms in the transient, 25 times that power at 2 ps a sample | 34.8 µA |
| ISF rms per charge | 0.0142 rad/fC |
| Transient, 40 MHz to 1 GHz | 3.85 ps |
| Same transient without the sources (simulator floor) | 0.0005 ps |
| ISF estimate for the same sources | 2.92 ps |
| Transient over estimate | 1.32 |

The transient reads 32 % above the estimate. That is inside a factor of 2, but about twice the scatter expected of one seed. The 1/f² density puts most of the band's power in its lowest bins (about 18 bins' worth, fewer after the window), so one seed of 600 edges scatters by roughly 17 % in rms. The same deck with the seed changed to 7, run once by hand with the same sources, gave 3.29 ps (1.13 times the estimate), and the two seeds together give 3.58 ps rms (1.23 times). A single run of `ring_kicks` with 48 kicks at the same point gave an ISF rms of 0.0142 rad/fC, as the 16 kicks do, so the ISF's sampling is not the cause. The ring's share may therefore be up to about 20 % low, and more seeds would settle it. The cyclostationary estimate (2.50 ps against 2.92 ps for stationary sources of the mean density) shows that the noise's modulation through the cycle lowers the ring's share by about 14 %.

Each transient took about 14 CPU-minutes, because every 2 ps sample of the sources is a breakpoint.

The same target on commit 99bf02d, the design as it stands (split tail, fourfold restoring stages), run beside a CI run, gave:

```
check_band = 2
check_vcontrol = 0.403071
check_white_a2_per_hz = 1.96603e-22
check_source_sigma_ua = 35.0538
check_isf_rms_rad_per_fc = 0.0127161
check_transient_ps = 2.82969
check_noiseless_ps = 0.00919956
check_measured_ps = 2.82967
check_isf_estimate_ps = 2.63866
check_ratio = 1.07239
check_cyclostationary_estimate_ps = 2.22272
check_kick_cpu_s = 17.4264
check_transient_cpu_s = 975.526
check_noiseless_cpu_s = 991.714
```

The transient reads 7 % above the ISF estimate for the same sources (2.83 against 2.64 ps, one seed). The wider restoring stages load the ring nodes more, which lowers the ISF rms from 0.0142 to 0.0127 rad/fC.

## Cost

The jitter estimate adds these decks to `blocks`, in CPU seconds of ngspice at tt in the `blocks-tt` run above. The Python side adds about 3 s, most of it reading the edge run's 39 MB of node voltages.

| Deck | Runs | CPU (s) |
|---|---|---|
| `ring_kicks` (tail and ring, two operating points, 32 kicks, 36 ns) | 1 | 23.2 |
| `edges` (buffers, dividers, PFD and pump, 8 ns) | 1 | 11.6 |
| `edges_noise` (31 switching points) | 1 | 2.1 |
| `ring_noise` (16 bias points) | 2 | 1.2 |
| `pump_noise` | 2 | 0.6 |
| `tail_noise`, both ratios, besides the run for `tail_jitter_ps` | 2 | 0.4 |
| Total | | 39.1 |
