# Overshoot pulse held the pass device off after a release

On the high-range release (step_high, 20 to 0.2 mA in 100 ns) vout peaked, came back through its
level and then fell well below it. The overshoot pulse lifted the pass gate 0.15 to 0.17 V past
the level that carries the new load, so the pass device was off while the load and the divider
drained the output. The undershoot path could not catch the dip, because its hold-off keeps it off
for about 0.5 us after the overshoot pulse. At ss_cold vout fell to 1.052 V (146 mV below its level).

## Cause

In the high range two 50 uA units fed the pulse device directly. The pulse current follows the
sense output, so it was largest at the peak of vout, after the ramp had ended, and it kept flowing
until vout had returned to within about 20 mV of its level. By then the gate had moved past its
new level.

## Fix

- The larger high-range unit (now 150 uA) feeds the pulse through the pass-device replica, like
  the low-range unit. Its current fades as the pass device turns off, so the pulse ends near the
  gate's new level. The 50 uA unit still drives the pulse directly for the early part of the ramp.
- A 20 kohm resistor in series with the overshoot sense's 0.15 pF feedback capacitor adds a zero
  near the 50 MHz fast loop. Without it the first swing at the start of the ramp took a second
  cycle above 10 mV at tt (6 swings against at most 4).

## Attempts

Every run is step_high on the schematic from a8d5f54 with the change in the first column, made by
`signoff sim signoff/bilevel_ldo.toml step_high --corner CORNER --schematic --samples 0`. The
bench's starting values find no operating point at ss_cold on a8d5f54, so each ss_cold figure
comes from the same deck rerun with every node set to the point of a 120 us power-up, which
Newton then converged from. Figures are tt / ss_cold / ff_hot.

| Change | Overshoot (mV) | Rebound (mV) | Swings |
|---|---|---|---|
| none (a8d5f54) | 110.9 / 100.1 / 169.1 | 119.6 / 146.0 / 104.2 | 4 / 5 / 4 |
| sense feedback resistor 0.5 Mohm | 128.4 / 110.4 / 196.8 | 74.9 / 106.4 / 64.7 | 4 / 5 / 2 |
| sense feedback resistor 0.7 Mohm | 118.5 / 104.5 / 181.2 | 98.9 / 127.7 / 83.6 | 4 / 5 / 2 |
| feedback capacitor 0.1 pF | 103.1 / 80.4 / 157.3 | 130.7 / 118.4 / 103.7 | 8 / 8 / 4 |
| both high-range units through the replica | 170.4 / 158.2 / 215.7 | 41.8 / 36.9 / 50.5 | 4 / 5 / 4 |
| one 50 uA unit through the replica | 124.2 / 114.7 / 181.9 | 67.6 / 65.6 / 80.7 | 4 / 5 / 4 |
| as above, direct unit 75 uA | 115.6 / 105.4 / 174.3 | 91.3 / 101.0 / 90.1 | 4 / 5 / 4 |
| direct 50 uA, 100 uA through the replica | 121.1 / 112.2 / 178.1 | 64.3 / 63.3 / 79.4 | 4 / 5 / 4 |
| direct 50 uA, 150 uA through the replica | 119.3 / 111.0 / 176.1 | 62.7 / 62.2 / 78.7 | 4 / 5 / 4 |
| as above, with the 1 uA hold-offs | 118.9 / 110.3 / 175.9 | 62.6 / 62.5 / 78.9 | 6 / 4 / 4 |
| as above, feedback capacitor 0.2 pF | 134.6 / 120.5 / 187.5 | 77.6 / 60.4 / 78.3 | 4 / 4 / 2 |
| as above, feedback capacitor 0.175 pF | 127.8 / 115.5 / 182.1 | 67.8 / 61.5 / 78.7 | 4 / 4 / 4 |
| 0.2 pF, pulse device 160 um | 132.6 / 118.7 / 179.2 | 79.7 / 64.4 / 81.0 | 4 / 4 / 4 |
| 0.2 pF, direct unit 60 uA | 131.6 / 116.7 / 184.7 | 86.0 / 74.8 / 82.6 | 4 / 4 / 2 |
| 0.15 pF with 40 kohm in series | 117.3 / 104.1 / 174.7 | 49.7 / 42.4 / 75.0 | 4 / 4 / 2 |
| 0.15 pF with 20 kohm in series (kept) | 117.9 / 104.8 / 175.3 | 55.5 / 50.3 / 76.8 | 4 / 2 / 2 |

A shorter sense time constant ended the pulse sooner but cost overshoot at ff_hot, where the pulse
is limited by its gate drive. Less sense gain damped the first swing and cost the same overshoot.
The five swings at ss_cold were on the rising load edge, and the 1 uA hold-offs removed them (see
damper-hold-off.md).
