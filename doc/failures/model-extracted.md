# Model bench on the extracted core

The model bench fits every block at the ports of the sign-off cells, so the same decks run on
the schematic and on the extracted core, which then came from records/extracted.toml (the models
configuration with ldo_core's layout key). Two things stopped it on the extracted core. The held-gate decks found no operating point, or found it too slowly, and the
damper fit at ss_cold fired too late on the regulator's own step.

## Operating point of the held-gate decks

The decks used to find their point by Newton from a few starting values and fall back to a
power-up inside optran. On the extracted core at 6fe4f9d (`signoff sim --corner ss_cold
--samples 0 records/extracted.toml model`) the high-range amplifier deck stopped in that
power-up on "timestep too small" at nbias, and Newton in each damper deck converged on a second
point, with 9.1 uA on the held gate at rest, which the rest check rejected. The bench ran past
its 20 minutes.

We changed the decks, not the circuit:

- The amplifier decks power up in their own transient, in the chip's order (supply, reference
  and range, then vout and fb, then the held gate from vin down to its level), and a power-up
  twice as slow is tried when the first stops.
- The high-range core is powered up once at rest, and all of its node voltages seed Newton in
  the Miller and damper decks. A power-up inside optran is their fallback.
- The Miller deck checks the gate current at rest as the damper decks do, and a printed value
  that is missing or not a number fails the run.

The model_extracted record (`make model-extracted`, model code of 27e016c) then took 399 s at
tt, 530 s at ss_cold and 447 s at ff_hot.

## Damper fit at ss_cold

The damper ramps drive the pulse device into its limit, so they leave the inverter's swing
undetermined. With the decks mended, a fit on the code of 7a27a34 at ss_cold found a swing of
7.65 V, far beyond the supply, and the model's undershoot came out at 282.2 mV against 139.1 mV
on the transistors. A path with that swing fires late on the regulator's own dip.

The fit that runs now holds every damper parameter inside the range that the circuit allows,
through a tanh map, with the swing between 0.3 and 0.9 V. It fits a third record per path, an
excursion that turns back within 190 ns, and runs the overshoot path at the full-load gate. With
it the model_extracted record meets model_agreement (at most 25 mV) at every corner:

| Corner | Undershoot, model / transistors | Error |
|---|---|---|
| tt | 137.7 / 151.1 mV | 13.3 mV |
| ss_cold | 122.0 / 139.1 mV | 17.1 mV |
| ff_hot | 193.1 / 206.1 mV | 13.0 mV |

The same record shows the undershoot onset at its 120 mV bound at ss_cold and ff_hot, so those
two fits rest on the bound. A moderate-inversion form for the switching device is the open fix.

## Since then

The models configuration now gives ldo_core its layout, so CI fits the model on the extracted
core at every corner, and records/extracted.toml and the model_extracted record are gone. With
the regulator's operating point well posed, the held-gate Miller and damper decks solve their
point by Newton from the shared starting values with the 10 ns fallback of every testbench, and
their power-up variants are gone. The amplifier decks still power up in their own transient. At
ff_hot, the corner with least margin on the schematic, the model bench on the extracted core gave
model_agreement 14.0 mV (`signoff sim signoff/bilevel_ldo.toml model --corner ff_hot
--samples 0` at 705d985), where the schematic core at 75bfac8 gave 33.4 mV.

