# Redraw of the damper's release and hold-off devices

The 150 uA overshoot unit (15 fingers), the sense series resistor and the 50 nA busy loads (2/8 um)
did not fit the damper as it was drawn, so the overshoot arrays were reordered and the damper
region grew east by 35 um (core 495 to 530 um wide). Two slips were found on the way, each by the
check that covers it:

- LVS merged under_enable into vss. The undershoot block switch had moved east of the vss via
  stack at the overshoot hold-off, and the under_enable line on Metal4 crossed that stack's
  Metal4 pad. The vss stack now stands east of the switch.
- DRC flagged TM1.a (TopMetal1 at least 1.64 um wide) where the over_busy strap ended 0.7 um
  inside the smaller hold-off capacitor's top plate. The strap now ends flush with the plate.

The 150 uA unit is drawn as arrays of 8 and 7 fingers with a well-tie column between them, so
every portion of P+ diffusion stays within 20 um of a well tie (make latchup: worst 16.0 um).
