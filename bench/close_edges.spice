bilevel-ldo load bursts and drops of 200 and 500 ns between 100 ns edges, in either range
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param high_range=1 vdd=1.65 vref=1.0 vcore=1.2
.param light={high_range ? 0.2 : 0.02} heavy={high_range ? 20 : 2}

vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k
* Range comes from logic on the regulated domain, so its high level follows vout down a dip.
brange range_drive 0 v = {high_range}*(time > 0 ? v(vout) : 1.2)*{vcore}/1.2
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo

* LOAD PATTERNS
* Bursts of 200 and 500 ns from the light load, one plain rise, then drops of 200 and 500 ns
* from the heavy load, each 10 us after the last
vprofile profile 0 pwl(0 {light} 10u {light} 10.1u {heavy} 10.3u {heavy} 10.4u {light}
+ 20u {light} 20.1u {heavy} 20.6u {heavy} 20.7u {light}
+ 30u {light} 30.1u {heavy}
+ 40u {heavy} 40.1u {light} 40.3u {light} 40.4u {heavy}
+ 50u {heavy} 50.1u {light} 50.6u {light} 50.7u {heavy} 58u {heavy})
xload vout 0 profile bench_load

* STARTING VALUES
.param range_at_start={high_range} supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}

.control
* The record starts from the settled regulator.
* The operating point comes from Newton, gmin or source stepping. The transient fallback is cut
* to 10 ns, which leaves the bias in its zero state, so a point that needs it fails the guard.
optran 1 1 1 1n 10n 0
save v(vout) v(profile) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)
tran 1n 58u 0 20n

* The operating point is judged just before the first edge.
meas tran fb_start find v(xldo.fb) at=9.9u
meas tran vref_start find v(vref) at=9.9u
meas tran ready_start find v(xldo.xregulator.ready) at=9.9u
meas tran vin_start find v(vin) at=9.9u
let fb_error = abs(fb_start - vref_start)
if (fb_error < 5m) & (ready_start > vin_start - 0.2)
  write edges.raw v(vout) v(profile)
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_start
end
.endc
.end
