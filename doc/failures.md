# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic simulations at the corner named.

## Dividers

- **No operating point with the TSPC dividers.** The dynamic nodes of div2 and div56 have no DC path, so ngspice stopped with "timestep too small" while looking for one. Benches that hold the dividers ramp the supply from zero, or start under `uic`, and every transient then runs from a power-up state.
- **Early stop at ff and 2 GHz.** With a 10 ps maximum step, the trapezoidal integration stopped at about 2.3 ns. The step is capped at 4 ps, and the divider bench checks that each run reaches its end time.
- **Case loop in the control language.** `let v = (a, b)` does not make a vector in ngspice, which broke the bench's loop over cases. The cases are held in list variables instead.

## Charge pump, PFD and tail

- **Up/down mismatch of −17 % to +8 %.** The first charge pump used plain 1:1 mirrors, whose output resistance let the currents follow vctrl. The down sink's gate is now set by an amplifier that holds a replica branch at vctrl.
- **Dump buffer starved at low vctrl.** Its NMOS input pair lost its tail current near 0.2 V. A PMOS input half in parallel keeps it working across the window.
- **Reset pulse of 232 ps.** Four stacked 1-fin inverters in the reset path made it long. It was cut to two inverters (133 ps at ss), still above the 40 ps target; see the PFD section of the datasheet for the current figure.
- **Floating filter node in DC runs.** The v2i's filter node has no DC path in a `.dc` sweep. The bench adds 1 GΩ to ground there.
- **Swept source kept its start value.** After a `.dc` sweep, a later operating point used vctrl = 0.2 V without warning. The bench resets the source with `alter`.
- **Tail source in triode.** The first tail left 0.067 V across its source device and gave 13 dB of supply rejection. The devices were enlarged and the cascode bias moved.
- **I0 mirror drain following the supply.** Without a cascode the fixed-current branch let the supply into the tail current (about 11 dB). An slvt cascode raised it to 20 dB at tt, still short of the 23 dB limit.

## Loop and benches

- **No operating point for the oscillator decks.** The dividers' dynamic nodes and the ring's metastable point stopped the operating-point search. The oscillator, start-up and loop decks run under `uic` from a power-up state, with one ring node given a starting value.
- **Plain tail cascode limited the supply rejection.** An AC breakdown showed that even with ideal gate bias the plain cascode let the tail source's drop move 0.059 V/V (23 dB at tt, 15 dB at ss). The tail cascode is now regulated by a PMOS amplifier, with a matched amplifier for the reference branch. The rejection is 28 to 31 dB (v2i bench, 400 Ω stand-in) and 31.5 dB at tt into the real ring.
- **Shared regulated gate.** Driving the reference cascode from the tail's regulated gate made the reference follow the ring's voltage (0.031 V/V), and the rejection did not improve. The reference has its own amplifier.
- **Slow regulation loop.** At 2.5 µA the amplifier had too little gain at 20 MHz. It runs at 10 µA.

## Ring

- **Ring too slow once junction areas were given.** The source and drain junctions added about half again to each ring node, and band 0 fell to 3.66 GHz at tt. The main devices and the band unit were resized (184 fins, 5.1 fF unit).
- **3.125 GHz outside band 7 at ff.** With passives at −20 % the band range shrinks at ff, and band 7 started at 3.13 GHz. The 184-fin sizing moves every band down by about 6 %.
- **Latched ring with a weak cross-coupled pair.** At 36 fins (0.2 of the main devices) the ring stayed latched in common mode at tt and ss. At 68 fins it leaves the latched state within 0.8 ns at every corner.
- **Kick that could not break a latch.** A short from ph0 to ph4 does nothing when both are already equal. The kick pulls ph0 to vss, and the seven other phases carry an identical, switched-off device so all loads stay equal.
- **Tuning window too short at ss.** The slowest bands did not fit six periods. The runs are 6.5 ns long and measure from 3 ns.
- **A failed measure kept the previous band's value.** Each measure is reset to a sentinel before the run and printed only after it succeeds.
- **Stale netlist.** A concurrent `make netlist` left an old netlist for one run. Runs now check the netlist before use.

## PFD bench

- **pfd_cp bench failed at tt and ff with "Transient op failed".** Seven PFDs with static, bistable latches had to be solved together with their pumps. Each pair's PFD supply now ramps from zero over 100 ps, so the operating point holds no latch.
- **Reset pulse of 133 ps at ss.** The reset went through two delay inverters, the arm latch and the edge-set node before the output latch cleared. The delay inverters are gone, the edge-set NAND is held off by the reset, the reset NAND has 4 fins and the PFD uses lvt devices. The pulse is 39 ps at tt, 53 ps at ss and 30 ps at ff.
- **A width printed in seconds under a name in ps.** A measure and an echoed figure shared one name, and the reader kept the measure. Measures are named `t_*`, apart from the figures.
- **An end-time check that never ran.** A vector made with `let` before `tran` is not visible in the new plot, and ngspice only warned. The check now uses a `.csparam` value.

## Output buffers, trim, detector and comparator

