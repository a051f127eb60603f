# Verilog-A model

model/bilevel_ldo.va describes the regulator by the equations of its loop and damper, with the
ports of bilevel_ldo (vin vss vref range vout). OpenVAF compiles it into
build/model/bilevel_ldo.osdi (`make model`, part of `make all`), and the models configuration
loads it through its [spice] osdi list. It uses no events.

## Equations

- Range is a tanh step at the level shifter's trip. The bias (ready) and the soft-start RC on
  the reference are first-order lags, and the supply current is a fixed quiescent current per
  range once ready.
- The error amplifier is a transconductance limited by a tanh at its tail current, with an
  output resistance about the gate voltage at which it was fitted, an input offset, and the gate
  pull-up as a tanh step of current once fb is above the balance. Each range has its own set.
  Soft clamps hold the gate between the rails, because the DC solver otherwise settles on a gate
  kilovolts below vss.
- Cc with its nulling resistor runs from the gate to vout.
- The pass device is an EKV-style square law, forward less reverse, smooth from weak inversion
  into the linear region, with Cgs to vin and Cgd to vout.
- The divider is its ratio and its total resistance. The high-range bleed follows range through
  a lag on its sink's gate and falls by e for every seventeenth of that gate's swing, as in weak
  inversion, so it starts about 3 us after range rises.
- Each damper path has a high-passed sense node, an inverter output that slews with the
  switching device's exponential onset up to its headroom and down to a floor, a second
  high-pass onto the pulse gate, and a pulse current that is a square law above a threshold,
  limited by a tanh. The overshoot inverter feeds 0.07 of its output back onto its sense node,
  as its 0.15 pF feedback capacitor does against the 2 pF sense capacitor.
- A conducting path charges a hold state within a few ns, which releases over 350 ns and holds
  the other path off. On the transistors only the overshoot pulse holds for that long; the
  undershoot pulse holds the overshoot path off until 50 to 80 ns after it ends, which the
  model does not follow.

The damper has one set of parameters, fitted in the high range. It has no range input.

## Fit

`python3 -m model.bench step` fits every parameter at its own corner from runs through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST at the ports of the sign-off cells, so it runs unchanged on
the schematic and on the extracted core. `python3 -m model.bench dc` makes the DC fits alone.

| Quantity | Block run | Fit |
|---|---|---|
| divider_ratio, divider_resistance | ldo_divider at 1.2 V, operating point | direct |
| pass_is, pass_vth, pass_n | ldo_pass, gate swept in 5 mV steps at vout = 1.2 V | grid search in log current from 1 uA to 40 mA, rms below 0.15 |
| cgs, cgd | ldo_pass, AC at 1 MHz at the light-load and full-load gate | mean of the two |
| gm, offset, limit, pull, pull_onset, pull_width, rout, each range | bias and core, gate held at the light-load and full-load gate, fb ramped at 1 mV/us through the balance | zero crossing, slope within 3 mV, held extremes, balance shift; rms below 0.2 of the source current |
| bleed | the same runs, current drawn from the held vout in the high range less the low range | direct, below 1 mA |
| cc | bias and core, high range, AC on vout at 10 kHz with the gate held | imaginary part |
| tau_sense, onset, slew, swing, threshold, beta, limit, each damper path | bias and core, high range, vout moved 150 mV at 10 and 3 mV/ns and on a 110 mV excursion that turns back within 190 ns; the undershoot path at the light-load gate, the overshoot path at the full-load gate of the falling edge, each with fb at its balance | Levenberg-Marquardt on a Python copy of the path equations after the Miller current is removed, rms below 0.12 of the peak current |

The damper records show each path only while it fires. Fitted freely, a path traded a slow onset
for a fast inverter, or its pulse device conducted from rest. Every damper parameter is therefore
fitted through a tanh map that keeps it inside the range the circuit allows:

| Parameter | Range | From |
|---|---|---|
| tau_sense | 10 ns to 1 us | C1 against the self-biased inverter input |
| onset | 20 to 120 mV per e-fold | a weak-inversion switching device seen through C1 |
| slew | 3 to 100 V/us | an inverter load of 4 to 15 uA into about 1 pF |
| swing | 0.3 to 0.9 V | inverter output headroom to the rail |
| threshold | 0.1 to 0.4 V | pulse gate resting about 0.2 V below threshold on its replica |
| beta | 1e-5 to 1e-2 A/V2 | pulse device and its source resistor |
| limit | 10 to 300 uA | the current limits of both ranges |

