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

* Starting values near the regulated point for the operating-point solver
.nodeset v(vout)=1.2 v(xldo.gate)=1.25 v(xldo.fb)=1.0 v(xldo.xregulator.nbias)=0.61 v(xldo.xregulator.pbias)=0.91 v(xldo.xregulator.xcore.ref_soft)=1.0

.control
* The supply current is averaged over 10 us of the settled regulator. Where Newton, gmin and
* source stepping all fail, the operating point comes from a power-up inside optran, a 20 us
* ramp of every source and 120 us in all. A real power-up at 200 ns steps stopped on a
* time-step error at ss_cold in the high range.
optran 1 1 1 20n 120u 20u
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