- **Trim capacitors with source and drain on the node.** Their fixed junction capacitance (0.07 fF a fin) slowed the trim nodes until the outputs stuck low. The trim load is now PMOS gate capacitance, gate on the node and channel on the bit (0.023 fF fixed and about 0.045 fF switched a fin).
- **Rising and falling steps unequal with one trim node.** A load that acts in the lower half of the swing delays one edge mostly, and the rising-edge step was 0.73° against 0.14° falling. Two trim loads on nodes of opposite polarity, with drivers of 13 and 16 fins, bring the two edges within about 1 % of each other.
- **Duty of 48.2 % at ss.** The output stage was made faster and the driver pairs balanced (49.7 % at ss).
- **No operating point for the self-biased chain.** Every stage of the restoring chain sits at its threshold, and Newton's method diverges. Buffer benches and every deck that holds the buffers start from zero under `uic`.
- **Comparator memory.** A NAND latch on the StrongARM outputs loaded them unequally after each decision (about 2 mV of memory, wrong decisions at ±1 mV). Inverters and a NOR latch now follow the StrongARM.
- **Stale plot after a failed transient.** A later measure read the previous run's waveforms. The bench destroys old plots and checks the end time before each measure.
- **Detector filter from the rail.** Started at a rail, it did not settle in 30 ns. It starts at mid-supply.
- **Threshold DAC step short at the carry into its MSB.** With 1-fin inverters into a 100 kΩ ladder behind 580 kΩ, the step from code 31 to 32 was 0.65 code short at tt, because the PMOS and NMOS on-resistances differ and add to the 200 kΩ rungs unequally. 2-fin inverters into a ladder of 200 and 400 kΩ leave 0.14 to 0.21 code at tt, ss and ff, behind 480 kΩ and again behind the 300 kΩ drawn now.
- **False operating point of the DAC deck.** In a trial with 4-fin inverters, the plain Newton start converged at one code to a false point (an internal PMOS drain at −6 kV), which put that code's shift 26 mV off. The deck now starts every operating point with gmin stepping (`.options noopiter`), stops when a detector output leaves the supply, and the bench rejects a shift that does not rise with the code.
- **The phase trim is not monotonic at its top carries.** Read again code by code from the blocks bench's buffer waveforms of the CI run on a clean clone of commit d4a54f9, the step from trimq 127 to 128 moves clk_q earlier at every corner and frequency, by up to 0.38° (ff, 3.75 GHz, wire loads doubled), and the step from 63 to 64 by up to 0.27°, because bit 7 is worth 1 to 2 % less than bits 0 to 6 together. The step row reads the largest step by size and is met. Every bit line follows the loads' charge through whatever drives it, so every bit loses some of its weight: bits 6 and 7 about 4 to 5 % through their driver, and bits 0 to 5 a share set by the register output and by whether Q and Qb share the line. Read code by code from the buffer deck alone at tt and 3.75 GHz, the carry from 63 to 64 stepped back by 0.22° with Q and Qb on one line, as in the core, and forward by 0.29° with a register output for every buffer, where the carry from 31 to 32 stepped back by 0.10° instead. Bits 6 and 7 sized up from their carries alone (68 and 136 fins) therefore suit one wiring only. Every carry then stepped forward by 0.12 to 0.39° in the core's wiring, but with lines of their own the carry into bit 6 stepped forward by 0.79°, and `outbuf_trim`, which drives one buffer a line, read a largest step of 0.78° at tt. Bits 4 and 5 now have drivers as well, every output PMOS has one fin for 4.25 load fins, and bits 4 to 7 have 17, 34, 68 and 136 fins, so that every carry from bit 4 up moves by about one code less 17 times the share that all driven bits lose alike. At tt, ss and ff, as drawn and with the wire loads doubled, and at both frequencies, the carries into bits 4 to 7 (and from 191 to 192) then step forward by 0.13 to 0.24°, the largest step is 0.25° and the reach at least 12.3°. With a register output for every buffer they step forward by 0.20 to 0.22° at tt and 3.75 GHz (development runs of the buffer deck at its 4 ps step, schematic). The blocks bench at ff with the wire loads doubled then read the carry from 127 to 128 at 3.75 GHz 0.08° backward and the one from 191 to 192 0.38° forward, while the buffer deck at a 2 ps step gave every carry from bit 4 up 0.165 to 0.174° forward (next entry).
- **Trim phases carried the time step's own error.** A development run of the blocks bench at ff with the wire loads doubled, on the trim with drivers on bits 4 to 7, read neighbouring codes up to 0.2° off their line at 3.75 GHz, in both directions (codes 1, 127 and 128, 191 and 192), so the carry from 127 to 128 read 0.08° backward and the largest step 0.376°. Crossings found on a cubic through four samples of the same waveforms moved no code by more than 0.02°, so the error is in the integration and not in the reading. The buffer deck alone on the same drive, at 4, 3, 2 and 1 ps steps (trapezoidal), read the smallest carry step as −0.078, 0.041, 0.165 and 0.166° and the largest step as 0.376, 0.284, 0.174 and 0.175°, and Gear integration at 4 ps read −0.233 and 0.486°. Every code at 2 ps lies within 0.04° of the 1 ps run, and every step within 0.003°. The buffer deck now runs at 2 ps, which costs 199 CPU-seconds against 129 for the 3.75 GHz run (development runs of commit d3407df on a host loaded with other runs, schematic).

## Bias noise

- **Tail noise near the jitter limit.** A `.noise` run of the tail into a held ring node, referred to vctrl and shaped by the loop's error transfer, gives about 4.9 ps rms of jitter at tt from the tail alone (model estimate). The 10 µA bias diode's noise is copied into the tail with the fixed current.
- **Filter on the fixed-current mirror gate stopped the benches' start-up.** A 1 MΩ and 2 pF low-pass on the mirror gate cut the tail's share to about 3.2 ps, but its capacitor charges from the 10 µA diode in about 30 ns, even with a bypass switch under preset. The oscillator benches start from zero under `uic` and measure within 15 ns, so the ring ran at a fraction of its frequency. The filter was taken out then, and came back with the split tail below.

## Integration

- **3.75 GHz at the edge of band 0 at ss.** The V2I gave 0.85 mA at mid-window where the ring was sized for 1 mA, and the top band reached only 3.78 GHz at ss. The tail's output mirror went from 384 to 428 fins (0.95 mA), which put 3.75 GHz near the middle of band 0 at ss and kept 3.125 GHz inside band 7 at ff (CI run of `blocks`).
- **Loop bandwidth of about 12 MHz.** The ring's frequency follows its current as f ∝ I^0.6, so the oscillator gain was about 0.7 of the design value. The filter resistor went from 10 kΩ to 16 kΩ, which gives 19.3 MHz and 64° at tt in the first-cut model.
- **Down current read too low.** The pump's matching amplifier settles for several nanoseconds after a start under `uic`, and the first measurement read 87 % mismatch. The pump runs now measure each current after 3 ns and through a 200 fF bench capacitor.
- **Lock error close to its limit.** With the phase step at 150 ns and the run ending at 400 ns, the slow settling tail of the filter zero (about 100 ns) left 18 ps in the last 16 cycles at tt. The step now comes at 120 ns and the run ends at 520 ns (8.4 ps at tt).

## Benches within their budget

