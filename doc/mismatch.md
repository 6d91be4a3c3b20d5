# Mismatch bench

The mismatch bench gives the I/Q phase error after the duty and phase calibration, and the untrimmed and calibrated duty cycle at the four clock pins, with random threshold offsets on every transistor. It is a command bench, `python -m quadrant.mismatch`, run by signoff as `mismatch` at each corner and again with the wire loads doubled. signoff takes no mismatch samples on ASAP7, so the bench loops over its own eight fixed seeds and judges every one. All of its figures come from the schematic.

## Mismatch model

Every FinFET in every deck of the bench carries its own `delvtrand`, the BSIM-CMG instance parameter for a threshold offset. Each draw is normal with zero mean and

    sigma = 20 mV / sqrt(nfin)

so a one-fin device has 20 mV, the 4-fin bias diode 10 mV and a 184-fin ring inverter 1.5 mV. A stacked pair (two gates in series for a longer channel) is two devices with two draws.

We checked the parameter on one-fin devices at tt, 0.35 V of gate drive and 0.7 V on the drain (`benches/delvtrand.sp`). In this build of BSIM-CMG a `delvtrand` of d moves the current exactly as raising the gate-source voltage by d does, for either polarity, so a positive draw lowers the threshold magnitude. The sign does not matter for a symmetric draw, but the size does, and it is exact.

| Device | Plain | delvtrand = 20 mV | Gate moved by 20 mV |
|---|---|---|---|
| nmos_rvt, 1 fin | 2.00 µA | 2.97 µA | 2.97 µA |
| pmos_rvt, 1 fin | 1.90 µA | 2.65 µA | 2.65 µA |

The bench repeats this check at the start of every run and stops with an error if the offset device does not match the moved gate within 1 % or moves the current by less than 10 %.

## Seeds and flattening

The seeds are named `seed1` to `seed8` and use the numbers 1 to 8. A device's draw depends only on its seed and its instance path (for example `xbufq.xrestore.n3`), through a SHA-256 of the path, so a device keeps its draw at every corner, in every deck of the bench, and when another part of a schematic changes.

ngspice gives every instance of a subcircuit the same parameters, so the bench gives each instance its own copy of its subcircuit (`restore__xbufq__xrestore`) with a draw on each device line, down the whole hierarchy. Node names are unchanged, so `.ic` and probes reach `xbufi.xrestore.gate` as in the schematic. The copies are written beside each deck as `<deck>_<seed>_cells.spice` and can be read there. The oscillator deck holds 292 devices. A deck that needs one block twice with the same draw, such as the ring deck's restoring stages standing in for the buffers' own, maps the instance names to one path.

## Method

Each seed goes through the steps below at the corner's band and control voltage for 3.75 GHz, which the bench first finds on the ring without mismatch (`ring_tuning` and `ring_point`, as the loop bench does). The ratio of 12 is used because a given delay is the most degrees there.

| Step | Deck | What it gives |
|---|---|---|
| Ring | `mismatch_ring`: tail and ring with a restoring stage on every phase, 4 ns | the seed's ring frequency, from which the control voltage is moved to give 3.75 GHz, as the loop would |
| First run | `mismatch_osc`: tail, ring, the four output buffers with their trim loads, duty trims and 25 fF, the other phases' restoring stages, the detector, the comparator's input selector (`cal_mux`) and the comparator with its clock held low | phase code 128 and every duty code 16 for 6 ns, then every duty code 24 for 4 ns, then phase code 160 for 2 ns (all scaled by rscale · cscale). Over four whole periods at the end of each: the four edge errors, the duty of every pin (untrimmed, at 128 and 16), each pin's mean, the mean of the inverting stage on I and on Ib, and the detector's output |
| Comparator | `mismatch_comp`: the comparator fed through the detector's two RC sections and the phase detector's channel of the selector | the differential input at which the decision turns, in each swap state, found in one ngspice run a seed. The first order is searched by halving over ±24 mV down to cells of 0.1875 mV (eight decisions), and the second starts from the negative of the first order's trip and steps one cell at a time, halving only if two steps do not find it (two or three decisions). Every trip of the CI run on a clean clone of commit ad35f2c lay within 15 mV, and the second order's within one cell of that start. Each decision reads the second of two clocked decisions, after the first has kicked the inputs |
| Phase calibration | none | the logic's phase search in both orders at duty code 16 and the code it applies |
| Duty calibration | none | the logic's duty search in both orders for I, Ib, Q and Qb in turn at the applied phase code, and the codes it applies |
| Check run | `mismatch_osc` at the applied codes, control voltage moved again by the first run's frequency error, 5 ns | the four edge errors, four duties and four means at the pins after trim, the sensed levels and the detector's output. Where the readings there move a code, a second check run at the new codes |

