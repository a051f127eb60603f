# Model bench on the extracted core

The model bench fits every block at the ports of the sign-off cells, so the same decks run on
the schematic and on the extracted core (records/extracted.toml). Two things stopped it on the
extracted core: the held-gate decks found no operating point, or found it too slowly, and the
damper fit at ss_cold fired too late on the regulator's step.

## Operating point of the held-gate decks

The decks used to find their point by Newton from a few starting values and fell back to a
power-up inside optran (20 us ramp of every source, 20 ns steps, 120 us), then to a slower one.
On the extracted core of commit 6fe4f9d (`signoff sim --corner C --samples 0
records/extracted.toml model`) we saw:

- tt: every deck found its point, the low range by the first optran power-up. The stop reported
  for the low range at tt ("timestep too small" at nbias by either power-up) was met on the
  layout before the range-change hold switch and did not recur on this one.
- ss_cold: the high-range amplifier deck stopped after 3.6 min in the first optran power-up on
  "timestep too small" at nbias_high, and the slower one passed after 5.3 min. Newton in each
  damper deck converged on a second point (nbias 0.679 V against 0.682 V, gate current at rest
  9.1 uA with fb at the balance), which the rest check rejected, and each deck then spent
  another 1.5 min in optran. The bench ran past its 20 minutes.

The same high-range deck at ss_cold, powered up in its own transient instead of inside optran,
passed in 64 s for the power-up and the whole sweep together. It passed both with every source
ramped together, as optran does, and with the sources ramped in the chip's order (supply,
reference and range, then vout and fb, then the held gate from vin down to its level). Its
balance agreed with the slow optran run within 0.1 mV and its current limits within 0.1 %. The
stop therefore lies in optran's power-up and not in the circuit's start-up.

We changed the decks, not the circuit:

- The amplifier decks power up in their own transient, in the chip's order, with a power-up
  twice as slow as the fallback.
- The high-range core is powered up once at rest, and its full set of node voltages seeds
  Newton in the Miller and damper decks. The Miller deck now checks the gate current at rest as
  the damper decks do.
- A printed value that is missing or not a number fails the run.

The bench at ss_cold then took 6 min in place of more than 20, and tt 4.1 min in place of 5.2,
with the same tt figures (undershoot error 5.98 mV).

## Damper fit at ss_cold

With its point found, the first run at ss_cold (extracted core) gave a model undershoot of
282.2 mV against 139.1 mV on the transistors, an error of 143.1 mV against 25 mV. The dips at
10 ns agreed (76.6 and 80.0 mV), and the tt damper in the ss_cold model gave 124.8 mV, so the
undershoot path's fit was at fault. It fitted its two ramps within 0.015 of the peak current
with an inverter swing of 7.65 V and a pulse threshold of 1.11 V. The ramps drive the pulse into
its limit, so they leave the swing undetermined, and a path with that swing fires late on the
regulator's own dip.

Three attempts, each a refit of the same block runs at tt and ss_cold with the model's step run
again (transistor undershoot 151.1 mV at tt and 139.1 mV at ss_cold, from those runs):

| Attempt | tt error | ss_cold error |
|---|---|---|
| fit as before | 6.0 mV | 143.1 mV |
| a third record per path, vout down 150 mV at 10 mV/ns, held 25 ns, then back at 1 mV/ns | 21.8 mV | 21.1 mV |
| a third record per path, down at 10 mV/ns and straight back at 3 mV/ns | 13.8 mV | 211.6 mV (swing 9.98 V) |
| the swing fitted below the supply, in logistic form, on the two ramps | 6.6 mV | 16.0 mV |

The third attempt is kept. The inverter's output can't swing beyond its supply, and the fits at
both corners stay within 0.018 and 0.029 of the peak current. The record written by
`make model-extracted` holds the figures at every corner.