- **Tail rejection read 3 dB low.** The tail current was resampled on a uniform grid over one period of the 20 MHz tone, and the ring's current ripple at several GHz aliased into the tone. On the same waveform (tt) the old reading was 27.7 dB. The current is now averaged over each ring period before the tone is fitted, which gives 30.5 dB, and a test holds the fit against a ripple forty times the tone.
- **Buffer bench slower than the oscillator.** The recorded ring waveforms first drove the buffers as repeating PWL sources, whose breakpoint every 4 ps forced the time step, so 31 ns took 101 CPU-seconds. Seven harmonics as series sine sources reproduce the waveform within 4 mV and took 21 CPU-seconds. The trim figures agree within 0.01° between the two.
- **Detector gain read from the XOR nodes.** The mean of the XOR outputs over whole periods gave 10.1 mV/°. The XOR gate's output resistance is not small against the 20 kΩ of the first RC section, so that mean is not the filter's DC output. The gain is read at the filter output.
- **Detector gain read 14 % low.** The two RC sections load each other, and the slowest pole is about 4 ns at tt. A 12 ns hold read 7.5 mV/° against about 8.8 mV/°. The settled value is now extrapolated from the means over three equal spans of whole ring periods (Aitken's rule), which is exact for one decaying pole, and the bench fails when the spans do not shrink as one pole would.
- **Band plateaus too short at the slow bands.** With 1.2 ns plateaus, 0.85 ns remained after settling, and band 7 at 0.2 V held only two ring edges. The plateaus are 1.4 ns.

## Loop start

- **Divider edges at power-up.** From power-up the dividers gave feedback edges at 0.41, 1.50 and 3.63 ns at tt before the regular 3.2 ns period began, and the PFD pumped vctrl down on each. A run that aligned the reference with the first edge ended with 70 ps of lock error after 255 ns. The loop bench now starts in two short runs: one whose reference copies fb, so the irregular edges pump nothing, which gives a snapshot of every node in a regular feedback period, and one from that snapshot, which gives the next feedback edge.
- **The copied reference pumped too.** The reference chain delays the copy by about 13 ps, so each copied edge left a down pulse, and four of them pulled vctrl 6 mV below the filter's other node. The snapshot restores the filter, the tail and the pump to their operating points, so the copy's charge does not reach the loop run.
- **PFD latched by the snapshot.** A snapshot 0.3 ns after a feedback edge caught fb high, while the PFD was started idle for fb low, so the PFD took the first instants as a feedback edge and held dn. The snapshot is taken in the low half of a regular feedback period.
- **Loop run stopped at ff.** The closed loop at ff (wire loads as drawn) stopped on "timestep too small" at node fb, 120 ns in, on a divider clock edge, and did so again when rerun alone. The gear method stopped earlier, at 33 ns, and a 1 TΩ shunt on every node moved the stop to 50 ns in the next CI run. The cause was the bench's reference source, a B-source whose expression still held v(fb) for the copying start run, though the loop run never took that branch. The copying source is now a separate B-source chosen with `.if`, so the loop run does not depend on fb, and the same ff run completes without the shunt.
- **Loop run stopped at ibias at ff.** A development run of the loop bench at ff with four lead cycles and no kick correction stopped on "timestep too small" at node ibias, 21.5 ns in, and did so again in a rerun of the same deck. The same deck saving ibias up to the stop shows the node quiet (0.01 mV peak-to-peak over its last nanosecond), so the stop is numerical, not a ringing of the bias node. The deck went through with a 100 MΩ source resistance on ibias, with a 1 TΩ shunt on every node and with the gear method, which moves the time steps. Every loop run of the CI run on a clean clone of commit 7510e4c went through. Not mended yet, so it stands in the pending list.
- **Start residual in the model comparison.** The reference is placed on the feedback edge, but the loop's static offset is about 6.5 ps at tt, so the loop is still moving towards it when the step comes (about 5 ps left after ten cycles at tt). Compared as it was, this read as 14 % of disagreement. The model's state at the first reference edge is now fitted on the cycles before the step and carried through it, which gives 6.8 % at tt on the same run with ten cycles before the step, and 7.5 % with six.
- **Feedback edges 20 ps early after the restart.** In every run from the snapshot the first feedback edge came on time, and the next three came 16 to 22 ps early at tt, a disturbance as large as the phase step, which the model then had to fit on the cycles before the step. Under uic the devices' own charges start from zero, and within 50 ps the devices on vctrl (the tail's input pair of two 192-fin gates, the pump's output and the preset switches) put 15.3 mV on the filter's 250 fF (10.9 mV at ss) in development runs of the loop bench (schematic), and 10.7 to 18.4 mV over the corners in the CI run on a clean clone of commit 7510e4c. Which of them gives most of it was not separated. The filter's zero spreads that over about 4 ns, and meanwhile the ring ran 0.7 % fast. A run of 0.25 ns from the snapshot now measures the kick, and the later runs start vctrl that much lower. In that CI run the edges before the step stay within 2.4 ps at tt and 6 ps at ss and ff, and the kick left in the loop run is under 0.05 mV, after a second short run from the lowered start (one run alone left up to 0.9 mV at ff).
- **Buffer run stopped at ss.** With every trim bit moving at the same instant in 10 ps, the buffer run at ss stopped on "timestep too small" at a code step (27.2 ns, wire loads as drawn), while the run with the wire loads doubled went through. With 30 ps edges it completed, but the simulator still took steps of about 1e-23 s at the ends of the edges, and the output held repeated times, which the waveform reader rejects. The edges of the sixteen sources all fell at one time, and ngspice handles such coincident breakpoints badly. The bits now move 2 ps apart, and the ss run has no repeated time (smallest step 11 fs).
- **Trim bit lines follow the node through a resistive driver.** Each trim load ties its devices' channels to the bit line, so the bit line carries the load's charge at the clock frequency. With the benches driving the bits through 1 kOhm, as a register output would, the large bits lost weight and the trim was no longer monotonic: at ss the carry from 127 to 128 was −2.05° and from 63 to 64 −0.40° (`outbuf_trim`, 3.75 GHz). The loss of a bit goes as the square of its fins, so bits 6 and 7 carry nearly all of it. They now have a local driver of two inverters in each buffer (`trim_driver`), whose output PMOS is a quarter of the fins it holds high. The largest step is 0.28° at ss and 0.30° at ff with the wire loads doubled (development runs of `blocks`, schematic).
- **The first trim driver cost the blocks bench its budget.** A driver on bits 4 to 7 gave steps of 0.175° at ss, but its sixteen devices in each buffer cost about 16 % of the `blocks` bench, whose ff run then took 5.7 to 7.0 CPU-minutes against its 5 (on all eight bits, `outbuf_trim` alone went from 285 to 628 CPU-s). Bits 4 and 5 lose 0.03° and 0.13° of their weight through 1 kOhm, which the step row takes easily, so the driver holds bits 6 and 7 alone. The detector's two holds in the buffer run were also cut from 20 and 16 ns to 16 and 12 ns, which still gives three spans of at least 2.4 ns for the settling fit against a slowest pole of 6.7 ns at ss.
- **Trim steps read high at ss.** With each code held for three ring periods and read over the last two, neighbouring steps alternated between 0.21° and 0.29° at ss, where the held codes gave 0.226°. A code step settles in about 0.5 ns at ss, and single edges carry interpolation error at the 4 ps step, about ±0.04° at ss and up to 0.37° at ff and 3.75 GHz, where it repeats every three ring periods. Each code is now held six periods and read over the last four.

- **The run-in carried the ring's restart.** Every run from the snapshot restarts the ring slow, by 1.3 % in its first clk_i period at ss, falling to the run's own frequency over about 2.5 ns, because the devices' charges start again under uic. The four-cycle run-in then moved 3.1 ps in its first cycle at ss and 1.2 ps at tt, and no start voltage flattens that move: a vstart 1 mV higher left 1.3 ps in the first cycle and turned the next three negative (development runs, schematic). Keeping the bias nodes of the tail and pump from the snapshot instead of their idle operating point changed no edge by 0.001 ps, so it is not their start. The run-in is now six cycles, its last three moves are judged, the model's start is fitted on its last four edges, and vstart is found by short runs of the run-in.
- **The snapshot's time as a node.** The snapshot's own time vector was written as `.ic v(time)`, so every run from the snapshot warned of an initial condition on a node that does not exist, which ngspice ignored. The time vector is left out with the other skipped names.
- **A secant through noisy run-in edges.** At ff the run-in's edges moved by up to 0.8 ps from one cycle to the next in an irregular pattern, and a secant step through two such runs took vstart 5 mV up, after which the run-in ran 33 ps away (development run at ff with the wire loads doubled). The secant is taken only within a factor of three of the model's slope, and when the runs are spent the loop run takes the start whose lead moved least.

## Split tail

- **Bias chain noise through an unfiltered mirror.** The ibias diode, the I0 mirror and the 24-fin reference diode reached the ring through a mirror of 17.8, and `.noise` of the tail into a held ring node put them first between 5 and 50 MHz (4.9 ps at tt). I0 now has its own tail device, whose gate is filtered at 27 kHz (6 MΩ, 1 pF to vdd), and only the Gm share passes through an unfiltered mirror, at a ratio of 4.5 with the degeneration cut from 16 kΩ to 4.2 kΩ so that the tail's Gm stays the same. The tail's share is 1.2 to 1.4 ps (model estimate, `blocks`).
- **Every oscillator deck ran slow after the split.** Under `uic` the BSIM-CMG devices start with their zero-bias charge, so the first time step moves every node, and `.ic` on a node with no linear capacitor is not held at all. The filtered I0 gate kept a move of 6 to 14 mV for microseconds, about 15 % of the tail current. A 1 ns run of each oscillator deck now measures where the gate starts, the deck's run sets its initial value against that by secant steps (the gate follows its initial value by about half), and the run fails when the gate starts more than 0.5 mV from its operating point. The loop bench does the same from a 1 ns run and its start run, and checks the gate in the measured cycles.
- **A preset pulse left the gate off its operating point.** Settling the gate through its bypass during a 2 ns preset pulse left it at the reference diode's voltage, up to 1 mV from the operating point because gate leakage flows through the filter resistor. The loop then started 2 % off frequency and the divider gave no regular period. The measured start above replaced it.
- **Start-up of about 11 ns with a 2 pF filter capacitor.** At power-up the capacitor holds the gate at vdd and only I0 (50 µA) pulls it down. With 1 pF the ring runs steadily 4 to 8 ns after the ramp (`startup` row, at most 10 ns), and the start-up runs last 10 ns.
- **The start-up figure moved with the run's length.** The steadiness test took its reference period from the run's last four rises, but after a supply ramp the I0 gate and vring settle for more than 10 ns, so the reference followed the run's end: 7.62 ns from the bench's 10 ns run and 8.24 ns from a 14 ns run at tt, and 7.62 against 10.16 ns at ss. The reference is now the period that the band table gives for the deck's band and the control voltage that preset holds, and the ramp run lasts 11.5 ns so that it holds a start at 10 ns. Every run long enough to hold the figure gives the same rise at tt, ss and ff (development runs, schematic).
- **Ring start-up past 10 ns at ss.** Read against the band table's period, the ring's full-swing edges come within 10 % of it 10.16 ns after the supply ramp at ss (10.17 ns with the wire loads doubled), past the start-up row's 10 ns. At power-up the I0 gate's 1 pF holds the gate near the supply, the tail starts with little of I0, and at ss the period is still 303 ps at 10.1 ns against 274.8 ps. Not mended yet, so the row stands on the pending list.
- **Filter resistor noise with a small capacitor.** Above the corner the resistor's noise on the gate falls as 1/(C·√R). With 0.5 pF and 8 MΩ it gave 2.0 ps at tt. 1 pF and 6 MΩ give 1.2 ps.
- **Supply rejection lost through the bypass switch.** An NMOS half in the bypass put its capacitance to vss on the filtered gate, which then followed vdd only to 99.8 % at 7 MHz, worth 3.6 dB at ss. The bypass is a PMOS alone, whose capacitance goes to vdd and to its gate driver.
- **Regulated cascode amplifier noise at ss.** At ss the tail's amplifier and its load were the largest sources between 5 and 50 MHz. Their current went from 10 to 40 µA, which cut that band's noise by a quarter. More current did not raise the rejection, which is set by the cascode devices' own output conductance below 20 MHz, not by the amplifier's gain.

## Supply sensitivity of the buffers

- **Buffer delay moved 0.24 ps/mV with the supply.** The regular-Vt restoring inverter is biased at half the supply with little overdrive and gave about a third of it. The restoring inverter is super-low Vt and the inverters after it low Vt, which gives 0.09 ps/mV at tt.
- **`buffer_supply` stopped with "time is not strictly increasing".** ngspice wrote the stop time twice when it fell on a whole number of periods of the sine drive. The run stops 50 ps later.

## Static phase offset

- **Static offset of 4 to 7 ps.** The pump's steering pairs were driven by complementary signals that crossed near mid-supply, where both devices of a pair are off, so every transition broke before it made and UP delivered 1.13 fC against 1.36 fC for DOWN at tt. The PFD's output drivers are skewed so that each switch turns on before its dump switch turns off. The offset is under 1.2 ps at every corner. It depends on the drivers' strong device (+6.7, +1.25 and −1.6 ps at tt for 3, 4 and 5 fins), and it has not been run under mismatch.
- **`pfd_cp` caught a glitch as an edge.** With the stronger pull-up, the DOWN output glitched past half supply while the bench ramped the PFD supply. Edges are counted after 0.5 ns.

## Mismatch

- **I/Q error of 3 to 5° after trim under mismatch.** The four output chains end with different duties, which the XOR detector cannot see, and the detector's own offset reached 1.9°. The self-biased restoring inverter, at 4 fins, gave the largest part of the duty spread, because its bias holds its output at its own switching point while the next stage switches at another. Three attempts, each run on the mismatch bench: the restoring stage four times wider with a 4 fF coupling capacitor (2.48° at tt against 2.71°), nine times wider (2.44°), and the detector's gates on 16 fins on top of the fourfold stage (2.11° at tt, 2.33° at ss). The row stays missed, and what remains is the duty spread of the chains and a part of the comparator's offset that the input swap does not cancel (about 0.5° in the worst seed).
- **Comparator offset that the swap did not cancel.** Under mismatch the comparator's two trip points did not average to zero, by up to 4.05 mV at ss (seed4 tripped at −10.0 and +18.3 mV), about 0.55° of phase. The clock edge pulls the pair's gates 20 to 24 mV down, and they recover through the swap gates inside the 80 ps in which the latch decides. The swap gates were 2-fin regular-Vt devices near threshold at mid-supply (10.7 kΩ at ss), and the two swap states recover through four different gates, so their resistance mismatch left a bias that does not flip with the swap (−1.4 to −1.8 mV per kΩ over the eight seeds at ss). With the draws of the swap gates alone set to zero the residual vanished, and with them alone kept it came back in full. The first decision shows it too, and neither a longer gap nor ten times the input capacitance moved it, so kickback left on the detector's filter is not the cause. The swap gates are 8-fin super-low-Vt devices (1.0 kΩ at ss), which leaves at most 0.12 mV over the eight seeds at ss and four at tt in development runs of the comparator deck (schematic), and the decision comes about 5 ps sooner. In the CI run on a clean clone of commit 7510e4c the residual is at most 0.01° of phase in every seed at ss and tt.
- **Duty trim a third as strong in the ring as in its study.** The resistor trim was sized in development runs of one buffer driven by a sine (`outbuf_trim` style), where 3.9 MΩ from the tune node gave 0.13 % of duty a code. In the oscillator deck of the mismatch bench it gave 0.053 % a code (seed 2 at tt), so 16 codes reached 0.85 % where the untrimmed spread needs 1.3 % and each comparator order another 0.7 %, and every seed's search ended out of range in one order. The ring's node crosses the restoring stage's switching point faster than the sine did, so a shift of that point moves the duty less. The tune resistor is 1.2 MΩ, which gives 0.198 to 0.207 % a code at tt, ss and ff (development runs of seed 2, schematic).
- **Duty steps read short.** The first duty slope of the mismatch bench came from a 2 ns hold after the step from code 16 to 24. A duty code settles with a time constant of about 0.8 ns through the restoring stage's feedback, so the slope read about a fifth short, and the codes went past their target (Q 0.22 % long after trim in seed 2 at tt). The hold after the duty step is 4 ns (scaled by rscale · cscale).
- **An output's mean is not its crossing duty.** The duty comparison reads each output's mean through an RC filter, and the mean sat 0.23 % (ff), 0.37 % (tt) and 0.65 % (ss) of a period below the duty at half supply in seed 2, because the output's rising edge is the slower one and its tail holds less area. I and Ib centred on mid-supply would have ended at 50.3 to 50.6 %. The divider of the duty reference sits 0.44 % below mid-supply (39.65 and 40.35 kΩ), which centres the crossing duty over the corners. Q and Qb are compared with I and Ib, whose edges have the same shape, so the I/Q error does not depend on it.
- **The calibrated duty followed the corner.** The divider of the duty reference centred the crossing duty over the corners but could not follow the edge-shape term, which runs from 0.27 % of a period at ff to 0.71 % at ss, so I and Ib balanced 0.18 % short at ff and 0.24 % long at ss, and the CI run on a clean clone of commit 969ba6a calibrated the duty to 49.509 % at ff with the wire loads doubled, 0.009 % inside its row. Each pin's mean is now compared with the mean of an inverting stage that the pin drives, whose switching point reads the pin's edges so that the term cancels, and a pull-up ratio takes out the stage's own offset of 0.17 %, which is the same at every corner. Every comparison balances within 0.023 % of a 50 % crossing duty at tt, ss and ff with either wire load (development runs, schematic, in the mismatch bench note under Duty sensing).
- **The bench's phase code was not the logic's.** With the duty calibrated, the phase code from the straight line through codes 128 and 160 sat up to 2.7 codes (0.45°) from the detector's balance at ss (seeds 1, 5 and 6), and the same seeds read the same with a 12 ns check run, so it was not settling. The code is found again from the detector read at the applied code with the measured slope, and the pins are read once more where that moves it. The code error at the check run is then within 0.4 codes. The logic's own code gave a larger edge error in those seeds (seed 6 at ss: 1.02° against 0.68°), because what the detector nulls is the four-edge mean.
- **The phase code pulls the duty.** The duty search runs at phase code 128, and the phase search then moves the Q code by up to 8 codes and the I code the other way. The trim loads moved Q's duty by up to 1.5 duty codes (0.3 %) in development runs at ss, which leaves up to 0.5° on one edge after trim. The logic now searches the phase first and the duty of all four outputs after it, at the applied phase code, and starts the calibration beside the lock windows, so the lock time fell from 4.34 to 3.72 µs (cocotb bench on Icarus, development run). A TRIM written under freeze_trim runs the duty search again at the written code. The mismatch bench follows the same order, and in its development runs the applied phase code pulls a pin's duty by at most 0.12 duty codes (ff with the wire loads doubled) and 0.04 at ss (schematic).
- **Decisions taken before the comparator's inputs had settled.** Every phase decision waited 12 reference cycles and every duty decision 8, chosen before the settling was measured. At ss the averaging's slowest pole is about 6.6 ns, and the first steps of each search (64 phase codes, 16 duty codes) leave 0.31 and 0.47 of a code on the comparator's inputs at those counts (development run of `make duty-settling`, schematic), while the last steps of one code settled in about 4 cycles. Each decision now waits the settling of the step before it, rounded up, plus the cycle in which cmp_out is registered (Control logic note, Decision times), and the lock time fell to 3.51 µs as well.
- **The bench's duty codes were not the logic's.** The duty codes came from a straight line through duty codes 16 and 24, and the duty resistors' binary weights are not exact, so the bench's code sat up to 0.96 codes from where the logic's own decisions at the pins would put it, on the side that favoured the row. Found again from the pin means read at the applied codes, as the phase code already was, the codes moved in five of the eight seeds at ff with the wire loads doubled, and the calibrated duty went from 49.509 to 49.473 %, below its row (development run, schematic, with the reference divider still in place). The bench now takes both searches again from the readings at the applied codes, and the duty sensing holds the row.
- **Ring frequency under mismatch.** At a fixed control voltage the seeds' rings ran from 3.38 to 3.99 GHz. The bench moves the control voltage to 3.75 GHz by the ring's gain, as the loop would.
- **A larger input pair did not give the comparator the room it needs.** The searches' room for a 3 sigma offset asks for about 2.7 mV of sigma in the Q and Qb comparisons, and the 8-fin pair gives 10.6 mV at ss. We resized the comparator in development runs of its mismatch deck at ss (schematic), drawing one device at a time. A 64-fin pair took the pair's part from 10.2 to 3.7 mV, but the latch NMOS's share of the trip rose from 0.19 to 0.24, so sigma stopped at 5.1 mV, and a latch of 2 or 8 fins a device gave 5.6 mV. With 96 or 128 fins the trip moved by 4 to 62 mV with no draw at all, and the pair's own share fell to 0.42, so the deck's decisions no longer followed the input. We did not trace that further. The latch alone leaves about 3.5 mV, above what the Q comparisons allow, so the comparator stays as drawn and the room is still to be made by an offset DAC or a wider duty code range (pending list).

## Crossing corners

- **Pump mismatch of 7 % fast and hot at 0.665 V.** The pump's matching amplifier had a super-low-Vt input pair whose tail node sat at 0.30 V at vctrl 0.5 V, so its output device was in triode and the replica settled at 0.449 V. The pair is regular Vt, which gives 2.0 % there and 0.85 % at tt.
- **The tail's own bench found no operating point at −40 °C.** The preset test's filter node had only 1 GΩ to ground as its DC return, and at −40 °C the pump's output leaks only tens of pA, so the sweeps and the `.ac` held that node near 0 V, where the pump's amplifiers are cut off and the pump has no solution at ss_cold. The circuit has its solutions: continuing from the nominal point reaches them. The node returns to mid-supply through 1 MΩ with a `.nodeset` there, each sweep starts at its nominal point and runs outwards, and the bias diodes have a `.nodeset`. The tail rejects 29.2 and 39.5 dB at ss_cold and ff_slow_passives (limit 23). The transient start of the same deck under `uic` was fragile while it was drawn: at ff it stopped at the preset edge (1.05 ns) with the bias nodesets in, and ran without them, while ff_slow_passives needed them. With the deck and the v2i, pump and filter cells unchanged since, the transient now runs through at tt, ss, ff, ff with the wire loads doubled and the four crossings, and `make cells CORNER=ff` passes all seven decks (development runs); the stop is not reproduced. The rejection row itself comes from the block bench, which solves the tail at ff.
- **The drift design's I0 slowed the cold start and left the tail bench's fixed load behind.** `make crossings` on commit ad4b178 (schematic) failed three of 64 rows, where the run before the drift design failed none. At ss and −40 °C the ring's start from the supply ramp was not steady within the deck's 11.5 ns (8.63 ns before). With the V2I's nodes saved, pgate0 falls from 0.65 to 0.40 V over 10 ns while preset bypasses the I0 filter, because the reference current that slews the 414-fin tail gate and the 1 pF filter capacitor comes from a fixed mirror cut from 20 to 9 fins with the PTAT share beside it, which is smallest at the cold end. The tail bench's `v2i_tail` deck read 11.6 dB at ff_hot_low and 10.5 dB at ss_fast_passives, because its fixed 400 Ω load carries 1.17 to 1.26 mA there with the wider Gm share and leaves the tail device 0.16 V. The running ring at the 3.75 GHz point sits at 0.31 to 0.36 V and rejects 28.15 and 28.18 dB at the same corners, so the crossings now also read the row into the running ring (`tail_ring`, met at all four). The fixed-load row and the cold start are not mended, and both stand on the pending list.
- **The tail bench stopped at its preset edge with C2 at 180 fF.** `v2i_tail` stopped on its time step at ibias_a at the preset edge (1 ns) at ss and −40 °C, where it had read 29.61 dB, and with the edge at 2 ns it stopped the same way at tt. The same runs went through with C2 at 250 fF, so the stop follows the step sequence, not the circuit. Gear integration went through at every corner and crossing and read the rejection within 0.001 dB of the trapezoidal runs that went through (development runs, schematic). With C2 at 180 fF again (commit 3a8c9bd) the deck uses gear. Its stop was not traced, and the same retry from a run-away Newton iterate as in the loop deck (Run time) is the likely cause, so gear is a fix at the deck and not at the preset edge.

## Loop after the merge

- **Bandwidth of 17.9 MHz at tt.** The fourfold restoring stages slowed the ring by about 2 %, so the tt operating point moved to a point with 5 % less pump current and 6 % less oscillator gain. The Gm degeneration went from 4.2 to 4.1 kΩ (21.6 MHz). 4.0 kΩ gave 22.2 MHz at N = 10, so the row's window is about ±3 % of this resistor, because the chosen band and the pump current step with it.
- **ff loop run stopped on its time step at ibias.** 13 ns into the loop run at ff the simulator stopped with "timestep too small" at the bias node, which the 10 µA bench source fed with nothing but the mirror gates. The bench's bias line carries capacitance, as a line from the chip's bias generator would. 20 fF was enough until the trim drivers came in, after which the ff run stopped at the same node 87 ns into the loop run (CI run on a clean clone of commit 7edcc60). With 200 fF it completes.
- **The ff loop stopped at ibias again.** With the duty sensing's four inverting stages in the core, the loop run at ff stopped 16.7 ns in with a time step of 6e-24 s at ibias (CI run on a clean clone of commit 3cbcf9a). A transient iteration limit of 40 and gmin = 1e-10 gave the same stop at the same point and time step, so Newton's iteration limit is not what stops it. The loop deck now puts 1 TΩ from every node to ground (`rshunt`), at most 0.7 pA against the 10 µA bias, which takes the ff run through, and the tt run's feedback edges moved by under 5 fs against the run without it (development runs from that CI run's own start files). The cause was the solver's, not the bias line's (next entry).
- **The stops at ibias were the solver's.** The ff deck of that CI run, with its own start files, stops again at 16.72 ns with "trouble with node ibias" (development runs of its first 17 to 30 ns). Over the last 0.1 ns before the stop ibias sat at 333.982 mV within 9.3 µV peak-to-peak, and moved by at most 4.4 µV in one 5 ps step, against the 335 µV that ngspice's convergence test allows there. The I0 mirror's drain and the reference amplifier's output moved by 4 and 23 µV. The regulated cascode's amplifier output carries 4.7 mV peak-to-peak at eight times the ring frequency, and the mirrors' drain capacitance brings 9 µV of it to ibias with 200 fF on the line and 68 µV with 20 fF, so the node does not ring. The same deck ran through the stop with the bias source declared after the core, which numbers the nodes in another order and so changes only the solver's pivots, with the same ibias waveform to 0.01 µV. It also ran through with 20 fF in place of 200 fF, and with the 1 TΩ shunt at either value. ngspice names the first node in its own order that fails its convergence test, and ibias is the first node of the loop deck that no source holds, so every such stop was reported there. With the bias line's capacitor taken off, the ff run at N = 12 with 1 TΩ stopped 67.8 ns in, after six warnings of a singular matrix at an internal node of an 8-fin trim capacitor in the divider buffer, and named ref. The models' internal drain and source nodes sit 1 mΩ from their terminals (an operating point of one device), so the matrix spans some fifteen decades and a pivot can vanish in rounding. From the same start, 100 GΩ from every node took that run through 70 ns with no warning, as the line's 200 fF did. The loop deck now has 100 GΩ (at most 7.4 pA a node), and feeds ibias as the datasheet states, with nothing on the line.
- **Decoupling on ibias slowed the ring's start.** Capacitance on the bias node, inside v2i or on the chip's line, must be charged by the 10 µA before the mirrors conduct. In the start-up deck from a supply ramp at tt, run to 14 ns, the ring started at 8.24 ns with nothing on the line, 9.44 ns with 50 fF, 11.0 ns with 100 fF and 12.8 ns with 200 fF, past the start-up row's 10 ns (development runs, schematic, the capacitor on the deck's bias line; the bench's 10 ns run read 7.62 ns with nothing on the line, a reading that followed the run's length, above). ibias needs no capacitance (above), so v2i holds none and the datasheet asks for none.

