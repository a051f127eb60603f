* Starting values for the operating point, taken from the tt point of the schematic at no load.
* A node that rests near the input rail is given relative to vdd. Each bench sets range_at_start
* to 1 where it starts in the high range, and gives vout, fb and the pass gate itself.
* The range level shifter holds either state inside its hysteresis window, so its state is among
* the values. Newton and gmin stepping found no point at ss_cold from the rails' default of 0 V
* on the damper's limit and hold-off nodes, nor without the amplifier's inner nodes.

* BIAS
.nodeset v(xldo.xregulator.nbias)=0.61 v(xldo.xregulator.pbias)={vdd-0.74}
.nodeset v(xldo.xregulator.ready)={vdd} v(xldo.xregulator.xbias.above)={vdd-0.05}
.nodeset v(xldo.xregulator.xbias.absent)=0 v(xldo.xregulator.xbias.below)=0
.nodeset v(xldo.xregulator.xbias.copy)={vdd-0.78} v(xldo.xregulator.xbias.replica)=0.06
.nodeset v(xldo.xregulator.xbias.source)=0.07

* SOFT START AND GATE HOLD
.nodeset v(xldo.xregulator.xcore.ref_soft)={vref} v(xldo.xregulator.xcore.soft_mid)={vref}
.nodeset v(xldo.xregulator.xcore.ready_b)=0 v(xldo.xregulator.xcore.soft_low)=0
.nodeset v(xldo.xregulator.xcore.release)={vdd} v(xldo.xregulator.xcore.precharge)={vdd}

* RANGE LEVEL SHIFTER
.nodeset v(xldo.xregulator.xcore.range_b)={range_at_start ? 0 : vdd}
.nodeset v(xldo.xregulator.xcore.range_hv)={range_at_start ? vdd : 0}
.nodeset v(xldo.xregulator.xcore.hyst)={vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.low_range)={range_at_start ? 0 : vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.range_delayed)={range_at_start ? vdd : 0}

* BLEED
.nodeset v(xldo.xregulator.xcore.bleed)={range_at_start ? 0.66 : vdd-0.68}
.nodeset v(xldo.xregulator.xcore.bleed_leg)={range_at_start ? vdd-0.63 : vdd}
.nodeset v(xldo.xregulator.xcore.bleed_feed)={range_at_start ? 0.61 : 0}
.nodeset v(xldo.xregulator.xcore.bleed_bias)={range_at_start ? 0.61 : 0}
.nodeset v(xldo.xregulator.xcore.bleed_off)=0

* AMPLIFIER
.nodeset v(xldo.xregulator.xcore.xota.tail)={range_at_start ? 0.32 : 0.38}
.nodeset v(xldo.xregulator.xcore.xota.rangeleg)={range_at_start ? 0.32 : 0}
.nodeset v(xldo.xregulator.xcore.xota.d1)={range_at_start ? vdd-0.79 : vdd-0.66}
.nodeset v(xldo.xregulator.xcore.xota.d2)={range_at_start ? vdd-0.79 : vdd-0.66}
.nodeset v(xldo.xregulator.xcore.xota.turn)={range_at_start ? 0.68 : 0.57}
.nodeset v(xldo.xregulator.xcore.xota.excess)={range_at_start ? 0.06 : 0.04}
.nodeset v(xldo.xregulator.xcore.xota.lowgain)={range_at_start ? 0 : vdd}
.nodeset v(xldo.xregulator.xcore.xota.limit)=0 v(xldo.xregulator.xcore.xota.pullgate)={vdd}
.nodeset v(xldo.xregulator.xcore.xota.pullsource)={vdd}

* UNDERSHOOT PATH
.nodeset v(xldo.xregulator.xcore.xdamper.under_in)={vdd-0.69}
.nodeset v(xldo.xregulator.xcore.xdamper.under_out)={vdd-0.69}
.nodeset v(xldo.xregulator.xcore.xdamper.under_src1)={vdd} v(xldo.xregulator.xcore.xdamper.under_snk1)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_pull2)={range_at_start ? vdd-0.62 : vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.under_load2)={range_at_start ? vdd-0.82 : 0}
.nodeset v(xldo.xregulator.xcore.xdamper.under_gate)=0.41 v(xldo.xregulator.xcore.xdamper.under_rest)=0.41
.nodeset v(xldo.xregulator.xcore.xdamper.under_deg)=0 v(xldo.xregulator.xcore.xdamper.under_src)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_lim)=0 v(xldo.xregulator.xcore.xdamper.under_lim2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_lim3)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_busy)={vdd} v(xldo.xregulator.xcore.xdamper.under_enable)={vdd}

* OVERSHOOT PATH
.nodeset v(xldo.xregulator.xcore.xdamper.over_in)=0.64 v(xldo.xregulator.xcore.xdamper.over_out)=0.64
.nodeset v(xldo.xregulator.xcore.xdamper.over_lead)=0.64
.nodeset v(xldo.xregulator.xcore.xdamper_over_lead)=0.64
.nodeset v(xldo.xregulator.xcore.xdamper.over_snk1)=0 v(xldo.xregulator.xcore.xdamper.over_src1)={vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.over_pull2)={range_at_start ? 0.63 : 0}
.nodeset v(xldo.xregulator.xcore.xdamper.over_load2)={range_at_start ? vdd-0.66 : vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.over_gate)={vdd-0.36} v(xldo.xregulator.xcore.xdamper.over_rest)={vdd-0.36}
.nodeset v(xldo.xregulator.xcore.xdamper.over_src)={vdd} v(xldo.xregulator.xcore.xdamper.over_lim)={vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.over_unit)={vdd} v(xldo.xregulator.xcore.xdamper.over_lim2)={vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim3)={vdd}
.nodeset v(xldo.xregulator.xcore.xdamper.over_busy)=0 v(xldo.xregulator.xcore.xdamper.over_block)=0
