bilevel-ldo supply rejection at 10 kHz, high range, 10 mA
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

vsupply vin 0 dc {vdd} ac 1
vreference reference 0 {vref}
rreference reference vref 10k
vrange range_drive 0 {vcore}
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vload load_ma 0 10
xload vout 0 load_ma bench_load

* OPERATING-POINT SENSE
* ngspice solves the operating point again inside the ac run. Each sense output is its node's
* DC level times a 1 V AC tick, so the run's own results carry the point it used.
vtick tick 0 dc 0 ac 1
bseenfb seen_fb 0 v = v(xldo.fb)*v(tick)
bseenvref seen_vref 0 v = v(vref)*v(tick)
bseenready seen_ready 0 v = v(xldo.xregulator.ready)*v(tick)
bseenvin seen_vin 0 v = v(vin)*v(tick)


* STARTING VALUES
.param range_at_start=1 supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}

.control
* The operating point comes from Newton, gmin or source stepping. The transient fallback is cut
* to 10 ns, which leaves the bias in its zero state, so a point that needs it fails the guard.
optran 1 1 1 1n 10n 0
ac dec 20 100 10meg
let fb_error = abs(real(v(seen_fb)[0]) - real(v(seen_vref)[0]))
let ready_margin = real(v(seen_ready)[0]) - real(v(seen_vin)[0]) + 0.2
let supply_seen = real(v(seen_vin)[0])
if (fb_error < 5m) & (ready_margin > 0) & (supply_seen > 1)
  meas ac supply_gain_db find vdb(vout) at=10k
  let psrr_db = -supply_gain_db
  print psrr_db
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_margin supply_seen
end
.endc
.end
