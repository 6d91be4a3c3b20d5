* outbuf and trim_load: duty, I/Q skew, trim step and reach, settle, power, delay
.include header.spice
.include cells.spice
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7

.param freq=3.75e9 code=128 amp=0.175 mid=0.225
.param qbit0={floor(code/1)-2*floor(code/2)}
.param qbit1={floor(code/2)-2*floor(code/4)}
.param qbit2={floor(code/4)-2*floor(code/8)}
.param qbit3={floor(code/8)-2*floor(code/16)}
.param qbit4={floor(code/16)-2*floor(code/32)}
.param qbit5={floor(code/32)-2*floor(code/64)}
.param qbit6={floor(code/64)-2*floor(code/128)}
.param qbit7={floor(code/128)-2*floor(code/256)}

* SUPPLIES
vdi vddi 0 {vdd}
vdq vddq 0 {vdd}

* RING PHASES
* Every run starts from all nodes at zero (uic) with the ring coming up at once, because the
* operating point of the self-biased chain sits at its switching threshold with high gain in
* every stage and does not converge reliably. The first run also gives the settle time.
vcmi cmi 0 pulse(0 {mid} 0 20p 20p 1 2)
vsi rawi cmi sin(0 {amp} {freq} 0 0 0)
vcmq cmq 0 pulse(0 {mid} 0 20p 20p 1 2)
vsq rawq cmq sin(0 {amp} {freq} 0 0 -90)
rsi rawi ini 2k
rsq rawq inq 2k

* TRIM CODES
* Each bit comes from a register output of about 1 kOhm on the same rail. The duty codes sit at 16.
vq0 q0s 0 {vdd*qbit0}
vq1 q1s 0 {vdd*qbit1}
vq2 q2s 0 {vdd*qbit2}
vq3 q3s 0 {vdd*qbit3}
vq4 q4s 0 {vdd*qbit4}
vq5 q5s 0 {vdd*qbit5}
vq6 q6s 0 {vdd*qbit6}
vq7 q7s 0 {vdd*qbit7}
vi0 i0s 0 {vdd*(1-qbit0)}
vi1 i1s 0 {vdd*(1-qbit1)}
vi2 i2s 0 {vdd*(1-qbit2)}
vi3 i3s 0 {vdd*(1-qbit3)}
vi4 i4s 0 {vdd*(1-qbit4)}
vi5 i5s 0 {vdd*(1-qbit5)}
vi6 i6s 0 {vdd*(1-qbit6)}
vi7 i7s 0 {vdd*(1-qbit7)}
rq0 q0s q0 1k
rq1 q1s q1 1k
rq2 q2s q2 1k
rq3 q3s q3 1k
rq4 q4s q4 1k
rq5 q5s q5 1k
rq6 q6s q6 1k
rq7 q7s q7 1k
ri0 i0s i0 1k
ri1 i1s i1 1k
ri2 i2s i2 1k
ri3 i3s i3 1k
ri4 i4s i4 1k
ri5 i5s i5 1k
ri6 i6s i6 1k
ri7 i7s i7 1k

* BUFFERS
xi ini i0 i1 i2 i3 i4 i5 i6 i7 0 0 0 0 vddi outi vddi 0 outbuf
xq inq q0 q1 q2 q3 q4 q5 q6 q7 0 0 0 0 vddq outq vddq 0 outbuf
cli outi 0 25f
clq outq 0 25f

.control
set noaskquit
let ncycle = 8
let codes = vector(11)
let codes[0] = 128
let codes[1] = 127
let codes[2] = 129
let codes[3] = 0
let codes[4] = 1
let codes[5] = 63
let codes[6] = 64
let codes[7] = 191
let codes[8] = 192
let codes[9] = 254
let codes[10] = 255
let phase = vector(22)
let rise = vector(22)
let fall = vector(22)
let delay = vector(4)
let load = vector(22)
let idx = 0

