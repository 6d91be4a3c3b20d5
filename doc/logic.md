# Control logic

The control logic `quadrant_ctrl` is synthesisable SystemVerilog in `rtl/`, one module a file. It starts the ring, chooses its band, closes the loop, judges lock and loss of lock, watches for a missing reference, calibrates the Q trim and then the duty of the four outputs, and tracks the Q trim. Every register runs on the rising edge of ref_clk (312.5 MHz, 3.2 ns a cycle), except the feedback counter, which runs on fb_clk, its capture on the falling edge of ref_clk, and the reference watchdog's registers on the falling edge of fb_clk. All outputs to the analog core come straight from flip-flops, and trimi is the bitwise complement of the trimq register. `locked` is the sequencer's flip-flop gated by the watchdog's alarm.

`rst_n` asserts every flip-flop asynchronously. Its release reaches the ref_clk domain through a two-flop synchroniser, so the sequence starts two rising edges after the pin rises. The feedback counter, the watchdog's fb_clk registers and the register block take `rst_n` directly. Every register of the block holds its value while reg_we is low, so a release close to a clock edge cannot upset it, and a CTRL or LOCKCFG write on the first rising edge after the release is kept. The sequencer then starts from BIAS with the written values. A write of BAND, TRIM or a DUTY register reaches its code from the third rising edge, because those codes sit behind the synchroniser.

## Sequence

After reset the sequencer is in BIAS with `preset` high. It steps through the states below and stays in LOCKED while the loop holds. The state code is readable in STATUS.

| Code | State | preset | What happens |
|---|---|---|---|
| 0 | IDLE | high | enable is low. kick and locked are low, and band, trim, duty codes, swap and ratio are held |
| 1 | BIAS | high | bias settle, activity check, kicks |
| 2 | SEARCH | high | binary band search with the loop open, then the nearer-band count |
| 3 | ACQUIRE | low | loop closed, waiting for a lock window whose count is within one of its target |
| 4 | CAL | low | trim search, then duty search of each output, each in both comparator input orders, beside the remaining lock windows. Also a duty search alone after a TRIM write |
| 5 | LOCKED | low | frequency lock held and the calibration in range, locked pin high by the rule below, trim tracking |
| 6 | CAL_FAIL | low | frequency lock held, a duty or trim search out of range, tracking off |
| 7 | DEAD | high | no feedback edges after every kick |

Each step takes a fixed number of cycles, so the lock time from the release of `rst_n` is fixed once the loop settles within its first lock window. The calibration starts after that window and runs beside the other three, so only the first window adds to the lock time.

| Step | Cycles | µs |
|---|---|---|
| Reset synchroniser | 2 | 0.006 |
| Bias settle (80) and activity check (16) | 96 | 0.31 |
| Band search, 5 counts of 16 + 64 cycles | 400 | 1.28 |
| Acquisition, first 64-cycle window | 64 | 0.20 |
| Trim, 2 orders of 86 cycles (see Decision times) | 172 | 0.55 |
| Duty, 4 outputs × 2 orders of 45 cycles | 360 | 1.15 |
| Lock windows 2 to 4 (192 cycles), beside the calibration | 0 | 0 |
| End of calibration to LOCKED, and the locked pin register | 2 | 0.006 |
| Total, rising edges from the release of `rst_n` to the one that raises `locked` | 1096 | 3.51 |

The lock time is 564 + 2·86 + 8·45 = 1096 cycles, as long as the calibration (532 cycles) outlasts the three windows beside it. The release of `rst_n` falls half a cycle before the first edge, so the logic bench reads 3.506 µs at both start cases, N = 10 and N = 12 (cocotb bench on Icarus, development run). The lock row aims at 4 µs, which leaves 686 cycles for the two searches, and the specification's 5 µs leaves 998.

Every window that the acquisition spends settling before the calibration starts adds 64 cycles (0.2 µs), so at most six such windows fit in 5 µs. A window that fails later restarts the count of good windows, which costs nothing while the four good windows still end before the calibration does. When the band search ends on band 7 only one band is recounted, which saves 80 cycles.

With `freeze_duty` set the duty search is skipped, and the trim search ends 236 cycles after the loop closed, before the fourth window ends at 256. `locked` then rises two cycles after that window, 756 cycles from the release, as it does with both `freeze_trim` and `freeze_duty` set. The bench's `start_freeze_duty` case reads 2.418 µs (development run).

## Start-up and activity check

- `preset` holds vctrl at mid-window through a stiff divider while the bias settles. The activity check starts after 80 cycles (0.26 µs) and needs only a toggling ring, not a settled one.
- The feedback edges are then counted over 16 cycles. Four or more edges send the sequencer to SEARCH.
- Fewer edges give a kick (ph0 pulled to vss) that lasts exactly one ref_clk cycle. After 16 cycles of settling the edges are counted again.
- When the check still fails after the third kick, `dead_ring` is set and the state is DEAD, 195 cycles (0.62 µs) after the sequence started. `preset` stays high until a restart, a disable or a reset.

## Band search

Band code 0 is the fastest band and 7 the slowest. With the loop open, the search sets one bit at a time from the MSB. For each bit the trial band is the result so far with that bit set. The band is applied, 16 cycles are allowed for settling, and the feedback edges are counted over one window of W cycles (W = 64 by default, from LOCKCFG). A count of W or more means that the trial band is at least as fast as the target, and the bit is kept. The result c is therefore the slowest band that still reaches the target.

Bands c and c + 1 bracket the target. Each is counted once more, with the same 16 + W cycles, and the band whose count lies nearer to W is kept, with c winning a tie. When c is 7, band 7 alone is counted. The chosen band is applied on the edge that closes the loop.

With `freeze_band` set the search is skipped and the loop closes on the band in the BAND register. If `freeze_band` is set while a search is running, the band does not move again, the remaining counts run to their end, and the loop then closes on the frozen band.

## Lock and loss of lock

A 64-cycle window reads any frequency error under 1/64 (1.56 %) as a count difference of 0 or 1, so lock and loss are judged on free-running counters rather than on windows alone.