- **The loop's start run found no regular feedback period.** The core's blocks now draw their supply through zero-volt monitors, so that the loop bench reads each block's power. Under `uic` the nodes behind the monitors started at 0 V while the bench's vdd started at the supply, and the ring ran at 2.7 GHz through the start run (development run at tt). The loop deck starts those nodes at the supply as well, and the start run's edges are the same as before to the picosecond.

## Trim tracking

- **Tracking moved Q in lock.** The first tracking set trimq to one order's trip code for 12 cycles of every 64-cycle window with `locked` high, so clk_q stepped by half the spread of the two trip codes, which is the comparator's offset, during traffic (design review G1). Tracking now holds trimq on the applied code and searches a threshold DAC on the detector's outputs in both comparator orders, moving the code by one at most once a round. Every case of the logic bench checks trimq against the applied code on every cycle in lock.
- **Decisions at the applied code alone would not follow a small drift.** Deciding in both orders at the applied code and moving only when the two agree leaves a dead zone as wide as the comparator's offset, about 1.3° for one sigma, so a 1° drift would never be followed (design review H2). The threshold search resolves the detector's output to one DAC code instead, a dead zone of about ±0.09°, and the comparator's offset cancels in the sum of the two orders' codes.
- **thr kept a trial code through a TRIM rerun.** A TRIM write on the edge right after the CTRL write that sets `freeze_trim` started the duty search on the first edge outside tracking, and the integrator's rerun branch, which takes that edge, left `thr` alone, so it held 48 through the 360 cycles of the search in `track_trim_after_freeze`. The same writes at each of a round's 96 cycles left a trial code in 70 of them. The rerun branch now returns `thr` to 32 as the branch outside tracking does, and the case passes with none left (development runs of the logic bench, from the RTL).