The detector's output is taken as the mean of its XOR and XNOR outputs' difference over whole periods. Its RC sections are ideal and carry no DC current, so their output settles to exactly that mean, and the mean is available within a few periods, where the filter itself would need four time constants (4 ns at tt, 9 ns at ss). Its gain (mV/deg) comes from the two phase codes. In a 40 ns run of seed 1 at tt the mean read 16.3 mV at 5.7 ns against 17.1 to 17.2 mV of the settled filter output, which is 0.1° of phase. The duty comparisons read each pin's mean the same way, since their filters are the same RC sections.

The phase calibration follows the integrator as the Control logic note describes it (section Quadrature trim), step for step, with the decision d (Q late) from the detector output against the comparator's measured trip in that order. The detector output is a straight line through phase codes 128 and 160 at duty code 16, where the logic searches it.

The duty calibration then runs at the applied phase code, as the logic does. The comparator's positive input is the output being trimmed. I and Ib are compared with the inverting stage that each drives (section Duty sensing below), whose filtered level is the stage's mean pulled towards the supply by the filter's resistor ratio, which the bench reads from `duty_sense` in the netlist. Q and Qb are compared with I and Ib at their applied codes. Each pin's mean and each sensed level is a straight line through duty codes 16 and 24, moved by the phase code along the line through phase codes 128 and 160. In each order the trial codes set bits from the MSB, a bit is kept when the decision (duty long) is 0, and one more decision at the end code marks the order out of range. The applied code is (c0 + c1 + 1) >> 1.

Neither line is exact, because the trim's and the duty's binary weights are not. The straight phase line missed the detector's balance by up to 2.7 codes at ss, and the duty line a pin's by up to 0.96 codes (Q in seed 1 at ff with the wire loads doubled), always where it favoured the row. Both searches are therefore run once more on the readings of the check run, each line anchored at the applied codes with its measured slope: the detector less the duty codes' pull on it, and each pin's mean and sensed level less their own duty code's and the phase code's moves. Where that moves a code the pins are read again. A search's result is set by its decisions next to the trip, which those readings give.

We checked the duty codes on a measured curve: `python -m quadrant.mismatch --duty-curve seed3` holds every duty code from 0 to 31 in turn for 3 ns on all four outputs and runs the logic's search on the 32 measured means. In a development run at tt (schematic) it gave the same code as the two-code line for every output (I 15, Ib 17, Q 17, Qb 16). Single steps read 0.15 to 0.24 % on that curve, against 0.198 to 0.207 % for the line.

A seed whose duty or phase search ends out of range in either order is a calibration failure, as the logic would flag it with `cal_fail`. No check run is made for it, its `iq_error_deg` is printed as `nan`, and the worst `iq_error_deg` and calibrated duty are `nan` too, so their rows fail as having no value. `seeds_out_of_range` counts them. Its untrimmed duty still counts towards the duty figures.

## Figures

