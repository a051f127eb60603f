bilevel-ldo damper pulse currents through the high-range load step, 0.2 to 20 mA and back in 100 ns
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k
* Range follows vout as in the step_high testbench, from the settled output at the operating point.
brange range_drive 0 v = (time > 0 ? v(vout) : 1.2)*vcore/1.2
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vprofile profile 0 pwl(0 0.2 10u 0.2 10.1u 20 30u 20 30.1u 0.2 50u 0.2)
xload vout 0 profile bench_load

* STARTING VALUES
.param range_at_start=1 supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}

.control
optran 1 1 1 1n 10n 0
* Channel currents of the two pulse devices, read from the kit's PSP instances
save v(vout) v(profile) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)
save @n.xldo.xregulator.xcore.xdamper.xupulse.nsg13_hv_nmos[ids]
save @n.xldo.xregulator.xcore.xdamper.xopulse.nsg13_hv_pmos[ids]
tran 1n 50u 0 2n

meas tran fb_start find v(xldo.fb) at=9.9u
meas tran vref_start find v(vref) at=9.9u
meas tran ready_start find v(xldo.xregulator.ready) at=9.9u
meas tran vin_start find v(vin) at=9.9u
let fb_error = abs(fb_start - vref_start)
if (fb_error < 5m) & (ready_start > vin_start - 0.2)
  let undershoot_pulse = @n.xldo.xregulator.xcore.xdamper.xupulse.nsg13_hv_nmos[ids]
  let overshoot_pulse = @n.xldo.xregulator.xcore.xdamper.xopulse.nsg13_hv_pmos[ids]
  write pulses.raw v(vout) v(profile) undershoot_pulse overshoot_pulse
else
  echo operating point failed: fb is off the reference or the bias is not ready
  print fb_error ready_start
end
.endc
.end