## Lock across temperature

- **Model agreement lost at ss with a tail that follows temperature.** A band chosen at one end of −40 to 125 °C left its control window at the other end at ss (3.75 GHz by 2.1 %). A Gm share about 1.4 times wider and a PTAT share of I0 in the V2I, with the pump's copy cut to 1/44 to keep the loop gain, gave a worst margin of 5.05 % (tt) at the other end in development runs of the blocks bench, with every blocks row still met. The transistor loop at ss then settled its 25 ps step with a static offset of −19 ps and a step response 41 % from the model's, against the 20 % row (development run, schematic), and the cause was not found in time. The change was taken out of the design, and the drift row stands on the pending list.

- **The tt bandwidth spread past its row with the wider Gm share.** With R1 at 1.75 kΩ, a 30-fin Gm reference and copies of 1/46 and 1/45, the tail's current rose 1.4 times faster in the upper half of the window than in the lower at tt (development runs of the V2I alone), so the N = 12 point, which sits on band 2's middle, took the upper segment's 3.91 GHz/V and N = 10 the lower segment's 2.68 GHz/V. The sampled loop gave 26.6 and 21.6 MHz (development run of the tuning bench at tt, schematic), a spread that no pump copy fits into 18 to 22 MHz. R1 at 2.0 kΩ brought both ratios to 22.3 and 23.1 MHz but left the drift margin at ss at 2.3 %. A 35-fin Gm reference with a 105-fin Gm tail and the Gm copy at 1/52.5 gave 19.7 and 20.4 MHz with R1 at 1.75 kΩ and kept 3.66 % at ss.

