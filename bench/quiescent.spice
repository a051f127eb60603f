bilevel-ldo quiescent current with no load, from the settled regulator
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param high_range=0 vdd=1.65 vref=1.0 vcore=1.2

vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k
vrange range_drive 0 {high_range*vcore}
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vload load_ma 0 0
xload vout 0 load_ma bench_load

* STARTING VALUES
.param range_at_start={high_range} supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}

.control
* The supply current is averaged over 10 us of the settled regulator.
* The operating point comes from Newton, gmin or source stepping. The transient fallback is cut
* to 10 ns, which leaves the bias in its zero state, so a point that needs it fails the guard.
optran 1 1 1 1n 10n 0
save i(vsupply) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)
tran 10n 20u 0 200n
meas tran supply_a avg i(vsupply) from=10u to=20u
meas tran fb_end find v(xldo.fb) at=20u
meas tran vref_end find v(vref) at=20u
meas tran ready_end find v(xldo.xregulator.ready) at=20u
meas tran vin_end find v(vin) at=20u
let fb_error = abs(fb_end - vref_end)
if (fb_error < 5m) & (ready_end > vin_end - 0.2)
  let iq_ua = -supply_a*1e6
  print iq_ua
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_end
end
.endc
.end