| Figure | Meaning |
|---|---|
| `iq_error_deg` | the worst magnitude over the eight seeds of the four edge errors after calibration: clk_q against clk_i and clk_qb against clk_ib, rising and falling, each the departure of Q's lag from 90° |
| `duty_pct` | the untrimmed duty farthest from 50 % over every pin and seed, at duty code 16 and phase code 128 |
| `duty_min_pct`, `duty_max_pct` | the lowest and highest of those duties |
| `duty_trimmed_pct` | the duty farthest from 50 % over every pin and seed after calibration |
| `duty_step_min_pct`, `duty_step_max_pct` | the smallest and largest duty change a code, between codes 16 and 24, over the pins and seeds |
| `code_error_max` | the phase detector's reading at the applied code against the mean trip, in codes, largest over the seeds |
| `seeds_out_of_range` | seeds whose calibration fails |
| `seedN_*` | each seed: ring and run frequencies, untrimmed skew and edge errors, trim step, detector gain and offset, comparator trips and offset, the duty step, trip codes and applied code of each output, the phase trip codes, the code of the straight line (`model_code`) and the applied code, `cal_fail`, the detector's reading at the applied code against the mean trip (`trimmed_detector_deg`, `trimmed_detector_codes`), each output's comparison at the applied codes against the mean trip in duty codes (`duty_offset_codes_*`, which holds the phase code's pull on the duty), and the edge errors, duties and means after calibration |
| `cpu_<deck>_s` | CPU seconds of each deck over the run |

## Results

The CI run on a clean clone of commit d4a54f9, with the duty sensing and the logic's order of phase before duty, meets both I/Q rows (1.22° at ss, 1.23° at ss with the wire loads doubled) and both calibrated duty rows at every corner. The calibrated duty lies between 49.726 and 50.152 % over every pin, seed, corner and wire load, 0.226 % from the nearer limit (ss with the wire loads doubled), against 0.009 % in the CI run on a clean clone of commit 969ba6a. Its figures stand in the datasheet's table, the split below, and the plot of the seeds. The older tables further down are kept as the record of the design before the duty calibration.

## Where the error after trim comes from

The worst edge of each seed after trim is taken apart below by `make iq-split` (quadrant/iq_split.py) from the printed figures of a sign-off run. The parts add up exactly.

- The duty term is half the rise-to-fall spread of the worst edge's pair, 1.8° for each percent of duty between I and Q (or Ib and Qb). The XOR detector cannot see it.
- The pair term is that pair's mean less the mean of all four edges, which the ring's stage-to-stage mismatch between ph2 and ph6 leaves.
- The four-edge mean is what the detector nulls. It splits into the comparator's residual after the two orders (mean trip over the detector gain), the trim residual (the detector's reading at the applied code against the mean trip, which holds the trim's quantisation, since the code is the logic's own search on the detector read at that code), and the detector's own offset with its sign reversed. The rest is what those three leave, the offset's change between codes and the reading of the means.

<!-- split block, generated by quadrant/iq_split.py (make iq-split) from a sign-off run; do not edit -->
From the mismatch bench of the CI run on a clean clone of commit 6024e6b, schematic. Every column is in degrees but the duties.

