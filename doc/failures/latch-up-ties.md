# N+ diffusion beyond the latch-up distance

The kit's rule LU.b asks that every portion of N+ diffusion in the substrate lie within 20 um of a
substrate tie, and LU.a asks the same of P+ diffusion in an NWell and its well tie. The kit's
KLayout deck checks LU.b with `not_interacting` against the grown ties, so it flags only a
diffusion shape that lies wholly beyond 20 um. A long finger, or a merged array whose foot stands
on a tie row, passes DRC however far its other end reaches.

The drawn core of 4ee7c2b passed DRC with 2,833 um2 of N+ diffusion beyond 20 um, the worst
portion 79.1 um from a tie at the top of the undershoot limit array. These figures come from
`layout/latchup.py GDS ldo_core` at 1e1d06e on the GDS that 4ee7c2b builds. Growing the ties by
octagons, as the kit's deck does, gives 2,806 um2 and 73.5 um instead, since an octagon reaches
8 % farther along its diagonals. Other portions beyond 20 um were at the top of the amplifier's
pull-up fingers, in the high-range bleed and at the top of the undershoot inverter's load row.
No P+ diffusion lay beyond 20 um of a well tie.

We added substrate-tie columns beside every tall NMOS group: both sides of the bleed, east of
the amplifier's pull-up fingers, at both ends of the undershoot inverter row and between the
groups of the undershoot pulse path. The undershoot limit copies moved below the tie row onto a
second tie row on vss. `make latchup` now checks every portion of the built GDS before pytest and
signoff in `make test`. At 1e1d06e no portion is left beyond 20 um, the worst N+ lies 18.8 um
from a substrate tie (the lower limit copies) and the worst P+ 16.0 um from a well tie.
