* crux-quadrant mismatch: the comparator's trip in both swap states with one seed's threshold offsets, by a search over single decisions
.include header.spice
.include seed_cells.spice

.param step=0 cell=0.1875m cells=128 walk=2 swap=0 edge=15p refperiod=3.2n tstop=5.7n
.param vd={step*cell}
.csparam cells={cells}
.csparam walk={walk}
.csparam half={vdd/2}

vsup vdd 0 {vdd}

* INPUTS
* The source matches the detector's two RC sections, and every node starts at its settled value.
vcp sp 0 {vdd/2+vd/2}
vcn sn 0 {vdd/2-vd/2}
rp1 sp mp {20k*rscale}
cp1 mp 0 {100f*cscale}
rp2 mp inp {30k*rscale}
cp2 inp 0 {60f*cscale}
rn1 sn mn {20k*rscale}
cn1 mn 0 {100f*cscale}
rn2 mn inn {30k*rscale}
cn2 inn 0 {60f*cscale}

* CLOCK AND SWAP
* Rising edges at 0.8 and 4.0 ns. The second decision is read, after the first has kicked the inputs.
vref cref 0 pulse(0 {vdd} {refperiod/4} {edge} {edge} {refperiod/2-edge} {refperiod})
rref cref clk 1k
vsw csw 0 {vdd*swap}
rsw csw sw 1k

* The phase detector's channel of the comparator's input selector
xch inp inn vdd cinp cinn vdd 0 mux_channel
cwinp cinp 0 {cwire}
cwinn cinn 0 {cwire}
xcomp cinp cinn sw clk out vdd 0 comp
xload out load vdd 0 flop_input

* A logic gate input stands in for the flip-flop that samples the comparator.
.subckt flop_input a y vdd vss
N1 y a vss vss nmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
N2 y a vdd vdd pmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
c1 y vss 0.5f
.ends

.ic v(mp)={vdd/2+vd/2} v(inp)={vdd/2+vd/2} v(mn)={vdd/2-vd/2} v(inn)={vdd/2-vd/2}
+ v(cinp)={vdd/2+vd/2} v(cinn)={vdd/2-vd/2}
+ v(xcomp.q)=0 v(xcomp.qb)={vdd}

.options method=trap
* A 5 ps step puts the trip within 0.13 mV of a 1 ps run, at a quarter of its time.
.tran 5p {tstop} uic
.control
* SEARCH IN EACH ORDER
* Every decision is a run of its own from the settled inputs. alterparam and reset rebuild the circuit from the
* deck, so each decision is that of a separate deck at its own input. The input is a whole number of cells,
* kept in shell variables because a vector set after a run lives in that run's plot. Comparisons are written
* gt and lt because the shell takes < and > as redirections.
* The first order halves the span each time. The second starts at the negative of the first order's trip and
* steps a cell at a time the way its first decision points, up to walk steps, then halves what is left.
set bound = "$&cells"
set walk = "$&walk"
set order = 0
while $order lt 2
  alterparam swap = $order
  set low = "-$bound"
  set high = "$bound"
  if $order eq 0
    let next = floor((($low) + ($high)) / 2)
    set step = "$&next"
    set moves = "$walk"
  else
    set step = "$guess"
    set moves = 0
  end
  set direction = -1
  set searching = 1
  while $searching gt 0
    alterparam step = $step
    reset
    run
    meas tran input_p find v(sp) at=0.1n
    meas tran input_n find v(sn) at=0.1n
    meas tran output find v(out) at=5.6n
    let input = input_p - input_n
    echo "decision $order $step $&input $&output"
    let late = ((output gt half) + $order) eq 1
    if late eq 1
      set high = "$step"
    else
      set low = "$step"
    end
    let width = ($high) - ($low)
    if width le 1
      set searching = 0
    else
      if $direction lt 0
        set direction = "$&late"
      end
      let walking = ($moves lt $walk) * (late eq $direction)
      if walking eq 1
        let next = $moves + 1
        set moves = "$&next"
        if late eq 1
          let next = ($high) - 1
        else
          let next = ($low) + 1
        end
      else
        set moves = "$walk"
        let next = floor((($low) + ($high)) / 2)
      end
      set step = "$&next"
    end
    destroy all
  end
  let guess = -($low)
  set guess = "$&guess"
  let next = $order + 1
  set order = "$&next"
end
.endc
.end