- **The ff loop stopped at ibias with the drift V2I.** The stepped N = 12 run at ff stopped 113.2 ns in (of 140.7 ns) on "timestep too small" with a step of 6.25e-24 s, naming ibias, with no singular-matrix warning before it (development run of the loop bench at ff on commit 634f290, schematic). The new V2I puts the PTAT pair's 64 fins of gate on ibias and a second branch on the I0 reference's cascode node. The loop at ss went through with this V2I (model agreement 4.3 %). The held N = 10 run at ff stopped the same way 41.6 ns in. Its deck run again to 41.5 ns with ibias saved shows the node at 333.98 mV with 240 µV peak-to-peak of ripple and at most 95 µV in one step, against the 335 µV that ngspice's convergence test allows there, and no growth towards the stop, so the node does not ring (development run from that bench's own start files). Earlier stops at ibias were the solver's pivots, and ibias is the first node that no source holds. The ripple is several times the 68 µV that the earlier decks carried with 20 fF on the line, and the new pair's drain at the I0 reference's cascode node carries 90 µV of it, so the pair's gate-drain coupling is the first suspect. On commit 992b294, whose dummy restoring stages end in 13-fin gates and whose duty sensing stage carries 2 fF, every ff run goes through with this V2I, N = 12 and N = 10, as drawn and with the wire loads doubled, and the N = 12 run at ff rejects 45 time points (81 with the wire loads doubled) against 639 and 794 in the CI run on a clean clone of commit dbd51e0 (development runs of branch drift2, schematic). The settled start of the N = 12 bench came in with the same commit range, and the runs do not separate the two, so the pair's coupling was not traced further.
- **The held N = 10 run at ff measured a pull-in.** On branch drift2 the N = 10 lock error at ff read 24.88 ps against its row's 20 ps, with a mean edge error of 19.66 ps (development run of the loop_n10 bench at ff on commit b347dc8, schematic). The edge error grew from −0.45 ps over the first seven reference cycles and then fell by about 1.2 ps a cycle, and vctrl rose by 2.1 mV over the run, which is a start off frequency being pulled in through the filter's zero, not a lock error. The run's vstart came from one secant between 0.35 and 0.231 V in band 7, where 3.125 GHz sits low. With the wider Gm share the band's tuning bows between those two voltages, and the ring at that vstart ran at 3.1173 GHz, 0.25 % slow. The N = 12 run finds its own start in short runs of the run-in, but the held run has no such search. Its vstart now takes one more secant step from the ring at the first estimate and 10 mV above it, which moves it by 0.01 to 0.37 mV at tt and ss and by 2.10 mV at ff (1.91 mV with the wire loads doubled). The ff lock error is then 2.17 ps (3.43 ps with the wire loads doubled), and 1.26 to 2.19 ps at tt and ss (development runs of branch drift2 on commit ff93185, schematic).