| Corner | Seed | Worst edge after trim | I − Q duty (%) | Ib − Qb duty (%) | Duty term | Pair less mean | Four-edge mean | Comparator residual | Trim residual | Detector offset | Rest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | seed1 | -0.79 (qb fall) | +0.19 | +0.21 | -0.38 | -0.14 | -0.26 | +0.00 | +0.03 | -0.37 | +0.07 |
| ss | seed2 | -0.66 (q fall) | +0.06 | +0.13 | -0.11 | -0.29 | -0.26 | +0.00 | -0.02 | -0.20 | -0.04 |
| ss | seed3 | +1.11 (qb rise) | +0.07 | +0.19 | +0.33 | +0.51 | +0.27 | +0.01 | -0.20 | +0.45 | -0.00 |
| ss | seed4 | -0.58 (q rise) | -0.05 | +0.11 | -0.09 | -0.33 | -0.16 | +0.01 | -0.15 | -0.06 | +0.04 |
| ss | seed5 | -0.65 (q fall) | +0.01 | +0.03 | -0.01 | -0.46 | -0.19 | -0.01 | -0.06 | -0.07 | -0.05 |
| ss | seed6 | -1.03 (q fall) | +0.02 | -0.02 | -0.04 | -0.30 | -0.68 | -0.00 | -0.00 | -0.75 | +0.07 |
| ss | seed7 | +1.04 (q rise) | +0.17 | +0.11 | +0.29 | +0.43 | +0.31 | +0.01 | -0.07 | +0.39 | -0.03 |
| ss | seed8 | +0.52 (q rise) | +0.04 | +0.08 | +0.07 | +0.27 | +0.17 | +0.01 | +0.12 | +0.01 | +0.03 |
| tt | seed1 | -0.37 (qb fall) | +0.04 | +0.08 | -0.12 | -0.10 | -0.15 | -0.01 | +0.05 | -0.23 | +0.04 |
| tt | seed2 | -0.47 (q fall) | +0.12 | +0.09 | -0.21 | -0.16 | -0.10 | -0.01 | +0.02 | -0.06 | -0.05 |
| tt | seed3 | +0.87 (qb rise) | +0.07 | +0.08 | +0.15 | +0.37 | +0.35 | +0.01 | +0.04 | +0.33 | -0.02 |
| tt | seed4 | +0.54 (qb rise) | +0.06 | +0.10 | +0.21 | +0.28 | +0.06 | +0.01 | +0.00 | -0.07 | +0.10 |
| tt | seed5 | -0.62 (q fall) | +0.16 | -0.00 | -0.28 | -0.20 | -0.14 | -0.00 | -0.11 | -0.03 | +0.00 |
| tt | seed6 | -0.86 (q rise) | -0.01 | +0.07 | -0.03 | -0.29 | -0.54 | -0.00 | -0.08 | -0.48 | +0.01 |
| tt | seed7 | +0.75 (q rise) | +0.07 | +0.15 | +0.12 | +0.40 | +0.23 | -0.00 | -0.07 | +0.30 | +0.00 |
| tt | seed8 | +0.37 (q rise) | +0.08 | +0.05 | +0.18 | +0.13 | +0.06 | +0.01 | +0.00 | +0.00 | +0.04 |
<!-- end of the split block -->

With the duty sensed against each pin's own inverting stage and searched after the phase, the worst edge is at most 1.22° at ss and 0.86° at tt in that run, against 1.02° and 0.87° in the CI run on a clean clone of commit 969ba6a, and 2.06° and 1.65° before the duty calibration (CI run on a clean clone of commit 7510e4c). The duty difference between I and Q after calibration is at most 0.20 % (seed2 at tt), 0.37° on its worst edge, against 0.34 % before, because the phase code no longer moves the trim loads after the duty search. The worst edge at ss is seed6's, whose four-edge mean holds −0.76° of the detector's own offset and −0.14° of trim residual, a code lower than in the run before. The detector's own offset stays above the 0.5° that the budget gives it in seed6 at ss and tt, and with the pair term it is what keeps the stretch row of 0.5° missed.

Before the duty calibration, with the trim driver on bits 6 and 7 and the trim bits driven through 1 kOhm, the CI run on a clean clone of commit 7817a64 gave an I/Q error of 2.06° at worst (ss) and 2.15° with the wire loads doubled, 1.53° at best over the corners. The table below is the run before the driver.

The design before the trim driver, with the split tail, the fourfold restoring stage, the 16-fin detector gates and the pump's regular-Vt matching pair, gave these figures in the CI run on a clean clone of commit f165232 (`.ci/run`, the benches' folders under `build/signoff/quadrant/spec/`). The I/Q error row is missed at ss and listed in `signoff/pending`. The development runs after this table came before those changes.

| Corner | Wire loads | iq_error_deg (worst seed) | duty_pct (farthest from 50 %) | CPU (s) |
|---|---|---|---|---|
| tt | as drawn | 1.98 (seed6) | 49.09 | 270 |
| tt | doubled | 2.00 (seed6) | 49.06 | 254 |
| ss | as drawn | 2.32 (seed2) | 49.14 | 321 |
| ss | doubled | 2.37 (seed2) | 49.12 | 300 |
| ff | as drawn | 2.12 (seed6) | 48.85 | 247 |
| ff | doubled | 1.97 (seed6) | 48.79 | 230 |


Runs on the schematic at commit cf7a52e, with the ring frequency correction, beside other simulations on the machine. The tt, ss and ff rows are development runs (`python -m quadrant.mismatch --corner <corner> --folder build/run/mismatch2_<corner>`). The rows marked signoff come from `signoff sim signoff/quadrant.toml mismatch --corner <corner>` (folders under `build/signoff/quadrant.sim.mismatch/spec/mismatch/`, which each such run empties first). The signoff runs of a corner ran its two wire loads side by side.

