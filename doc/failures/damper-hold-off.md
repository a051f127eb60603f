# Hold-offs tripped late, and both pulses could conduct at once

Each damper path blocks the other through a busy node. A small copy of the pulse device pulls the
busy node from its rest rail against a load current, and a MIM capacitor sets how long the node
takes to come back. With a 0.25 uA load, the busy node moved only once the pulse device carried
several microamps, so the other path could still fire while a pulse was starting.

We swept each pulse gate at DC on the damper block (its bias from ldo_bias, vout at 1.2 V, the pass
gate at VIN - 0.6 V, high range) and read the pulse current at which the other path's enable
crossed VIN/2. These sweeps were scratch decks outside the project files, made from the block's
netlist at a8d5f54 and after the fix.

| Hold-off | Before, tt / ss_cold / ff_hot | After, tt / ss_cold / ff_hot |
|---|---|---|
| undershoot pulse blocks the overshoot pulse | 5.57 / 4.07 / 7.63 uA | 0.96 / 0.73 / 1.34 uA |
| overshoot pulse blocks the undershoot pulse | 3.41 / 2.79 / 4.31 uA | 0.94 / 0.76 / 1.21 uA |

## Fix

Both loads became 50 nA (a 2/8 um device on the bias rail) and both capacitors 14 fF, so the
recovery slope is the same as with 0.25 uA into 70 fF. The busy copies keep their sizes, since a
larger undershoot copy loads the pulse gate and costs undershoot_low at ff_hot. In step_high at tt
the undershoot hold-off then lasted 572 ns from the load rise (422 ns before) and the overshoot
hold-off 580 ns from the release (523 ns before), because the busy node now follows the pulse's
tail down to about 1 uA.

The swing count moved as well. At ss_cold the rising load edge of step_high gave 5 swings, the
last two reversals of 10 and 17 mV at the end of the ramp. With both hold-offs changed it gives 1
swing, and with the overshoot hold-off changed alone still 5, so the undershoot hold-off's change
removes them. We have not traced which part of its timing does it.

The undershoot hold-off has since lost its capacitor and runs on 0.1 uA. By the same DC sweep it
trips at 2.2 / 1.5 / 3.3 uA (tt / ss_cold / ff_hot), and in step_high it lets go 50 to 80 ns after
its pulse has fallen below 4 uA. A release shortly after a load rise was not answered
while it lasted 0.5 us (damper-close-edges.md). The overshoot hold-off is as described above.