- A 10-bit reference counter runs on ref_clk. The difference D is the reference count minus the feedback count, modulo 1024, compared as a signed 10-bit number.
- When the loop closes, D is taken as the start value Dstart and the lock windows begin. At the end of each window the window is good if |D − Dstart| ≤ 1. Otherwise Dstart takes the present D and the count of good windows starts again.
- Frequency lock is declared when the good windows reach the count in LOCKCFG (4 by default, an error under 0.4 % at W = 64). D at that moment is held as Dlock.
- From then on, D is compared with Dlock on every cycle, and loss of lock is declared as soon as |D − Dlock| reaches 2. A loop whose vctrl has railed with a 1 % error slips one count every 100 cycles, so it is caught within about 200 cycles (0.64 µs).
- The first window that is good starts the calibration (CAL), and the windows go on being judged beside it. `locked` still waits for frequency lock, and the sequencer stays in CAL until both the calibration and frequency lock are reached. The bench's `cal_before_lock` case asks for 15 windows in LOCKCFG, so the calibration ends long before frequency lock, and checks that the sequencer stays in CAL and `locked` low until the fifteenth window.
- Without frequency lock after 16 windows of ACQUIRE and CAL together (1024 cycles at W = 64), `lost` is set and the band search starts again. A calibration that is running is dropped. With `freeze_band` set, the sequencer goes back to ACQUIRE and starts the lock windows again. The bench's `cal_timeout` case drops two feedback edges of every window from the entry to CAL, so no window is good again. At W = 64 the finished calibration waits in CAL until the time-out, and at W = 32 the time-out drops the duty search of clk_qb while it runs. In both, SEARCH follows exactly 16 windows after the loop closed, `lost` is set, `locked` never rises, and the loop locks again once the edges return.
- Loss of lock in CAL, LOCKED or CAL_FAIL sets `lost`, drops `locked` on the same edge, and goes to SEARCH, or with `freeze_band` set to ACQUIRE on the same band. After the new frequency lock the duty and the trim are calibrated again unless they are frozen. A missing reference seen by the watchdog takes the same path (see Loss of the reference).

## Loss of the reference

Every register of the sequence runs on ref_clk, so a reference that stops freezes the sequencer in LOCKED with `locked` high, while the PFD holds DN, vctrl falls to its rail and the ring runs slow. The watchdog `quadrant_ref_watchdog` looks for the reference from the fb_clk domain instead, and clears `locked` within a few feedback cycles.

- A flip-flop on ref_clk toggles on every rising edge. A two-flop synchroniser samples it on the falling edge of fb_clk, and a third flip-flop holds the previous sample, so a change between the last two is a reference edge seen.
- In lock the rising edges of the two clocks lie tens of picoseconds apart in either order. The falling edge of fb_clk lies about half a feedback period from both, so every sample in lock sees the toggle after its last change. The divider's output is high for 50.4 % of its period at N = 12 and 40.3 % at N = 10, which keeps the sample at least 1.29 ns from either rising edge (development run of the dividers deck's circuit at tt, schematic).
- A counter counts the falling edges of fb_clk in a row that see no change. The third raises `alarm` (QUIET_CYCLES = 3). A single sample that resolves the wrong way after metastability misses two changes in a row, so three are needed.
- The watchdog is armed by `watch`, a ref_clk flip-flop of the sequencer that is high while frequency lock is held in CAL, LOCKED or CAL_FAIL. It falls on the edge that leaves those states. It reaches the fb_clk domain through two flip-flops, and while it reads low the counter and the alarm are held at zero.
- `locked` is the sequencer's flip-flop AND NOT `alarm`, so the alarm clears the pin at once, without a ref_clk edge.
- The alarm holds while the watchdog stays armed. It passes a two-flop synchroniser into the ref_clk domain (`missing`), and `missing` with `watch` high takes the loss path in CAL, LOCKED or CAL_FAIL: `lost` is set, the sequencer's `locked` flip-flop falls and the state goes to SEARCH, or to ACQUIRE with `freeze_band` set. `watch` falls on that edge, and the alarm clears on the third falling edge of fb_clk after it. `locked` therefore cannot rise between the return of the reference and the loss path.

### Timing

| Event | When |
|---|---|
| Alarm, `locked` low | the fifth falling edge of fb_clk after the first missing reference edge, four feedback periods and a high time later: 14.4 ns at N = 12 and 14.1 ns at N = 10 if the ring kept the reference frequency |
| Loss path | the third rising edge of ref_clk after it returns |
| Alarm released | the third falling edge of fb_clk after that edge |
| `locked` again | 1000 cycles after the reference returns (3.20 µs): band search, first lock window, calibration |

When the reference returns, the feedback counter has gone on counting, so the count difference declares the loss on the same edge as `missing`. A stop whose edges come to a multiple of 1024 within one would not show in the count, and the alarm takes the loss path all the same.

The watchdog is armed only while frequency lock is held, because during acquisition fb_clk runs anywhere from 0 to 1.5 times the reference, and a feedback clock near half the reference samples the toggle at the same level every time. `watch` falls on the edge that leaves lock, and it passes as many flip-flops on fb_clk as the toggle does before the comparison, so while the alarm can still be raised it compares only samples taken before that edge. A ratio change, a loss of lock or a new band therefore never raises the alarm, whatever fb_clk does next. While armed, only a BAND write under `freeze_band` can move fb_clk far from the reference. Between 0.6 and 3 times the reference no three samples in a row miss a change. A band so slow that fb_clk falls below 0.6 of the reference can raise the alarm a few cycles before the count difference declares the same loss, and the same path is taken.

Before frequency lock the watchdog does nothing and a stopped reference only halts the sequence. The window that spans the stop counts the feedback edges of the whole stop. In the band search this can keep a wrong bit, and the lock windows then fail until the time-out sets `lost` and searches again. In ACQUIRE or CAL the window is not good and the count of good windows starts again. The bench does not stop the reference before frequency lock.

### What the host sees

The register port runs on ref_clk, so no write is taken while the reference is stopped, but STATUS reads combinationally. Its `locked` bit is the pin, and its `lost` bit reads the sticky bit OR `alarm`. From the alarm on, STATUS reads 0xA6 in LOCKED with `cal_fail` clear (LOCKED, cal_done and lost, with locked low), and the state field keeps the state in which the reference stopped. When the reference returns the loss path sets the sticky bit before the alarm is released, so `lost` reads 1 without a break until the host writes 1 to it.

