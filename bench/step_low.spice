bilevel-ldo low-range load step, 20 uA to 2 mA and back in 100 ns
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

vsupply vin 0 pwl(0 0 20u {vdd})
vreference reference 0 {vref}
rreference reference vref 10k
vrange range_drive 0 0
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vprofile profile 0 pwl(0 0.02 160u 0.02 160.1u 2 190u 2 190.1u 0.02 220u 0.02)
* The load is released 100 us into the power-up, once the output is up at every corner,
* as the core domain's reset would release it.
vpowergood powergood 0 pwl(0 0 100u 0 100.1u 1)
bloadon load_on 0 v = v(profile)*v(powergood)
xload vout 0 load_on bench_load

.control
* The record starts with a power-up, a 20 us supply ramp and 150 us to settle, so the bias
* start-up and the soft-start end as they do on silicon.
save v(vout) v(profile) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)
tran 1n 220u 0 10n uic

* The operating point is judged just before the first edge.
meas tran fb_start find v(xldo.fb) at=159.9u
meas tran vref_start find v(vref) at=159.9u
meas tran ready_start find v(xldo.xregulator.ready) at=159.9u
meas tran vin_start find v(vin) at=159.9u
let fb_error = abs(fb_start - vref_start)
if (fb_error < 5m) & (ready_start > vin_start - 0.2)
  write step.raw v(vout) v(profile)
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_start
end
.endc
.end
