bilevel-ldo high-range load step, 0.2 to 20 mA and back in 100 ns
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

.include high_step.spice

.control
* The record starts from the settled regulator.
* The operating point comes from Newton, gmin or source stepping. The transient fallback is cut
* to 10 ns, which leaves the bias in its zero state, so a point that needs it fails the guard.
optran 1 1 1 1n 10n 0
save v(vout) v(profile) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)
tran 1n 50u 0 20n

* The operating point is judged just before the first edge.
meas tran fb_start find v(xldo.fb) at=9.9u
meas tran vref_start find v(vref) at=9.9u
meas tran ready_start find v(xldo.xregulator.ready) at=9.9u
meas tran vin_start find v(vin) at=9.9u
let fb_error = abs(fb_start - vref_start)
if (fb_error < 5m) & (ready_start > vin_start - 0.2)
  write step.raw v(vout) v(profile)
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_start
end
.endc
.end