| Corner | Run | iq_error_deg (seed) | duty_pct | Duty range | Out of range | CPU |
|---|---|---|---|---|---|---|
| tt | development | 3.76 (seed2) | 48.67 | 48.67 to 50.65 % | 0 | 233 s |
| ss | development | 4.70 (seed5) | 48.09 | 48.09 to 50.57 % | 0 | 291 s |
| ff | development | 3.15 (seed2) | 48.78 | 48.78 to 50.48 % | 0 | 186 s |
| tt | signoff | 3.76 (seed2) | 48.67 | 48.67 to 50.65 % | 0 | 225 s |
| tt, cwire 0.3 fF | signoff | 4.18 (seed2) | 48.74 | 48.74 to 50.85 % | 0 | 227 s |
| ss | signoff | 4.70 (seed5) | 48.09 | 48.09 to 50.57 % | 0 | 309 s |
| ss, cwire 0.3 fF | signoff | 4.90 (seed5) | 48.09 | 48.09 to 50.72 % | 0 | 305 s |
| ff | signoff | 3.15 (seed2) | 48.78 | 48.78 to 50.48 % | 0 | 179 s |
| ff, cwire 0.3 fF | signoff | 3.37 (seed2) | 48.84 | 48.84 to 50.69 % | 0 | 177 s |

The duty row is met at every corner and wire load, with ss the closest (48.09 % against 48 %). The I/Q error row is missed at every corner: seven of the eight seeds exceed 2° at tt, and all eight at ss. No seed came near the end of the trim range (applied codes 113 to 139).

Most of the CPU goes to the two oscillator runs of each seed (138 s of the 233 s at tt), then the 18 comparator decisions of each seed (62 s), the ring runs (20 s) and the operating point (13 s).

The error after trim is not the trim's. Each applied code puts the detector within 0.7° of its balance, and the step is 0.14° to 0.23°. Two things remain.

- The spread of the four edges around their mean, which the XOR cannot see, comes from the duty difference between the I, Ib, Q and Qb chains. In seed2 at tt clk_i runs at 50.62 % and clk_q at 49.25 %, which puts Q's falling edge 3.8° early while its rising edge is 1.2° late. The budget allows 0.45 % between the chains, and the draws give up to 1.7 % at ss.
- The detector's own offset under mismatch moves the mean of the four edges, up to 1.9° at ss with the wires doubled (seed6) against 0.5° in the budget.

We traced the duty spread of seed2 at tt by keeping the draws of one group of devices and zeroing the rest, in the check run's deck held at code 128 with the seed's control voltage (development runs in `build/dev/sens`):

| Draws kept | clk_i | clk_q | clk_ib | clk_qb | Worst edge error |
|---|---|---|---|---|---|
| none | 49.52 % | 49.53 % | 49.47 % | 49.53 % | 0.17° |
| every device | 50.65 % | 49.29 % | 49.32 % | 49.59 % | 5.48° |
| tail and ring | 49.54 % | 49.44 % | 49.52 % | 49.60 % | 0.43° |
| restoring stages of the buffers | 50.62 % | 50.00 % | 49.53 % | 49.95 % | 3.62° |
| their self-biased inverter alone (4 fins) | 50.58 % | 49.89 % | 49.63 % | 50.02 % | 3.26° |
| their second inverter alone (6 fins) | 49.55 % | 49.64 % | 49.38 % | 49.46 % | 0.54° |
| buffer inverter chains | 49.52 % | 48.93 % | 49.22 % | 49.10 % | 1.13° |
| trim loads | 49.53 % | 49.53 % | 49.47 % | 49.53 % | 0.21° |
| detector and comparator | 49.52 % | 49.53 % | 49.47 % | 49.53 % | 0.17° |

The self-biased inverter of the restoring stage holds its output at its own switching point, and the next inverter switches at another, so the threshold offsets of its two 4-fin devices (10 mV each) shift the duty of the whole chain. The fix belongs in the restoring stage: devices large enough that the two switching points match within the budget (about nine times the fins for a third of the spread), or a second inverter inside the self-bias loop so that the feedback also sets the point at which the next stage switches.

