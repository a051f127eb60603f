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
