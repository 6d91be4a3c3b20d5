# crux-quadrant datasheet

crux-quadrant is a hard quadrature clock generator for the fabric of a network-switch chip. An integer-N charge-pump PLL locks a four-stage pseudo-differential ring to a 312.5 MHz reference at N = 10 (3.125 GHz) or N = 12 (3.75 GHz), and I and Q are taken straight from ring stages 0 and 2, so there is no divide-by-two between the oscillator and the link receivers. A switched-load trim on Q, closed by an XOR detector and a comparator with swapped inputs, holds the quadrature after lock. After its search, a resistor trim on each output's restoring stage sets that output's duty at the phase code found, so that the rising and falling edges both hold the quadrature: I and Ib are each brought level with the mean of an inverting stage that they drive, which puts their crossing duty at 50 %, and Q and Qb are brought to I and Ib, through the same comparator. The control logic `quadrant_ctrl` starts the ring, chooses one of eight bands, judges lock and calibrates the duty and the trim. The design is pre-layout, on the ASAP7 predictive FinFET models, and every figure below comes from the schematic or from the loop model fed by the schematic's block benches.

## Block diagram

```
                       ┌──────────────────────────────────────── crux-quadrant ─────────────────────────────────────────┐
 ref_clk ─────────────►│ PFD ─up/dn─► CP ─► LPF ─vctrl─► V2I + tail ─vring─► RING (4 stages, band[2:0]) ── ph0..ph7    │
 ibias ───────────────►│  ▲ fb          ▲ tail copy                             │                                      │
                       │  └ DIV56 ◄ DIV2 ◄ OUTBUF(ph1) ◄───────────────────────┤ ph0/ph4 ─► OUTBUF (trimi, dutyi/ib) ──┼─► clk_i, clk_ib
                       │      ▲ ratio                                          │ ph2/ph6 ─► OUTBUF (trimq, dutyq/qb) ──┼─► clk_q, clk_qb
                       │                                                       └ ph3, ph5, ph7 ─► dummy restoring stages │
                       │  clk_i, clk_ib, clk_q, clk_qb ─► QPD (XOR/XNOR, two RC sections) + THR_DAC (thr[5:0]) ─┐        │
                       │  clk_i, clk_ib, clk_q, clk_qb ─► CAL_MUX (RC means, reference, sense) ─► COMP (swap) ─► cmp_out │
 rst_n ───────────────►│                                                                                               │
 reg_* ◄──────────────►│ quadrant_ctrl: sequencer, band search, lock detector, duty and quadrature integrator, registers├─► locked, cal_fail
                       └───────────────────────────────────────────────────────────────────────────────────────────────┘
```

The analog core is the SPICE subcircuit `quadrant` and the logic is the SystemVerilog module `quadrant_ctrl`. They are joined by name as listed under the internal nets below.

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | | 0.7 V ±5 %, shared with switching logic |
| vss | supply | | ground |
| ref_clk | input | ref_clk | 312.5 MHz reference, CMOS levels. It also clocks the logic and the comparator |
| ibias | input | analog | 10 µA sourced into the pin from the chip's bias generator, into an NMOS diode to vss |
| rst_n | input | asynchronous | reset, active low. Assertion is asynchronous and release passes a two-flop synchroniser on ref_clk |
| reg_addr[3:0] | input | ref_clk | register address |
| reg_wdata[7:0] | input | ref_clk | register write data |
| reg_we | input | ref_clk | write strobe, sampled on the rising edge of ref_clk |
| reg_rdata[7:0] | output | ref_clk | read data of reg_addr, combinational, 0 for unused addresses |
| clk_i, clk_ib | output | 3.125 or 3.75 GHz | in-phase clock and its complement, each for 25 fF of fabric clock input |
| clk_q, clk_qb | output | 3.125 or 3.75 GHz | quadrature clock and its complement, 90° after clk_i, each for 25 fF |
| locked | output | ref_clk | frequency lock with the trim and the duty each calibrated in range or frozen. Cleared at once, without a ref_clk edge, when the reference stops |
| cal_fail | output | ref_clk | the duty or phase calibration ended beyond its trim's reach (the reason is in CALSTAT) |

Internal nets between the analog core and the logic:

| Core pin | Logic port | Direction | Description |
|---|---|---|---|
| fb | fb_clk | core to logic | divider output, ring frequency / N |
| cmp_out | cmp_out | core to logic | comparator decision, clocked on the rising edge of ref_clk |
| cmp_clk | ref_clk | | the comparator's clock is ref_clk |
| band0 to band2 | band[2:0] | logic to core | ring band, 0 fastest, 7 slowest |
| trimq0 to trimq7 | trimq[7:0] | logic to core | Q trim code, 128 mid-scale |
| trimi0 to trimi7 | trimi[7:0] | logic to core | bitwise complement of trimq, for the I buffers |
| ratio | ratio | logic to core | 1 selects N = 12, 0 selects N = 10 |
| preset | preset | logic to core | holds vctrl at mid-window with the loop open, and bypasses the I0 gate filter |
| kick | kick | logic to core | restarts a dead ring, one ref_clk cycle per kick |
| swap | swap | logic to core | crosses the comparator inputs |
| dutyi0 to dutyi4, dutyib0 to dutyib4 | dutyi[4:0], dutyib[4:0] | logic to core | duty codes of clk_i and clk_ib, 16 mid-scale, a higher code a longer high time |
| dutyq0 to dutyq4, dutyqb0 to dutyqb4 | dutyq[4:0], dutyqb[4:0] | logic to core | duty codes of clk_q and clk_qb |
| sense0 to sense4 | sense[4:0] | logic to core | one-hot choice of the comparator's inputs: the phase detector, clk_i or clk_ib against its own inverse, clk_q against clk_i, clk_qb against clk_ib |
| thr0 to thr5 | thr[5:0] | logic to core | threshold DAC code on the phase detector's outputs, 32 for no shift, a higher code raising avg_x against avg_xn as a later Q would. It moves only while tracking searches it |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.665 to 0.735 V (0.70 V typical) |
| Junction temperature | −40 to 125 °C |
| Reference | 312.5 MHz, CMOS levels |
| Bias | 10 µA into ibias |
| Ratios | N = 10 gives 3.125 GHz, N = 12 gives 3.75 GHz |
| Output load | 25 fF on each of clk_i, clk_ib, clk_q and clk_qb |
| Loop bandwidth | 18 to 22 MHz at tt (closed-loop −3 dB) |
| Models | ASAP7 predictive FinFET, schematic with junction areas and 0.15 fF on every local net |

