# Ring oscillator

The ring has four pseudo-differential delay cells in a loop, and the outputs of the last stage are crossed into the first for the loop inversion. Stage k drives ph<k> from its outp and ph<k+4> from its outn, so the eight phases are 45° apart, ph0/ph4 are I/IB and ph2/ph6 are Q/QB. The cells are current-starved from vring, which the V2I tail feeds. Each ring node carries one band capacitor and one wire load inside the ring.

Each delay cell contains two main inverters (outn = NOT inp, outp = NOT inn) and a cross-coupled inverter pair on the outputs. All devices are slvt because the PMOS tail needs about 0.25 V of the supply. The main devices are two gates in series, which lowers flicker noise, and the cross-coupled pair is a single gate so that its load on the node stays small.

| Device | Model | Fins | Gates in series |
|---|---|---|---|
| Main NMOS and PMOS | nmos_slvt, pmos_slvt | 184 | 2 |
| Cross-coupled NMOS and PMOS | nmos_slvt, pmos_slvt | 68 | 1 |
| Band switches (1, 2, 4 units) | nmos_lvt | 8, 16, 32 | 1 |
| Kick and its seven twins | nmos_lvt | 8 | 1 |

## Ports

| Cell | Ports | Notes |
|---|---|---|
| ring (SPICE) | vring band0 band1 band2 kick ph0 to ph7 vss | band0 is the LSB |
| delay_cell | inp inn outp outn vring vss | PMOS sources and bulks on vring |
| band_cap | node b0 b1 b2 vss | units of 5.1 fF × cscale |
| thr_dac | thr0 to thr5 avg_x avg_xn vdd vss | threshold DAC on the quadrature detector's outputs, thr5 the MSB, no shift at code 32 |

Band code 0 has every switch off and is the fastest band, and code 7 has all seven units on and is the slowest. The band bits swing 0 to vdd.

The kick input (active high) pulls ph0 to vss through an 8-fin NMOS. A short between ph0 and ph4 would not restart a ring stuck in common mode, because both nodes are equal in that state. The seven other phases carry an identical NMOS with its gate on vss, so all eight ring nodes see the same load. The ring does not need the kick to start (see below), and the kick is off in normal operation.

Each phase must be loaded outside the ring by one restoring-stage input of about 1 fF. The testbenches stand in for it with 1 fF plus cwire.

## Device tables

`python -m quadrant.tables` runs `benches/devices_dc.sp` at tt, ss and ff and writes `build/tables/<polarity>mos_<flavour>_<single|stack2>_<corner>.csv`. Each table holds the current, gm/ID, gds/ID, cgg and cdd per fin against the gate voltage for rvt, lvt and slvt, single and two gates in series. We bias the drain at 0.2 V (half of vring) and use 10-fin devices so that the perimeter terms of the junctions are diluted. gm comes from the slope of the current against the gate voltage, gds from a second sweep with the drain 10 mV higher, and the capacitances from the device operating point.

## Design map

The map follows the gm/ID method of *LC-VCO Design Optimization Methodology* (Fiorelli, Peralías, Silveira). Section II gives the device quantities against current density, Section IV-A and Appendices A to D give the ISF phase-noise expression in gm/ID and drain current, and Section V gives the design map. For the ring we carry over the method, not the numbers. The ISF comes from charge kicks in a transient, and the noise densities from `.noise` at the trip point.

For each point of the grid (gm/ID of the main NMOS at the trip point, main fins per device) the model takes from the slvt tables:

- the node current at the trip point, with the cross-coupled pair at 0.37 of the main fins,
- vring as the sum of the NMOS and PMOS gate voltages that carry the same current,
- the node capacitance (gates of the next stage, drains of both pairs, 1.9 fF of fixed load),
- the ring current and frequency from f = k·I/(8·C·vring).

Two factors carry the large-signal behaviour into the tables. We fitted them to one schematic run at tt (main 160 fins, cross 60 fins, 0.9 mA, band 0, 4.38 GHz, vring 0.349 V), which gives a ring current of 1.77 times eight node currents and k = 0.576. The other schematic runs check the model:

| Main fins | Ring current | Model f, vring | Schematic f, vring (tt, band 0) |
|---|---|---|---|
| 160 | 1.0 mA | 4.72 GHz, 0.357 V | 4.66 GHz, 0.359 V |
| 184 | 1.0 mA | 4.30 GHz, 0.347 V | 4.36 GHz, 0.345 V |
| 224 | 0.9 mA | 3.49 GHz, 0.326 V | 3.66 GHz, 0.317 V |

