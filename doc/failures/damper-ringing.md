# Damper paths rang with the pass gate on a high-range step

On the high-range step (0.2 to 20 mA in 100 ns) the two damper paths fired in turn at about
80 MHz while the load ramped. under_out and over_out swung rail to rail in antiphase, the pass
gate moved by about ±0.1 V each cycle and vout swung between 1.05 and 1.30 V. After the release
at ss_cold the paths relaxed against each other at about 15 MHz for 1.5 us. We counted reversals
of vout above 10 mV within 2 us of each edge.

| Bench, corner (schematic) | Undershoot | Overshoot | Rebound | Settling | Swings |
|---|---|---|---|---|---|
| step_high, tt | 204.2 mV | 92.0 mV | 108.4 mV | 0.57 us | 26 |
| step_high, ss_cold | 207.0 mV | 106.1 mV | 91.6 mV | 1.43 us | 47 |
| step_high, ff_hot | 149.1 mV | 187.0 mV | 30.9 mV | 0.44 us | 12 |
| range_burst, ss_cold | 127.0 mV | 105.5 mV | 62.7 mV | 5.38 us | 47 |

The undershoot figure at tt and ss_cold was the trough of that oscillation, not the response to
the edge.

## Cause

Each path is a high-gain sense stage into a pulse device that is either off or at its limit.
The pass gate integrates the pulse current and vout integrates the pass current, so a path that
fires behaves like a relay around two integrators and rings at the rate set by its own delay.
Whenever one path overdrove the gate, the output movement that followed fired the other path,
which kept the ringing going in both directions.

## Fix

- Each path now has a busy node. A small copy of the pulse device pulls it away from its rest
  rail while the pulse conducts, and 0.25 uA brings it back through 70 fF in about 300 to 400 ns.
  The undershoot copy is a fortieth of the pulse width, because a tenth loaded the pulse gate
  enough to cost about 3 mV of low-range undershoot at ff_hot.
- The busy node of one path switches off a series device between the other path's pulse device
  and its current limit. Only one path conducts at a time, and a path cannot fire on the recovery
  that the other has caused.
- The series devices are at least as wide as the pulse devices. A 20 um overshoot switch cost
  25 mV of high-range overshoot at ff_hot, where the pulse gate has little drive.
- In the high range the undershoot pulse device has 1 kohm in its source, so its current follows
  the pulse gate instead of switching between zero and the limit. A switch on low_range shorts
  the resistor in the low range. With the resistor in place there, undershoot_low reached 165 mV
  at ff_hot.

We tried several ways to damp the overshoot path as well, and none of them fitted the ff_hot
overshoot. A 1 or 2 kohm source resistor gave 286 and 337 mV of overshoot there. A 0.1 pF
capacitor across the overshoot inverter gave 215 mV. Capacitors from the pass gate back to the
pulse gates stopped the regulator from reaching its operating point at tt.

## Results

Figures after the fix, schematic, from `signoff sim` of each bench at each corner.

| Bench, corner (schematic) | Undershoot | Overshoot | Rebound | Settling | Swings |
|---|---|---|---|---|---|
| step_high, tt | 150.4 mV | 95.8 mV | 75.9 mV | 0.50 us | 12 |
| step_high, ss_cold | 139.7 mV | 102.3 mV | 217.7 mV | 1.96 us | 12 |
| step_high, ff_hot | 207.9 mV | 190.3 mV | 91.7 mV | 0.63 us | 6 |
| step_low, tt | 119.3 mV | 110.2 mV | 23.6 mV | 1.19 us | 3 |
| step_low, ss_cold | 107.8 mV | 97.4 mV | 22.2 mV | 1.37 us | 3 |
| step_low, ff_hot | 148.7 mV | 145.5 mV | 27.6 mV | 1.15 us | 3 |
| range_burst, tt | 167.1 mV | 95.8 mV | 76.1 mV | 5.33 us | 12 |
| range_burst, ss_cold | 155.4 mV | 102.1 mV | 218.6 mV | 5.40 us | 12 |
| range_burst, ff_hot | 225.7 mV | 190.3 mV | 91.6 mV | 0.63 us | 6 |

