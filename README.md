# crux-quadrant

crux-quadrant is a quadrature clock generator for the fabric of a network-switch chip. It is an integer-N charge-pump PLL that makes 3.125 GHz (N = 10) or 3.75 GHz (N = 12) from a 312.5 MHz reference, and takes I and Q straight from a four-stage pseudo-differential ring, so no divide-by-two stands between the oscillator and the link receivers. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from −40 to 125 °C. Leaf cells are xschem schematics, the levels above them are SPICE, and the benches are plain ngspice decks driven by one Python script. The control logic is SystemVerilog, and a sampled z-domain model of the loop in Python, fed by the block benches at each corner, gives the loop figures and closes the logic's loops in a cocotb bench.

```
 ref_clk ─► PFD ─up/dn─► CP ─► LPF ─vctrl─► V2I + tail ─vring─► RING (4 stages, band[2:0]) ── ph0..ph7
   ▲         ▲           ▲ tail current / 33                        │
   │         │ fb        └──────────────────────────────┘            ├─ ph0/ph4 ─► OUTBUF (trim = complement) ─► clk_i, clk_ib
   │         └─ DIV56 ◄─ DIV2 ◄─ OUTBUF(ph1) ◄─────────────────────────┤ ph2/ph6 ─► OUTBUF (trim = code) ─► clk_q, clk_qb
   │               ▲ ratio                                             └─ ph3, ph5, ph7 ─► restoring stages as dummy loads
   │                            clk_i, clk_ib, clk_q, clk_qb ─► QPD (XOR/XNOR, two RC sections) ─► COMP (input swap)
   └─ quadrant_ctrl (sequencer, band search, lock detector, quadrature integrator, registers) ─► band, trim, ratio, preset, swap, kick
```

## Results

The figures below come from the benches of `signoff/quadrant.toml`, named in the last column, on the schematic (transistors with junction areas, 0.15 fF on every local net and ideal R and C), from the sampled loop model fed by the block benches of the same corner, or from the logic's bench. They are the worst over the three corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %) unless a corner is named, as drawn and with the wire loads doubled, each with its margin to the limit. They were made by `.ci/run` on a clean clone of commit f165232 on 2026-12-22, and read from `build/signoff/quadrant/report.json`. Jitter, supply jitter and phase noise are estimates of the model from simulated sensitivities and device noise, not measured random jitter.

| Figure | Limit | Result, margin | Wire loads doubled, margin | Source | Bench |
|---|---|---|---|---|---|
| Lowest band at the bottom of the control window | at most 3.125 GHz | 2.85 GHz (ff), margin 0.272 GHz | 2.85 GHz (ff), margin 0.278 GHz | schematic | blocks |
| Highest band at the top of the control window | at least 3.75 GHz | 3.98 GHz (ss), margin 0.227 GHz | 3.94 GHz (ss), margin 0.189 GHz | schematic | blocks |
| Band overlap with the next code's band | at least 20 % | 47.7% (ss), margin 27.7% | 49.5% (ss), margin 29.5% | schematic | blocks |
| Tail supply rejection at 20 MHz | at least 23 dB | 31.1 dB (ss), margin 8.09 dB | 29.5 dB (ss), margin 6.55 dB | schematic | blocks |
| Largest Q trim step | at most 0.5° | 0.179° (ss), margin 0.321° | 0.318° (ff), margin 0.182° | schematic | blocks |
| Trim reach, weaker direction | at least 8° | 11.8° (ff), margin 3.81° | 11.8° (ff), margin 3.83° | schematic | blocks |
| Ring pull between trim codes 0 and 255 | at most 1000 ppm (own row) | 10.3 ppm (ff), margin 990 ppm | 33.1 ppm (ss), margin 967 ppm | schematic | blocks |
| Ring start-up without a kick | at most 10 ns (own row) | 7.64 ns (ss), margin 2.36 ns | 7.73 ns (tt), margin 2.27 ns | schematic | blocks |
| Quadrature detector ripple | at most 0.1° (own row) | 0.0351° (ff), margin 0.0649° | none | schematic | blocks |
| Lock from reset, with band search and trim | at most 5 µs | 3.12 µs (tt), margin 1.88 µs | 3.12 µs (tt), margin 1.88 µs | RTL closed around the model at this corner's block figures | blocks |
| Phase margin of the sampled loop, both ratios | at least 55° | 61.5° (ss), margin 6.53° | 60.8° (ss), margin 5.79° | model from this corner's block figures | blocks |
| Closed-loop bandwidth at tt | 18 to 22 MHz | 21.6 MHz (tt), margin 0.426 MHz | none | model from the tt block figures | blocks |
| Integrated jitter, 10 kHz to 100 MHz | at most 5 ps rms | 2.09 ps (ss), margin 2.91 ps | 2.12 ps (ss), margin 2.88 ps | model estimate from the ISF and .noise | blocks |
| Tail's share of the integrated jitter | at most 1.5 ps rms (own row) | 1.32 ps (ss), margin 0.178 ps | 1.36 ps (ff), margin 0.142 ps | model estimate from .noise | blocks |
| Supply-induced jitter, 5 mV from 1 to 200 MHz | at most 10 ps p-p (stretch 6 ps) | 5.36 ps (ss), margin 4.64 ps | 6.19 ps (ss), margin 3.81 ps | model with transistor sensitivities | blocks |
| I/Q phase error after trim, 8 mismatch seeds | at most 2° | 2.32° (ss), margin -0.325°, missed | 2.37° (ss), margin -0.373°, missed | schematic | mismatch |
| Duty cycle untrimmed, 8 mismatch seeds | 48 to 52 % | 48.9% (ff), margin 0.852% | 48.8% (ff), margin 0.788% | schematic | mismatch |
| Reference-to-feedback edge error, last 16 cycles | at most 20 ps | 1.89 ps (ff), margin 18.1 ps | 4.15 ps (tt), margin 15.9 ps | schematic, whole transistor loop | loop |
| Model against transistors on a 50 ps reference step | at most 20 % of the step | 6.05% (ff), margin 13.9% | 6.08% (ss), margin 13.9% | model and schematic | loop |
| Power in lock at 3.75 GHz, tt | at most 14 mW | 1.99 mW (tt), margin 12 mW | 1.93 mW (tt), margin 12.1 mW | schematic, whole transistor loop | loop |
| Failed cases of the logic bench (16 cases) | none | 0 (tt), margin 0 | none | RTL in Icarus around the model, nominal figures | logic |
| Outputs unknown after reset | none | 0 (tt), margin 0 | none | RTL in Icarus | logic |
| Reference spur from the vctrl ripple in lock (stretch) | at most −35 dBc | −77.0 dBc (tt), margin 42.0 dB | not printed by signoff for the twin | schematic, whole transistor loop | loop |

