bilevel-ldo regulation at no load, half load and full load
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param high_range=0 vdd=1.65 vref=1.0 vcore=1.2
.param full_ma={2 + 18*high_range}

vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k
vrange range_drive 0 {high_range*vcore}
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vfraction fraction 0 pwl(0 0 10u 0 12u 0.5 22u 0.5 24u 1)
escale load_ma 0 fraction 0 {full_ma}
xload vout 0 load_ma bench_load

* STARTING VALUES
.param range_at_start={high_range} supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}

.control
* A staircase of loads from the settled regulator, each level averaged over the end of its
* plateau. The load moves in 2 us ramps, which the damper does not answer, since only settled
* levels count here.
* The operating point comes from Newton, gmin or source stepping. The transient fallback is cut
* to 10 ns, which leaves the bias in its zero state, so a point that needs it fails the guard.
optran 1 1 1 1n 10n 0
save v(vout) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)
tran 10n 34u 0 100n
meas tran fb_start find v(xldo.fb) at=9.9u
meas tran vref_start find v(vref) at=9.9u
meas tran ready_start find v(xldo.xregulator.ready) at=9.9u
meas tran vin_start find v(vin) at=9.9u
let fb_error = abs(fb_start - vref_start)
if (fb_error < 5m) & (ready_start > vin_start - 0.2)
  meas tran vout_v avg v(vout) from=8u to=9.9u
  meas tran vout_v avg v(vout) from=20u to=21.9u
  meas tran vout_v avg v(vout) from=32u to=34u
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_start
end
.endc
.end