Phase noise in the 1/f² region is L = 10·log(8·Γrms²·(in²/Δf) / (2·qmax²·Δω²)) summed over the eight nodes, with in²/Δf = 4kTγ·(gm/ID)·ID for the NMOS and PMOS at the trip point and qmax = C·vring. The flicker corner of the phase noise is the device corner times (Γdc/Γrms)², and the device corner scales with gm/ID. The supply sensitivity assumes a tail that rejects supply ripple by 34 dB, so Δf/ΔVDD = α·f/(VDD·10^(34/20)) with α = d ln f / d ln I.

![Design map](plots/design_map.png)

In the map the frequency lines are nearly vertical, because at a fixed current density f ∝ I/C does not depend on the width. The current grows with the fins along a vertical line, and phase noise falls with both fins and current. The choice is set by two targets:

- ring current about 1 mA, within the 0.8 mW budget of ring, V2I and tail,
- 4.35 GHz in band 0 at tt and mid current, which places 3.75 GHz inside the bands at ss and 3.125 GHz inside band 7 at ff.

They meet at gm/ID 31.5 and 184 fins, deep in weak inversion. That point also gives the lowest vring for the current, 0.35 V at tt, so the tail keeps its headroom at every corner. Stronger inversion at the same current would need fewer fins, a higher vring and a higher supply sensitivity, and would gain less than 1 dB of phase noise.

| Chosen point (model, tt, band 0) | Value |
|---|---|
| gm/ID at the trip point | 31.5 V⁻¹ |
| Ring current, power | 1.03 mA, 0.72 mW |
| vring | 0.349 V |
| Frequency | 4.39 GHz |
| Node capacitance | 48.4 fF |
| L(1 MHz), estimate | −89.9 dBc/Hz |
| Flicker corner of the phase noise | 8.9 kHz |
| α = d ln f / d ln I | 0.71 |
| dVring/dI | 67 Ω |
| Supply sensitivity with a 34 dB tail | 89 MHz/V |

The cross-coupled ratio is not from the map. We set it from starts out of the latched state (every stage with outp = outn, alternating high and low around the loop). At 36 cross fins (0.20 of the main) the ring stays latched at tt and ss, at 46 fins (0.25) it escapes after 1.7 ns at tt and 3.0 ns at ss, and at 68 fins (0.37) it escapes within 0.8 ns at every corner.

## Tuning (schematic)

`benches/vco_tuning.sp` feeds vring from an ideal current source and prints per band the frequency and vring at 0.88, 1.0 and 1.12 mA, and Kvco between the two ends. Frequencies are in GHz at low, mid and high current, with cwire at 0.15 fF.

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 4.04, 4.36, 4.66 | 3.64, 3.91, 4.17 | 4.22, 4.58, 4.91 |
| 1 | 3.77, 4.07, 4.35 | 3.35, 3.61, 3.85 | 4.00, 4.34, 4.66 |
| 2 | 3.52, 3.81, 4.07 | 3.10, 3.34, 3.56 | 3.79, 4.12, 4.42 |
| 3 | 3.31, 3.58, 3.83 | 2.89, 3.11, 3.32 | 3.61, 3.92, 4.21 |
| 4 | 3.11, 3.37, 3.61 | 2.69, 2.90, 3.10 | 3.43, 3.73, 4.01 |
| 5 | 2.94, 3.19, 3.42 | 2.53, 2.72, 2.91 | 3.28, 3.57, 3.84 |
| 6 | 2.79, 3.02, 3.24 | 2.38, 2.57, 2.74 | 3.13, 3.41, 3.67 |
| 7 | 2.66, 2.88, 3.09 | 2.25, 2.43, 2.60 | 3.01, 3.28, 3.53 |

