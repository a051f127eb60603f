bilevel-ldo range raised 5 us before a 20 mA burst and lowered 5 us after it
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

vsupply vin 0 pwl(0 0 20u {vdd})
vreference reference 0 {vref}
rreference reference vref 10k
vlogic range_logic 0 pwl(0 0 160u 0 160.001u 1 195.1u 1 195.101u 0 225u 0)
brange range_drive 0 v = v(vout)*vcore/1.2*v(range_logic)
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vprofile profile 0 pwl(0 0.2 165u 0.2 165.1u 20 190u 20 190.1u 0.2 225u 0.2)
* The load is released 100 us into the power-up, once the output is up at every corner,
* as the core domain's reset would release it.
vpowergood powergood 0 pwl(0 0 100u 0 100.1u 1)
bloadon load_on 0 v = v(profile)*v(powergood)
xload vout 0 load_on bench_load

.control
* The record starts with a power-up, a 20 us supply ramp and 150 us to settle, so the bias
* start-up and the soft-start end as they do on silicon.
save v(vout) v(profile) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)
tran 1n 225u 0 10n uic

* The operating point is judged just before the first edge.
meas tran fb_start find v(xldo.fb) at=159.9u
meas tran vref_start find v(vref) at=159.9u
meas tran ready_start find v(xldo.xregulator.ready) at=159.9u
meas tran vin_start find v(vin) at=159.9u
let fb_error = abs(fb_start - vref_start)
if (fb_error < 5m) & (ready_start > vin_start - 0.2)
  write burst.raw v(vout) v(profile)
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_start
end
.endc
.end