## Duty trim for the calibration

The split above showed that the duty difference between the chains had to be calibrated, so we compared duty trims for one output buffer in development runs on the schematic (one buffer driven as `benches/outbuf_trim.sp` drives it, each duty code a separate transient measured over eight periods after 4.5 ns, at tt, ss and ff and at both frequencies). Codes are 5 bits, centre 16.

| Duty trim | FinFETs added per buffer | Smallest reach | Largest step | Monotonic | Mean edge move over the range | Delay and power at the centre |
|---|---|---|---|---|---|---|
| MOS capacitors of 8 to 128 fins, each bit on the second stage and its complement on the third | 10, 26 with drivers | 1.33 % (ff) | 0.31 % (ss) | no at ff | up to 2.3° | +9 to +22 ps, +16 to +19 % |
| Stacked pull-up and pull-down legs of 2 to 32 fins on the output stage | 20 | 0.80 % (ff, 3.125 GHz) | 0.21 % (ss) | yes | up to 0.7° | +6 to +8 ps, +12 to +16 % |
| One offset-binary PMOS load of 10 to 160 fins on the fourth stage | 5, 13 with a driver | 1.51 % | 0.34 % | no at ff | 9 to 19° | +9 to +19 ps |
| Binary resistors from the code lines into the restoring stage's self-bias node | none | 1.88 % (ss) | 0.146 % (ff) | yes | at most 0.08° | the same within 0.4 ps and 0.1 µW |

The capacitor loads fail for the reason the phase trim needed its driver. The 1 kOhm register outputs weight the large bits differently at each corner, too heavy at tt and ss and too light at ff. A capacitor or a leg also gives a fixed time shift, so its duty reach falls by 3.125/3.75 at the lower frequency. The plan had put the duty on the phase trim's two loads with codes of their own, which is the first row, so the resistor trim was built instead.

The resistor trim moves the restoring stage's operating point, and so the threshold at which its output crosses, which is a pure duty change. Binary resistors of 200 kOhm to 3.2 MOhm (scaled with rscale as the stage's own 250 kOhm) sum the five code lines into the tune node, which reaches the stage's self-bias node through one more resistor. The network is linear, so the steps are equal, and the 1 kOhm of a register output is 0.5 % of the largest resistor. The study's 3.9 MOhm gave 0.13 % a code with the sine drive, but only 0.053 % a code in the oscillator deck, whose ring node crosses faster (see the design failures). The built trim has 1.2 MOhm, which gives 0.198 to 0.207 % a code at tt, ss and ff in development runs of the mismatch bench (seed 2), about −3.2 to +3.0 % over the codes, and the duty is the same at both frequencies within 0.02 % in the study's runs.

The comparison reads each output's mean through two RC sections like the phase detector's, and a one-hot selector (`cal_mux`, one channel of two 8-fin super-low-Vt pass gates for each comparison) puts one pair on the comparator. The mean sits 0.23 to 0.65 % of a period below the duty at half supply over the corners, because the output's rising edge is the slower one. A reference divider 0.44 % below mid-supply first stood in for that, which left the calibrated duty set by the corner, and the duty sensing below has replaced it. The comparator's offset (at most about 5 mV in the seeds) shifts each order's trip by a few codes, and the two orders cancel it.

## Duty sensing

The duty row judges each output at its crossing of half supply, but the comparator can only be given means. A pin's mean departs from its crossing duty by an edge-shape term: the rising edge into 25 fF is the slower one, and its tail near the rail holds less area than the falling edge's. In development runs without mismatch (schematic) the term is −0.27 % of a period at ff, −0.42 % at tt and −0.71 % at ss, and doubling the wire loads moves it by less than 0.01 %. A fixed reference cannot follow it. The divider 0.44 % below mid-supply that stood in `cal_mux` before left I and Ib balancing 0.18 % short at ff and 0.24 % long at ss.

Each pin now drives a `duty_sense` cell inside `cal_mux`. The cell averages the pin through the two RC sections of the phase detector, and drives an inverting stage, 20 P and 22 N fins of super-low Vt, whose output is averaged through the same two sections. I and Ib are compared with their own inverse, and Q and Qb with I and Ib as before. The Q and Qb cells are loads only, there so that all four pins carry the same load, which the phase detector and the I/Q edges need.