### Bench cases

The bench's `ref_stop_n12` and `ref_stop_n10` cases lock, stop ref_clk low for 320 reference periods (1.024 µs) and start it again in phase with its old edges. The harness steps the plant on the reference's time grid whether or not ref_clk runs, and the plant then brings no reference edge to its pump, so the PFD holds DN from the next feedback edge. The plant's pump keeps its full current down to the rail, so vctrl is at vlow by 6.4 ns after the first missing reference edge (the pump current across the filter's resistor alone is 0.45 V), and the ring runs at its band's lowest frequency, 16 % slow, while C1 discharges through R. A pump that loses its current near the rail would let vctrl fall more slowly, with the alarm at the same falling edge of fb_clk and sooner in ns. The cases check:

- the alarm on exactly the fifth falling edge of fb_clk after the first missing reference edge, with `locked` falling at the same instant;
- `locked` low and STATUS 0xA6 at every sample from the alarm until the reference returns, and vctrl at its rail;
- SEARCH on the third rising edge after the return, and the alarm released on exactly the third falling edge of fb_clk after `watch` fell;
- no rise of the `locked` pin, recorded at every change, from the alarm until the relock, and `lost` read 1 throughout;
- the relock within 5 µs of the return at the same ratio, `lost` reading 0 once cleared, and the mean feedback frequency on the reference's.

Both cases read the alarm 16.85 ns (N = 12) and 16.82 ns (N = 10) after the first missing reference edge, later than 14.4 ns because the ring has slowed (the harness gives fb_clk a 50 % high time at both ratios), the alarm released 15.7 and 12.7 ns after the return, and `locked` again 3.200 µs after the return (development run). A build whose alarm cleared at the first change it saw failed the release check in both cases.

The `edge_jitter` case places every feedback edge up to 30 ps either side of where the plant puts it, at random from a fixed seed, from the reset on, and runs 10,000 cycles in lock. The harness drives the jittered edges one reference period late, so that an edge moved earlier still lies ahead of the step that places it. A delay of exactly one period leaves every edge where it was against the reference edges. The case checks that the edges reach ±30 ps about the reference edges, that at least 40 % lie on each side and that their order turns at random, that the watchdog is armed throughout and never raises its alarm, and that `locked` stays high and `lost` low. It read edges from −30.0 to +30.0 ps, 49.0 % before the reference, and no alarm (development run). A build that sampled the toggle on the rising edge of fb_clk never locked in this case, because each lock ended in a false alarm.

## Quadrature trim

The Q buffers take trimq, the I buffers its complement, and code 128 is mid-scale. A higher code raises Q's lag, and the detector's output rises with it. The comparator decides on the rising edge of ref_clk, and its output is sampled on the next rising edge. The decision is d = cmp_out XOR swap, and d = 1 means Q is late, so the code must go down.

### Calibration

Every entry to CAL from ACQUIRE searches the trim first and the duty of the four outputs after it. The phase trim loads sit in the same buffers as the duty trim and pull each pin's duty, while a duty code moves a pin's two edges in opposite directions and leaves the four-edge mean that the detector nulls nearly where it was. Searching the duty last therefore leaves both codes where their own search put them.

- The search runs first with `swap` low (order 0), then with `swap` high (order 1). In each order the result starts at 0. For bits 7 down to 0 the trial code is the result with that bit set. It is applied, and the decision taken once the detector has settled from that step (see Decision times) keeps the bit when d = 0.
- One more decision is taken at the end code r. The order is out of range when r = 255 and d = 0, or when r = 0 and d = 1, because a binary search always ends inside the range. The order's trip code is r, readable in TRIP0 or TRIP1.
- The comparator's offset moves the two trip codes apart in opposite directions, so the applied code is their mean, (c0 + c1 + 1) >> 1, and the offset cancels.
- Each order keeps a bit when d = 0, so it returns the last code below the decision's flip. The applied code is therefore within one code of the balance, on average a quarter code low when the comparator has an offset and half a code low without one. The budgets count this bias (about 0.07° of phase and 0.05 % of duty).
- An order out of range sets the phase bit of CALSTAT. The mean is still applied, and the duty search follows at it as usual. The mean of two codes inside the range always lies inside it, so this is the whole test.
- During the search trimq and the TRIM register follow the trial code.
- With `freeze_trim` set at the entry to CAL no trim search runs, and the duty is searched at the TRIM register's code. Setting `freeze_trim` during the trim search stops it on its present trial code, and the duty search follows at that code.

### Tracking

While LOCKED, with a trim search that ended in range and `freeze_trim` clear, the trim is tracked with Q held on the applied code, so trimq equals the TRIM register on every cycle. A threshold DAC on the detector's outputs (`thr`, 6 bits) adds thr_step · (thr − 32) to the detector's difference ahead of its two RC sections. A higher code raises the comparator's input as a later Q would, and code 32 gives no shift. Tracking searches `thr` in both comparator orders, as the calibration searches the trim, and moves the applied code from the two results. The rounds run back to back:

1. Order 0 (`swap` low) searches `thr` over 6 bits from the MSB, and each bit is kept when d = 0. One end decision follows at the end code, and the order is out of range when it ends at 63 with d = 0 or at 0 with d = 1. Its result is t0.
2. Order 1 (`swap` high) does the same, with result t1.
3. The round's error is e = t0 + t1 − 63. The applied code goes down by one when e ≤ −2 and up by one when e ≥ +2, and stays otherwise. No move is made when either order was out of range.
4. `thr` returns to 32 at the end of the round.

Each order returns the last code below its flip, half a code low on average, so the balance is 63 and not 64. A late Q lowers both results and so moves the code down, as in the search. The comparator's offset moves the two results apart in opposite directions and cancels in the sum.

`thr` is 32 whenever tracking does not run: after reset, in every other state, through the calibration and with `freeze_trim` set. It returns to 32 on the edge after tracking stops, so it can hold a trial code for one cycle after the state leaves LOCKED or `freeze_trim` is set, because the edge that sets `freeze_trim` still takes a tracking step. A TRIM write on the very next edge returns it to 32 on its own edge, which starts the duty search, so `thr` is 32 through that search as well, at whichever cycle of a round the writes cut tracking off.