- **A band held across temperature lost its phase margin.** With slow transistors at 0.735 V and passives +20 %, the band that the search picks at −40 °C for 3.75 GHz (band 1) holds the loop at 0.418 V once the die is at 125 °C. The ring's local gain there is 3.64 GHz/V and the pump gives 22.1 µA, and the sampled model read 54.0° against 55° (the crossings' `held_margin` row on commit 2e287c4, schematic and model). Fast transistors at 0.735 V with passives +20 % read 51.2° (band 2, 4.00 GHz/V). The loop gain grows along each band's window because the V2I's Gm mirror does. The Gm reference's cascode shares the I0 reference's gate bias, so its drain rises by about 45 mV as the Gm current grows, and the mirror goes from 2.9 at 0.2 V to 5.5 at 0.44 V (DC sweep of the V2I alone at that corner). The crossover then lies well above the filter's phase peak, with the shunt pole only 1.7 times above it.
  - A cascode amplifier of the Gm reference's own, a copy of the tail's, held the mirror at 3.00 to 3.04. With a Gm tail of 140 fins, an I0 tail of 370 fins and pump copies of 1/61.7 and 1/70, every held case read at least 57.9°, and the drift margin (4.63 % at ss) and the tt bandwidth (20.3 and 19.7 MHz) held. The flatter gain left less loop gain at ss, though (N = 10 at 15.1 against 21.5 MHz), and there the supply-induced jitter rose from 6.04 to 7.16 ps and the tail jitter from 1.18 to 1.41 ps (development runs of the blocks bench, schematic and model). That worsens a listed miss by more than a tenth, so the change was left out.
  - C2 at 180 fF instead of 250 fF moves the shunt pole up by 1.37 times. Every held case then read at least 57.0° (ff_slow_passives), and the supply-induced jitter at ss fell from 6.04 to 5.78 ps (development runs of commit 2e287c4 with C2 at 180 fF, schematic and model). The transistor loop run at ff then stopped on its time step in three CI runs, until the divider clock got its load (Run time), and C2 is now 180 fF.

## Flow and planted faults

- **The planted hold fault was not caught.** With the slow Liberty alone in the flow's repair, the fast corner's hold slack fell from 21.1 to 8.9 ps and stayed positive, and with hold repair switched off at both corners it was still 7.7 ps. The logic passed hold at the fast corner by about two gate delays with no allowance for crosstalk or extraction, which the flow does not time. The constraints now carry a 20 ps hold uncertainty beside the setup one, the fast corner needs its own repair, and the fault fails `hold_slack` at −2.7 ps (CI run on a clean clone of commit 6c387ba).
- **The band-weights fault stopped applying.** Its patch swapped two labels in the old band capacitor schematic, and the redraw replaced those labels with wires, so the CI run on a clean clone of commit 7edcc60 could not apply it. Swapping the two input pins' labels in the new drawing would have done nothing, because xschem orders a cell's ports as its pins appear, so the swap would have been undone at the cell's boundary. The patch now reroutes the two gate wires, and the fault is caught again.
- **The flow over its CPU budget.** In the CI run on a clean clone of commit 6c387ba the flow bench took 13.2 CPU-minutes against its 10, 7 of them in detailed routing. One routing thread instead of two, and 30 % utilisation, took as long in development runs, so the budget stays missed for now.
- **Floorplan and routing time.** At 30 % utilisation (density 0.45) and at 55 % (0.70) the detailed router took 494 and 556 CPU-s against 415 s at 40 % and 0.60, which the flow keeps. One free site of padding on each side of every cell alone took the detailed router's first pass from 636 to 551 violations, and two of them still reached its costly last pass. With the padding, clock nets from M2, no routing above M5 and M2 derated to 0.8 in global routing, the first pass leaves 364 and the router ends in four iterations (development runs). A derate of 0.9 needed more global-routing iterations and left 408 violations after the first pass, and 0.6 left 403.