The supply-induced jitter's stretch bound of 6 ps is met as drawn and missed at ss with the wire loads doubled (6.19 ps). The static phase offset that the loop settles to is −0.09, −2.6 and 1.4 ps at tt, ss and ff (loop bench, `static_offset_ps`).

Rows of the specification that are not met, and the parts not built yet, stand in `signoff/pending`, which CI prints. The I/Q error after trim misses its 2° limit at ss under mismatch after three recorded attempts (see `doc/failures.md`), and the flow and the datasheet are not built yet. The crossing corners of the specification's ranges were run outside CI with `make crossings` on the circuits of commit f165232, and `doc/crossings.md` holds the result (schematic).

![Lock transient at tt](doc/plots/signoff_lock_tt.png)

![Tuning curves at tt, ss and ff](doc/plots/signoff_tuning.png)

![Phase noise by source at the corner with the most jitter](doc/plots/signoff_phase_noise_worst.png)

![Supply-induced jitter against tone](doc/plots/signoff_supply_jitter.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, GNU make, Python 3.11 with `venv`, Icarus Verilog, Verilator, Yosys with `read_slang`, OpenROAD and OpenROAD-flow-scripts with its asap7 platform (under `$FLOW_HOME`, by default /opt/orfs/flow), the ASAP7 models under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command that judges every row of the specification. The Python environment (numpy, scipy, matplotlib, python-control, cocotb and pytest) is made from `requirements.txt`. Only a run of `signoff run signoff/quadrant.toml` whose last line is `SIGNOFF PASS` is signed off. While rows stand on the pending list, the last line is `SIGNOFF OPEN`.

On a fresh machine, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | makes the Python environment and the netlists, finds the band and vctrl that give 3.75 GHz at tt, closes the transistor loop at N = 12 with a 50 ps reference step, compares it with the model, and draws `build/plots/lock_tt.png` (about 9 CPU minutes) |
| `make test` | makes the Python environment and the netlists, and runs the tests, among them the RTL's lint and synthesis checks |

Other targets: `make blocks CORNER=ss` (the block measurements, the model's loop figures, jitter and supply jitter and the lock time at one corner, with the tuning plot), `make logic` (the logic's cocotb bench), `make crossings` (each block's shortest deck at the crossing corners, written to `doc/crossings.md`), `make jitter-check` (the ring's ISF estimate against a transient with seeded noise), `make jitter-plots` and `make supply-plot` (the phase-noise and supply-jitter plots), `make rtl-check` (Verilator lint, Yosys synthesis with no latches, Icarus compile), `make cells CORNER=ff` (each block's own testbench), `make tables` and `make map` (device tables and the ring's design map), `make flow` (the logic through the stock OpenROAD flow and its slack at the slow and fast Liberty), `make plots datasheet RUN="..."` (the datasheet's plots and figures table from a sign-off run in `build/signoff/quadrant`), `make reference-netlists` (the netlists that the schematic test holds each cell to), `make signoff` (the whole sign-off run, about 35 minutes on 8 cores). The mismatch bench runs alone with `.venv/bin/python -m quadrant.mismatch --corner ss`. `.ci/run` is what CI runs on every landing.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with the project's FinFET symbols and xschemrc |
| `spice/` | levels above the leaves: ring, filter, oscillator with its loads, the analog core `quadrant` |
| `benches/` | ngspice decks, among them `loop_behavioural.sp`, the loop with behavioural PFD, pump, oscillator and divider that came before the transistor loop |
| `rtl/` | the control logic `quadrant_ctrl`, one SystemVerilog module a file |
| `flow/` | the script, settings and constraints that take the logic through the stock OpenROAD flow on the asap7 platform |
| `quadrant/` | Python: run helpers, measurements, bench driver, the sampled loop model and the plant that the logic runs against, the logic bench's runner, device tables and design map |
| `tb/` | the cocotb bench of the logic |
| `tests/` | pytest, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes (the control logic, the model, the design map, jitter, supply jitter, mismatch, crossings), the design review, failures, run time and plots |