The sign-off corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, resistors and capacitors +20 %) and ff (0.735 V, −40 °C, resistors and capacitors −20 %). Every row is run again with the wire loads doubled (0.3 fF a net), which stands in for extraction until a layout exists.

## Registers

Writes take effect on the rising edge of ref_clk with reg_we high.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] enable, [1] ratio (1 for N = 12), [2] freeze_band, [3] freeze_trim, [4] restart (write 1 with enable, reads 0), [5] freeze_duty | 0x03 |
| 1 | BAND | rw | [2:0] band in use, writable while freeze_band is set | 0x00 |
| 2 | TRIM | rw | [7:0] applied Q code, the tracked code while locked, writable while freeze_trim is set. A write searches the duty again at the written code unless freeze_duty is set | 0x80 |
| 3 | STATUS | ro | [0] locked (the pin), [1] lost (sticky, write 1 to clear, and 1 while the reference is found missing), [2] cal_done, [3] cal_fail (reason in CALSTAT), [4] dead_ring, [7:5] state | 0x20 |
| 4 | LOCKCFG | rw | [3:0] windows to declare lock (0 acts as 1), [5:4] window length 32 << value cycles | 0x14 |
| 5 | TRIP0 | ro | trip code of comparator order 0 in the last trim search | 0x00 |
| 6 | TRIP1 | ro | trip code of comparator order 1 in the last trim search | 0x00 |
| 7 | DUTYI | rw | [4:0] applied duty code of clk_i (higher for a longer high time), writable while freeze_duty is set | 0x10 |
| 8 | DUTYIB | rw | [4:0] applied duty code of clk_ib, as DUTYI | 0x10 |
| 9 | DUTYQ | rw | [4:0] applied duty code of clk_q, as DUTYI | 0x10 |
| 10 | DUTYQB | rw | [4:0] applied duty code of clk_qb, as DUTYI | 0x10 |
| 11 | CALSTAT | ro | search out of range in the last calibration: [0] phase, [1] duty of clk_i, [2] clk_ib, [3] clk_q, [4] clk_qb. Since then in tracking: [5] the trim's range ended a move, [6] an order left the threshold DAC's reach | 0x00 |
| 12 to 15 | | ro | read 0 | 0x00 |

The state field reads 0 IDLE, 1 BIAS, 2 SEARCH, 3 ACQUIRE, 4 CAL, 5 LOCKED, 6 CAL_FAIL and 7 DEAD. The [Control logic](logic.md) note gives every transition, the lock and loss-of-lock rules and the trim search in detail.

## Start-up and modes

CTRL resets to enable high and N = 12, so the sequence starts by itself two ref_clk edges after rst_n rises. Each step takes a fixed number of cycles. The calibration starts as soon as one 64-cycle lock window counts within one of its target, and the other three lock windows run beside it, so locked still needs frequency lock.

| Step | Cycles | µs |
|---|---|---|
| Reset synchroniser | 2 | 0.006 |
| Bias settle with preset high, and activity check | 96 | 0.31 |
| Band search with the loop open, and the nearer-band count | 400 | 1.28 |
| Acquisition, first 64-cycle lock window | 64 | 0.20 |
| Trim search in both comparator orders | 172 | 0.55 |
| Duty search of the four outputs in both comparator orders, at the trim code found | 360 | 1.15 |
| Lock windows 2 to 4, beside the calibration | 0 | 0 |
| End of calibration and locked pin register | 2 | 0.006 |
| Total, release of rst_n to the rising edge of locked | 1096 | 3.51 |

The logic bench reads 3.506 µs at N = 10 and at N = 12. With freeze_duty set the trim search alone runs and ends before the fourth lock window, so locked rises two cycles after that window, 756 cycles after the release, and the bench reads 2.418 µs. These times come from the cocotb bench on Icarus around the model, development run. With both freeze_trim and freeze_duty set nothing is searched, and locked rises at the same cycle. Every window that the acquisition needs before the calibration starts adds 64 cycles. A ring that does not start gets up to three kicks, after which dead_ring is set and the state is DEAD. A duty or trim search that ends outside its code range sets its bit in CALSTAT, applies the mean code anyway, and the calibration goes on. At its end cal_fail is set and the state is CAL_FAIL, with locked low until the failure is released by a freeze. While locked, tracking keeps the trim on the quadrature with clk_q held on one code, and a tracking failure sets cal_fail with locked kept high. After lock, loss of lock (a count difference of 2 from the value held at lock) sets lost, drops locked and starts the band search again, and so does a reference that stops, once it returns.

The modes are set in CTRL:

