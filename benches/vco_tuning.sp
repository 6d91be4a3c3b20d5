* ring tuning: frequency, vring and Kvco per band against tail current
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param imid=1.0m
.csparam imid={imid}
.csparam vddc={vdd}

* TAIL AND BAND BITS
Itail 0 vring dc {imid}
Vb0 b0s 0 dc 0
Vb1 b1s 0 dc 0
Vb2 b2s 0 dc 0
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Vkick kick 0 dc 0

xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring

* RESTORING STAGE INPUTS
Cl0 ph0 0 {1f+cwire}
Cl1 ph1 0 {1f+cwire}
Cl2 ph2 0 {1f+cwire}
Cl3 ph3 0 {1f+cwire}
Cl4 ph4 0 {1f+cwire}
Cl5 ph5 0 {1f+cwire}
Cl6 ph6 0 {1f+cwire}
Cl7 ph7 0 {1f+cwire}

.ic v(ph0)=0.3 v(ph4)=0 v(vring)=0.3
.options method=trap

.control
let ilow = imid*0.88
let ihigh = imid*1.12
let vb = vddc
set currents = ( "$&ilow" "$&imid" "$&ihigh" )
set points = ( low mid high )
set vbit = "$&vb"
foreach band 0 1 2 3 4 5 6 7
  let bits = $band
  let bit0 = (bits - 2*floor(bits/2))*$vbit
  let bit1 = (floor(bits/2) - 2*floor(bits/4))*$vbit
  let bit2 = floor(bits/4)*$vbit
  alter vb0 dc = bit0
  alter vb1 dc = bit1
  alter vb2 dc = bit2
  foreach k 1 2 3
    alter itail dc = $currents[$k]
    tran 4p 6.5n uic
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(ph0)=v(ph4) rise=1 from=3n
    meas tran t2 when v(ph0)=v(ph4) rise=6 from=3n
    meas tran vr avg v(vring) from=3n to=6.5n
    set f$k = 0
    if t1 > 0 and t2 > t1
      let f = 5/(t2-t1)
      echo freq_$points[$k]_b$band = $&f
      echo vring_$points[$k]_b$band = $&vr
      set f$k = "$&f"
    end
    destroy all
  end
  if $f1 > 0 and $f3 > 0
    let kvco = ($f3 - $f1)/($currents[3] - $currents[1])
    echo "kvco_b$band" = $&kvco
  end
end
rusage time
.endc
.end
