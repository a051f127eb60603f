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
- The divider is its ratio and its total resistance. The high-range bleed follows the range
  through its sink's gate, a lag of 1.75 us on (1 Mohm) and 6 us off (0.25 uA), and the sink's
  current falls by e for every seventeenth of that gate's swing, as in weak inversion. The bleed
  therefore starts about 3 us after range rises and has faded about 1 us after range falls, as on
  the transistors. A bleed switched in 1 ns was a 60 uA step that the transistors never see.
- Each damper path has three states. The sense node is the output's move (down for the
  undershoot path), high-passed. The inverter output slews with the switching device's
  exponential onset against its load and stops softly at its headroom. When the output moves
  the other way, the load pulls the inverter output down to a floor 0.8 V below rest and no
  further. The pulse gate is that output coupled through a second high-pass. The pulse current
  is a square law above a threshold, limited by a tanh.
- The overshoot inverter has its feedback capacitor, so 0.07 of its output move is fed back onto
  its sense node. It then works as a charge amplifier and its pulse ends as vout turns.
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
| damper paths | bias and core, high range, vout ramped by 150 mV at 10 and 3 mV/ns, and a 110 mV excursion that turns back within 190 ns, each way; the undershoot path with the gate held at the light-load voltage, the overshoot path at the full-load voltage of the falling edge, each with fb at its own balance | Levenberg-Marquardt on a Python copy of the path equations, after the Miller current is removed, every parameter inside its bound below; rms below 0.12 of the peak current |

The damper's block runs show each path only while it fires. Fitted freely, the undershoot path
traded a slow onset (0.26 V per e-fold) for an inverter slewing at 590 V/us, and the overshoot
path's threshold fell to 9 mV, so its pulse device conducted from rest. That 0.1 uA into the gate
held the low-range output 10 mV low at tt, and the unbounded inverter kept both paths firing each
other at no load in the high range. Each damper parameter is therefore held inside the range that
the circuit allows:

| Parameter | Bound | From |
|---|---|---|
| tau_sense | 10 ns to 1 us | C1 against the self-biased inverter input |
| onset | 0.02 to 0.12 V per e-fold | a weak-inversion switching device seen through C1 |
| slew | 3 to 100 V/us | an inverter load of 4 to 15 uA into about 1 pF |
| swing | 0.3 to 0.9 V | inverter output headroom to the rail |
| threshold | 0.1 to 0.4 V | pulse gate resting about 0.2 V below threshold on its replica |
| beta | 1e-5 to 1e-2 A/V2 | pulse device and its source resistor |
| limit | 10 to 300 uA | the current limits of both ranges |

Every damper record must start at rest, with less than 2 uA on the held gate before its ramp.
Where the operating point needs the power-up inside optran, the deck runs no separate op,
because ngspice then starts the following transient from zero instead of from that point.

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
lags of the bias, the soft start and the bleed, the quiescent current, the range trip, the
inverter's output and coupling time constants, its floor (0.8 V), the overshoot inverter's
feedback share (0.07, 0.15 pF against 2 pF), the hold-off times and the soft corners. The damper is
fitted in the high range only, so the model's low-range steps are not yet held to the
transistors.

## Benches

| Bench | Prints | Row |
|---|---|---|
| model | every fitted parameter and fit residual, dip_10ns_model_mv, dip_10ns_transistor_mv, undershoot_model_mv, undershoot_transistor_mv, undershoot_error_mv; overshoot_model_mv, overshoot_transistor_mv, overshoot_error_mv, rebound_model_mv and rebound_transistor_mv for information | model_agreement (at most 25 mV) |
| model_dc | the DC parameters and vout_v at no load and full load in both ranges | model_output (1.164 to 1.236 V) |

The model bench runs the high-range step of step_high (0.2 to 20 mA in 100 ns and back after
4 us, same load, source impedances, range driven from vout and the same time steps) on the model
and on the transistors. Each figure is taken from the level settled before its own edge. The
undershoot is read within 600 ns of the rising edge, as before the falling edge was added, and
the overshoot and the rebound below the settled level after the falling edge. The dip at 10 ns
shows whether a disagreement starts before the damper trips or after.

The planted fault tests/faults/divider_four_units.patch leaves four divider units below fb.
The model fitted from it settles near 1.25 V, so model_output fails without a transistor step.

## Results

Schematic core. The tt figures come from the fit that `make model-records` runs at 5cbdf41
(`signoff sim -j 1 --corner tt --samples 0 signoff/bilevel_ldo.toml model`), and those at ss_cold
and ff_hot from the same command at fdf38cc, whose model differs only in the bleed, which these
runs hold on throughout. The DC figures come from model_dc at da1b7b2. Each row pairs the model
fitted at its corner with the transistors of the same run.

| Corner | Dip at 10 ns, model / transistors | Undershoot, model / transistors | Error |
|---|---|---|---|
| tt | 86.7 / 87.0 mV | 140.5 / 156.5 mV | 16.0 mV |
| ss_cold | 76.6 / 80.2 mV | 123.9 / 143.7 mV | 19.8 mV |
| ff_hot | 98.1 / 95.4 mV | 196.4 / 213.5 mV | 17.1 mV |

| Corner | Overshoot, model / transistors | Error | Rebound, model / transistors |
|---|---|---|---|
| tt | 92.9 / 115.8 mV | 23.0 mV | 178.1 / 141.1 mV |
| ss_cold | 80.0 / 104.9 mV | 24.9 mV | 192.7 / 164.5 mV |
| ff_hot | 142.9 / 174.1 mV | 31.2 mV | 77.9 / 106.1 mV |

| Corner | vout_v, low range, 0 / 2 mA | vout_v, high range, 0 / 20 mA |
|---|---|---|
| tt | 1.1987 / 1.1973 V | 1.2006 / 1.1993 V |
| ss_cold | 1.1935 / 1.1935 V | 1.2000 / 1.1984 V |
| ff_hot | 1.1987 / 1.1972 V | 1.2011 / 1.1998 V |

The ss_cold and ff_hot levels and the divider-fault figures were taken with the amplifier
decks' earlier power-up inside optran, which gave the tt levels within 0.4 mV of these. With the
divider fault the model settles at 1.2432 to 1.2500 V at ss_cold, so model_output fails there
(and at tt, 1.2389 to 1.2504 V).

The model's undershoot is the smaller at every corner, by 16 to 20 mV. It agrees at 10 ns, so the
difference arises once the damper has tripped. On the falling edge the model's overshoot is 23 to
31 mV smaller. Its overshoot pulse still ends 20 to 30 ns after the transistors' at tt, so the
pass gate rises further (1.39 V against 1.26 V) and the rebound is deeper. At ff_hot the order is
reversed.

The extracted core is fitted by `make model-extracted`, which writes its figures, the fitted
parameters and any failure to doc/records/model_extracted.md. There the block runs power up in
their own transient, in the chip's order, and the Miller and damper decks start Newton from the
node voltages of a powered-up rest deck, because optran's power-up stops on "timestep too small"
at nbias on the extracted core (high range, ss_cold).
