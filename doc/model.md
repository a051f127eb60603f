# Verilog-A model

model/bilevel_ldo.va describes the regulator by the equations of its loop and damper, with the
ports of bilevel_ldo (vin vss vref range vout). OpenVAF compiles it into
build/model/bilevel_ldo.osdi (`make model`, part of `make all`), and the models configuration
loads it through its [spice] osdi list. It uses no events, so cross, timer, transition, idtmod
and absdelay never appear.

## Structure

- The range pin selects the range through a tanh step at the level shifter's trip. The bias
  (ready) and the soft-start RC on the reference are first-order lags.
- The error amplifier is a transconductance limited by a tanh at its tail current, with an
  output resistance and an input offset, plus the gate pull-up as a tanh step of current once
  fb is above the balance. Each range has its own set.
- Cc and its nulling resistor run from the gate to vout. The amplifier's output is clamped
  softly at the rails, since the DC solver otherwise settles on a gate kilovolts below vss.
- The pass device is an EKV-style square law, forward less reverse, so it is smooth through
  weak inversion and into the linear region. Cgs goes to vin and Cgd to vout.
- The divider is its ratio and its total resistance, and the high-range bleed a constant
  current.
- Each damper path has three states. The sense node is the output's move (down for the
  undershoot path), high-passed. The inverter output slews with the switching device's
  exponential onset against its load and stops softly at its headroom. The pulse gate is that
  output coupled through a second high-pass. The pulse current is a square law above a
  threshold, limited by a tanh.
- A conducting path charges a hold state within a few ns, which releases over 350 ns and holds
  the other path off, as the damper's busy nodes do.

## Fitting

Both benches fit at their own corner, from runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at
the ports of the sign-off cells, so they run unchanged on the schematic and on the extracted
core. Every run and fit stays inside the bench's run folder.

| Quantity | Block run | Fit |
|---|---|---|
| divider ratio and resistance | ldo_divider at 1.2 V, operating point | direct |
| pass is, vth, n | ldo_pass, gate swept at vout = 1.2 V | grid search in log current, rms below 0.15 |
| cgs, cgd | ldo_pass, AC at 1 MHz, light and full load | mean of the two points |
| gm, offset, limit, pull-up, rout per range | bias and core, gate held at the light-load and full-load gate voltages, fb ramped at 1 mV/us through the balance | zero crossing, slope, extremes, balance shift; rms below 0.2 of the pull-up current |
| cc | bias and core, high range, AC on vout at 10 kHz with the gate held | imaginary part |
| damper paths | bias and core, high range, gate held, vout ramped by 150 mV at 10 and 3 mV/ns each way | Levenberg-Marquardt on a Python copy of the path equations, after the Miller current is removed, with the inverter swing below the supply; rms below 0.12 of the peak current |

Newton, gmin and source stepping find no point for the core with its gate held. The amplifier
decks therefore power up in their own transient, in the chip's order: supply, reference and range
over 20 us, then vout and fb, and the held gate last, from vin down to its first level once the
bias is ready. The sweep starts 120 us in, and a power-up twice as slow is tried when the first
stops. The high range is powered up the same way once at rest (gate at the light-load level, fb
at the balance), and every node voltage of that rest point is the starting value for Newton in
the Miller and damper decks. A power-up inside optran is their fallback. Each deck checks that
its bias is up, and the Miller and damper decks also check that the gate current at rest is
below 2 uA, before any figure is used.

The ramps saturate the pulse current, so a path can fit them equally well with an inverter that
swings several volts beyond its supply. Such a fit fired too late on the regulator's own step, so
the swing is bounded by the supply in the fit.

Parameters that are not fitted keep their defaults: the nulling resistor (1 kohm, as drawn), the
lags of the bias and the soft start, the quiescent current, the range trip, the inverter's
output and coupling time constants, the hold-off times and the soft corners. The damper is
fitted in the high range only, so the model's low-range steps are not yet held to the
transistors.

## Benches

| Bench | Prints | Row |
|---|---|---|
| model | every fitted parameter and fit residual, dip_10ns_model_mv, dip_10ns_transistor_mv, undershoot_model_mv, undershoot_transistor_mv, undershoot_error_mv | model_agreement (at most 25 mV) |
| model_dc | the DC parameters and vout_v at no load and full load in both ranges | model_output (1.164 to 1.236 V) |

The model bench runs the high-range step of step_high (0.2 to 20 mA in 100 ns, same load,
source impedances, range driven from vout and the same time steps) on the model and on the
transistors, and takes each undershoot from its own settled level. The dip at 10 ns shows
whether a disagreement starts before the damper trips or after.

The planted fault tests/faults/divider_four_units.patch leaves four divider units below fb.
The model fitted from it settles near 1.25 V, so model_output fails without a transistor step.

## Results

Schematic core, `signoff sim --corner C --samples 0 signoff/bilevel_ldo.toml model` and `model_dc` at
each corner.

| Corner | Dip at 10 ns, model / transistors | Undershoot, model / transistors | Error |
|---|---|---|---|
| tt | 86.6 / 87.0 mV | 145.3 / 156.5 mV | 11.2 mV |
| ss_cold | 76.6 / 80.2 mV | 124.9 / 143.7 mV | 18.8 mV |
| ff_hot | 98.1 / 95.4 mV | 196.3 / 213.5 mV | 17.3 mV |

The model's undershoot is the smaller at every corner. Before the swing was bounded the errors
were 10.7, 7.4 and 17.5 mV, with transistor undershoots of 156.9, 144.1 and 214.5 mV from the
damper as it was before the range-change hold switch.

| Corner | vout_v, low range, 0 / 2 mA | vout_v, high range, 0 / 20 mA |
|---|---|---|
| tt | 1.1987 / 1.1973 V | 1.2006 / 1.1993 V |
| ss_cold | 1.1935 / 1.1935 V | 1.2000 / 1.1984 V |
| ff_hot | 1.1987 / 1.1972 V | 1.2011 / 1.1998 V |

The ss_cold and ff_hot levels and the divider-fault figures were taken with the amplifier
decks' earlier power-up inside optran, which gave the tt levels within 0.4 mV of these. With the
divider fault the model settles at 1.2432 to 1.2500 V at ss_cold, so model_output fails there
(and at tt, 1.2389 to 1.2504 V).

The extracted core is fitted by `make model-extracted`, which writes its figures, the fitted
parameters and any failure to doc/records/model_extracted.md. Its errors are 6.6 mV at tt,
16.0 mV at ss_cold and 13.5 mV at ff_hot.