| Comparison (sense bit) | Comparator's positive input | Negative input | Change of the difference a duty code at tt |
|---|---|---|---|
| I (sense1) | mean of clk_i | mean of the stage driven by clk_i, raised by the pull-up | about 2.8 mV |
| Ib (sense2) | mean of clk_ib | mean of the stage driven by clk_ib, raised by the pull-up | about 2.8 mV |
| Q against I (sense3) | mean of clk_q | mean of clk_i | about 1.4 mV |
| Qb against Ib (sense4) | mean of clk_qb | mean of clk_ib | about 1.4 mV |

The stage's switching point sits below mid-supply, so the pin's slow edges cross it early on the way up and late on the way down, and the stage's output is high for less than the pin's low time. That shortfall grows with the pin's edge time, as the pin's own edge-shape term does, so both means read low by about the same share and their difference balances near the crossing duty at every corner. What is left is an offset of −0.17 % of duty that stays within ±0.02 % at ff, tt and ss with either wire load. We could not move that offset with the stage itself. Every change that raised the stage's switching point also tilted the error over the corners by about as much, because a shift of the switching point counts in proportion to the pin's edge time. The table shows the error of the pin's mean against the stage's mean, with no pull-up, in development runs with two trial stages on every pin (schematic, read at duty code 20).

| Stage, P and N fins | ff | tt | ss |
|---|---|---|---|
| super-low Vt, 6 and 6 | −0.19 % | −0.21 % | −0.22 % |
| super-low Vt, 8 and 8 | −0.16 % | −0.16 % | −0.15 % |
| super-low Vt, 12 and 12 | −0.12 % | −0.12 % | −0.07 % |
| super-low Vt, 24 and 24 | −0.10 % | −0.08 % | 0.00 % |
| super-low Vt, 13 and 12 | −0.06 % | −0.03 % | +0.07 % |
| super-low Vt, 20 and 22 | −0.17 % | −0.18 % | −0.17 % |
| super-low Vt, 24 and 26 | −0.14 % | −0.16 % | −0.14 % |
| super-low Vt P and low Vt N, 16 and 16 | +0.20 % | +0.39 % | +0.74 % |

So the offset is taken out by a ratio instead. Roff, 2.9 MΩ from the supply to the inverse's first averaging node, raises that side's mean by Rinv1/(Rinv1 + Roff) = 0.68 % of its distance below the supply, 0.35 % of the supply at balance, which is 0.17 % of duty. All resistors scale together, so the ratio is the same at every corner. A small N-heavy skew (22 against 20 fins) flattens the error over the corners, and 20 fins keep the stage's own mismatch small. Its output carries 2 fF scaled with cscale (`Cedge`), because with nothing but its 20 kΩ on it the stage switched rail to rail inside one 5 ps step of the loop deck at ff, where Newton failed on every ring cycle (Simulation run time, Why the loop costs half again at ff). The capacitor moved every balance below by under 0.003 % at ff and ss, and draws 11 µW in the loop at 3.75 GHz (development runs, schematic). The stage adds 42 fins of gate to each pin. In a development run of the loop bench at tt (schematic) the four stages draw 49 µW and the buffers 19 µW more for the added load, and the core draws 2.08 mW in lock, against 2.01 mW in the CI run on a clean clone of commit 969ba6a.

### Balance

`make duty-sense` (quadrant/sense.py, `benches/duty_sense.sp`) measures where each comparison balances, without mismatch. The deck holds the tail, ring, four buffers with their trims and 25 fF, the detector, `cal_mux` and the comparator with its clock held low. The duty codes go through three holds of 6 ns (8.6 ns at ss), every output at code 10, every output at code 22, then Q and Qb back at 10. Over the last 12 periods of each hold the bench reads every pin's crossing duty and the mean of every compared node over the same periods, and the comparator's difference is taken after the averaging's DC ratio, which it reads from the netlist. I and Ib balance where the line through their three reads crosses zero. Q and Qb balance where a plane in their own duty and I's or Ib's crosses zero, with I or Ib at its own balance. A difference that falls as the searched output's duty rises stops the bench, since that comparison would be swapped.

