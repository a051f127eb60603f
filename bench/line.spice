bilevel-ldo line transient, input 1.5 to 1.8 V and back in 10 us, 20 mA, high range
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

* The input follows the same profile at every corner, so vdd is not used here.
vsupply vin 0 pwl(0 1.5 10u 1.5 20u 1.8 40u 1.8 50u 1.5 70u 1.5)
vreference reference 0 {vref}
rreference reference vref 10k
* Range comes from logic on the regulated domain, so its high level follows vout down a dip.
erange range_drive 0 vout 0 {vcore/1.2}
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vload load_ma 0 20
xload vout 0 load_ma bench_load

* STARTING VALUES
* The input starts at 1.5 V at every corner.
.param range_at_start=1 supply_at_start=1.5
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)=0.4

.control
* The record starts from the settled regulator at 1.5 V. The transient fallback is cut to 10 ns,
* far too short to power the regulator up, so the guard below withholds the figures whenever
* Newton, gmin and source stepping all fail.
optran 1 1 1 1n 10n 0
save v(vout) v(vin) v(xldo.fb) v(vref) v(xldo.xregulator.ready)
tran 1n 70u 0 20n

* The operating point is judged just before the first edge.
meas tran fb_start find v(xldo.fb) at=9.9u
meas tran vref_start find v(vref) at=9.9u
meas tran ready_start find v(xldo.xregulator.ready) at=9.9u
meas tran vin_start find v(vin) at=9.9u
let fb_error = abs(fb_start - vref_start)
if (fb_error < 5m) & (ready_start > vin_start - 0.2)
  write line.raw v(vout) v(vin)
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_start
end
.endc
.end
