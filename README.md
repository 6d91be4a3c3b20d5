# crux-quadrant

crux-quadrant is a quadrature clock generator for the fabric of a network-switch chip. It is an integer-N charge-pump PLL that makes 3.125 GHz (N = 10) or 3.75 GHz (N = 12) from a 312.5 MHz reference, and takes I and Q straight from a four-stage pseudo-differential ring, so no divide-by-two stands between the oscillator and the link receivers. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from −40 to 125 °C. Leaf cells are xschem schematics, the levels above them are SPICE, and the benches are plain ngspice decks driven by one Python script. The control logic is SystemVerilog, and a sampled z-domain model of the loop in Python, fed by the block benches at each corner, gives the loop figures and closes the logic's loops in a cocotb bench.

```
 ref_clk ─► PFD ─up/dn─► CP ─► LPF ─vctrl─► V2I + tail ─vring─► RING (4 stages, band[2:0]) ── ph0..ph7
   ▲         ▲           ▲ tail current / 33                        │
   │         │ fb        └──────────────────────────────┘            ├─ ph0/ph4 ─► OUTBUF (trim = complement, duty) ─► clk_i, clk_ib
   │         └─ DIV56 ◄─ DIV2 ◄─ OUTBUF(ph1) ◄─────────────────────────┤ ph2/ph6 ─► OUTBUF (trim = code, duty) ─► clk_q, clk_qb
   │               ▲ ratio                                             └─ ph3, ph5, ph7 ─► restoring stages as dummy loads
   │                            clk_i, clk_ib, clk_q, clk_qb ─► QPD (XOR/XNOR, two RC sections) ─┐
   │                            clk_i, clk_ib, clk_q, clk_qb ─► CAL_MUX (RC means of each pin and its inverse, sense) ─► COMP (input swap)
   └─ quadrant_ctrl (sequencer, band search, lock detector, duty and quadrature integrator, registers) ─► band, trim, duty, sense, ratio, preset, swap, kick
```

## Results

The figures below come from the benches of `signoff/quadrant.toml`, named in the last column, on the schematic (transistors with junction areas, 0.15 fF on every local net and ideal R and C), from the sampled loop model fed by the block benches of the same corner, or from the logic's bench. They are the worst over the three corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %) unless a corner is named, as drawn and with the wire loads doubled, each with its margin to the limit. They were made by `.ci/run` on a clean clone of commit 4a2c11d on 2026-12-26, and read from `build/signoff/quadrant/report.json`; the [datasheet](doc/datasheet.md) holds the same table with the IP's ports, registers, start-up and integration. Jitter, supply jitter and phase noise are estimates of the model from simulated sensitivities and device noise, not measured random jitter.