The balance error against 50 % of duty, for the design before (divider at 39.65/80 of the supply, development runs on the schematic of commit f95b780 measured the same way) and for the duty sensing (development runs of `python -m quadrant.sense balance`, schematic):

| Corner, wire loads | I before | Ib before | Q before | Qb before | I | Ib | Q | Qb |
|---|---|---|---|---|---|---|---|---|
| tt, as drawn | −0.047 % | −0.037 % | −0.035 % | −0.045 % | −0.006 % | +0.008 % | +0.005 % | −0.001 % |
| ss, as drawn | +0.235 % | +0.246 % | +0.237 % | +0.234 % | +0.002 % | +0.022 % | +0.004 % | +0.009 % |
| ff, as drawn | −0.181 % | −0.179 % | −0.179 % | −0.181 % | +0.019 % | +0.021 % | +0.023 % | +0.022 % |
| tt, doubled | −0.047 % | −0.037 % | −0.037 % | −0.045 % | −0.006 % | +0.007 % | +0.004 % | +0.000 % |
| ss, doubled | +0.236 % | +0.248 % | +0.238 % | +0.236 % | +0.002 % | +0.022 % | +0.005 % | +0.010 % |
| ff, doubled | −0.183 % | −0.181 % | −0.183 % | −0.182 % | +0.017 % | +0.019 % | +0.020 % | +0.020 % |

Every balance lies within 0.023 % of a 50 % crossing duty. A 1 ps time step instead of 4 ps moved the stage's error by about 0.01 % in a development run at tt.

With the eight seeds of the mismatch bench at ss (`make duty-sense CORNER=ss SENSE=--seeds`, development run, schematic), I and Ib balance between −0.065 % and +0.079 %, with a standard deviation of 0.044 % and 0.051 % over the seeds. The pins' own edge-shape term moves by 0.01 % (one standard deviation) over the same seeds, so nearly all of that spread is the stage's, its switching point's mismatch reaching the balance through the pin's edge. Q and Qb follow I and Ib within −0.041 % to +0.022 %, the difference of the two pins' edge-shape terms, and end between −0.085 % and +0.072 %.

### Settling

`make duty-settling CORNER=ss` steps a code after a hold of 46 ns and follows the comparator's input difference (clock held low) for 58 ns, averaged over a ring period. The code is the whole move divided by the codes stepped, and the settling time ends where the difference stays within a quarter code of its final value. Both steps were run at ss (development run, schematic).

| Step | Comparison | A code at the comparator | Within a quarter code | Reference cycles of 3.2 ns | Ripple |
|---|---|---|---|---|---|
| I's duty code, 16 to 0 | sense1 | 2.73 mV | 29.6 ns | 9.3 | 0.06 of a code |
| phase code, 128 to 192 | sense0 | 1.30 mV | 39.9 ns | 12.5 | 0.03 of a code |

Both settle on the averaging's slowest pole, about 6.6 ns at ss. The networks are linear, so a step of fewer codes settles to a quarter code sooner, by about 1.45 cycles a halving, and the logic gives each decision the cycles of the step before it (Control logic note, Decision times). The earlier fixed counts, 8 reference cycles a duty decision and 12 a phase decision, left 0.47 and 0.31 of a code of these steps at ss. The ripple is the largest departure of the difference from its average over a ring period. In lock a reference period holds a whole number of ring periods, so a decision sees the ripple at the same phase every time.

### Nodes for the mismatch bench

The mismatch bench reads these nodes. The means compared, before the RC sections, are those of clk_i and `xmux.xsensei.inverted` for I, of clk_ib and `xmux.xsenseib.inverted` for Ib, of clk_q and clk_i for Q, and of clk_qb and clk_ib for Qb. The inverse's side reaches the comparator as (1 − k) times its mean plus k times the supply, with k = Rinv1/(Rinv1 + Roff) from `duty_sense` in the netlist (0.685 %). The stage's own output resistance of a few hundred ohms in series with Rinv1 moves k by about 2 %, which is under 0.004 % of duty.