* CODE SWEEP AT BOTH FREQUENCIES
foreach frequency 3.75e9 3.125e9 3.75e9 3.75e9
  let icode = 0
  let ncode = 11
  if idx ge 22
    let ncode = 2
  end
  while icode < ncode
    let code = codes[icode]
    if idx ge 22
      let code = 255 * icode
      if idx lt 24
        let supply = $nominal + 0.01
      else
        let supply = $nominal - 0.01
      end
      alterparam vdd = $&supply
    end
    alterparam freq = $frequency
    alterparam code = $&code
    reset
    destroy all
    let tend = 0
    let tperiod = 1 / $frequency
    let tsettled = 4.5n
    let tstop = tsettled + (ncycle + 2.5) * tperiod
    let tstep = 0.5p
    tran $&tstep $&tstop uic
    let tend = time[length(time) - 1]
    if tend < tstop * 0.999
      echo Error: transient stopped at $&tend
      quit 1
    end
    meas tran supply_now avg v(vddi) from=1n to=2n
    let half = supply_now / 2
    let tk = tsettled

    * edges over the last cycles
    * Each crossing is searched after the one before it. A sentinel of -1 set before every
    * measure shows a failed one, which would otherwise keep its old value.
    let sum_rise = 0
    let sum_fall = 0
    let sum_duty_i = 0
    let sum_duty_q = 0
    let sum_period = 0
    let sum_delay_i = 0
    let sum_delay_q = 0
    let first = tk
    let cycle = 0
    while cycle < ncycle
      let tir = -1
      let tqr = -1
      let tif = -1
      let tqf = -1
      let tir2 = -1
      let tqr2 = -1
      let tin_i = -1
      let tin_q = -1
      let tout_i = -1
      let tout_q = -1
      meas tran tir when v(outi)=$&half rise=1 td=$&tk
      meas tran tqr when v(outq)=$&half rise=1 td=$&tir
      meas tran tif when v(outi)=$&half fall=1 td=$&tir
      meas tran tqf when v(outq)=$&half fall=1 td=$&tqr
      meas tran tir2 when v(outi)=$&half rise=1 td=$&tif
      meas tran tqr2 when v(outq)=$&half rise=1 td=$&tqf
      * 0.225 V is the ring's mid-swing (param mid)
      meas tran tin_i when v(ini)=0.225 rise=1 td=$&tk
      meas tran tout_i when v(outi)=$&half rise=1 td=$&tin_i
      meas tran tin_q when v(inq)=0.225 rise=1 td=$&tk
      meas tran tout_q when v(outq)=$&half rise=1 td=$&tin_q
      if tir < 0 | tqr < 0 | tif < 0 | tqf < 0 | tir2 < 0 | tqr2 < 0 | tin_i < 0 | tin_q < 0 | tout_i < 0 | tout_q < 0
        echo Error: missing output edge at code $&code
        quit 1
      end
      if cycle = 0
        let first = tir
      end
      let last = tir2
      let sum_rise = sum_rise + tqr - tir
      let sum_fall = sum_fall + tqf - tif
      let sum_duty_i = sum_duty_i + (tif - tir) / (tir2 - tir)
      let sum_duty_q = sum_duty_q + (tqf - tqr) / (tqr2 - tqr)
      let sum_period = sum_period + tir2 - tir
      let sum_delay_i = sum_delay_i + tout_i - tin_i
      let sum_delay_q = sum_delay_q + tout_q - tin_q
      let tk = tif
      let cycle = cycle + 1
    end
    let measured = sum_period / ncycle
    let skew_rise = 360 * sum_rise / ncycle / measured - 90
    let skew_fall = 360 * sum_fall / ncycle / measured - 90
    let duty_i = 100 * sum_duty_i / ncycle
    let duty_q = 100 * sum_duty_q / ncycle
    let d_i = sum_delay_i / ncycle
    let d_q = sum_delay_q / ncycle

    * ring node load
    * The capacitance is the part of the input current that follows dv/dt.
    let current_in = (v(rawq) - v(inq)) / 2000
    let slope = deriv(v(inq))
    let product = current_in * slope
    let square = slope * slope
    meas tran numerator integ product from=$&first to=$&last
    meas tran denominator integ square from=$&first to=$&last
    let load_ff = 1e15 * numerator / denominator
    if abs(measured - tperiod) > 0.01 * tperiod
      echo Error: output period does not follow the input at code $&code
      quit 1
    end
    echo run freq $frequency code $&code skew_rise $&skew_rise skew_fall $&skew_fall duty_i $&duty_i duty_q $&duty_q delay_q $&d_q

    if code = 128 & idx lt 22
      meas tran current_i avg i(vdi) from=$&first to=$&last
      meas tran current_q avg i(vdq) from=$&first to=$&last
      let power = -supply_now * (current_i + current_q) / 2
      set nominal = "$&supply_now"
      let name = 3750
      if idx ge 11
        let name = 3125
      end
      * settle time
      * The last start-up cycle whose duty is more than 0.1 % away from the final one.
      if idx = 0
        let tk = 0
        let settle = 0
        let cycle = 0
        while tk < tsettled
          let tqr = -1
          let tqf = -1
          let tqr2 = -1
          meas tran tqr when v(outq)=$&half rise=1 td=$&tk
          meas tran tqf when v(outq)=$&half fall=1 td=$&tqr
          meas tran tqr2 when v(outq)=$&half rise=1 td=$&tqf
          if tqr < 0 | tqf < 0 | tqr2 < 0
            echo Error: no output edge during start-up
            quit 1
          end
          let duty_now = 100 * (tqf - tqr) / (tqr2 - tqr)
          if abs(duty_now - duty_q) > 0.1
            let settle = tqr2
          end
          let tk = tqf
        end
        if settle > tsettled - 2 * tperiod
          echo Error: restoring stage did not settle before the measured window
          quit 1
        end
        let settle_ns = settle * 1e9
        echo settle_ns = $&settle_ns
      end
      echo duty_i_$&name = $&duty_i
      echo duty_q_$&name = $&duty_q
      echo skew_rise_$&name = $&skew_rise
      echo skew_fall_$&name = $&skew_fall
      let power_uw = 1e6 * power
      let delay_ps = 1e12 * (d_i + d_q) / 2
      echo power_uw_$&name = $&power_uw
      echo delay_ps_$&name = $&delay_ps
    end

    set value_rise = "$&skew_rise"
    set value_fall = "$&skew_fall"
    let mean = (skew_rise + skew_fall) / 2
    set value_phase = "$&mean"
    set value_delay = "$&d_q"
    set value_load = "$&load_ff"
    setplot const
    if idx lt 22
      let load[idx] = $value_load
      let phase[idx] = $value_phase
      let rise[idx] = $value_rise
      let fall[idx] = $value_fall
    else
      let delay[idx - 22] = $value_delay
    end
    let idx = idx + 1
    let icode = icode + 1
  end