| Figure | Limit | Result | Margin | Wire loads doubled | Margin | Source | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| Lowest band at the bottom of the control window | at most 3.125 GHz | 2.86 GHz (ff) | 0.27 GHz | 2.85 GHz (ff) | 0.276 GHz | schematic | blocks | met |
| Highest band at the top of the control window | at least 3.75 GHz | 4.28 GHz (ss) | 0.527 GHz | 4.24 GHz (ss) | 0.487 GHz | schematic | blocks | met |
| Overlap of each band with its neighbour, share of its tuning range | at least 20 % | 65.3 % (ss) | 45.3 % | 66.4 % (ss) | 46.4 % | schematic | blocks | met |
| Supply ripple rejection of the oscillator tail near the loop bandwidth | at least 23 dB | 32.1 dB (ss) | 9.12 dB | 31.4 dB (ss) | 8.36 dB | schematic | blocks | met |
| Largest step of the Q phase trim | at most 0.5° | 0.246° (ss) | 0.254° | 0.248° (ss) | 0.252° | schematic | blocks | met |
| Reach of the Q phase trim in the weaker direction | at least 8° | 12.4° (ff) | 4.37° | 12.4° (ff) | 4.36° | schematic | blocks | met |
| Lock from reset, with band search and quadrature trim | at most 5 µs | 3.51 µs (tt) | 1.49 µs | 3.51 µs (tt) | 1.49 µs | model | blocks | met |
| Phase margin of the sampled loop at each corner's own operating point (the band whose window centre lies nearest the target), N = 10 and 12 | at least 55° | 64.7° (ss) | 9.67° | 64.5° (ss) | 9.51° | model | blocks | met |
| Closed-loop bandwidth | 18 to 22 MHz | 19.2 MHz (tt) | 1.22 MHz | none |  | model | blocks | met |
| Integrated jitter from 10 kHz to 100 MHz, estimated from the ISF and .noise | at most 5 ps | 2.15 ps (ss) | 2.85 ps | 2.17 ps (ss) | 2.83 ps | model | blocks | met |
| Peak-to-peak jitter for a 5 mV supply sine from 1 to 200 MHz | at most 10 ps | 5.99 ps (ss) | 4.01 ps | 6.63 ps (ss) | 3.37 ps | model, transistor sensitivity | blocks | met |
| Supply-induced jitter, stretch bound | at most 6 ps | 5.99 ps (ss) | 0.00963 ps | none |  | model | blocks | stretch, met |
| I/Q phase error after trim, each mismatch sample | at most 2° | 1.11° (ss) | 0.889° | 1.14° (ss) | 0.862° | schematic | mismatch | met |
| Duty cycle of every output untrimmed, each mismatch sample | 48 to 52 % | 51 % (ss) | 0.982 % | 51 % (ss) | 0.957 % | schematic | mismatch | met |
| Supply power in lock at 3.75 GHz | at most 14 mW | 2.1 mW (tt) | 11.9 mW | 2.13 mW (tt) | 11.9 mW | schematic | loop | met |
| Largest reference-to-feedback edge error over the last 16 reference cycles, typical corner | at most 20 ps | 2.14 ps (tt) | 17.9 ps | none |  | schematic | loop | met |
| Largest reference-to-feedback edge error over the last 16 reference cycles | at most 20 ps | 2.14 ps (tt) | 17.9 ps | 3.67 ps (ss) | 16.3 ps | schematic | loop | met |
| Largest difference between model and transistor phase-step responses, share of the step | at most 20 % | 5.15 % (ss) | 14.8 % | 13 % (ff) | 6.99 % | model against schematic | loop | met |
| Reference spur estimated from the control-voltage ripple in lock | at most −35 dBc | −69.4 dBc (tt) | 34.4 dB | none |  | schematic | loop | stretch, met |
| Failed cases of the self-checking logic bench around the model | at most 0 | 0 (tt) | 0 | none |  | RTL in Icarus | logic | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 (tt) | 0 | none |  | RTL in Icarus | logic | met |
| Routing violations of the logic after the stock flow | at most 0 | 0 (tt) | 0 | none |  | routed logic | flow | met |
| Worst setup slack at the slow and fast corners with 5 % derate | at least 0 ns | 0.204 ns (tt) | 0.204 ns | none |  | routed logic | flow | met |
| Worst hold slack at the slow and fast corners with 5 % derate | at least 0 ns | 0.0165 ns (tt) | 0.0165 ns | none |  | routed logic | flow | met |
| Ring start-up without a kick, the later of a supply ramp and the common-mode latched state | at most 10 ns (own) | 9.91 ns (ss) | 0.0856 ns | 9.91 ns (ss) | 0.0873 ns | schematic | blocks | met |
| Ring frequency change between trim codes 0 and 255, at 3.125 and 3.75 GHz | at most 1000 ppm (own) | 27.8 ppm (ff) | 972 ppm | 21.1 ppm (ff) | 979 ppm | schematic | blocks | met |
| Smallest step of the Q phase trim across the carries into bits 4 to 7 and from 191 to 192, at 3.125 and 3.75 GHz, positive in the trim's own direction | at least 0° (own) | 0.135° (ff) | 0.135° | 0.136° (ff) | 0.136° | schematic | blocks | met |
| Integrated jitter from the tail's current noise alone, 10 kHz to 100 MHz, estimated from .noise | at most 1.5 ps (own) | 1.13 ps (ss) | 0.374 ps | 1.14 ps (ff) | 0.364 ps | model | blocks | met |
| Peak ripple of the averaged quadrature detector output at 3.75 GHz, in degrees of phase | at most 0.1° (own) | 0.0306° (ff) | 0.0694° | none |  | schematic | blocks | met |
| Control-window margin at the other end of -40 to 125 C of the band that the band search chooses at one end with each count one edge off, worst of both directions and both ratios, raw margin held above a drift allowance of 3 % | at least 3 % (own) | 3.66 % (ss) | 0.659 % | 4.34 % (ss) | 1.34 % | schematic | blocks | met |
| Largest reference-to-feedback edge error over 16 reference cycles held in lock at N = 10 | at most 20 ps (own) | 2.15 ps (ss) | 17.9 ps | 3.5 ps (ff) | 16.5 ps | schematic | loop_n10 | met |
| clk_i rising edges in each of the 16 reference cycles held at N = 10, the count furthest from 10 | 10 to 10 (own) | 10 (tt) | 0 | none |  | schematic | loop_n10 | met |
| I/Q phase error after duty and phase calibration, each mismatch sample, stretch bound | at most 0.5° (own) | 1.11° (ss) | −0.611° | none |  | schematic | mismatch | stretch, missed |
| I/Q phase error at every phase code that tracking leaves on the pins in lock, each mismatch sample | at most 2° (own) | 1.39° (ss) | 0.606° | 1.42° (ss) | 0.576° | schematic | mismatch | met |
| Duty cycle of every output after the duty calibration, each mismatch sample | 49.5 to 50.5 % (own) | 49.6 % (ss) | 0.138 % | 49.6 % (ss) | 0.138 % | schematic | mismatch | met |
| Band overlap on the short tuning bench, which the band-weights fault reruns, from the blocks bench's own tuning decks | at least 20 % (own) | 75.7 % (tt) | 55.7 % | none |  | schematic | tuning | met |
| Closed-loop bandwidth from the short tuning bench's pump, filter, bands and delays, which the filter fault reruns | 18 to 22 MHz (own) | 19.2 MHz (tt) | 1.22 MHz | none |  | model | tuning | met |