A damper record must start at rest, with less than 2 uA on the held gate before its ramp, or the
fit stops.

With the gate held, Newton and the stepping methods find no point for the core. The amplifier
decks therefore power up in their own transient in the chip's order (supply, reference and range
over 20 us, then vout and fb, then the held gate from vin down to its level) and sweep from
120 us on. A power-up twice as slow is tried when the first stops. The high-range core is powered up the
same way once at rest, and its node voltages seed Newton in the Miller and damper decks, which
fall back to a power-up inside optran. A damper deck that falls back runs no separate op, because
ngspice then starts the following transient from zero. Every deck checks its bias before a figure
is used, and the Miller and damper decks also check the gate current at rest.

## Fixed parameters

| Parameter | Value | Reason |
|---|---|---|
| rz | 1 kohm | the core's rppd in series with Cc |
| range_threshold, range_width | 0.6 V, 20 mV | the level shifter's trip |
| tau_soft | 10 us | the soft-start RC |
| tau_bias | 20 us | default, not derived |
| iq_low, iq_high | 15 uA, 47 uA | default; the quiescent rows are judged on the transistors |
| tau_bleed_on, tau_bleed_off | 1.75 us, 6 us | the sink's gate charged through 1 Mohm and discharged by 0.25 uA |
| bleed_depth | 17 | the sink's gate swing in weak-inversion slopes |
| pass_lambda | 0 | the pass curve is taken at one drain voltage, which can't show it |
| tau_out, tau_couple | 200 ns, 1 us | default, as in the fit's copy of the path |
| under_floor, over_floor | 0.8 V | default; unbounded, the inverter ran volts below rest and its recovery fired the pulse |
| over_feedback, under_feedback | 0.07, 0 | 0.15 pF against 2 pF on the overshoot inverter; the undershoot inverter has none |
| hold_attack, hold_release | 5 ns, 350 ns | the overshoot busy node recovers over about 300 to 400 ns |
| rail and onset softness, rail conductance | 20 to 30 mV, 1 mS | numerical corners only |

## Benches

| Bench | Prints | Row |
|---|---|---|
| model | the fit residuals, every fitted parameter, dip_10ns_model_mv and dip_10ns_transistor_mv, undershoot_model_mv, undershoot_transistor_mv and undershoot_error_mv, and for information the overshoot and rebound of both | model_agreement, at most 25 mV |
| model_dc | the DC parameters and vout_v at no load and full load in both ranges | model_output, 1.164 to 1.236 V |

The model bench runs the high-range step (0.2 to 20 mA in 100 ns at 10 us and back at 14 us,
with step_high's load, source impedances, range drive and time steps) on the model and on the
transistors. The undershoot is read within 600 ns of the rising edge, and the overshoot and
rebound after the falling edge, each from the level settled over 0.8 us before its edge. The dip
at 10 ns shows whether a disagreement starts before the damper trips or after.

The planted fault tests/faults/divider_four_units.patch leaves four divider units below fb, so
the ratio is 4/5 and the model fitted from it settles near 1.25 V, which model_output rejects
without a transistor step.

## Results

On the extracted core, from the model bench in CI (`signoff run signoff/bilevel_ldo.toml` inside
`.ci/run` on a fresh clone of 11d4c38), each corner fitting its own model:

| Corner | Dip at 10 ns, model / transistors | Undershoot, model / transistors | Error |
|---|---|---|---|
| tt | 86.5 / 86.3 mV | 130.0 / 143.5 mV | 13.5 mV |
| ss_cold | 76.2 / 79.5 mV | 109.2 / 123.0 mV | 13.7 mV |
| ff_hot | 97.8 / 94.8 mV | 193.7 / 206.9 mV | 13.2 mV |

The model's undershoot is the smaller at every corner while the dips at 10 ns agree within
3.4 mV, so the difference arises once the damper has tripped. The undershoot path's onset form
(design review, case 34) is not built yet.

The range-switch record (`make model-records` at f518fbe, doc/records/model.md) fits the model
at tt on the extracted core and compares it with the transistors on the 20 mA burst 5 us after
range rises: 135.3 against 150.6 mV of undershoot, 80.85 against 114.7 mV of overshoot and 180.5
against 55.4 mV of rebound. The model's overshoot path has no counterpart of the circuit's
release fix, so it still holds the pass device off after a release.
The model's range-switch phases at other burst levels are listed there, and no transistor run
covers them.
