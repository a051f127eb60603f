# Start-up testbenches stopped on the time step

On the extracted core, two start-up testbenches stopped with "timestep too small" and gave no
figure:

- startup in the high range at ss_cold, at 22.8 us of the 20 us input ramp (20 ns steps), and at
  ff_hot_low at 4.7 us of the 1 us ramp, while the range level shifter switched;
- bias_startup at ff_cold_high and tt_wcs, near 110 us of its 200 us ramp (200 ns steps).

ngspice names the reference input as the troubled node in each case, but the step collapses
while a regenerative stage (the range level shifter, the bias's ready detector) switches with
only its extracted wiring on its nodes. We limited the step instead of changing the circuit:
startup now takes at most 10 ns and bias_startup at most 50 ns. With these limits both
testbenches gave their figures at those corners (`signoff sim`, extracted core): startup at
ss_cold in the high range 69.6 us, bias_startup 120.5 us at ff_cold_high and 135.0 us at
tt_wcs. A start-up run now takes about twice as long, about 6 minutes on the extracted core
with the machine loaded.