The supply-induced jitter meets its stretch bound of 6 ps at ss by 0.01 ps (5.99 ps), and reads 6.63 ps there with the wire loads doubled, which the stretch row does not judge. The static phase offset that the loop settles to is −0.93, −2.43 and −0.33 ps at tt, ss and ff (loop bench, `static_offset_ps`).

What is not met stands in `signoff/pending`, which CI prints. The last CI run ended SIGNOFF PASS, and every row of the specification and of the project is met, the I/Q error's stretch row aside. The lock holds across −40 to 125 °C: the band that the band search picks at either end keeps the targets inside its control window at the other end with at least 3.66 % (ss) against a 3 % allowance, through a V2I with a wider Gm share and a tail that rises with temperature (the drift note). Every carry of the phase trim now steps forward, by at least 0.135°, because its upper bits have drivers of their own. The project's stretch row of 0.5° for the I/Q error after calibration is missed (1.11° at ss, 1.14° with the wire loads doubled), where the XOR detector's own offset is the largest part. In lock, tracking keeps the clock pins on the applied codes and searches a threshold DAC on the detector instead, and the worst edge over every code that the pins see in lock is 1.39° (1.42° doubled). The transistor loop locks at N = 10 and N = 12 at every corner, and the model agreement reads 13.0 % at worst (ff, wire loads doubled). Lock from reset takes 3.51 µs. The phase margin row covers each corner's own operating point at both ratios. A band that the band search picks at one temperature end and the loop then holds at the other sits higher in its window, where the loop gain is larger. The crossings' `held_margin` row judges that case with the pump current and the oscillator gain read at the loop's own control voltage, and with the filter's C2 at 180 fF it reads at least 57.0° (fast transistors at 0.735 V and passives +20 %, band 2 picked at −40 °C for 3.75 GHz) and 59.8° with slow transistors at 0.735 V and 125 °C, against 55° (make crossings on the circuits of commit 3a8c9bd, model fed by the schematic's blocks). The whole run took 211.9 CPU-minutes in 34 min on eight cores (commit 4a2c11d), and an earlier run on two cores beside other simulations took 232.1 CPU-minutes in 1 h 59 min with its ff loop run stopped early (commit 06d0049). Both are over the plan's 170, and the second is close to CI's two hours, so the run time and the benches' budgets stand on the pending list with the attempts made (the run-time note). The comparator's offset still leaves the duty searches too little room at 3σ, and the crossing corners, run outside CI with `make crossings` on the final circuits, found the start from the supply ramp slow at ss and −40 °C. All four planted faults are caught.

![Lock transient at tt](doc/plots/signoff_lock_tt.png)

![Tuning curves at tt, ss and ff](doc/plots/signoff_tuning.png)

![Phase noise by source at the corner with the most jitter](doc/plots/signoff_phase_noise_worst.png)