range_switch at 0 and 2 mA shows 1 to 3 swings and at most 87 mV of deviation at every corner.

The paths no longer fire each other. At tt and ff_hot the high-range rising edge is now one dip
and its recovery. The swing count is still above 4 in the high range, for two reasons.

- On the release ramp the overshoot path rings by itself at about 55 MHz for the first 50 to
  100 ns, with vout moving 20 to 50 mV, at every corner.
- At ss_cold the undershoot path still rings by itself during the rising ramp (about 50 MHz,
  ±30 mV), so 1 kohm is not enough degeneration there.

Damping the overshoot path without losing overshoot margin at ff_hot remains open. The rebound
at ss_cold (218 mV of 250) is the gate left high by the overshoot pulse after the release. The
undershoot path is held off during that recovery, so only the amplifier brings the gate back.

## Ringing of a single path

After the hold-off each path still rang by itself while the 100 ns ramp lasted. On the release
the overshoot pulse current swung between about 5 and 130 uA at 55 MHz (tt), and vout moved by
20 to 50 mV each cycle. At ss_cold the undershoot pulse did the same on the rising ramp, between
20 and 95 uA after a first kick of 150 uA. Because the pulse current stayed between zero and the
limit, this was a small-signal instability of the fast loop and not only a relay.

We looked at the fast loop while a pulse conducts. Below about 1 MHz the sense stage is a
transimpedance amplifier, so the inverter output follows dVout/dt and the loop through the gate
and vout has a single net integration. Above that corner the 1 Mohm self-bias no longer sets the
gain, and the inverter output integrates vout on its own output capacitance. The loop then has
three integrations (sense output, pass gate, vout) and runs out of phase well below the other
poles. A linear damper that stays stable with the pure derivative would need, by a rough estimate, about 1.5 kohm of
transimpedance, which leaves it useless, so the path must keep its large-signal gain and only its
high-frequency behaviour may change.

### Changes

| Device | Type | Old | New | Nets |
|---|---|---|---|---|
| xovrfb | cap_cmim | none | w=10u l=10u (0.15 pF) | over_out, over_in |
| xopulse | sg13_hv_pmos | w=80u l=0.4u ng=1 | w=120u l=0.4u ng=1 | gate, over_gate, over_src, vin |
| xoref | sg13_hv_pmos | w=640u l=0.4u ng=8 | w=320u l=0.4u ng=8 | over_rest, over_rest, vin, vin |
| xulim2 | sg13_hv_nmos | w=500u l=2u ng=5 | w=150u l=2u ng=5 | under_lim2, nbias, vss, vss |
| xulim3 | sg13_hv_nmos | w=500u l=2u ng=5 | w=150u l=2u ng=5 | under_lim3, nbias, vss, vss |

- The capacitor across the overshoot inverter makes it a charge amplifier above about 1 MHz, with
  a gain of C1/0.15 pF (about 13). The sense output then follows vout instead of its integral, and
  the ring decays within one cycle.
- The capacitor alone raised the ff_hot overshoot to 213 mV, because the pulse there is limited
  by its gate drive and never reaches the current limit (about 58 uA of 150 uA). The wider pulse
  device and the smaller rest replica (2.7 times the pulse width instead of 8) win that back.
- The high-range undershoot limit drops from 175 to 105 uA. At ss_cold the pulse no longer
  overdrives the gate at the start of the ramp, and the ramp no longer rings. At ff_hot the
  degenerated pulse stays below about 70 uA, so this costs only a few mV there.

### Results

Schematic `signoff sim` runs of each bench at each corner, before and after this change.
Undershoot, overshoot and rebound are in mV.