Each decision waits for the settling of the DAC step before it (see Decision times), so a round takes 96 cycles (0.307 µs) and the applied code moves at most one code a round, 3.26 codes a µs. With the mean trim steps at 3.75 GHz this is 0.45° a µs at tt, 0.58° at ss and 0.38° at ff (blocks bench of the CI run on a clean clone of commit 6024e6b, schematic).

An order resolves the detector's output to one DAC code, so a round moves the code once the quadrature error exceeds the phase of one DAC code, thr_step / qpd_gain, and never while the error stays under half of that.

| Corner | Detector gain (mV/°) | Dead zone (°) | No move below (°) | DAC reach (°) | Trim step (° a code) |
|---|---|---|---|---|---|
| tt | 7.31 | ±0.136 | ±0.068 | ±4.22 | 0.137 |
| ss | 7.17 | ±0.131 | ±0.066 | ±4.09 | 0.177 |
| ff | 7.64 | ±0.136 | ±0.068 | ±4.24 | 0.117 |

The detector gains with the DAC in place, the DAC's steps and the mean trim steps over codes 0 to 255 come from the blocks bench of the CI run on a clean clone of commit 6024e6b (schematic, 3.75 GHz), and the reach is the DAC's 31 codes above code 32, its weaker side.

- A round leaves the code alone over a zone one to two threshold codes wide, the narrowest when the comparator's offset lies half a code from a whole code. A forward trim step wider than that zone can make the applied code alternate between its two codes, one move a round, which the figures allow at 3.75 GHz at ss (mean trim step 0.177° against 0.131° for one threshold code) and just at tt (0.137° against 0.136°). No trim step is backward since bits 4 to 7 have drivers of their own, and a backward step would give two stable codes instead (crux-quadrant datasheet, Tracking).
- Each order must find its flip inside the DAC's reach (29.3 mV at the comparator at ss). The comparator's offset and the detector's output at the applied code together must therefore stay under it. The comparator's trips over the mismatch bench's seeds lie within 14.9 mV, which leaves about 14 mV (1.9°) for the error at ss.
- The duty codes are not tracked. They hold in LOCKED, and only a new calibration or a DUTY write with `freeze_duty` set moves them.

With `freeze_trim` set no tracking runs and trimq is the TRIM register.

#### Ends of the range

- A move that would take the applied code below 0 or above 255 is not made. It sets `cal_fail` and CALSTAT bit 5.
- An order out of the DAC's range leaves the code where it is for that round, and sets `cal_fail` and CALSTAT bit 6.
- In both cases the sequencer stays in LOCKED and `locked` stays high, because the loop is in lock and the pins hold their last code. STATUS reads 0xAD (LOCKED with cal_fail, cal_done and locked), or 0xAF when `lost` is still set from before. Tracking goes on, so the code follows a drift back into the range, and the bits stay set.
- Bits 5 and 6 are cleared with the other bits, when CAL is entered from ACQUIRE and when a TRIM write runs the duty search again. A restart clears `cal_fail` at once, and CALSTAT at the calibration that follows.

We keep the sequencer in LOCKED rather than send it to CAL_FAIL, because CAL_FAIL stops tracking, and the code could then not follow the drift back. The host sees `cal_fail` and can start a new calibration with a restart.

