# Pulse devices apart from their replicas

Each pulse device rests at a current mirrored from a diode-connected replica, and that rest
current sets the pass gate's margin. The drawn core placed the overshoot pulse device as one
120 um finger 40 um from its replica's eight 40 um fingers, with its lower part in a 6 um wide
well tongue, and the undershoot pulse device as one 40 um finger beside a replica of four 80 um
fingers 20 um away. Different finger widths, different well edges and the distance between them
all shift the mirror ratio under process gradients.

Each pulse device and its replica are now drawn as equal single-finger devices in one row, in
one well for the PMOS pair, with a shorted dummy at each end and a tie column beyond it. The
schematic splits xuref into eight 40 um fingers and xopulse into three, so total W and L are
unchanged. The undershoot row is D R R R R P R R R R D, with the pulse finger at the replica's
centroid. The overshoot row is D R R P R R P R R P R R D, whose three pulse fingers share the
centroid of the eight replica fingers. The overshoot hold-off device xobusy still stands on the
east pulse finger's gate poly, above the row. LVS drops the four new dummies, and the extracted
core carries them as devices with all four terminals on one rail.

The split is not free. The kit's models treat a 40 um replica finger differently from an 80 um
one, and the undershoot grows with the finger count of xuref alone (the rest point itself was not
probed), so the old drawing flattered the undershoot through the mismatched fingers. On the
schematic at ff_hot (`signoff sim signoff/bilevel_ldo.toml step_low --corner ff_hot` at 2ba20b4)
the low-range undershoot is 150.04 mV with xuref in eight fingers and 148.64 mV with the same
tree and four, just over the 150 mV limit. The high-range undershoot at ff_hot rises from
213.5 mV (CI run of 445cd02) to 216.7 mV on the schematic (step_high, same command and commit),
and on the extracted core from 206.07 mV (`signoff sim signoff/ldo_core.toml step_high --corner
ff_hot` at 4ee7c2b) to 209.36 mV (`signoff run signoff/ldo_core.toml` at 1e1d06e). The low-range
margin has to come back from the circuit, not from a mismatched replica.
