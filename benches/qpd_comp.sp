* qpd and comp: detector gain and ripple, comparator decisions in both swap states, delay
.include header.spice
.include cells.spice
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7

.param freq=3.75e9 qdeg=90 vd=1m swap=0 edge=15p
.param period={1/freq} qdelay={qdeg/360/freq}
.param refperiod=3.2n

vsup vdd 0 {vdd}

* OUTPUT CLOCKS
vci ci 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vcib cib 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
vcq cq 0 pulse(0 {vdd} {qdelay} {edge} {edge} {period/2-edge} {period})
vcqb cqb 0 pulse({vdd} 0 {qdelay} {edge} {edge} {period/2-edge} {period})
rci ci i 1k
rcib cib ib 1k
rcq cq q 1k
rcqb cqb qb 1k

* REFERENCE CLOCK
vref cref 0 pulse(0 {vdd} {refperiod/4} {edge} {edge} {refperiod/2-edge} {refperiod})
rref cref clk 1k
vsw csw 0 {vdd*swap}
rsw csw sw 1k

* DETECTOR INTO ITS COMPARATOR
xqpd i ib q qb avg_x avg_xn vdd 0 qpd
* The threshold DAC at code 32 shifts nothing and loads the detector as in the core.
xthr 0 0 0 0 0 vdd avg_x avg_xn vdd 0 thr_dac
* The filter starts at mid-supply, because its slow pole (about 4 ns) would take most of the run
* to climb from the rail.
.ic v(xqpd.mx)={vdd/2} v(xqpd.mxn)={vdd/2} v(avg_x)={vdd/2} v(avg_xn)={vdd/2}
xc1 avg_x avg_xn 0 clk out1 vdd 0 comp
xl1 out1 load1 vdd 0 bench_load
* Every transient starts from zero (uic) with these nodes set, because the operating point fails
* at ff and can leave the output latches balanced at mid-supply.
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}

* COMPARATOR DECISIONS
* The source impedance matches the detector's second RC section.
vcp sp 0 {vdd/2+vd/2}
vcn sn 0 {vdd/2-vd/2}
rp sp inp 30k
rn sn inn 30k
cp inp 0 50f
cn inn 0 50f
xc2 inp inn sw clk out2 vdd 0 comp
xl2 out2 load2 vdd 0 bench_load

* COMPARATOR DELAY
* The input alternates by 5 mV each reference cycle, so the output toggles every cycle.
vap ap 0 pulse({vdd/2+2.5m} {vdd/2-2.5m} {refperiod*0.8} {edge} {edge} {refperiod-edge} {2*refperiod})
van an 0 pulse({vdd/2-2.5m} {vdd/2+2.5m} {refperiod*0.8} {edge} {edge} {refperiod-edge} {2*refperiod})
rap ap alt_p 1k
ran an alt_n 1k
xc3 alt_p alt_n 0 clk out3 vdd 0 comp
xl3 out3 load3 vdd 0 bench_load

* A logic gate input stands in for the flip-flop that samples the comparator.
.subckt bench_load a y vdd vss
N1 y a vss vss nmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
N2 y a vdd vdd pmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
c1 y vss 0.5f
.ends

.control
set noaskquit
let store = vector(6)
let idx = 0

* DETECTOR
let qlist = vector(6)
let flist = vector(6)
let qlist[0] = 90
let qlist[1] = 91
let qlist[2] = 89
let qlist[3] = 95
let qlist[4] = 90
let qlist[5] = 85
let flist[0] = 3.75e9
let flist[1] = 3.75e9
let flist[2] = 3.75e9
let flist[3] = 3.75e9
let flist[4] = 3.125e9
let flist[5] = 3.125e9
let ripples = vector(6)
let drifts = vector(6)
let decisions = vector(6)
while idx < 6
  let qnow = qlist[idx]
  let fnow = flist[idx]
  alterparam qdeg = $&qnow
  alterparam freq = $&fnow
  reset
  destroy all
  let tend = 0
  let tstop = 30n
  tran 2p $&tstop uic
  let tend = time[length(time) - 1]
  if tend < tstop * 0.999
    echo Error: transient stopped at $&tend
    quit 1
  end
  let diff = v(avg_x) - v(avg_xn)
  * A window of one reference period holds whole ripple cycles and exactly one comparator kick.
  let window = 3.2n
  let t1 = tstop - window
  let t2 = tstop - 3 * window
  let t3 = tstop - 2 * window
  let t4 = tstop - 2n
  meas tran late avg diff from=$&t1 to=$&tstop
  meas tran early avg diff from=$&t2 to=$&t3
  meas tran high max diff from=$&t1 to=$&tstop
  meas tran low min diff from=$&t1 to=$&tstop
  meas tran decide avg v(out1) from=$&t4 to=$&tstop
  let drift = abs(late - early)
  let ripple = high - low
  let late_mv = late * 1e3
  let ripple_mv = ripple * 1e3
  let drift_mv = drift * 1e3
  echo run qdeg $&qnow freq $&fnow diff_mv $&late_mv ripple_pp_mv $&ripple_mv drift_mv $&drift_mv comp_out $&decide
  set value_diff = "$&late"
  set value_ripple = "$&ripple"
  set value_drift = "$&drift"
  set value_decide = "$&decide"
  setplot const
  let store[idx] = $value_diff
  let ripples[idx] = $value_ripple
  let drifts[idx] = $value_drift
  let decisions[idx] = $value_decide
  let idx = idx + 1
