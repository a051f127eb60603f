# Operating point of the whole regulator

Every testbench except the two start-up ones starts from the settled regulator. ngspice finds
that point by Newton's method, gmin stepping or source stepping from the starting values in
bench/start.spice, and each testbench cuts the transient fallback to 10 ns
(`optran 1 1 1 1n 10n 0`). A point that needs the fallback leaves the bias in its zero state,
so the testbench's guard withholds the figure and the row fails. A longer fallback would power
the regulator up inside the operating point and pass the guard, so it would hide the failure.

## Cause

Before 7b1b3af the damper's idle high-range cells were switched on their source side. In the low
range the switched source of each inverter copy and the switched sink of each load copy were held
by leakage alone, and the n-well of the undershoot inverter's high-range device (xusw2) sat on one
of them, 0.59 V below vin at tt (bilevel-ldo architecture, Operating point). Newton, both gmin
methods and source stepping failed there, and the point came from a 120 us power-up. The range
shifter's hysteresis node in the high range, the amplifier's idle low-range gain node in the high
range and its pull-up diode, which carries only leakage in regulation, were weak in the same way
(design review, case 31).
The range level shifter has two stable states inside its 40 mV hysteresis window, so its state
must be among the starting values.

## Fix

In the circuit at a8d5f54 each of those nodes has a path to a rail:

- The damper's enable switches sit between the shared inverter output and each high-range cell's
  drains, so an idle cell's own nodes rest on a rail through its own device, and xusw2's well is
  on vin.
- The hysteresis switch sits on the drain side, the idle gain device is shorted to the limit node
  in the high range, and keepers of about 25 nA hold the pull-up diode and the bleed node.
- The bleed's filter is fed from its own bias leg, switched by the range.

The testbenches share bench/start.spice:

- It holds the range shifter's state from range_at_start, and every node near the input rail
  follows supply_at_start, which the line testbench sets to 1.5 V and every other one to vdd.
- Its values lie between the tt and ss_cold points of the schematic, and each testbench starts
  vout at 1.2 V and the pass gate 1.1 V below the input. fb is not given.
- The extracted core is one flat subcircuit, so each node inside the amplifier and the damper is
  given in both forms (xota.tail and xota_tail), one node a line, with a plain number for each
  supply (1.5, 1.65 and 1.8 V). A missing node is skipped by ngspice only in that form.

## Attempts

Each set below was run as `signoff sim signoff/bilevel_ldo.toml BENCH --corner tt,ss_cold,ff_hot
--schematic --samples 0` for the ten testbenches that start settled (60 runs), or as the same
operating point alone from those decks where marked.

| Starting values | Runs without the fallback |
|---|---|
| a8d5f54: values from the tt point, gate 0.45 to 0.55 V below vin, fb at 1.0 V | 38 of 60. All 20 at ss_cold fell back (every method failed), and so did loop_gain (tt, low range, full load) and line (tt). line at ff_hot stopped in its transient |
| Values from the ss_cold point, all nodes (operating point alone, regulation at ss_cold, low range) | Newton |
| The a8d5f54 values with nbias, pbias, the gate and both pulse gates from the ss_cold point (operating point alone, as above) | Newton. With the bias or the pulse gates left at their tt values it fell back |
| Inner nodes of the amplifier and damper at their 1.65 V values at every supply (operating point alone) | 37 of 57, all 20 failures at ss_cold or in loop_gain |
| Values between tt and ss_cold, gate 0.75 V below vin, fb at 1.0 V (operating point alone, 48 points without accuracy, step_low and quiescent) | 47 of 48 |
| As above with the gate 1.0 V below vin, and the inner nodes written out for each supply | 57 of 57, 3 of them by gmin stepping. In loop_gain a gate 0.8 or 0.9 V below vin sent one point each to the fallback, and which points needed gmin stepping moved with every 0.1 V of gate |
| As above with fb left free and the gate 1.1 V below vin (75bfac8) | 60 of 60, all by Newton. With the gate 1.0 or 1.2 V below vin all 57 operating points converged by Newton, and 0.8 V below vin left loop_gain at ss_cold, high range, full load to the fallback |