![Supply-induced jitter against tone](doc/plots/signoff_supply_jitter.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, GNU make, Python 3.11 with `venv`, Icarus Verilog, Verilator, Yosys with `read_slang`, OpenROAD and OpenROAD-flow-scripts with its asap7 platform (under `$FLOW_HOME`, by default /opt/orfs/flow), the ASAP7 models under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command that judges every row of the specification. The Python environment (numpy, scipy, matplotlib, python-control, cocotb and pytest) is made from `requirements.txt`. Only a run of `signoff run signoff/quadrant.toml` whose last line is `SIGNOFF PASS` is signed off. While rows stand on the pending list, the last line is `SIGNOFF OPEN`.

On a fresh machine, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | makes the Python environment and the netlists, then runs both loop benches at tt: it holds the transistor loop in lock at N = 10 for 16 reference cycles, finds a settled start for N = 12 by short runs of the run-in, closes it with a 25 ps reference step, compares that with the model, and draws `build/plots/lock_tt.png` (17.9 CPU-minutes and 17 min 50 s in a development run of commit 7e93360 on an 8-core host with other simulations beside it, one ngspice thread at a time) |
| `make test` | makes the Python environment and the netlists, and runs the tests, among them the RTL's lint and synthesis checks |

Other targets: `make blocks CORNER=ss` (the block measurements, the model's loop figures, jitter and supply jitter and the lock time at one corner, with the tuning plot), `make logic` (the logic's cocotb bench), `make crossings` (each block's shortest deck at the crossing corners, written to `doc/crossings.md`), `make jitter-check` (the ring's ISF estimate against a transient with seeded noise), `make jitter-plots` and `make supply-plot` (the phase-noise and supply-jitter plots), `make rtl-check` (Verilator lint, Yosys synthesis with no latches, Icarus compile), `make cells CORNER=ff` (each block's own testbench), `make tables` and `make map` (device tables and the ring's design map), `make flow` (the logic through the stock OpenROAD flow and its slack at the slow and fast Liberty), `make plots datasheet RUN="..."` (the datasheet's plots and figures table from a sign-off run in `build/signoff/quadrant`), `make iq-split RUN="..."` (the worst edge after trim of each seed taken apart, into `doc/mismatch.md`), `make duty-sense` and `make duty-settling` (where each duty comparison balances against the pins' crossing duty, and how fast the comparator's inputs settle after a code step, at one corner), `make reference-netlists` (the netlists that the schematic test holds each cell to), `make signoff` (the whole sign-off run, about 25 minutes on 8 cores). The mismatch bench runs alone with `.venv/bin/python -m quadrant.mismatch --corner ss`. `.ci/run` is what CI runs on every landing.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with the project's FinFET symbols and xschemrc |
| `spice/` | levels above the leaves: ring, filter, oscillator with its loads, the analog core `quadrant` |
| `benches/` | ngspice decks, among them `loop_behavioural.sp`, the loop with behavioural PFD, pump, oscillator and divider that came before the transistor loop |
| `rtl/` | the control logic `quadrant_ctrl`, one SystemVerilog module a file |
| `flow/` | the script, settings and constraints that take the logic through the stock OpenROAD flow on the asap7 platform |
| `quadrant/` | Python: the run class and deck helpers (`run.py`), the measurements of each block (`ring.py`, `trim.py`, `tail.py`, `pump.py`, `paths.py`), the jitter and supply estimates, the sampled loop model and the plant that the logic runs against, the seeded netlists of the mismatch bench (`seeds.py`), one module for each sign-off command (`blocks.py`, `loop.py`, `mismatch.py`, `logic.py`, `flow.py`, with `bench.py` as the command line of the first two), the duty sensing's balance and settling measurements outside CI (`sense.py`), the plots and datasheet, device tables and design map |
| `tb/` | the cocotb bench of the logic |
| `tests/` | pytest, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes (the control logic, the model, the design map, jitter, supply jitter, mismatch, crossings), the design review, failures, run time and plots |

## How the benches are built

The Python package is built in layers, and no module imports from a layer above its own. `tests/test_layers.py` fails on any import circle.

- At the bottom, `run.py` holds the one run class that every bench, the crossings and the mismatch bench use. It runs each deck in the bench's folder, starts the oscillator decks with the I0 gate at its operating point and counts the CPU time of each deck. The deck helpers beside it read printed values and snapshots and write the drive and trim sources. `spice.py`, `measure.py` and `params.py` sit at the same level.
- Above it are the block measurements, one module per block (`ring.py`, `trim.py`, `tail.py`, `pump.py`, `paths.py`). The jitter and supply estimates (`jitter.py`, `supply.py`), the loop model (`model.py`), the plant (`plant.py`) and the seeded netlists (`seeds.py`) stand beside them.
- At the top is one module for each sign-off command (`blocks.py`, `tuning.py`, `loop.py`, `mismatch.py`, `logic.py`, `flow.py`). Each is a short sequence of calls in the order of its bench, and `bench.py` is the command line of the blocks, tuning and loop benches. The tuning bench runs the blocks bench's own band, operating-point, pump and path decks and nothing else, so that the band-weights and filter faults rerun a bench of about one CPU-minute.
- `plots.py`, `datasheet.py` and `iq_split.py` read the results of a finished run and import no bench.
