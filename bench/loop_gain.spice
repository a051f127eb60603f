bilevel-ldo loop gain by Tian's method, broken at fb and at the pass gate
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param high_range=0 load_fraction=0 vdd=1.65 vref=1.0 vcore=1.2
.param full_ma={2 + 18*high_range}

vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k
vrange range_drive 0 {high_range*vcore}
rrange range_drive range 1k
* The wrapper gives the regulator the same hierarchy as in the other testbenches, so that they
* share their starting values.
.subckt bench_loop vin vss vref range vout fb_divider fb_amplifier gate_core gate_pass
xregulator vin vss vref range vout fb_divider fb_amplifier gate_core gate_pass bilevel_ldo_loop
.ends bench_loop
xldo vin 0 vref range vout driver_fb load_fb driver_gate load_gate bench_loop
vload load_ma 0 {load_fraction*full_ma}
xload vout 0 load_ma bench_load

* PROBES
* The divider drives fb and the core drives the pass gate. Each series source runs from the
* loop's load side to its driver side, and each current source injects into the load side.
* Their AC levels are set one at a time below.
vfb load_fb driver_fb dc 0 ac 0
ifb 0 load_fb dc 0 ac 0
vgate load_gate driver_gate dc 0 ac 0
igate 0 load_gate dc 0 ac 0

* OPERATING-POINT SENSE
* ngspice solves the operating point again inside every ac run. Each sense output is its
* node's DC level times a 1 V AC tick, so every run's own results carry the point it used.
vtick tick 0 dc 0 ac 1
bseenfb seen_fb 0 v = v(driver_fb)*v(tick)
bseenvref seen_vref 0 v = v(vref)*v(tick)
bseenready seen_ready 0 v = v(xldo.xregulator.ready)*v(tick)
bseenvin seen_vin 0 v = v(vin)*v(tick)

* STARTING VALUES
.param range_at_start={high_range} supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2
.nodeset v(driver_gate)={vdd-1.1} v(load_gate)={vdd-1.1}

.control
* Every ac run solves its own operating point, which its sense outputs carry to the guard.
* The operating point comes from Newton, gmin or source stepping. The transient fallback is cut
* to 10 ns, which leaves the bias in its zero state, so a point that needs it fails the guard.
optran 1 1 1 1n 10n 0
foreach side fb gate
  * each probe source, then the raw file of its run
  set runs = ( v{$side} {$side}_voltage i{$side} {$side}_current )
  foreach index 1 3
    let file = $index + 1
    alter @$runs[$index][acmag] = 1
    ac dec 20 1 1g
    alter @$runs[$index][acmag] = 0
    let fb_error = abs(real(v(seen_fb)[0]) - real(v(seen_vref)[0]))
    let ready_margin = real(v(seen_ready)[0]) - real(v(seen_vin)[0]) + 0.2
    let supply_seen = real(v(seen_vin)[0])
    if (fb_error < 5m) & (ready_margin > 0) & (supply_seen > 1)
      let driver = v(driver_{$side})
      let load = v(load_{$side})
      let probe = i(v{$side})
      write $runs[$&file].raw driver load probe
    else
      echo operating point failed in the $runs[$&file] run: fb is off the reference or the bias is not ready
      print fb_error ready_margin supply_seen
    end
  end
end
.endc
.end