| Result (schematic) | tt | ss | ff |
|---|---|---|---|
| vring at mid current, band 3 | 0.345 V | 0.348 V | 0.335 V |
| Highest vring (1.12 mA, any band) | 0.357 V | 0.365 V | 0.344 V |
| Kvco, band 0 / 3 / 7 (GHz/mA) | 2.57 / 2.19 / 1.81 | 2.18 / 1.81 / 1.45 | 2.88 / 2.54 / 2.17 |
| Tuning of band 3 over ±12 % current | −7.6 %, +7.1 % | −7.2 %, +6.7 % | −8.0 %, +7.5 % |
| dVring/dI, band 3 | 98 Ω | 126 Ω | 78 Ω |
| df/dVring along the band 3 curve | 22 GHz/V | 14 GHz/V | 32 GHz/V |
| Smallest band overlap (share of the tuning range) | 50 % | 39 % | 63 % |
| Same with cwire doubled | 52 % | 41 % | 64 % |
| Edge margin for 3.125 GHz (band) | 6.1 % (5) | 5.9 % (3) | 3.9 % (7) |
| Edge margin for 3.75 GHz (band) | 6.5 % (2) | 3.0 % (0) | 6.5 % (4) |

The edge margin is the distance from the target to the nearer end of the best band, as a share of the target. The bands span 2.88 to 4.36 GHz at tt and mid current. This is narrower than 2.65 to 4.5 GHz, but the range is centred on the spread of the corners, which moves band 0 from 3.91 GHz (ss) to 4.58 GHz (ff).

Note that the frequency follows the current as f ∝ I^0.6 (α is 0.71 in the model). The swing grows with the current, and part of the current crosses between the main and cross-coupled devices without charging the nodes. A ±12 % current window therefore tunes a band by about ±7 %. The overlap and coverage above hold with that window. A ±12 % frequency window would need about ±20 % of current from the V2I.

## Start-up (schematic)

`benches/vco_startup.sp` holds three rings in band 0 with no kick:

| Case | tt | ss | ff |
|---|---|---|---|
| Tail ramp from 0 to 1 mA in 1 ns, all nodes at 0 | 0.70 ns | 0.82 ns | 0.67 ns |
| Latched start (outp = outn, 1 mA) | 0.59 ns | 0.77 ns | 0.37 ns |
| Restart after a 1 ns kick | 0.09 ns | 0.12 ns | 0.11 ns |

Times are to the first differential edge on ph0/ph4 that exceeds 0.7·vring, and the bench also checks that ten such edges follow. A simulated ring is perfectly symmetric, so its start from a ramp relies on numerical asymmetry, and the ramp time moves by a few hundred picoseconds when the deck changes. The latched start is the stronger check because the latched state is unstable in the differential mode.

## Phase noise (estimate)

`benches/ring_isf.sp` runs a reference ring and a kicked ring side by side in band 3 at 1 mA. Thirty-two kicks of 0.25 fC (about 1 % of qmax) land on ph0 once a nanosecond, so they fall at spread phases. The phase step after each kick against the reference ring gives the ISF of one node. The `.noise` runs give the drain noise of one node's NMOS and PMOS at the trip point (0.17 V).

| Result (tt, band 3, 3.58 GHz) | Value |
|---|---|
| Γrms, Γdc | 0.272, 0.153 |
| Drain noise at 10 GHz, NMOS / PMOS | 4.41 / 3.92 pA/√Hz |
| Device flicker corner, NMOS / PMOS | 29 kHz / 9 kHz |
| L(1 MHz) from the ISF and `.noise` | −92.6 dBc/Hz (one inverter pair at the trip point; the block bench, which counts every device on the node through the cycle, gives about −87 dBc/Hz, see the jitter note) |

This is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It uses the trip-point noise for the whole cycle, which overstates the noise away from the edges. The large devices put the flicker corner of the phase noise at about 9 kHz, far below the loop bandwidth.

## Run times

| Bench | Ring time simulated | CPU time |
|---|---|---|
| vco_tuning, one corner (24 runs of 6.5 ns) | 156 ns | 45 to 53 s |
| vco_startup, three rings of 8 ns | 24 ns | 8 s |
| ring_isf, two rings of 36 ns and two `.noise` | 72 ns | 41 s |

The ring has 80 transistors and runs at about 190 ns of simulated time per CPU minute with a 4 ps maximum step.

## In the oscillator

The map assumed 1 mA at mid-window. With the V2I tail, the real restoring-stage loads and the wire loads, the ring draws about 0.95 mA at vctrl = 0.35 V, and the tail's output mirror was set to put the bands where the corners need them. In the CI run of the `blocks` bench the bands span 2.55 to 4.64 GHz at tt, 2.16 to 4.03 GHz at ss and 2.90 to 5.11 GHz at ff, so 3.75 GHz sits near the middle of band 0 at ss and 3.125 GHz inside band 7 at ff. Each band tunes about ±9 % over the control window at tt, less than the ±12 % aimed at because the ring's frequency follows the current as f ∝ I^0.6.
