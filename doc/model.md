# Loop model

The loop model treats crux-quadrant as a system sampled once a reference period T = 1/fref. At reference edge k the PFD sees the edge error e[k] = t_fb[k] − t_ref[k] in seconds, and the charge pump turns it into a charge Icp·e[k]. We place that charge as an impulse at the loop delay τ after the reference edge. τ is the PFD delay plus the divider delay, and it must be shorter than T. Between charges the filter and the oscillator evolve as a linear continuous system, and the next feedback edge is read from the oscillator phase divided by N. Only departures from lock enter the model, so every voltage below is a deviation from its locked value.

The model lives in `quadrant/model.py`. The loop benches build their `Loop` from the block figures of the same corner, and Kvco is the local slope of the selected band at the operating point.

| Function | Result |
|---|---|
| `loop_from_core(core, ratio)` | `Loop` at the operating point of that ratio's target, with the core's Icp, filter and loop delay |
| `discrete_loop(loop)` | G(z) as a `control.TransferFunction` with dt = T |
| `margins(loop)` | crossover (Hz), phase margin (degrees) and closed-loop bandwidth (Hz) from G(z) |
| `phase_step_response(loop, step, cycles)` | e[k] for k = 0 to cycles − 1 after a reference phase step |
| `frequency_step_response(loop, step_hz, cycles)` | e[k] after a reference frequency step |
| `slowest_mode(loop)` | closed-loop poles, and the slowest one with its time constant and weight |

## State equations

The state is x = (vzero, vctrl, a). vzero is the voltage on C1, vctrl the voltage on C2, and a is the advance of the feedback edge in seconds (positive for an early edge). Between charges

```
dvzero/dt = (vctrl − vzero) / (R·C1)
dvctrl/dt = (vzero − vctrl) / (R·C2)
da/dt     = Kvco·vctrl / (N·fref)
```

The last line holds because the divided clock gains Kvco·vctrl/N cycles a second, and each of its cycles is T long. A charge Q adds Q/C2 to vctrl.

Without C2 the vctrl state is dropped. A charge then adds Q/C1 to vzero and moves a at once by Kvco·R·Q/(N·fref), because a current impulse through R is a voltage impulse on the oscillator.

## Sampled loop

We write the equations above as dx/dt = A·x with a jump B per coulomb, and sample x just before each reference edge. The charge of cycle k arrives at τ and then evolves for the rest of the period, so

```
x[k+1] = Φ·x[k] + Γ·e[k]      Φ = exp(A·T),  Γ = exp(A·(T − τ))·B·Icp
a[k]   = C·x[k]               G(z) = C·(zI − Φ)⁻¹·Γ
```

The loop closes through e[k] = −a[k] − r[k], where r[k] is the delay of reference edge k from its nominal time. The edge error is therefore E(z) = −R(z)/(1 + G(z)), and the reference-to-feedback phase transfer is G/(1 + G).

- Φ has a double eigenvalue at z = 1, one from charge conservation on C1 and C2 and one from the phase integrator, so G(z) is type 2. The third eigenvalue is exp(−T/(R·Cs)) with Cs = C1·C2/(C1 + C2).
- G(z) is strictly proper because a charge can only move later feedback edges. A phase step therefore gives e[0] = −step exactly.
- On the unit circle G(z) equals the impulse-invariant alias sum of the continuous gain Gc(s) = Icp·Z(s)·Kvco·exp(−sτ)/(N·s). The code keeps that sum (`sampled_gain`, 400 aliases) as a cross-check. Without delay the dropped aliases all add in phase and leave an offset of −2.7·10⁻⁵ at the tt point below, and the tests hold the difference to that tail.
- For C2 = 0, with K = Icp·Kvco·T/N, the same steps give G(z) = K·((R + (T − τ)/C1)/(z − 1) + T/(C1·(z − 1)²)). The tests check `discrete_loop` against this form.

The phase margin is 180° plus the angle of G at the frequency where |G(e^(jωT))| = 1. The bandwidth is the frequency where |G/(1 + G)| first falls through −3 dB. Both are found on a grid up to fref/2 and refined by root finding.

## Step responses

A phase step delays every reference edge from k = 0 on, so r[k] = step and k = 0 is the first delayed edge. A reference delayed by +50 ps gives e[0] = −50 ps, and the error then decays to zero. A frequency step of Δf gives r[k] = k·(1/(fref + Δf) − 1/fref), and the error again settles to zero because the loop is type 2.

The transistor loop bench removes the static offset from its own per-cycle edge errors and compares them with `phase_step_response` cycle by cycle. The largest difference, as a share of the step, is the figure that the specification limits to 20 %.

The closed-loop poles are the eigenvalues p of Φ − Γ·C. After a phase step e[k] is the sum of w·p^k over them, and the weight of a pole is |w| as a share of the step (twice that for a complex pair). The slowest pole sets the run length of the loop bench, with time constant −T/ln|p|.

## Results

The tt row uses the figures of the first transistor loop at N = 12. The slow row scales Icp·Kvco to 0.68 of tt and the passives by +20 %, as at the ss corner, and keeps the tt delay. Settling is the time from a 50 ps step to the first edge after which the error stays within 2 ps.

| Case | Icp (µA) | Kvco (GHz/V) | R, C1, C2 | Delay (ps) | Crossover (MHz) | Phase margin (°) | Bandwidth (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 28.1 | 2.21 | 16 kΩ, 6 pF, 250 fF | 83 | 12.31 | 64.6 | 19.28 |
| slow | 19.1 | 2.21 | 19.2 kΩ, 7.2 pF, 300 fF | 83 | 9.87 | 63.7 | 15.59 |

| Case | Slowest pole | Time constant (ns) | Weight | Other poles | Settled within 2 ps (ns) |
|---|---|---|---|---|---|
| tt | 0.9618 | 82.2 | 19.8 % | 0.664 ± 0.114j (8.1 ns) | 134 |
| slow | 0.9740 | 121.7 | 15.6 % | 0.748 ± 0.134j (11.7 ns) | 166 |

The continuous loop with the same delay gives 65.5° and 18.7 MHz at the tt point, so sampling costs about 0.8°. The alias-sum model gives the same margin and bandwidth to within 0.001° and 10 Hz.

## Limits

- The pump charge is an impulse. The real pulse lasts |e| plus the PFD reset time, which is short against T for steps of tens of picoseconds.
- The model is linear. Pump mismatch, leakage and the dead zone are left out, so the transistor loop's static offset must be removed before the comparison.
- The V2I mirror pole (about 400 MHz) is not modelled, and neither is the curvature of the tuning curve. Kvco holds only near the operating point.
- A loop delay of one period or more needs an extra state and is refused.
- The frequency step keeps sampling at the nominal period, which is exact only to first order in Δf/fref.