end
alterparam vdd = $nominal

* STEPS AND REACH
* Entries 0 and 11 hold code 128 at each frequency, then 127, 129, 0, 1, 63, 64, 191, 192, 254, 255.
foreach name 3750 3125
  let o = 0
  if $name = 3125
    let o = 11
  end
  let steps = vector(6)
  let steps[0] = phase[o] - phase[o + 1]
  let steps[1] = phase[o + 2] - phase[o]
  let steps[2] = phase[o + 4] - phase[o + 3]
  let steps[3] = phase[o + 6] - phase[o + 5]
  let steps[4] = phase[o + 8] - phase[o + 7]
  let steps[5] = phase[o + 10] - phase[o + 9]
  let edge_steps = vector(12)
  let edge_steps[0] = rise[o] - rise[o + 1]
  let edge_steps[1] = rise[o + 2] - rise[o]
  let edge_steps[2] = rise[o + 4] - rise[o + 3]
  let edge_steps[3] = rise[o + 6] - rise[o + 5]
  let edge_steps[4] = rise[o + 8] - rise[o + 7]
  let edge_steps[5] = rise[o + 10] - rise[o + 9]
  let edge_steps[6] = fall[o] - fall[o + 1]
  let edge_steps[7] = fall[o + 2] - fall[o]
  let edge_steps[8] = fall[o + 4] - fall[o + 3]
  let edge_steps[9] = fall[o + 6] - fall[o + 5]
  let edge_steps[10] = fall[o + 8] - fall[o + 7]
  let edge_steps[11] = fall[o + 10] - fall[o + 9]
  let step_mid = (steps[0] + steps[1]) / 2
  let step_max = vecmax(abs(steps))
  let step_min = vecmin(steps)
  let step_edge_max = vecmax(abs(edge_steps))
  let reach_low = phase[o] - phase[o + 3]
  let reach_high = phase[o + 10] - phase[o]
  let reach = reach_low
  if reach_high < reach
    let reach = reach_high
  end
  echo trim_step_mid_$name = $&step_mid
  echo trim_step_max_$name = $&step_max
  echo trim_step_min_$name = $&step_min
  echo trim_step_edge_max_$name = $&step_edge_max
  echo trim_reach_low_$name = $&reach_low
  echo trim_reach_high_$name = $&reach_high
  echo trim_reach_$name = $&reach
end

* RING NODE LOAD
* Entries 3 and 10 are codes 0 and 255 at 3.75 GHz.
let load_0 = load[3]
let load_255 = load[10]
let load_step_af = 1000 * (load[10] - load[3]) / 255
echo ring_load_ff_code0 = $&load_0
echo ring_load_ff_code255 = $&load_255
echo ring_load_change_af_per_code = $&load_step_af

* SUPPLY SENSITIVITY
* Entries are code 0 and 255 at +10 mV, then at -10 mV.
let sens_0 = 1e12 * (delay[0] - delay[2]) / 20
let sens_255 = 1e12 * (delay[1] - delay[3]) / 20
echo delay_sens_ps_per_mv_code0 = $&sens_0
echo delay_sens_ps_per_mv_code255 = $&sens_255
.endc
.end