- **Ratio.** Writing ratio during IDLE, BIAS or DEAD only moves the divider. Writing it later drops locked on the write edge and starts the band search again without setting lost.
- **Band freeze.** With freeze_band set the search is skipped and the loop closes on the BAND register. A loss of lock then restarts the lock windows on the same band.
- **Trim freeze.** With freeze_trim set no trim search or tracking runs and trimq is the TRIM register. Setting it during the trim search ends that search on its present code, and the duty search follows at it. Every TRIM write with freeze_duty clear searches the duty again at the written code with locked low (Registers under Integration), because the phase loads pull each output's duty.
- **Duty freeze.** With freeze_duty set no duty search runs, and the duty codes are the DUTYI to DUTYQB registers. Setting it during the duty search ends that search on its present codes and with it the calibration.
- **Disable and restart.** Writing enable low sends the logic to IDLE from any state. Writing enable high, or restart with enable, runs the whole sequence again and clears cal_done, cal_fail and dead_ring.

## Figures

The table holds every row of the specification and the project's own rows, from the sign-off run that it names. Integrated jitter, supply-induced jitter and phase noise are estimates of the model from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. They are not measured random jitter.

<!-- figures block, generated by quadrant/datasheet.py (make datasheet) from a sign-off run; do not edit -->
Figures of the CI run on a clean clone of commit 4a2c11d, verdict PASS. Each result is the worst over the corners with its corner, and a positive margin is met. Limits marked own are the project's rows, and the others are the specification's.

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
<!-- end of the figures block -->

