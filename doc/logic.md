# Control logic

The control logic (`quadrant_ctrl`, SystemVerilog, not built yet) runs on ref_clk and drives the analog core's band, trim, ratio, preset, kick and swap inputs. This note holds the rules that the logic must keep. Each rule comes from a failing case of the design review, and each has a bench case that the logic's self-checking bench must carry.

## Start-up and band search

- After reset the sequencer holds `preset` high, which sets vctrl to mid-window and shorts the filter on the fixed-current mirror gate, so the bias settles within 0.3 µs. It then counts the feedback clock. A ring that gives no count gets a kick (ph0 pulled to vss for one reference cycle) and a retry, and `dead_ring` is set if it stays dead. Bench case: a dead ring.
- The band is chosen by a binary search with the loop open, counting the feedback clock over 64 reference cycles for each bit. Band code 0 is the fastest band. The two bands that bracket the target are counted once more and the nearer is kept. Bench case: the target in the far part of a band step.

## Lock and loss of lock

- The feedback counter is Gray-coded and captured on the falling edge of ref_clk, away from both clocks' edges. Bench case: feedback edges ±30 ps around the reference, in random order.
- Frequency lock is an internal flag, declared when the reference and feedback counts agree within one over two consecutive 64-cycle windows.
- Once frequency lock is declared, the count difference is accumulated across windows without clearing, and loss of lock is declared when its magnitude reaches two. A band that cannot reach the target (feedback 1.33 % slow, a difference of 0 or 1 in every window) then trips loss of lock within two windows. Loss of lock restarts the band search unless the band is frozen. Bench case: the feedback 1.33 % slow after lock.

## Quadrature trim

- The trim code of the Q buffers is searched in each comparator input order (`swap` low, then high), and the mean of the two trip codes is applied, so the comparator's offset cancels. The I buffers take the bitwise complement of the code.
- The detector's slowest pole is about 6 ns, so each decision waits at least 40 ns after a trim change.
- `cal_fail` is set when either trip code or their mean lies outside the code range. Bench cases: a comparator offset, and a mismatch beyond the trim range.
- While locked, the trim is tracked in alternate windows of each input order.

## The locked pin

- The `locked` pin stays low until the trim calibration has finished or the trim is frozen, so the chip never starts its receivers on clocks whose phase is still being searched. The lock time is measured to the rising edge of this pin. Bench case: `locked` low whenever the trim code moves.
