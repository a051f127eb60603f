# A load edge soon after an opposite edge found the damper held off

The close_edges testbench applies bursts and drops of 200 and 500 ns between 100 ns edges, in the
high range between 0.2 and 20 mA and in the low range between 20 uA and 2 mA. Each pattern is
judged from the output settled before its first edge. With the hold-offs as they stood at 353d780,
the second edge of a pattern met a path that was still held off.

| close_edges, extracted core, tt | Undershoot | Overshoot |
|---|---|---|
| high range (drop of 200 ns, burst of 200 ns) | 617.9 mV | 439.1 mV |
| low range (drop of 200 ns) | 438.1 mV | 252.1 mV |

On the schematic the same runs gave 597 and 717 mV of high-range undershoot at ss_cold and ff_hot,
and 296 and 560 mV of high-range overshoot. vout fell to 0.58 V and rose to 1.64 V at tt.

## Cause

Each busy node was pulled by a copy of its pulse device against 50 nA into 14 fF, and each lock
gate was pulled back by a 1 uA load. On the schematic at tt the undershoot pulse falls below 1 uA
about 120 ns after a load rise, but under_busy then needs some 0.5 us to come back and the lock
gate another 150 ns, so the overshoot path stayed locked out until about 0.6 us. The undershoot
path was held off the same way after a release.

The two hold-offs are not needed equally. With the overshoot lock held on (the undershoot hold-off
removed), every step_high and step_low figure at the three corners stayed within 0.3 mV, because
the recovery after a load rise does not fire the overshoot path. With the undershoot lock held on,
step_high gave 10, 7 and 4 swings at tt, ss_cold and ff_hot. After a release the undershoot
inverter sits at its low rail while vout is high, and its 1 Mohm self-bias drives about 1 uA into
the 1 pF sense capacitor (about 1 mV/ns by estimate), so its reference follows vout up. On the way
back it fires at about 1.27 V at tt, above the level, and then pulses around that reference for
0.6 us.

## Fix

The undershoot hold-off now ends with the undershoot pulse. under_busy has no capacitor, its load
is 0.1 uA and the overshoot lock gate is driven by a CMOS inverter. It trips at 2.2, 1.5 and 3.3 uA
of pulse current (tt, ss_cold, ff_hot, DC sweeps of the damper block in scratch decks) and lets go
50 to 80 ns after the pulse has fallen below 4 uA in step_high on the schematic.

| close_edges, extracted core (signoff sim at 4f4a740) | tt | ss_cold | ff_hot |
|---|---|---|---|
| high-range overshoot, at most 200 mV | 116.4 mV | 106.2 mV | 167.6 mV |
| high-range undershoot, at most 250 mV | 617.8 mV | 594.1 mV | 707.6 mV |
| low-range undershoot, at most 150 mV | 438.4 mV | 185.9 mV | 359.0 mV |
| low-range overshoot (no row) | 139.5 mV | 128.4 mV | 162.9 mV |

With its time step held to 0.25 ns the tt run gives 618.0 and 116.1 mV, within 0.3 mV of the
testbench's own. The single-step figures on the extracted core move by about 1 mV, and at the
crossings the high-range swing count at ff_cold_high fell from 9 to 7 on the schematic.

## Undershoot side, still open

A load rise within about 0.6 us of a release is still not answered. Three attempts were made on
scratch copies of the damper, each run with signoff sim on the schematic at the three corners and,
for the second and third, at the five crossings. Figures are the close_edges undershoot in the high
range at tt / ss_cold / ff_hot, then in the low range.

| Attempt | High range | Low range | What stopped it |
|---|---|---|---|
| Fast-fall override: 0.5 pF from vout into a PMOS diode standing at 5 uA, mirrored against a range-switched threshold, which pulls over_busy down | 324 / 293 / 393 mV | 105 / 97 mV, stopped at ff_hot | it trips 15 to 20 ns into the edge, because the fall rate only builds up over the ramp |
| Level detector: fb, sped up by 1.2 pF from vout, against the soft-started reference in a 4:1 pair with a 20 uA tail, which pulls over_busy down once vout is about 90 mV below its level | 208 / 183 / 307 mV | 123 / 97 / 154 mV | ngspice stopped with timestep too small as the detector fired, in the low range at tt_bcs and ff_cold_high, and in range_burst at ff_cold_high |
| As the second, with the lock gate opening through 50 kohm | 253 / 261 / 324 mV | stopped at tt, 138 / 153 mV | step_high at ss_cold rose to 5 swings |

Even an ideal detector, a behavioural switch at 90 mV below the level, gave 201 / 191 / 287 mV in
the high range. At ff_hot the release leaves vout 77 mV low (the rebound) just as the load returns
in the 200 ns drop, and the single-step dip there is already 215 mV. Letting a 15 uA part of the
limit answer the rebound below 20 mV under the level brought the ideal figure at ff_hot to 247 mV.
Both rows stay in signoff/pending with these figures.
