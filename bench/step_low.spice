bilevel-ldo low-range load step, 20 uA to 2 mA and back in 100 ns
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k
vrange range_drive 0 0
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vprofile profile 0 pwl(0 0.02 10u 0.02 10.1u 2 30u 2 30.1u 0.02 50u 0.02)
xload vout 0 profile bench_load

* STARTING VALUES
.param range_at_start=0 supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}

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