end
alterparam qdeg = 90
alterparam freq = 3.75e9

* Entries are Q at 90, 91, 89 and 95 degrees at 3.75 GHz, then 90 and 85 at 3.125 GHz.
let gain = (store[1] - store[2]) / 2
let gain_mv = 1e3 * gain
let gain_wide_mv = 1e3 * (store[3] - store[0]) / 5
let gain_slow_mv = 1e3 * (store[4] - store[5]) / 5
let offset_deg = store[0] / gain
let ripple_deg_3750 = vecmax(ripples[0,3]) / 2 / gain
let ripple_deg_3125 = vecmax(ripples[4,5]) / 2 / gain
let drift_deg = vecmax(drifts) / gain
echo qpd_gain_mv_per_deg = $&gain_mv
echo qpd_gain_5deg_mv_per_deg = $&gain_wide_mv
echo qpd_gain_3125_mv_per_deg = $&gain_slow_mv
echo qpd_offset_deg = $&offset_deg
echo qpd_ripple_deg_3750 = $&ripple_deg_3750
echo qpd_ripple_deg_3125 = $&ripple_deg_3125
echo qpd_settle_error_deg = $&drift_deg
if gain < 0.002 | decisions[1] < 0.6 | decisions[2] > 0.1
  echo Error: detector gain or sign wrong, or its comparator does not follow it
  quit 1
end

* COMPARATOR
let errors = 0
let cases = 0
let vdlist = vector(4)
let vdlist[0] = 1m
let vdlist[1] = -1m
let vdlist[2] = 5m
let vdlist[3] = -5m
let run = 0
while run < 8
  let vdnow = vdlist[run % 4]
  let swapnow = floor(run / 4)
  alterparam vd = $&vdnow
  alterparam swap = $&swapnow
  reset
  destroy all
  let tend = 0
  tran 2p 17.6n uic
  let tend = time[length(time) - 1]
  if tend < 17.5n
    echo Error: transient stopped at $&tend
    quit 1
  end
  let expect = 1
  if vdnow < 0
    let expect = 0
  end
  if swapnow = 1
    let expect = 1 - expect
  end
  let right = 0
  let cycle = 1
  while cycle < 5
    let sample = 3.2n * cycle + 0.8n + 1.6n
    meas tran level find v(out2) at=$&sample
    let decision = 0
    if level > 0.5 * v(vdd)[0]
      let decision = 1
    end
    if decision = expect
      let right = right + 1
    end
    let cycle = cycle + 1
  end
  echo run vd $&vdnow swap $&swapnow expected $&expect correct $&right of 4
  set value_right = "$&right"
  setplot const
  let errors = errors + 4 - $value_right
  let cases = cases + 4
  let run = run + 1
end
echo comp_decisions = $&cases
echo comp_errors = $&errors

* Rising clock edges at 0.8 ns plus whole periods; delay is taken from the clock pin.
alterparam vd = 1m
alterparam swap = 0
reset
destroy all
let tend = 0
tran 2p 17.6n uic
let tend = time[length(time) - 1]
if tend < 17.5n
  echo Error: transient stopped at $&tend
  quit 1
end
meas tran supply avg v(vdd) from=1n to=2n
let half = supply / 2
let sum_rise = 0
let sum_fall = 0
let rises = 0
let falls = 0
let cycle = 1
while cycle < 5
  let tk = 3.2n * cycle + 0.5n
  let tc = -1
  meas tran tc when v(clk)=$&half rise=1 td=$&tk
  if tc < 0
    echo Error: no clock edge in cycle $&cycle
    quit 1
  end
  let tr = -1
  let tf = -1
  meas tran tr when v(out3)=$&half rise=1 td=$&tc
  meas tran tf when v(out3)=$&half fall=1 td=$&tc
  if tr > 0 & tr - tc < 1.6n
    let sum_rise = sum_rise + tr - tc
    let rises = rises + 1
  end
  if tf > 0 & tf - tc < 1.6n
    let sum_fall = sum_fall + tf - tc
    let falls = falls + 1
  end
  let cycle = cycle + 1
end
if rises < 2 | falls < 2
  echo Error: comparator output did not toggle every cycle
  quit 1
end
let delay_rise = 1e12 * sum_rise / rises
let delay_fall = 1e12 * sum_fall / falls
echo comp_delay_rise_ps = $&delay_rise
echo comp_delay_fall_ps = $&delay_fall
.endc
.end
