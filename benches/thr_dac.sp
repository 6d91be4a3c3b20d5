* crux-quadrant threshold DAC: the detector's differential output at every code, and the detector's share of it
.include header.spice
* The drawn cells on the blocks bench, one seed's copies on the mismatch bench
.include seed_cells.spice

.param code=32 drive=0
.csparam level={vdd}
.csparam probe=10m

vsupply vdd 0 {vdd}

* DETECTOR
* Sources at mid-supply stand in for the XOR and XNOR outputs, ahead of the detector's two RC sections.
* drive puts a differential on them.
vx x 0 {vdd/2+drive/2}
vxn xn 0 {vdd/2-drive/2}
r1x x mx {20k*rscale}
c1x mx 0 {100f*cscale}
cwmx mx 0 {cwire}
r2x mx avg_x {30k*rscale}
c2x avg_x 0 {60f*cscale}
cwavgx avg_x 0 {cwire}
r1xn xn mxn {20k*rscale}
c1xn mxn 0 {100f*cscale}
cwmxn mxn 0 {cwire}
r2xn mxn avg_xn {30k*rscale}
c2xn avg_xn 0 {60f*cscale}
cwavgxn avg_xn 0 {cwire}

* CODE
vthr0 thr0 0 {vdd*(code-2*floor(code/2))}
vthr1 thr1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vthr2 thr2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vthr3 thr3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vthr4 thr4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vthr5 thr5 0 {vdd*floor(code/32)}
xthr thr0 thr1 thr2 thr3 thr4 thr5 avg_x avg_xn vdd 0 thr_dac

* The plain Newton start of the operating point converged to a false point at one code in a trial with 4-fin
* inverters (an internal PMOS drain at -6 kV, the output 26 mV off). Gmin stepping from the start found the
* true point at every code and corner.
.options noopiter

.control
* CODES
* Each code is an operating point of its own, rebuilt from the deck by alterparam and reset. The code is kept
* in a shell variable because a vector set after a run lives in that run's plot.
set code = 0
while $code lt 64
  alterparam code = $code
  reset
  op
  let shift = v(avg_x) - v(avg_xn)
  let outside = (v(avg_x) lt 0) + (v(avg_x) gt level) + (v(avg_xn) lt 0) + (v(avg_xn) gt level)
  if outside gt 0
    echo Error: the detector's outputs leave the supply at code $code
    quit 1
  end
  echo thr_shift $code $&shift
  destroy all
  let next = $code + 1
  set code = "$&next"
end

* DETECTOR SHARE
alterparam code = 32
alterparam drive = 0
reset
op
let rest = v(avg_x) - v(avg_xn)
set rest = "$&rest"
let supply = -1e6 * i(vsupply)
echo thr_supply_ua = $&supply
destroy all
alterparam drive = $&probe
reset
op
let share = (v(avg_x) - v(avg_xn) - $rest) / probe
echo thr_share = $&share
.endc
.end