With the pass gate started above its true level the pass device starves the output under the
starting vout, and at ss_cold every method then failed. From a gate well below its level Newton
converged from 0.86 V up to 1.03 V at ss_cold (regulation, low range, every other node at its
ss_cold value, true gate 0.94 V), and fell back from 1.05 V. With fb started as well as vout and
the gate, 3 of the 57 operating points needed gmin stepping, and with fb in place of vout 12 of
33 fell back.

A single .nodeset on a node that does not exist is skipped only when its value is a plain number.
With a parameter expression (`{vdd-0.69}`) ngspice substitutes a padded number, skips only the
first token after the node, reads the number as the next node name and stops with ".nodeset
syntax error" (ngspice 45). Both name forms of every inner node therefore carry plain numbers.

## Convergence measured

The runs below are on the schematic at 75bfac8, one ngspice thread a run and two runs at a time:
`signoff sim signoff/bilevel_ldo.toml BENCH --corner tt,ss_cold,ff_hot --schematic --samples 0`
for the corners, `--corner tt` with the rows' own samples for step_high, step_low and quiescent,
and the accuracy rows' own corners and 30 samples for accuracy. Every run found its point by
Newton, with no gmin or source stepping and no fallback, and every guard passed. The times are
ngspice's wall time per run.

| Testbench | Points | Runs | Time per run |
|---|---|---|---|
| regulation | 3 corners, both ranges | 6 | 1.0 to 1.4 s |
| accuracy | 3 corners, both ranges, vdd 1.5 and 1.8 V, 30 samples | 360 | 1.3 s mean, 2.3 s at most |
| step_high | 3 corners, 10 samples at tt | 13 | 4.5 to 6.0 s |
| step_low | 3 corners, 10 samples at tt | 13 | 4.0 to 4.9 s |
| loop_gain | 3 corners, both ranges, 4 loads | 24 | 0.7 to 0.8 s |
| quiescent | 3 corners, both ranges, 10 samples at tt | 16 | 0.5 to 0.9 s |
| psrr | 3 corners | 3 | 0.4 to 0.5 s |
| range_switch | 3 corners, 0 and 2 mA | 6 | 4.4 to 5.0 s |
| range_burst | 3 corners | 3 | 6.3 to 6.9 s |
| line | 3 corners | 3 | 5.4 to 6.3 s |
| bias_startup | 3 corners | 3 | 4.2 to 5.6 s |
| startup | 3 corners, both ranges | 6 | 27 to 33 s in the low range |

Each loop_gain point runs six ac analyses, and each of them solved its own point by Newton.
startup and bias_startup start from zero on purpose. Every source is 0 V at the first time point,
and Newton finds that point with no starting values. startup in the high range stops on
"timestep too small" in the transient at ss_cold (31.2 us) and ff_hot (3.1 us), while the range
level shifter switches during the bias start, so startup_time and startup_peak have no figure
there. That is a transient failure of the circuit, not of the operating point, and it is left
open.

## Earlier attempts on the extracted core

At 3360fd9 the models configuration with ldo_core's layout key took 2102 s for its rows in CI,
because about half of the accuracy runs at tt and ss_cold fell back to a 20 ns power-up inside
`optran` (42 to 85 s each on the extracted core). Three attempts were recorded then, each with
`signoff sim` on the accuracy testbench with the layout key set:

1. Eleven starting values (vout, fb, gate, nbias, pbias, ready, ref_soft and the gate and
   replica node of each pulse device) converged by Newton at ss_cold and ff_hot but not at tt.
2. A power-up with 200 ns steps on a 100 us ramp stopped on "timestep too small" in 4 of the
   120 tt runs.
3. A repeat at 20 ns after such a stop gave a figure, but signoff counts the first attempt's
   ngspice error against the run, so 9 of the 120 runs gave no value.

Those runs used the circuit before the fixes above and tt starting values. The accuracy testbench
on the extracted core has not been rerun with the present starting values.
