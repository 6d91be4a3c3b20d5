# crux-quadrant

crux-quadrant is a quadrature clock generator for the fabric of a network-switch chip. It is an integer-N charge-pump PLL that makes 3.125 GHz (N = 10) or 3.75 GHz (N = 12) from a 312.5 MHz reference, and takes I and Q straight from a four-stage pseudo-differential ring, so no divide-by-two stands between the oscillator and the link receivers. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from −40 to 125 °C. Leaf cells are xschem schematics, the levels above them are SPICE, and the benches are plain ngspice decks driven by one Python script. The control logic is SystemVerilog, and a sampled z-domain model of the loop in Python, fed by the block benches at each corner, gives the loop figures and closes the logic's loops in a cocotb bench.

```
 ref_clk ─► PFD ─up/dn─► CP ─► LPF ─vctrl─► V2I + tail ─vring─► RING (4 stages, band[2:0]) ── ph0..ph7
   ▲         ▲           ▲ tail current / 32                        │
   │         │ fb        └──────────────────────────────┘            ├─ ph0/ph4 ─► OUTBUF (trim = complement) ─► clk_i, clk_ib
   │         └─ DIV56 ◄─ DIV2 ◄─ OUTBUF(ph1) ◄─────────────────────────┤ ph2/ph6 ─► OUTBUF (trim = code) ─► clk_q, clk_qb
   │               ▲ ratio                                             └─ ph3, ph5, ph7 ─► restoring stages as dummy loads
   │                            clk_i, clk_ib, clk_q, clk_qb ─► QPD (XOR/XNOR, two RC sections) ─► COMP (input swap)
   └─ quadrant_ctrl (sequencer, band search, lock detector, quadrature integrator, registers) ─► band, trim, ratio, preset, swap, kick
```

## Results

The figures below come from the benches of `signoff/quadrant.toml`, named in the last column, on the schematic (transistors with junction areas, 0.15 fF on every local net and ideal R and C), from the sampled loop model fed by the block benches of the same corner, or from the logic's bench. They are the worst over the three corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %) unless a corner is named, as drawn and with the wire loads doubled. They were made by `.ci/run` on a clean clone of commit 8a94483 on 2026-12-22, and read from `build/signoff/quadrant/spec/table.md`.

| Figure | Limit | Result | Wire loads doubled | Source | Bench |
|---|---|---|---|---|---|
| Lowest band at the bottom of the control window | at most 3.125 GHz | 2.90 GHz (ff) | 2.89 GHz (ff) | schematic | blocks |
| Highest band at the top of the control window | at least 3.75 GHz | 4.03 GHz (ss) | 3.99 GHz (ss) | schematic | blocks |
| Band overlap with the next code's band | at least 20 % | 40.5 % (ss) | 42.5 % (ss) | schematic | blocks |
| Tail supply rejection at 20 MHz | at least 23 dB | 27.5 dB (ss) | 27.3 dB (ss) | schematic | blocks |
| Largest Q trim step | at most 0.5° | 0.24° (ss) | 0.23° (ss) | schematic | blocks |
| Trim reach, weaker direction | at least 8° | 15.1° (ff) | 15.1° (ff) | schematic | blocks |
| Ring pull between trim codes 0 and 255 | at most 1000 ppm (own row) | 27 ppm (ss) | 8 ppm (tt) | schematic | blocks |
| Ring start-up without a kick | at most 10 ns (own row) | 1.09 ns (ff) | 1.17 ns (tt) | schematic | blocks |
| Quadrature detector ripple | at most 0.1° (own row) | 0.026° (ff) | 0.026° (ff, printed, no row) | schematic | blocks |
| Lock from reset, with band search and trim | at most 5 µs | 3.12 µs (tt) | 3.12 µs | RTL closed around the model at this corner's block figures | blocks |
| Phase margin of the sampled loop, both ratios | at least 55° | 62.9° (ss) | 62.9° (ss) | model from this corner's block figures | blocks |
| Closed-loop bandwidth at tt | 18 to 22 MHz | 19.3 MHz | none | model from the tt block figures | blocks |
| Reference-to-feedback edge error, last 16 cycles | at most 20 ps | 8.1 ps (tt), 8.9 ps (ss), 4.7 ps (ff) | 9.6 ps (ss) | schematic, whole transistor loop | loop |
| Model against transistors on a 50 ps reference step | at most 20 % of the step | 13.0 % (ss), 7.5 % (tt), 3.6 % (ff) | 13.7 % (ss) | model and schematic | loop |
| Power in lock at 3.75 GHz, tt | at most 14 mW | 1.44 mW | 1.46 mW | schematic, whole transistor loop | loop |
| Failed cases of the logic bench (16 cases) | none | 0 | none | RTL in Icarus around the model, nominal figures | logic |
| Outputs unknown after reset | none | 0 | none | RTL in Icarus | logic |
| Tail current noise, jitter share | none (part of the 5 ps jitter limit) | 4.86 ps rms (tt), 5.61 ps rms (ss) | 5.48 ps rms (ss) | model estimate from `.noise` and the loop | blocks |

The static phase offset that the loop settles to is 6.1, 6.0 and 4.2 ps at tt, ss and ff (loop bench, `static_offset_ps`).

Rows of the specification that are not met yet, and the parts not built yet, stand in `signoff/pending`, which CI prints. The jitter and supply-jitter figures of the model, the mismatch bench, the flow and the datasheet are among them.

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, GNU make, Python 3.11 with `venv`, Icarus Verilog, Verilator and Yosys with `read_slang`, the ASAP7 models under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command that judges every row of the specification. The Python environment (numpy, scipy, matplotlib, python-control, cocotb and pytest) is made from `requirements.txt`. Only a run of `signoff run signoff/quadrant.toml` whose last line is `SIGNOFF PASS` is signed off. While rows stand on the pending list, the last line is `SIGNOFF OPEN`.

On a fresh machine, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | makes the Python environment and the netlists, finds the band and vctrl that give 3.75 GHz at tt, closes the transistor loop at N = 12 with a 50 ps reference step, compares it with the model, and draws `doc/plots/lock_tt.png` (about 9 CPU minutes) |
| `make test` | makes the Python environment and the netlists, and runs the tests, among them the RTL's lint and synthesis checks |

Other targets: `make blocks CORNER=ss` (the block measurements, the model's loop figures and the lock time at one corner, with the tuning plot), `make logic` (the logic's cocotb bench), `make rtl-check` (Verilator lint, Yosys synthesis with no latches, Icarus compile), `make cells CORNER=ff` (each block's own testbench), `make tables` and `make map` (device tables and the ring's design map), `make signoff` (the whole sign-off run, about 17 minutes on 8 cores). `.ci/run` is what CI runs on every landing.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with the project's FinFET symbols and xschemrc |
| `spice/` | levels above the leaves: ring, filter, oscillator with its loads, the analog core `quadrant` |
| `benches/` | ngspice decks, among them `loop_behavioural.sp`, the loop with behavioural PFD, pump, oscillator and divider that came before the transistor loop |
| `rtl/` | the control logic `quadrant_ctrl`, one SystemVerilog module a file |
| `quadrant/` | Python: run helpers, measurements, bench driver, the sampled loop model and the plant that the logic runs against, the logic bench's runner, device tables and design map |
| `tb/` | the cocotb bench of the logic |
| `tests/` | pytest, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes (the control logic, the model, the design map), the design review, failures, run time and plots |
