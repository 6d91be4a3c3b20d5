dividers: div2 and div56 from an inverter-driven clock into a PFD input
.include header.spice
.include cells.spice
.options method=trap

.param fin=3.75g sel=1 sel2=1 dv=0
.param vsup={vdd+dv} period={1/fin}

* SUPPLIES
* The supply ramps from zero under uic because the dynamic nodes leave no operating point to solve.
Vdd vdd 0 pwl(0 0 100p {vsup})
Vss vss 0 0
Ehalf half 0 vdd 0 0.5

* CLOCK FROM AN INVERTER
Vsource source 0 pulse(0 {vsup} 0 15p 15p {period/2-15p} {period})
Nsourcep clk source vdd vdd pmos_rvt nfin=4 asej={4*8.1e-16} adej={4*8.1e-16} psej={2*(4*27e-9+30e-9)} pdej={2*(4*27e-9+30e-9)}
Nsourcen clk source vss vss nmos_rvt nfin=3 asej={3*8.1e-16} adej={3*8.1e-16} psej={2*(3*27e-9+30e-9)} pdej={2*(3*27e-9+30e-9)}
Cclk clk 0 {cwire}

* RATIO SELECT
Vsel selsource 0 pwl(0 {sel*vsup} {40*period} {sel*vsup} {40*period+20p} {sel2*vsup})
Rsel selsource sel 1k

* DIVIDERS
Xdiv2 clk q qb vdd vss div2
Xdiv56 q sel fb vdd vss div56
Cq q 0 {cwire}

* PFD INPUT LOAD
Nloadp pfd fb vdd vdd pmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
Nloadn pfd fb vss vss nmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
Cfb fb 0 {1f+cwire}
Cpfd pfd 0 {cwire}

.control
set cycles = 120

* CASES
set names = ( f3g75_n12 f3g75_n10 f3g125_n12 f3g125_n10 sweep_2g sweep_4g sweep_5g sweep_5g5 sweep_6g supply_up supply_down select_up select_down )
set frequency = ( 3.75e9 3.75e9 3.125e9 3.125e9 2e9 4e9 5e9 5.5e9 6e9 3.75e9 3.75e9 3.75e9 3.75e9 )
set first = ( 1 0 1 0 1 1 1 1 1 1 1 0 1 )
set second = ( 1 0 1 0 1 1 1 1 1 1 1 1 0 )
set offset = ( 0 0 0 0 0 0 0 0 0 0.01 -0.01 0 0 )
set expect = ( 12 10 12 10 12 12 12 12 12 12 12 12 10 )
set fmax = 0
set sweep = 1
set index = 0

foreach name $names
  let next = $index + 1
  set index = "$&next"
  set f = $frequency[$index]
  alterparam fin=$f
  alterparam sel=$first[$index]
  alterparam sel2=$second[$index]
  alterparam dv=$offset[$index]
  reset
  * Trap stalled on the clock edges at ff with a 10 ps step, so the step is capped at 4 ps.
  let tstep = 1/$f/50
  if tstep > 4e-12
    let tstep = 4e-12
  end
  let tstop = $cycles/$f
  let settle = 40/$f
  tran $&tstep $&tstop 0 $&tstep uic
  if time[length(time) - 1] < 0.999*tstop
    echo "Error: $name stopped short of the end time"
  end

  * periods from the third fb edge after start-up or the select step
  let c1 = -1
  let c2 = -1
  let q1 = -1
  let q2 = -1
  let f1 = -1
  let f2 = -1
  meas tran c1 when v(clk)=v(half) rise=1 td=$&settle
  meas tran c2 when v(clk)=v(half) rise=61 td=$&settle
  meas tran q1 when v(q)=v(half) rise=1 td=$&settle
  meas tran q2 when v(q)=v(half) rise=21 td=$&settle
  meas tran f1 when v(fb)=v(half) rise=3 td=$&settle
  meas tran f2 when v(fb)=v(half) rise=5 td=$&settle
  let good = 0
  if c1 > 0 & c2 > 0 & q1 > 0 & q2 > 0 & f1 > 0 & f2 > 0
    let tclk = (c2 - c1)/60
    let tfb = (f2 - f1)/2
    let ratio = tfb/tclk
    let half_ratio = (q2 - q1)/20/tclk
    let fout = 1/tfb
    echo "fb_frequency_$name = $&fout"
    echo "ratio_$name = $&ratio"
    echo "div2_ratio_$name = $&half_ratio"
    if abs(ratio - $expect[$index]) < 0.05 & abs(half_ratio - 2) < 0.01
      let good = 1
    end
  end

  * clk rising edge to fb rising edge, through the q edge that caused it
  if good > 0
    let tq = -1
    let tc = -1
    let from = f1 - 2*tclk
    meas tran tq when v(q)=v(half) rise=1 td=$&from
    let from = tq - tclk
    meas tran tc when v(clk)=v(half) rise=1 td=$&from
    if tq > 0 & tc > 0
      let delay = (f1 - tc)*1e12
      let first_delay = (tq - tc)*1e12
      let second_delay = (f1 - tq)*1e12
      echo "delay_ps_$name = $&delay"
      echo "div2_delay_ps_$name = $&first_delay"
      echo "div56_delay_ps_$name = $&second_delay"
      set delay_$name = "$&delay"
    else
      let good = 0
    end
  end
  echo "divides_$name = $&good"

  * highest frequency of an unbroken run of passes
  if $index >= 5 & $index <= 9
    if good > 0 & $sweep > 0
      set fmax = $f
    else
      set sweep = 0
    end
  end
end

echo "fmax_hz = $fmax"
if $?delay_supply_up & $?delay_supply_down
  let sensitivity = ($delay_supply_up - $delay_supply_down)/20
  echo "delay_supply_ps_per_mv = $&sensitivity"
else
  echo "delay_supply_ps_per_mv: not measured"
end
.endc
.end