The bench's `track_hold_plus` and `track_hold_minus` cases set a comparator offset of +2° and −2° (14.6 mV with the bench's nominal detector gain), lock, and then drift Q by 1° in 20 steps, one a window, followed by 8 windows. They check that `locked` stays high in LOCKED, that trimq moves by one code at most once a round, that each order holds its threshold codes for the cycles in Decision times, and that the quadrature error at the pins ends within the dead zone plus one trim step (with the bench's nominal figures). Both passed in the CI run on a clean clone of commit 7ae7ef4, where a drift left unfollowed would read +1.000° and fail. In a development run with the DAC's design value of 0.75 mV a code both ended at −0.020°. `track_range_end` calibrates at a true code of 3 and drifts it to −4.06. The code stops at 0, `cal_fail` rises one round later with CALSTAT 0x20 and STATUS 0xAD, and the code comes back to 6 (true code 5.94) when the drift reverses, with both flags kept until a restart and the calibration after it clear them. `track_dac_range` sets an offset of 5° (36.5 mV, beyond the DAC's reach at the bench's nominal 0.99 mV a code) with `freeze_duty` set, and checks CALSTAT 0x40 and a code that holds against a drift of three trim steps. `track_trim_after_freeze` locks at N = 12, sets `freeze_trim` on the first cycle of a trial threshold code and writes TRIM on the next edge. In the development run of the logic bench, from the RTL, `thr` took 48 at cycle 1110, still read 48 on the edge that set `freeze_trim` (cycle 1111) and read 32 from the TRIM write's edge (cycle 1112) through the 360 cycles of the duty search and a window of LOCKED after it. Before the mend it read 48 from cycle 1112 for 361 cycles and the case failed. Every case checks that trimq equals the applied code on every cycle of LOCKED and CAL_FAIL, and that `thr` is 32 outside tracking: from the cycle after the CTRL write that sets `freeze_trim`, and in any cycle whose `sense` is not the detector or that follows a STATUS read other than LOCKED. `q_drift` drifts Q by 1.5° under a 2° offset and checks that the applied code ends within one code of the true code while TRIP0 and TRIP1 keep the calibration's codes.

## Duty trim

Each output buffer takes a 5-bit duty code (dutyi, dutyib, dutyq and dutyqb for clk_i, clk_ib, clk_q and clk_qb). A higher code gives a longer high time, and code 16 is the middle and the reset value. The duty is judged by the same comparator as the phase, and `sense` (one-hot, exactly one bit high) chooses what it compares:

| sense | Positive input | Negative input | d = 1 (swap low: cmp_out = 1) means |
|---|---|---|---|
| bit 0 | avg_x, the phase detector | avg_xn | Q late, trimq goes down |
| bit 1 | clk_i | an inverting stage driven by clk_i | clk_i high too long, dutyi goes down |
| bit 2 | clk_ib | an inverting stage driven by clk_ib | clk_ib high too long, dutyib goes down |
| bit 3 | clk_q | clk_i | clk_q high longer than clk_i, dutyq goes down |
| bit 4 | clk_qb | clk_ib | clk_qb high longer than clk_ib, dutyqb goes down |

The output being trimmed is always on the positive input, so with d = cmp_out XOR swap as for the phase, d = 1 reads its duty as too long and its code must go down. `sense` is bit 0 at all times outside the duty search.

### Search

- The duty search follows the trim search in every calibration, whether or not that search ended in range, unless `freeze_duty` is set. trimq stays on the applied code throughout it. The four outputs are searched one after the other in the order I, Ib, Q, Qb. Q is compared with clk_i at its new code and Qb with clk_ib, which is why I and Ib come first.
- Each output is searched exactly as the phase is, with 5 trial bits. Order 0 has `swap` low and order 1 `swap` high. In each order the result starts at 0, and for bits 4 down to 0 the trial code is the result with that bit set. The decision taken once the output's averaging has settled from that step (see Decision times) keeps the bit when d = 0.
- One end decision follows at the end code r. The order is out of range when r = 31 and d = 0, or when r = 0 and d = 1.
- The applied code is the rounded mean of the two trip codes, (c0 + c1 + 1) >> 1, with the rounding of the trim search. The code being searched, and its DUTY register, follow the trial code. The other outputs keep their applied codes.
- A search out of range in either order still applies its mean, sets the output's bit in CALSTAT, and the next output is searched.
- Setting `freeze_duty` during the search stops it on its present codes and ends the calibration.

The duty codes do not move outside the search, so there is no duty tracking in LOCKED. Only a register write with `freeze_duty` set changes them.

### Search again after a TRIM write

The phase loads pull each pin's duty by up to about a duty code, so a duty calibrated at one trim code no longer holds at another. A TRIM write with `freeze_trim` set, while `freeze_duty` is clear, therefore runs the duty search again at the written code. In LOCKED or CAL_FAIL the sequencer goes to CAL on the write edge, `locked` falls on that edge, and the search of all four outputs follows as above, 360 cycles. The trim is not searched again, so TRIP0, TRIP1 and the phase bit of CALSTAT keep their values, and the duty bits of CALSTAT are cleared. When the search ends the sequencer returns to LOCKED or CAL_FAIL, and `locked` rises by the rule below two cycles later. A TRIM write during a duty search starts that search again from clk_i, and one in ACQUIRE only sets the code, at which the coming calibration searches the duty. With `freeze_duty` set a TRIM write only moves the code.

The bench's `trim_write_rerun` case holds the trim, moves the plant's untrimmed duties as the written code's pull would, and writes TRIM. It checks that `locked` is low and the state CAL through the search, that trimq stays on the written code, that each output takes its first trial code and ends within one step of 50 %, that the trip codes do not move, and that `locked` is high again a cycle after LOCKED. A second write with `freeze_duty` set must leave `locked`, `sense` and the duty codes alone. `trim_freeze_mid_search` sets `freeze_trim` during the trim search and checks the duty search at the code it left.

### Status

- `cal_done` and `cal_fail` are cleared when a calibration starts (an entry to CAL from ACQUIRE, or a TRIM write that runs the duty search again) and by BIAS. Both are set when the calibration ends, so `cal_done` reads 1 in CAL_FAIL as well as in LOCKED. `cal_fail` is set when a bit of CALSTAT is set, at the end of the calibration or by tracking with bit 5 or 6.
- CALSTAT is cleared when CAL is entered from ACQUIRE, and its duty and tracking bits again when a TRIM write runs the duty search. It keeps the reason of the last calibration through a restart.
- A calibration ends with CAL_FAIL when `cal_fail` is set and with LOCKED otherwise, once frequency lock is held. Tracking runs only in LOCKED, and a tracking failure leaves the sequencer there.

At about 0.20 % of the period a code, the duty trim reaches −3.2 % and +3.0 % from code 16, which is about ±21 mV at the comparator at 0.7 V. Each order must trip inside that reach, so the comparator's offset and the untrimmed duty error together must stay below it. A larger offset ends in `cal_fail` even when the mean would lie inside the range. The comparator's offset over the mismatch bench's eight seeds reaches 14.8 mV (seed4, CI run on a clean clone of commit d4a54f9, schematic), about 5 duty codes for clk_i and clk_ib and 10.5 for clk_q and clk_qb. The logic bench's `duty_offset` case runs the duty search with 10 mV of offset and duty errors up to 1.2 %. Its two phase offset cases (4° of phase, 35 mV) lie beyond the duty trim's reach and run with `freeze_duty` set, so they judge the phase search alone, while `q_drift` (2°, 17 mV) runs the whole calibration.

## Decision times

Each search decision waits until the code step before it has settled at the comparator's input. The comparator latches on the rising edge that ends the settling, and cmp_out is read on the next edge, so every code is held one cycle longer than its settling rounded up to whole cycles. The cycles are three fixed tables in `quadrant_integrator`, not parameters.

We measured the settling on the schematic at ss with rscale = cscale = 1.2 (development run of the duty_sense deck). It is the time from a code step until the comparator's input difference, averaged over a ring period, stays within a quarter code of its final value. The detector and the duty averaging are linear RC networks, so a step of s codes settles when s times the normalised residual falls under a quarter code. The phase column comes from one 64-code step and the duty column from one 16-code step.

| Step before the decision (codes) | Phase settling (cycles) | Phase code held (cycles) | Duty settling (cycles) | Duty code held (cycles) |
|---|---|---|---|---|
| up to 128, to the first trial | 13.7, extrapolated | 15 | | |
| 64 | 12.3 | 14 | | |
| 32 | 10.9 | 12 | | |
| 16 | 9.4 | 11 | 9.2, to the first trial | 11 |
| 8 | 8.0 | 9 | 7.8 | 9 |
| 4 | 6.5 | 8 | 6.5 | 8 |
| 2 | 5.0 | 7 | 5.1 | 7 |
| 1, to the last trial | 3.5 | 5 | 3.7 | 5 |
| at most 1, to the end decision | 3.5 | 5 | 3.7 | 5 |
| One order | | 86 | | 45 |

- The phase settling falls by about 1.45 cycles a halving of the step. The 128-code row is extrapolated at that rate, and the same rate puts the 2-code and 8-code steps near 5.05 and 7.95 cycles, which round up to 6 and 8.
- The first phase trial, 128, follows the return from the other order's trip, or from the applied code at the entry to CAL. The first duty trial, 16, follows a move of up to 16 codes, from the output's applied code or from the other order's trip.

The threshold DAC settles in the same way. Its code steps reach avg_x and avg_xn through 500 kΩ, straight onto the detector's output nodes, so a step settles about 1.4 cycles sooner than a phase step of the same size, which passes through both RC sections. We measured one 32-code step (code 16 to 48) at ss with rscale = cscale = 1.2, on the schematic's detector driven by ideal quadrature clocks at 3.75 GHz, with the comparator's clock held low (development run of `make thr-settling CORNER=ss`). The codes are held by the rule above.

| Step before the decision (codes) | DAC settling (cycles) | DAC code held (cycles) |
|---|---|---|
| up to 32, to the first trial | 9.3 | 11 |
| 16 | 7.9 | 9 |
| 8 | 6.6 | 8 |
| 4 | 5.2 | 7 |
| 2 | 3.9 | 5 |
| 1, to the last trial | 2.5 | 4 |
| at most 1, to the end decision | 2.5 | 4 |
| One order | | 48 |
| One round, both orders | | 96 |

- The settling falls by 1.35 cycles a halving of the step, a time constant of 6.2 ns.

The model's detector has time constants of 2.0 and 1.8 ns and settles well within these times, so the logic bench cannot judge the settling itself. Instead the start cases, `cal_before_lock`, `beyond_range`, `duty_trim` and `duty_offset` check that each order of the phase and duty searches holds its trial codes for the cycles above and takes 86 or 45 cycles in all. `trim_write_rerun` checks the same for the duty search that a TRIM write runs, and the tracking cases for the threshold codes. The last trial is judged together with the end decision through that sum, because the end code can equal it. A build that read each decision one cycle earlier, with the comparator latching one cycle before the settling ends, read 3.294 µs (1030 cycles) and failed only that check (development run).

## The locked pin

`locked` is high in LOCKED and CAL_FAIL when frequency lock holds and the trim and the duty have each been calibrated or frozen. A tracking failure does not drop it.

- the trim counts as calibrated when its last search ended in range, or when `freeze_trim` is set;
- the duty counts as calibrated when its last search ended in range on all four outputs, or when `freeze_duty` is set.

A frozen trim therefore does not vouch for a failed duty search, nor a frozen duty for a failed trim search. A search stopped by a freeze, or a code written by the host, counts only while its freeze is set, so clearing `freeze_trim` after a TRIM write or a trim search cut short drops `locked` until the next calibration, and the same holds for `freeze_duty` and the DUTY registers.

| Failure | Released by |
|---|---|
| Trim search out of range (CALSTAT bit 0) | freeze_trim |
| Duty search out of range (CALSTAT bits 1 to 4) | freeze_duty |
| Both | freeze_trim and freeze_duty |

The bench's `duty_fail_freeze_trim`, `duty_fail_freeze_duty` and `duty_fail_freeze_both` cases run a duty search of clk_q beyond the trim's reach with the trim calibrated in range, and then set the freezes in turn. `locked` must stay low under `freeze_trim` alone and rise within two cycles of `freeze_duty`, with CAL_FAIL, `cal_fail` and CALSTAT kept.

`locked` rises one cycle after the sequencer enters LOCKED, or one cycle after the freeze that releases a failure in CAL_FAIL, and never in CAL, so the chip never starts its receivers on clocks whose phase or duty is still being searched. It falls on the same edge on which the sequencer leaves LOCKED or CAL_FAIL, a TRIM write that runs the duty search included, and at once when the watchdog raises its alarm. The lock time is measured to its rising edge.

## Mode changes

| Event | Result |
|---|---|
| enable written low | IDLE from the next cycle, from any state |
| enable written high, or restart | BIAS. cal_done, cal_fail and dead_ring are cleared, and lost is kept |
| ratio changed in SEARCH, ACQUIRE, CAL, LOCKED or CAL_FAIL | SEARCH with `preset` high, or ACQUIRE with `freeze_band`. locked falls on the write edge, and lost is not set |
| ratio changed in IDLE, BIAS or DEAD | the ratio pin follows, and the state does not change |
| freeze_band set | BAND already holds the band in use, so nothing moves. Later writes to BAND take effect |
| freeze_band cleared | no change until the next search |
| freeze_trim set | tracking stops, trimq holds the applied code and thr returns to 32 on the next edge. A trim search stops on its present trial code and the duty search follows at it. A duty search that is running goes on. In CAL_FAIL after a trim failure, locked rises if the duty is calibrated or frozen |
| freeze_trim cleared | tracking resumes in LOCKED if the last trim search ended in range and no TRIM write followed. Otherwise locked falls and stays low until the next calibration |
| TRIM written with freeze_trim set | trimq takes the code. With freeze_duty clear, the duty search runs again at it in CAL with locked low |
| freeze_duty set | the duty codes hold, and later writes to DUTYI to DUTYQB go straight to the pins. A running duty search stops on its present codes and the calibration ends. In CAL_FAIL after a duty failure, locked rises if the trim is calibrated or frozen |
| freeze_duty cleared | no change until the next calibration. locked falls unless the last duty search ended in range and no DUTY register was written since |
| ref_clk stops while frequency lock is held | locked falls and lost reads 1 from the watchdog's alarm. On the reference's return, the loss path as on loss of lock |

A TRIM write is the only register write that starts a calibration. With both freezes set nothing is searched, and the sequencer waits in CAL for frequency lock and then goes to LOCKED. A ratio change while the trim or the duty is frozen keeps the frozen codes after the new lock, and the duty is searched at the frozen trim code unless it is frozen too.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 312.5 MHz reference |
| rst_n | in | asynchronous reset, active low |
| fb_clk | in | divider output (ring / N), about fref in lock and anything from 0 to 1.5·fref while the loop is open. Clocks the feedback counter on its rising edge and the watchdog on its falling edge |
| cmp_out | in | quadrature comparator decision, clocked on the rising edge of ref_clk and settled half a cycle later |
| reg_addr[3:0] | in | register address |
| reg_wdata[7:0] | in | write data |
| reg_we | in | write strobe, sampled on the rising edge of ref_clk |
| reg_rdata[7:0] | out | read data of reg_addr, combinational, 0 for unused addresses |
| band[2:0] | out | ring band, 0 fastest, 7 slowest |
| trimq[7:0] | out | Q trim code, 128 mid-scale |
| trimi[7:0] | out | bitwise complement of trimq |
| thr[5:0] | out | threshold DAC code, 32 for no shift, moved only while tracking searches it |
| dutyi[4:0], dutyib[4:0], dutyq[4:0], dutyqb[4:0] | out | duty codes of clk_i, clk_ib, clk_q and clk_qb, 16 mid-scale, higher for a longer high time |
| sense[4:0] | out | comparator input choice, one-hot, bit 0 the phase detector |
| ratio | out | 1 selects N = 12, 0 selects N = 10 |
| preset | out | holds vctrl at mid-window with the loop open |
| kick | out | restarts a dead ring, high for one ref_clk cycle per kick |
| swap | out | crosses the comparator inputs |
| locked | out | frequency lock with the trim and the duty each calibrated in range or frozen. Cleared at once by the watchdog's alarm |
| cal_fail | out | duty or trim calibration failed |

## Registers

Writes take effect on the rising edge of ref_clk with reg_we high.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] enable, [1] ratio (1 for N = 12), [2] freeze_band, [3] freeze_trim, [4] restart (write 1 with enable, reads 0), [5] freeze_duty, [7:6] read 0 | 0x03 |
| 1 | BAND | rw | [2:0] band in use, writable while freeze_band is set | 0x00 |
| 2 | TRIM | rw | [7:0] applied Q code (the mean after a calibration, then the tracked code), writable while freeze_trim is set | 0x80 |
| 3 | STATUS | ro | [0] locked (the pin), [1] lost (sticky, write 1 to clear, and 1 while the watchdog's alarm holds), [2] cal_done, [3] cal_fail (reason in CALSTAT), [4] dead_ring, [7:5] state | 0x20 |
| 4 | LOCKCFG | rw | [3:0] windows to declare lock (0 acts as 1), [5:4] window length 32 << value cycles, [7:6] read 0 | 0x14 |
| 5 | TRIP0 | ro | trip code of order 0 in the last trim search | 0x00 |
| 6 | TRIP1 | ro | trip code of order 1 in the last trim search | 0x00 |
| 7 | DUTYI | rw | [4:0] applied duty code of clk_i, writable while freeze_duty is set, [7:5] read 0 | 0x10 |
| 8 | DUTYIB | rw | [4:0] applied duty code of clk_ib, as DUTYI | 0x10 |
| 9 | DUTYQ | rw | [4:0] applied duty code of clk_q, as DUTYI | 0x10 |
| 10 | DUTYQB | rw | [4:0] applied duty code of clk_qb, as DUTYI | 0x10 |
| 11 | CALSTAT | ro | out of range in the last calibration: [0] phase search, [1] duty of I, [2] Ib, [3] Q, [4] Qb. Since then in tracking: [5] a move beyond code 0 or 255, [6] an order beyond the threshold DAC's reach. [7] reads 0 | 0x00 |
| 12 to 15 | | ro | read 0 | 0x00 |

When a write clearing `lost` meets a new loss of lock on the same edge, `lost` stays set.

## Parameters

| Parameter | Default | Meaning (cycles of ref_clk) |
|---|---|---|
| BIAS_CYCLES | 80 | bias settle with `preset` high |
| CHECK_CYCLES | 16 | activity check |
| ALIVE_COUNT | 4 | feedback edges for a live ring |
| KICKS | 3 | kicks before DEAD |
| SETTLE_CYCLES | 16 | wait after a kick or a band change |
| ACQUIRE_WINDOWS | 16 | windows before the acquisition gives up |
| LOSS_COUNT | 2 | change of D from Dlock that declares loss |
| QUIET_CYCLES | 3 | falling edges of fb_clk in a row without a reference toggle that raise the watchdog's alarm |

## Clock-domain crossings

### Feedback counter

The feedback counter is a 10-bit Gray counter on the rising edge of fb_clk, reset by `rst_n` directly. Its release is asynchronous to fb_clk and may cost or add one count, which does no harm because every count is a difference.

The counter is captured on the falling edge of ref_clk. In lock the feedback edges lie within a few tens of picoseconds of the rising edges of ref_clk, so the capture is half a cycle (1.6 ns) from any change and sees a settled value. While the loop is open the two clocks are asynchronous, and a capture can meet a changing bit. Only one Gray bit changes per feedback edge, so the capture reads either the old or the new count, and a capture flip-flop that goes metastable has half a cycle to resolve before the next stage. The captured value is converted to binary and registered on the next rising edge. A count used at a rising edge therefore holds the feedback edges up to the falling edge 1.5 cycles earlier. This delay is the same at both ends of a window, so window counts are exact, and the settling after a band change is in effect 1.5 cycles shorter than SETTLE_CYCLES.

For the crossing to hold, the Gray bits must reach the capture flip-flops within one feedback period of each other. The flow must constrain this path with a maximum delay (one ref_clk half-period covers it) rather than cut it as a false path.

### Reference watchdog

Three single bits cross, each into its own two-flop synchroniser.

| Signal | From | To | Note |
|---|---|---|---|
| reference toggle | rising edge of ref_clk | falling edge of fb_clk | sampled half a period from its change in lock. A metastable sample resolves to the old or the new level, which moves one change by a cycle at most |
| `watch` | rising edge of ref_clk | falling edge of fb_clk | changes only on a lock or loss decision |
| `alarm` | falling edge of fb_clk | rising edge of ref_clk | held until `watch` has fallen, so no ref_clk edge can miss it |

The toggle's path must stay well short of half a reference period, or the sample in lock would move onto its change, so the flow bounds every path from ref_clk to fb_clk to a quarter of a period (800 ps) and checks no hold on it. The alarm also reaches `locked` and the STATUS read through gates, and those paths share the 1.6 ns bound of the feedback count. The alarm rises only while the reference is missing, and its release after the return changes neither the pin nor a STATUS bit, because the loss path has already cleared the sequencer's `locked` flip-flop and set the sticky `lost`. The watchdog's fb_clk registers leave reset on `rst_n` asynchronously, which is harmless because `watch` is low then and holds the counter and the alarm at zero.

## Physical design

We take quadrant_ctrl from the RTL through the stock OpenROAD flow on the ASAP7 platform with `make flow`, which runs `flow/run.sh` in a folder under build/ and then times the routed design. Synthesis reads the SystemVerilog with Yosys's slang frontend and maps to the slow Liberty. Placement, clock-tree synthesis and global routing repair timing at the slow and fast Liberty together, with 20 ps of setup and hold margin. The constraints carry a clock uncertainty of 20 ps for hold as well as setup, because the flow times neither crosstalk nor an extracted layout, and without it the fast corner's shortest paths passed hold by 7.7 ps, about two gate delays, before any repair. The repair after the clock tree is run from `flow/post_cts.tcl`, which reads the constraints again so that the port budgets count from the built tree. The core is placed at 40 % utilisation with a placement density of 0.60, and every cell is padded by one site on each side in global and detailed placement. Clock nets route from M2 and no net above M5, and `flow/pre_global_route.tcl` derates M2 to 0.8 for the global router, so that its wires keep clear of the pins' access shapes on M2. With these the detailed router's first pass leaves 364 violations instead of 636, mostly M2 end-of-line rules, and it ends in four iterations instead of six.

The constraints are in `flow/quadrant_ctrl.sdc`, in ps and fF.

| Item | Constraint |
|---|---|
| ref_clk | 3200 ps, 20 ps uncertainty for setup and hold |
| fb_clk | 1750 ps, 20 ps uncertainty, the highest band at the fast corner at the top of the control window divided by 10 |
| reg_addr, reg_wdata, reg_we | 1000 ps input delay from the mean clock arrival, 0 ps for hold |
| cmp_out | 1600 ps input delay, 0 ps for hold |
| outputs | 1000 ps output delay, 0 ps for hold, 5 fF load |
| fb_clk to ref_clk | Gray crossing and the watchdog's alarm, 1600 ps maximum delay without clock latency, no hold check |
| ref_clk to fb_clk | the watchdog's toggle and `watch`, 800 ps maximum delay without clock latency, no hold check |
| rst_n | 1000 ps maximum delay without clock latency, no hold check |
| derate | 0.95 early, 1.05 late, on cells and nets |

The bench opens the final database with one Liberty corner loaded at a time, reads the flow's extracted parasitics and the constraints, propagates the clocks and applies the 5 % derate. It takes the worst setup and hold slack at each corner, the routing violations from the detailed router's report, and the area, cell count and power at the typical Liberty. Power is for an input activity of 0.1 with both clocks at their constrained periods, so fb_clk runs faster than in lock.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.417 ns | 0.930 ns |
| Worst hold slack | 0.064 ns | 0.019 ns |

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Standard-cell area, without fill and taps | 335.5 µm² |
| Cells, without fill and taps | 2828 |
| Power, typical Liberty | 0.382 mW |

These figures come from the `flow` bench in the CI run on a clean clone of commit d4a54f9, with the trim searched before the duty, the calibration beside the lock windows, the register block on `rst_n` and the decision times from the settling. The hold slack is taken with the 20 ps uncertainty, so the fast corner's shortest path passes by 39 ps in all. The bench took 7.48 CPU-minutes in that run (448.7 s, every child of the bench) against its budget of 8. The logic before these changes had 2594 cells, 314.1 µm² and 0.307 mW, with 0.437 and 0.018 ns of setup and hold slack (CI run on a clean clone of commit 969ba6a). Its power at the typical Liberty rose by about a quarter against 9 % more cells, which we have not looked into. The routed wire of the logic before was about 9 % longer than before the padding and layer settings (7792 against 7131 µm in development runs), which took 58 ps of setup slack at the slow corner. Running the flow on one thread, at 30 % utilisation or at 55 % took as long as before or longer (development runs).

With tracking that searches the threshold DAC in place of the trip codes, a development run of the flow gives 2765 cells, 330.9 µm² and 0.364 mW, with 0.655 and 0.925 ns of setup slack and 0.064 and 0.019 ns of hold slack at the slow and fast Liberty, and no routing violations. It took 6.69 CPU-minutes (401.6 s).

With the reference watchdog added, a development run of the flow gives 2852 cells, 342.2 µm² and 0.310 mW, with 0.167 and 0.396 ns of setup slack and 0.063 and 0.019 ns of hold slack at the slow and fast Liberty, and no routing violations. The worst setup path at both corners now runs from the watchdog's alarm through the STATUS read to reg_rdata[0], which has the crossing's 1.6 ns less the 1 ns output budget, 0.6 ns in all. The path from `watch` to its synchroniser keeps 0.645 ns of its 0.8 ns bound at the slow Liberty. The detailed router's first pass left 387 violations and it took five iterations. The run took 9.18 CPU-minutes (550.5 s), of which detailed routing took 6.4, over the bench's budget of 8. We have not run the commit before it on the same host, so the change cannot yet be told from the host, and we have not looked into why the power fell.

Note that about 270 of the cells are tie cells. The flow gives the unused set or reset pin of each flip-flop its own tie cell.

### Planted fault

The planted fault `flow_no_fast_hold` loads only the slow Liberty in the flow, so no repair step sees the fast corner. It is caught. In the CI run on a clean clone of commit d4a54f9 the hold slack fell from 19.4 to −2.0 ps, and `hold_slack` failed.

Before the hold uncertainty went into the constraints the same fault was not caught (fast hold slack 8.9 ps in the CI run on commit 7817a64), because the logic met hold at the fast corner by 7.7 ps with no repair at all. The flow's log after the clock tree now shows the fast corner's hold paths at −13.1 ps before repair, and the slow corner's repair alone lifts them only part of the way.