| Bench, corner | Undershoot | Overshoot | Rebound | Swings before | Swings after |
|---|---|---|---|---|---|
| step_high, tt | 151.1 to 156.9 | 94.9 to 115.3 | 73.2 to 140.5 | 12 | 4 |
| step_high, ss_cold | 139.2 to 144.1 | 100.8 to 104.7 | 210.3 to 164.8 | 12 | 4 |
| step_high, ff_hot | 207.2 to 214.5 | 189.9 to 172.0 | 91.8 to 106.9 | 6 | 4 |
| step_low, tt | 118.1 to 118.9 | 110.0 to 148.7 | 23.3 to 20.9 | 3 | 3 |
| step_low, ss_cold | 107.0 to 107.1 | 97.0 to 134.6 | 21.9 to 19.9 | 3 | 3 |
| step_low, ff_hot | 148.3 to 148.7 | 145.1 to 173.7 | 27.4 to 24.4 | 3 | 3 |
| range_burst, tt | 167.7 to 176.2 | 95.1 to 115.4 | 73.3 to 141.4 | 12 | 4 |
| range_burst, ss_cold | 154.7 to 164.7 | 101.2 to 104.9 | 217.5 to 167.1 | 12 | 4 |
| range_burst, ff_hot | 225.6 to 233.6 | 190.1 to 171.9 | 91.6 to 106.7 | 6 | 4 |

range_switch at 0 and 2 mA now shows 1 to 3 swings and at most 76 mV of deviation. The phase
margin stays at 59.9 deg or more at tt and ff_hot over every point of the loop-gain bench. The
quiescent current at tt is 108.4 uA in the high range and 22.8 uA in the low range, startup at
ss_cold takes 71.5 us with a 1.199 V peak, and the PSRR at tt is 37.9 dB.

The four swings left on the high-range release are the first kick of the pulse and its one
reversal, the overshoot peak at the end of the ramp and the rebound. The count meets its limit
of 4 exactly, with no margin.

### Attempts

Schematic runs of step_high, figures at tt, ss_cold and ff_hot.

| Attempt | Overshoot (mV) | Swings |
|---|---|---|
| Overshoot high-range limit from 150 to 70 uA | 143, 138, 235 | 10, 11, 4 |
| Undershoot high-range limit from 175 to 95 uA | same as before | rising edge at ss_cold from 11 to 1 |
| Overshoot self-bias 300 kohm | 125, 115, 254 | 12, 10, 4 |
| Overshoot self-bias 100 kohm | 247, 174, 416 | 4, 4, 4 |
| 0.05 pF across the overshoot inverter | 114, 78, 202 | 10, 10, 4 |
| 0.1 pF across the overshoot inverter | 109, 96, 213 | 6, 4, 4 |
| 0.1 pF and a 120 um pulse device | 101, 95, 188 | 8, 6, 4 |
| 0.1 pF and the replica at 320 um | 104, 92, 181 | 8, 4, 4 |
| 0.1 pF, 2 Mohm self-bias, replica at 320 um | 93, 88, 167 | 8, 6, 4 |
| 0.15 pF, 120 um pulse device, replica at 320 um | 115, 105, 172 | 4, 4, 4 |

A lower self-bias resistor damps the loop but also takes the drive at ff_hot. An undershoot
limit of 125 uA (25 uA per switched array) rang again at ss_cold (7 swings), and 105 uA gave
back only 2 mV of the ff_hot undershoot against 95 uA.

### Open points

- The range_burst undershoot at ff_hot is 233.6 mV of 250, so it keeps less than the 10 %
  margin. Before this change it was 225.6 mV. Most of the 8 mV comes from the lower undershoot
  limit, whose arrays now run close to saturation at the ff_hot pulse current.
- The low-range overshoot grew by about 30 to 40 mV. The feedback capacitor sits across both
  range cells of the overshoot inverter, so it most likely slows the low-range response as well.
  We have not separated the causes. At ff_hot it is 173.7 mV of 200.
- The figures above are for the schematic. The layout now carries the feedback capacitor and the
  resized devices, and the extracted core has not been simulated with them yet.