Every row of the specification is met at every corner, as drawn and with the wire loads doubled. The I/Q error after the duty and phase calibration is at most 1.22° (seed6 at ss, whose four-edge mean the detector's own offset leaves at −0.82°), and 1.23° at ss with the wire loads doubled. The project's stretch row of 0.5° for it is missed. The calibrated duty lies between 49.73 and 50.15 % over every pin, seed, corner and wire load, 0.226 % inside its 50 ± 0.5 % at ss with the wire loads doubled, where the aim is 0.2 %. A row whose bench is missing from the run reads not in this run, and never counts as met.

The phase margin row judges each corner's own operating point, the band whose window centre lies nearest the target, at N = 10 and 12. A band that the band search picks at one temperature end and the loop then holds at the other can sit higher in its window, where the loop gain is larger. The crossings' `held_margin` row judges that case with the pump current and oscillator gain read at the loop's own control voltage. With the filter's C2 at 180 fF it reads 57.0° with fast transistors at 0.735 V and passives +20 % (band 2 picked at −40 °C for 3.75 GHz), 59.8° with slow transistors at 0.735 V and 125 °C (band 1) and 62.1 to 67.1° at the other three crossings, against 55° (make crossings on the circuits of commit 3a8c9bd, model fed by the schematic's blocks).

## Power and duty trim

The supply power in lock at 3.75 GHz, tt, by block. Each block of the core draws its supply through a zero-volt monitor in `spice/quadrant.spice`, which the loop bench reads over the same 16 reference cycles as the total.

<!-- power block, generated by quadrant/datasheet.py (make datasheet) from a sign-off run; do not edit -->
From the loop bench of the CI run on a clean clone of commit 4a2c11d, tt, schematic.

| Block | mW | Share |
|---|---|---|
| V2I, tail and ring | 0.850 | 40.5 % |
| Output buffers, divider buffer and dummy restoring stages | 1.018 | 48.4 % |
| Phase detector and charge pump | 0.105 | 5.0 % |
| Dividers | 0.007 | 0.4 % |
| Quadrature and duty detectors, input selector and comparator | 0.114 | 5.4 % |
| Bias input, 10 µA from the supply | 0.007 | 0.3 % |
| Total | 2.101 | |
<!-- end of the power block -->

The duty trim of each output is 5 bits with code 16 at its middle, and a higher code lengthens the high time. A code moves the output's restoring stage's switching point, so it moves the rising and falling edges of that output by about the same amount in opposite directions. Its step is the change of an output's duty from code 16 to code 24, over eight.

A duty code of all four outputs together moves the four-edge mean that the phase search nulls by at most 0.018° (ff with the wire loads doubled), 0.016° (tt) and 0.012° (ss), and the applied phase code moves a pin's duty by at most 0.12 duty codes (development runs of the mismatch bench, schematic, eight seeds), so the phase found before the duty search still holds after it. The phase detector's gain is 7.3 to 8.0 mV at the comparator a degree of Q against I over the seeds and corners. In the duty comparisons a code moves the comparator's input by about 2.8 mV for clk_i and clk_ib, whose inverting stage moves the other way, and 1.4 mV for clk_q and clk_qb against clk_i and clk_ib (development runs of the duty sensing at tt, schematic), which is 14 and 7 mV a percent of duty. Each comparison balances within 0.023 % of a 50 % crossing duty at every corner and wire load without mismatch, and the eight seeds spread the balance of clk_i and clk_ib by −0.065 to +0.079 % at ss.

<!-- duty block, generated by quadrant/datasheet.py (make datasheet) from a sign-off run; do not edit -->
From the mismatch bench of the CI run on a clean clone of commit 4a2c11d, schematic, over the four outputs of the eight seeds. The reach is 16 codes down and 15 codes up from code 16 at the smallest step.

| Corner | Smallest step | Largest step | Reach down | Reach up |
|---|---|---|---|---|
| tt | 0.200 % | 0.209 % | 3.20 % | 3.00 % |
| ss | 0.204 % | 0.208 % | 3.26 % | 3.06 % |
| ff | 0.203 % | 0.219 % | 3.26 % | 3.05 % |
<!-- end of the duty block -->

## Plots

Every plot is drawn by `make plots` from the files of the sign-off run, with no simulation, and names that run in its bottom line.

![Tuning curves at tt, ss and ff](plots/signoff_tuning.png)

Tuning curves of every band at tt, ss and ff (schematic, blocks bench). The dashed lines are the two output frequencies and the dotted lines the control window.

![Lock transient at tt](plots/signoff_lock_tt.png)

Lock transient of the whole transistor loop at tt and N = 12 (schematic, loop bench). The loop starts near lock from preset codes, and the reference steps by 25 ps at the dashed line.

![Phase noise by source at tt](plots/signoff_phase_noise_tt.png)

![Phase noise by source at the corner with the most jitter](plots/signoff_phase_noise_worst.png)

Phase noise by source at tt and at the corner with the most integrated jitter (estimate of the model from the ISF and .noise of the schematic, blocks bench).

![Supply-induced jitter against tone](plots/signoff_supply_jitter.png)

Supply-induced jitter against the frequency of a 5 mV supply tone at tt and at the corner with the most of it (model with the schematic's sensitivities, blocks bench).

![I/Q error and duty over the mismatch seeds](plots/signoff_mismatch.png)

I/Q error after trim (the edge error of largest magnitude, with its sign) and untrimmed duty of each pin over the eight fixed seeds at tt, ss and ff (schematic, mismatch bench). Hollow markers have the wire loads doubled.

## Integration

### Reset and bias

- The chip's power-on reset must hold rst_n low while vdd ramps and until ibias has reached 10 µA. Assertion is asynchronous and clears every flip-flop.
- ref_clk must run before rst_n is released, because the release reaches the logic through a two-flop synchroniser on ref_clk. The feedback counter takes rst_n directly, which costs at most one count and does no harm.
- During BIAS, preset holds vctrl at mid-window and bypasses the filter of the I0 gate, so the tail settles within the 80 bias cycles. Outside preset the filter's corner is about 27 kHz (6 MΩ and 1 pF), so ibias must be steady while the loop is locked, because a step of it takes several microseconds to reach the ring.
- ibias is sourced into the pin from a current source, and its line needs no capacitance. Every bench feeds the pin from an ideal 10 µA source with nothing on the line. Capacitance on the line delays the ring's start from a supply ramp, because the 10 µA charges it first. In the start-up deck at tt, run to 14 ns, the ring starts 0.28 ns later with 20 fF on the line, 1.2 ns later with 50 fF and 4.6 ns later with 200 fF (development runs, schematic).
- Current on ibias above the I0 filter's corner still reaches the tail through the parts of the bias chain that the filter does not cover, with a current gain of 2.7 at tt, 8.4 at ss and 1.9 at ff from 20 to 300 MHz (`.ac` of the bias deck, development runs, schematic). The generator's own current noise therefore adds to the tail's, and the jitter rows, whose benches feed ibias from a noiseless source, leave it out.
- The clock pins toggle from the ring's start, long before locked rises, so the chip must hold its receivers off until locked is high. The band resets to 0, the fastest, and preset holds vctrl at mid-window through BIAS, so the pins run at up to 4.50 GHz at ff before lock. Band 0 at ff reaches 5.02 GHz at the top of the control window, the most that any vctrl in the window can give (band table of the ff core figures, blocks bench of the CI run on a clean clone of commit 7ae7ef4, schematic). With the ff core figures the logic bench's model ran at 4.51 GHz on band 0 through BIAS and at no more than 4.05 GHz from the band search to lock (development run).

### Registers

The register port is synchronous to ref_clk, and reg_rdata is combinational from reg_addr. The register block leaves reset on rst_n itself, so a CTRL or LOCKCFG write is kept from the first rising edge of ref_clk after rst_n rises, while the rest of the logic still waits for its synchroniser. reg_we must be low on the edge at which rst_n rises. After reset nothing needs to be written for 3.75 GHz. For 3.125 GHz, CTRL is written with 0x01 on any edge from the first after the release to the last of BIAS (the 98th when the ring needs no kick), and the band search then runs at N = 10 from its start. A ratio written later starts the band search again. The logic bench's `ratio_from_release` case writes 0x01 on the first, second, third and fourth edge after the release, in four starts, and each locks at 3.125 GHz 3.506 µs after the release, as a start at N = 12 does (development run). STATUS reads BIAS during reset as well, so it does not show when a write is safe. BAND, TRIM and DUTY writes reach their codes from the third edge. The chip then waits for locked, or polls STATUS, and treats cal_fail or dead_ring as a failed start.

While LOCKED, the trim is tracked (see Tracking below). clk_q stays on the applied code and moves by at most one trim code a round of 96 cycles. A chip that needs the calibrated code to stay fixed sets freeze_trim once locked is high.

A TRIM write under freeze_trim, with freeze_duty clear, drops locked on the rising edge of ref_clk that takes the write. STATUS then reads 0x80 (CAL, with cal_done cleared, or 0x82 with lost set) through the 360 cycles of the duty search, 0x84 and 0xA4 for one cycle each, and locked rises 362 cycles after the write edge (logic bench, development run). A duty search that ends out of range leaves the state in CAL_FAIL with locked low, and STATUS reads 0xCC (from the RTL).

### Loss of lock

Once frequency lock is declared, the logic holds the difference D between its reference and feedback counts and compares the running D with it on every ref_clk cycle. The rising edge of ref_clk after the one at which |D − Dlock| reaches 2 sets lost in STATUS, drops locked, sets preset and starts the band search, one cycle (3.2 ns) after the counts show the slip. The feedback count is captured on the falling edge of ref_clk and registered on the next rising edge, so it trails its own edges by 0.5 to 1.5 cycles. A feedback clock that stops is therefore caught on the third rising edge after its first missing edge (9.6 ns), and a loop that runs 1 % off frequency slips a count every 100 cycles and is caught within about 200 cycles (0.64 µs). These cycle counts come from the logic as written and a simulation of the counter and the lock detector in Icarus (development run). With freeze_band set the lock windows start again on the same band instead of the search.

A 64-cycle window reads any error under 1/64 as within one count, and a larger one at times, so the calibration can start at a frequency error of 1.6 % or more, although frequency lock needs four good windows in a row. If the windows after the first fail, the calibration still runs to its end beside them and the sequencer waits in CAL with locked low (STATUS 0x84). The 16th window after the loop closed, 1024 cycles (3.28 µs) at the default window, ends the wait. lost is set, a calibration that is still running is dropped, and the band search starts again, or the lock windows on the same band with freeze_band set. STATUS reads 0x46 in the new search, because cal_done holds until the next calibration starts, and that calibration searches the trim and the duty again unless they are frozen. In the logic bench with one feedback edge in 62 dropped from the closing of the loop, the first window started the calibration, which ended 532 cycles later, and SEARCH followed 1024 cycles after the closing with locked low throughout (development run).

### Loss of the reference

ref_clk clocks every register of the sequence, so a watchdog on fb_clk looks for the reference once frequency lock is held. It samples a flip-flop that ref_clk toggles on every edge, on the falling edge of fb_clk, and raises its alarm after three falling edges of fb_clk in a row see no change. The alarm clears locked at once. It holds until the reference has returned and the logic has taken the loss path, so locked cannot rise in between.

| Figure | N = 10 | N = 12 |
|---|---|---|
| First missing reference edge to the alarm, falling edges of fb_clk | 5 | 5 |
| The same in ring cycles, with fb_clk high for 4 and 6 of them | 44 | 54 |
| The same in time, ring at the reference frequency (fb_clk high 40.3 and 50.4 % of its period) | 14.1 ns | 14.4 ns |
| The same in the logic bench, ring at its rail 16 % slow | 16.82 ns | 16.85 ns |
| Return of the reference to the loss path (SEARCH, lost set) | 3 cycles | 3 cycles |
| Return of the reference to locked, band search and calibration included | 3.200 µs | 3.200 µs |

The watchdog counts falling edges of fb_clk, not time, so the alarm comes four feedback periods and one high time after the first missing reference edge (from the RTL). A ring that runs at a mean frequency f after the stop raises the alarm after 44/f at N = 10 and 54/f at N = 12, and the further the ring slows, the later it comes. The bench figures come from the cocotb bench on Icarus around the model (development run), where the pump holds its full current down to the rail and vctrl is at it by 6.4 ns after the first missing reference edge, so the ring's mean over the 54 cycles at N = 12 is 14.5 % slow. The times with the ring at the reference frequency follow from the logic as written and the high times of fb_clk, which come from a development run of the dividers' schematic at tt.

While the reference is stopped no register write is taken, but STATUS reads combinationally: locked reads 0, lost reads 1, and the state field keeps the state in which the reference stopped, so STATUS reads 0xA6 after a stop in LOCKED with cal_fail clear. When the reference returns the logic sets the sticky lost, drops locked, and searches the band again (with freeze_band set, the lock windows start again on the same band), then calibrates and locks as after any loss of lock. lost reads 1 without a break until the chip writes 1 to it.

Before frequency lock the watchdog is not armed, because the feedback clock may run anywhere from 0 to 1.5 times the reference. A reference that stops then halts the sequence, and when it returns the window that spanned the stop miscounts. A band chosen from such a count fails the lock windows, and the acquisition's time-out then sets lost and searches again. The logic bench does not stop the reference before frequency lock. Feedback edges up to 30 ps either side of the reference edges in lock raise no alarm (10,000 cycles in the logic bench, development run).

### Calibration

The comparator is clocked by ref_clk and sense chooses what it compares. The searched side is always its positive input, and with swap low cmp_out is 1 when the positive input is the higher. The logic takes d = cmp_out XOR swap, and d = 1 moves the code being searched down.

| sense | Compared (positive against negative) | d = 1 means | Searched after |
|---|---|---|---|
| bit 0 | the phase detector's avg_x against avg_xn | clk_q late against clk_i, trimq goes down | frequency count within one of its target |
| bit 1 | clk_i against an inverting stage that clk_i drives | clk_i high too long, dutyi goes down | the trim search |
| bit 2 | clk_ib against an inverting stage that clk_ib drives | clk_ib high too long, dutyib goes down | clk_i |
| bit 3 | clk_q against clk_i | clk_q high longer than clk_i, dutyq goes down | clk_ib |
| bit 4 | clk_qb against clk_ib | clk_qb high longer than clk_ib, dutyqb goes down | clk_q |

sense is bit 0 outside the duty search. Each search runs in both comparator orders (swap low, then high) and applies the rounded mean of the two trip codes, which cancels the comparator's offset. Each order returns the last code below the decision's flip, so the applied code lies within one code of the balance, a quarter code low on average with an offset and half a code without one (about 0.07° of phase and 0.05 % of duty). Each decision waits for the settling of the code step before it, measured at ss on the schematic (development run), and the comparator decides one ref_clk cycle before the logic reads cmp_out. The table gives the cycles from each code step to the decision that reads it.

| Search | Steps before the decisions (codes) | Cycles from the step to the decision | One order |
|---|---|---|---|
| Phase | up to 128, 64, 32, 16, 8, 4, 2, 1, at most 1 | 15, 14, 12, 11, 9, 8, 7, 5, 5 | 86 |
| Duty | up to 16, 8, 4, 2, 1, at most 1 | 11, 9, 8, 7, 5, 5 | 45 |

The lock time is therefore 564 + 2 · 86 + 8 · 45 = 1096 cycles.

#### Phase trim

A higher trimq code delays clk_q against clk_i, and clk_qb against clk_ib, because the Q buffers take trimq and the I buffers its complement. Bits 0 to 3 load the buffers straight from the register, and bits 4 to 7 through local drivers with 17, 34, 68 and 136 load fins, so that every carry from bit 4 up steps forward (Design failures, Output buffers, trim, detector and comparator). The table gives the mean step over codes 0 to 255, the largest step between the neighbouring codes measured, the smallest step across the carries into bits 4 to 7 and from 191 to 192, the reach from code 128 toward each end and the skew at code 128, as drawn, from the blocks bench of the CI run on a clean clone of commit 6024e6b (schematic). The largest step, the smaller reach, the skew and the carry steps are the bench's printed figures. The mean step and both reaches were read from the same run's buffer waveforms with the bench's own measurement, which gives the printed figures again to every digit.

| Corner | Frequency | Mean step (° a code) | Largest step (°) | Smallest carry step (°) | Reach to code 0 (°) | Reach to code 255 (°) | Skew at 128 (°) |
|---|---|---|---|---|---|---|---|
| tt | 3.125 GHz | 0.114 | 0.165 | 0.157 | −14.6 | +14.4 | +0.08 |
| tt | 3.75 GHz | 0.137 | 0.199 | 0.189 | −17.5 | +17.3 | +0.10 |
| ss | 3.125 GHz | 0.148 | 0.205 | 0.194 | −19.0 | +18.8 | +0.10 |
| ss | 3.75 GHz | 0.177 | 0.246 | 0.231 | −22.7 | +22.4 | +0.12 |
| ff | 3.125 GHz | 0.098 | 0.144 | 0.135 | −12.5 | +12.4 | +0.05 |
| ff | 3.75 GHz | 0.117 | 0.174 | 0.163 | −15.1 | +14.9 | +0.09 |

With the wire loads doubled the mean steps, reaches and skews move by under 0.1°, the largest step reaches 0.248° (ss, 3.75 GHz) and the smallest carry step is 0.136° (ff, 3.125 GHz).

Every measured step is forward, the carries included. The buffer deck runs at a 2 ps time step, because at 4 ps the integration put up to 0.2° on a code's phase at ff and 3.75 GHz, and read the carry from 127 to 128 as a backward step that the circuit does not have. The mismatch bench reads both codes of any carry that a seed's two trip codes straddle, and tracking's emulation follows the detector's curve through every code read.

#### Threshold DAC

A 6-bit threshold DAC on avg_x and avg_xn shifts the phase detector's output against the comparator, so that tracking can measure the quadrature error in both comparator orders while Q stays on its applied code. Two matched R-2R ladders of 200 and 400 kΩ, each driven by six 2-fin inverters, reach the detector's outputs through 300 kΩ. The ladder on avg_xn takes thr[5:0], and the one on avg_x has its inputs tied at code 32. A higher code therefore raises avg_x against avg_xn, and code 32 shifts nothing at every corner, because there the two ladders are the same circuit at the same inputs. Each ladder's 500 kΩ against the detector's 50 kΩ passes 1/11 of the ladder's step of vdd/64 to the comparator and takes 9.1 % of the detector's own gain. The step is chosen so that the reach of 31 codes covers twice the largest comparator offset of the mismatch seeds. Both are resistor ratios, so they hold at every corner, and the step follows the supply as the detector's gain does.

The figures below come from the DAC's deck in the blocks bench of the CI run on a clean clone of commit 7ae7ef4 (schematic), an operating point at each of the 64 codes with the detector's two RC sections as the load and the XOR outputs held at mid-supply. Development runs of the deck (`make thr-dac`) give the same figures. The reach is counted from code 32, toward code 63 (31 codes), the weaker side.

| Corner | Step | Reach | Worst step against the mean | Detector gain taken | Supply current at code 32 |
|---|---|---|---|---|---|
| tt | 0.990 mV | 30.8 mV | 0.16 code | 9.1 % | 3.9 µA |
| ss | 0.940 mV | 29.3 mV | 0.21 code | 9.1 % | 3.1 µA |
| ff | 1.040 mV | 32.4 mV | 0.14 code | 9.1 % | 5.2 µA |

- The worst step is the one from code 31 to 32, short because the inverters' PMOS and NMOS on-resistances differ. The shift rises at every code.
- With the mismatch bench's eight seeds on the inverters, the shift at code 32 stays within 7 µV, a hundredth of a code, and the step and reach move by less than 0.1 % (development runs of the deck at tt, ss and ff). The resistors are ideal, so their own mismatch, which would set the DAC's offset and steps on silicon, is not counted.
- On the switching detector the step is 3.3 % larger at ss (0.971 mV, development run of the settling deck below), because the XOR gates' own resistance adds to the detector's 50 kΩ. The shift at code 32 stays zero.
- The comparator's offset reaches 14.8 mV over the mismatch bench's seeds (below), so at ss both orders trip inside the reach while the error at the comparator stays within 14.5 mV.
- A code step settles at the comparator's inputs to within a quarter code of its final value in 9.3 reference cycles for 32 codes and 2.5 cycles for one code at ss (development run, schematic). The logic holds each code for that settling rounded up to whole cycles and one cycle more (Tracking below), so every decision at ss sees the DAC within a quarter code (0.24 mV) of its final value, and closer at tt and ff (from the RTL's hold tables). A decision can therefore fall one code off only when the input lies within a quarter code of a code's edge.

#### Tracking

While locked, with the trim search in range and freeze_trim clear, the trim is tracked without moving clk_q off the applied code. A 6-bit threshold DAC (above) adds 0.99 mV a code at tt about code 32 to the detector's output, and a higher code reads as a later Q. Each round searches the threshold in both comparator orders, as the calibration searches the trim, giving t0 and t1. With e = t0 + t1 − 63, the applied code goes down by one when e ≤ −2 and up by one when e ≥ +2. The comparator's offset cancels in the sum.

| Figure | Value |
|---|---|
| Threshold codes held | 11, 9, 8, 7, 5, 4, 4 cycles in each order, from the DAC's settling at ss |
| Round | 96 cycles, 0.307 µs, back to back from the edge that enters LOCKED or clears freeze_trim |
| Move | on the round's last edge, on which swap falls and thr returns to 32. The next round's first decision comes 11 cycles later, after a one-code trim step has settled |
| Step rate | at most one trim code a round, 3.26 codes a µs: 0.45° a µs at tt, 0.58° at ss, 0.38° at ff (mean trim steps at 3.75 GHz) |
| Dead zone | ±0.136° at tt, ±0.131° at ss, ±0.136° at ff. Never a move under half of that |
| Threshold reach | 32 codes below code 32 for an order that reads Q late and 31 above it for one that reads Q early. The 31 codes are 30.8 mV at the comparator at tt (4.22°), 29.3 mV at ss (4.09°), 32.4 mV at ff (4.24°) |
| Not tracked | the duty codes, which hold while locked |

The move's place in the round and the reach of 32 and 31 codes follow from the RTL, and development cases on the logic bench agree. Every move fell on an edge on which swap fell, and an order 31.6 codes late or 30.6 codes early stayed in range, while 32.4 codes late or 31.4 codes early set CALSTAT bit 6.

The dead zone is the phase of one threshold code, the DAC's step over the detector's gain with the DAC in place, both from the blocks bench, and the step rate uses the mean trim steps of the phase trim's table (CI run on a clean clone of commit 6024e6b, schematic). Because each order returns the last code below its flip, a round leaves the code alone over a zone between one and two threshold codes wide, the narrowest when the comparator's offset lies half a code from a whole code. Where a forward trim step is wider than that zone and the balance falls between its two codes, clk_q alternates between them, one move every round. This can happen at 3.75 GHz at ss, where the mean trim step of 0.177° exceeds one threshold code (0.131°), and at tt, where 0.137° just exceeds 0.136°. With the ss core figures of the design before the driven bits (a mean step of 0.168°) and the balance midway between two codes, the logic bench moved the code every round under an offset of 10.5 codes and never under 10.0 codes (development run).

No trim step is backward: every carry steps forward at every corner, frequency and wire load (Phase trim above). A backward step would give no dither but two stable codes. A move across it takes Q further the same way, so tracking goes on in that direction until the error reads inside the zone, and clk_q rests on the side from which tracking came. In the logic bench with the ss core figures, a backward step of 0.38° placed at 127 to 128 with the balance halfway down it left the code on 125 or 126 from below and on 130 or 129 from above, at most 0.15° from the balance, and it did not move again in 20 rounds (development run of the design before the driven bits).

The comparator's offset and the detector's output at the applied code must stay within the threshold's reach together. The comparator's trips over the mismatch seeds lie within 14.9 mV, which leaves about 14 mV (1.9°) for the error at ss. In the mismatch bench of the same run, tracking left the pins on the calibrated code in most seeds and one code from it in the others, and the worst edge over every code seen in lock is the same as after calibration (figures table).

A move that would take the applied code past 0 or 255 is not made, and sets cal_fail and CALSTAT bit 5. A search order that ends beyond the threshold's reach leaves the code for that round, and sets cal_fail and CALSTAT bit 6. In both the state stays LOCKED and locked stays high, because the loop is in lock and the pins hold their last code, and tracking goes on. STATUS then reads 0xAD, or 0xAF with lost still set. The bits hold until the next calibration, and a restart clears cal_fail at once.

thr is 32 at reset and whenever tracking does not run, and it returns to 32 on the edge after tracking stops. The edge of the CTRL write that sets freeze_trim still takes a tracking step, so thr can hold a trial code for that one cycle. A TRIM write on the very next edge returns thr to 32 on its own edge, and thr stays 32 through the duty search that the write starts, at whichever cycle of a round the writes fall (development run of the logic bench, from the RTL).

#### Comparator offset and usable mismatch range

Each search runs in both comparator orders, and each order trips where the error it sees, plus or minus the comparator's offset, changes sign. The mean of the two cancels the offset, but both orders must trip inside the code range. The figures below come from the mismatch bench of the CI run on a clean clone of commit d4a54f9 (schematic, eight seeds at 3.75 GHz, tt, ss and ff, as drawn and with the wire loads doubled).

- The comparator's offset at the phase detector's output lies between −14.8 and +7.1 mV over the seeds (seed4 at ff with the wire loads doubled, seed8 at ss). With the detector's gain of 7.3 to 8.2 mV a degree this is −1.94 to +0.97° of phase (seed4 and seed8 at ss), and it puts TRIP0 and TRIP1 up to 33 codes apart (seed4 at ff, codes 113 and 146).
- The untrimmed I/Q skew at code 128 lies between −0.73° (seed2 at ff) and +0.35° (seed3 at ss with the wire loads doubled). The skew and the offset together take at most 2.1° of the trim's reach (seed4 at ss), and the phase trip codes lie between 110 and 146. The smallest reach, 11.6° toward code 0 at ff and 3.125 GHz, therefore leaves room for a skew and offset about five times those of the seeds.
- The untrimmed duty of the outputs lies between 48.84 % (ff) and 50.95 % (ss), both with the wire loads doubled. The duty trim reaches 16 codes down and 15 up from code 16, 2.9 to 3.2 % of duty (duty block above). In the duty comparisons the largest offset is worth about 5 codes for clk_i and clk_ib (2.8 mV a code) and 10.5 codes for clk_q and clk_qb (1.4 mV a code). The duty trip codes of the seeds lie between 2 (clk_qb, seed6 at ss) and 29 (clk_q, seed4 at ff), so the duty search of clk_q and clk_qb is the tighter range. At the largest offset of the seeds about 4.5 codes up and 5.5 codes down (0.9 and 1.1 % of duty) are left for the difference between clk_q or clk_qb and clk_i or clk_ib.
- No seed ends a search out of range at any corner or wire load.

A search whose order ends at code 0 with d = 1, or at its top code with d = 0, is beyond its trim's reach. Its mean code is applied anyway, the search's bit in CALSTAT is set (bit 0 for the phase, bits 1 to 4 for the duty of clk_i, clk_ib, clk_q and clk_qb), and the calibration goes on. At its end cal_fail is set and the state is CAL_FAIL, with locked low until the matching freeze is set, as in the table below.

locked rises only when frequency lock holds and the trim and the duty have each been calibrated in range or frozen. A frozen trim does not vouch for a failed duty search.

| CALSTAT after the calibration | STATUS | locked | Released by |
|---|---|---|---|
| 0x00 | LOCKED, cal_done 1, cal_fail 0 | high | |
| bit 0, the trim search out of range | CAL_FAIL, cal_done 1, cal_fail 1 | low | freeze_trim |
| bits 1 to 4, a duty search out of range | CAL_FAIL, cal_done 1, cal_fail 1 | low | freeze_duty |
| bit 0 and a duty bit | CAL_FAIL, cal_done 1, cal_fail 1 | low | freeze_trim and freeze_duty |
| bit 5 or 6, set by tracking after the calibration | LOCKED, cal_done 1, cal_fail 1 | high | |

cal_done and cal_fail are cleared when a calibration starts and by a restart. When it ends cal_done is set, and cal_fail with it if a bit of CALSTAT is set, so cal_done reads 1 in CAL_FAIL. Tracking sets cal_fail with bit 5 or 6. CALSTAT is cleared when the calibration starts after the loop closes, and its duty and tracking bits again when a TRIM write searches the duty anew. A restart keeps it until the next calibration. A code written by the host counts as calibrated only while its freeze bit is set, so clearing freeze_trim after a TRIM write, or freeze_duty after a DUTY write, drops locked until the next calibration.

locked follows a change of freeze_trim or freeze_duty one cycle after the edge that takes the write. It falls there when the cleared freeze leaves a code that nothing vouches for, and rises there when a set freeze releases a failure or such a code. While it is low for that reason in LOCKED, STATUS reads 0xA4 (LOCKED and cal_done, with locked low), until the freeze is set again or a restart, a ratio change or a loss of lock brings a new calibration. STATUS also reads 0xA4 for the one cycle between the entry to LOCKED and the rise of locked. When freeze_trim is cleared with the calibrated code still in force, locked stays high and tracking starts a new round, whose first move can come 96 cycles after the write edge. These latencies come from the RTL and a development case on the logic bench.

### Trim bits

The trim bits (trimq and trimi) can come straight from the logic's register outputs. Each output buffer has a local driver on bits 6 and 7, whose trim loads would otherwise move their lines at the clock frequency, so those two pins see only a small gate load. Bits 0 to 5 go to the loads directly and are characterised through 1 kΩ with real edges, which a register output meets.

### Duty bits

The duty bits (dutyi to dutyqb) can also come straight from register outputs. Each bit drives only a resistor of 200 kΩ to 3.2 MΩ into its buffer's tune node, so a register output's 1 kΩ is at most 0.5 % of its weight and the codes draw under 2 µA in all. The codes hold in LOCKED and move only during the duty search or on a write with freeze_duty set.

### Python model

The loop model is `quadrant/model.py`. The block figures that it needs at tt, ss and ff are kept in the checkout as `quadrant/cores/tt.json`, `ss.json` and `ff.json`, generated by `make cores` from the blocks bench of the CI run on a clean clone of commit 6024e6b, and each file names that run. From the root of a checkout:

```python
from quadrant import model, params

core = params.CoreFigures.load("quadrant/cores/ss.json")
loop = model.loop_from_core(core, 10)                  # N = 10, the band and vctrl that give 3.125 GHz
figures = model.margins(loop)                          # crossover_hz, phase_margin_deg, bandwidth_hz
error = model.phase_step_response(loop, 50e-12, 200)   # fb - ref edge error (s) per reference cycle
```

At ss and N = 10 this gives a phase margin of 64.7° and a bandwidth of 21.8 MHz, the phase margin row of the figures table (N = 12 gives 66.8°). `make cores SIGNOFF_RUN=... RUN="..."` takes the files from another sign-off run's folder, and it fails, leaving the committed files alone, when a corner's file is missing or garbled.

`loop_from_core` returns a `Loop` (pump current, oscillator gain at the operating point, filter, ratio, reference and loop delay), and `discrete_loop`, `frequency_step_response` and `slowest_mode` take the same `Loop`. For logic simulation, `quadrant.plant.Plant(core)` is the analog core stepped one reference period at a time, and clearing its `reference` attribute takes the reference edges away from its pump. Its `step(band, trimq, ratio, preset, kick, swap, duty, sense, thr)` returns the feedback edges inside the period and the comparator decision (`duty` holds the four duty codes, `sense` the one-hot choice of the comparator's inputs and `thr` the threshold DAC's code), and the project's cocotb bench closes `quadrant_ctrl` around it. The [Loop model](model.md) note derives the sampled loop and states its limits.

### Logic implementation

<!-- flow block, generated by quadrant/datasheet.py (make datasheet) from a sign-off run; do not edit -->
From the flow bench of the CI run on a clean clone of commit 4a2c11d.

| Figure | Value | Unit |
|---|---|---|
| Area of the logic | 349.01 | µm² |
| Standard cells | 2912 |  |
| Power of the logic | 0.3943 | mW |
| Routing violations | 0 |  |
| Worst setup slack, slow and fast corners, 5 % derate | 0.2041 | ns |
| Worst hold slack, slow and fast corners, 5 % derate | 0.0165 | ns |
<!-- end of the flow block -->

## Regenerating this document

The figures table, the table of the logic and the plots are generated from a finished sign-off run, with no simulation:

```
make datasheet SIGNOFF_RUN=build/signoff/quadrant RUN="sign-off run of commit ..."
make plots SIGNOFF_RUN=build/signoff/quadrant RUN="sign-off run of commit ..."
```

The rest of this document is not generated.