## Run time

- **Stages that drove nothing cost the ff loop half again.** The dummy restoring stages on ph3, ph5 and ph7 ended in an inverter with nothing on its output, and the duty sensing's inverting stage drives only its 20 kΩ filter. At ff (−40 °C) both switched rail to rail inside one 5 ps step of the loop deck, so Newton ran out of iterations on every ring cycle, and the N = 12 run rejected 530 points in 218168 iterations against 2 in 135179 at tt. The dummies now end in the 13-fin gates that every buffer's restoring stage drives, and the sensing stage carries 2 fF (scaled with cscale) on its output. The ff run rejects 68 points in 159694 iterations, and the core draws 0.02 mW more (development runs, schematic, in the run-time note). The dummies alone let the ff run stop on its time step at ibias again, 30.5 ns in.
- **Comparator search in one ngspice run.** The first control-language loop for the comparator's decisions could not run, because ngspice reads `>` in `let` as an output redirection ("RHS ... invalid"). The deck compares with `gt` and `lt`. Its printed decisions also clashed with a `meas` of the same name, which is now called `output`.
- **Warm starts and shorter holds in the mismatch bench.** Starting the seeds' oscillator runs from a settled oscillator without mismatch, and shortening the holds, would have moved the rows. At ss (seed6) Qb's duty is still 0.010 % above its settled value at the first read and drifts about 0.001 % a nanosecond after 12 ns, the worst edge reads −1.022° at the check run against −1.025° at 16 ns, and the pin means are 0.03 to 0.05 % off a 1.6 % duty step at 4.5 ns against 0.012 % at 5.76 ns, enough to change duty codes. The calibrated duty at ff with the wire loads doubled sits 0.009 % inside its limit, so the holds stay as they were.
- **The ff loop run stopped on its time step again after the trim's driven bits.** In the CI run on a clean clone of commit 06d0049 on two cores the N = 12 stepped run at ff stopped 36.4 ns in with "timestep too small" named at ibias, with 100 GΩ from every node to ground, while the run with the wire loads doubled went through. With 30 GΩ it stopped at 76.4 ns. With 10 GΩ, at most 74 pA a node, both ff runs went through, with model agreement of 9.99 and 12.58 % and lock errors of 1.88 and 2.52 ps (development runs of the loop bench, schematic). The deck's shunt is now 10 GΩ.
- **The ff loop run stopped on its time step with C2 at 180 fF.** In the CI run on a clean clone of commit d570831 the stepped N = 12 run at ff stopped 135.0 ns in (of 140.6 ns) at ibias with 10 GΩ on every node, while every other loop run went through. From that run's folder the same deck stopped again with 3 GΩ and with gmin at 1e-11, and went through with 1 GΩ and with 100 MΩ from the supply to ibias (development runs, schematic). In the CI runs that followed, the bench's own ff run, whose start search found other starts, stopped 91.3 ns in with 1 GΩ (commit 1005298) and 4.9 ns into a run-in with 10 GΩ and the 100 MΩ (commit 4190380). Both runs were stopped there. The filter and the deck went back as they were until the cause was found (next entry).
- **The ff stops were Newton iterates that ran away in the divider.** We traced the stopped ff deck of that C2 with a development probe, not in the project, that traps ngspice's floating-point faults and logs each device evaluation's node voltages. At every divider edge the Newton iterates took divclk and div2's TSPC nodes to 3 to 10 V. At the stop they grew within one time step's iterations past 1e8 V, the kit's devices then divided by zero, and every later iterate was NaN. ngspice starts a retried time step for the OSDI devices from the last Newton iterate, not from the last accepted point, so the run cannot come back, and the stop is named at ibias, the first node that no source holds. The stops that earlier entries put down to lost pivots, and the shunt values, gear and KLU tried against them, only moved where an iterate ran away. The divider buffer is a copy of the output buffer, whose 32-fin last stage is sized for a pin's 25 fF, and on divclk it drove only the divider's ten fins of clock gate, so it switched inside one 5 ps step. With 5 fF on divclk the deck that had stopped went through from the same start with no iterate above 2 V, under the trapezoidal rule, gear, xmu 0.45 and gear with 1 GΩ shunts, each of which had stopped it (at 135.0, 24.5, 25.1 and 19.3 ns). The trapezoidal run took 149,039 iterations with 18 rejected points, against 163,136 and 58 with pivrel 0.1 and 166,892 and 87 with 1 GΩ shunts, the two other settings that went through without the load, and 2 fF still left 107 device evaluations above 2 V (development runs, schematic). divclk now carries 6 fF, scaled with cscale, which costs about 11 µW at 3.75 GHz.
- **KLU in the loop run at ff.** `.options klu` took about 7 % off a 20 ns slice of the loop run at ff, but the whole ff run then reported a singular matrix at a buffer node and stopped with "timestep too small" at ibias, 67.9 ns in. The deck keeps ngspice's default sparse solver.
- **Time grid of the loop run.** A maximum step of exactly a fiftieth of the 3.75 GHz period took 6 % off the time points, and one reference pulse train instead of two took 2 %, but both moved the feedback edges by 1 to 2.5 ps, about 4 % of the model agreement. The tolerances do not set the cost (`vntol` ten times larger gave 0.7 % fewer iterations, `reltol` 2e-3 gave more), so the grid stays as it was.
- **A shared I0-gate start for every oscillator deck.** Reusing the first deck's gate start in the tail-rejection and kick decks, which start differently, wasted a whole run of each when the start missed. In the kick deck a start still within the 0.1 mV tolerance moved the ring's phase noise at 1 MHz by 2.7 dB, so the tail-rejection and kick decks keep their own search, and only the tuning, operating-point and trim decks share a start.
- **Shorter band plateaus and trim pull windows.** A first plateau of 3 ns in the band table and 1.2 ns pull windows moved the operating point by a few microvolts, and in the CI run that followed the trim step with the wire loads doubled moved from 0.217 to 0.284° at tt and from 0.351 to 0.308° at ff, with the trim pull 3 to 10 ppm away. Both went back to their earlier lengths. The detector's holds in the buffer run, cut by whole ring periods to 12.0 and 9.9 ns, moved the detector's gain by 12 to 17 % and its ripple by 14 %, and the trim step at ff with the wire loads doubled from 0.351 to 0.364° (development run), so they stay 16 and 12 ns.

