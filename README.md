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

The figures below come from the benches of `signoff/quadrant.toml`, named in the last column, on the schematic (transistors with junction areas, 0.15 fF on every local net and ideal R and C) or from the first-cut loop model fed by those benches. They are the worst over the three corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %) unless a corner is named. They were made by `.ci/run` on a clean clone of the commit that added them, on 2026-12-22, and read from `build/signoff/quadrant/spec/table.md`.

| Figure | Limit | Result | Source | Bench |
|---|---|---|---|---|
| Lowest band at the bottom of the control window | at most 3.125 GHz | 2.90 GHz (ff) | schematic | blocks |
| Highest band at the top of the control window | at least 3.75 GHz | 4.03 GHz (ss) | schematic | blocks |
| Band overlap with the next code's band | at least 20 % | 40.2 % (ss) | schematic | blocks |
| Tail supply rejection at 20 MHz | at least 23 dB | 25.9 dB (ff) | schematic | blocks |
| Largest Q trim step | at most 0.5° | 0.23° (ss) | schematic | blocks |
| Trim reach, weaker direction | at least 8° | 15.1° (ff) | schematic | blocks |
| Ring pull between trim codes 0 and 255 | at most 1000 ppm (own row) | 103 ppm (ff) | schematic | blocks |
| Ring start-up without a kick | at most 10 ns (own row) | 1.24 ns (ff) | schematic | blocks |
| Quadrature detector ripple | at most 0.1° (own row) | 0.027° (tt) | schematic | blocks |
| Phase margin of the sampled loop, both ratios | at least 55° | 63.2° (ss) | model from this corner's block figures | blocks |
| Closed-loop bandwidth at tt | 18 to 22 MHz | 19.3 MHz | model from the tt block figures | blocks |
| Reference-to-feedback edge error, last 16 cycles | at most 20 ps | 8.4 ps (tt), 14.2 ps (ss), 4.6 ps (ff) | schematic, whole transistor loop | loop |
| Power in lock at 3.75 GHz, tt | at most 14 mW | 1.44 mW | schematic, whole transistor loop | loop |
| Tail current noise, jitter share at tt | none (part of the 5 ps jitter limit) | 4.86 ps rms | model estimate from `.noise` and the loop | blocks |

Every twin row with the wire loads doubled is met too. The worst of them are a lock error of 15.5 ps and a tail rejection of 27.1 dB, both at ss.

Rows of the specification that are not met yet, and the parts not built yet, stand in `signoff/pending`, which CI prints. The control logic, the mismatch bench, the model's lock time, jitter and supply-jitter figures, the model's agreement with the transistors and the flow are among them.

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, GNU make, Python 3.11 with `venv`, the ASAP7 models under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff run signoff/quadrant.toml` whose last line is `SIGNOFF PASS` is signed off. While rows stand on the pending list, the last line is `SIGNOFF OPEN`.

On a fresh machine, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | makes the Python environment and the netlists, measures the oscillator's bands at tt, closes the transistor loop at N = 12 from the band and vctrl that give 3.75 GHz, and draws `doc/plots/lock_tt.png` (about 20 CPU minutes) |
| `make test` | makes the Python environment and the netlists, and runs the tests |

Other targets: `make blocks CORNER=ss` (the block measurements and the model's loop figures at one corner, with the tuning plot), `make cells CORNER=ff` (each block's own testbench), `make tables` and `make map` (device tables and the ring's design map), `make signoff` (the whole sign-off run, about 50 minutes on 8 cores). `.ci/run` is what CI runs on every landing.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with the project's FinFET symbols and xschemrc |
| `spice/` | levels above the leaves: ring, filter, oscillator with its loads, the analog core `quadrant` |
| `benches/` | ngspice decks, among them `loop_behavioural.sp`, the loop with behavioural PFD, pump, oscillator and divider that came before the transistor loop |
| `quadrant/` | Python: run helpers, measurements, bench driver, device tables and design map |
| `tests/` | pytest, with inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, failures and plots |
