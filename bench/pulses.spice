bilevel-ldo damper pulse currents through the high-range load step, 0.2 to 20 mA and back in 100 ns
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

* The circuit and starting values of the step_high testbench
.include high_step.spice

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
