* Starting values for the operating point at no load, set between the tt and ss_cold points of
* the schematic because ss_cold needs them closest. A node near the input rail follows
* supply_at_start, which each bench sets beside range_at_start. The range level shifter holds
* either state inside its hysteresis window, so its state is among the values.

* Each bench also starts vout at 1.2 V and the pass gate 1.1 V below the input, with the pass
* device well on at every corner and load. A gate started above its level starves the output,
* and at ss_cold Newton, gmin and source stepping then all failed. fb is left to the divider,
* since with fb started as well three of the operating points needed gmin stepping.

* BIAS
.nodeset v(xldo.xregulator.nbias)=0.65
.nodeset v(xldo.xregulator.pbias)={supply_at_start-0.78}
.nodeset v(xldo.xregulator.ready)={supply_at_start}
.nodeset v(xldo.xregulator.xbias.above)={supply_at_start-0.04}
.nodeset v(xldo.xregulator.xbias.absent)=0
.nodeset v(xldo.xregulator.xbias.below)=0
.nodeset v(xldo.xregulator.xbias.copy)={supply_at_start-0.82}
.nodeset v(xldo.xregulator.xbias.replica)=0.05
.nodeset v(xldo.xregulator.xbias.source)=0.06

* SOFT START AND GATE HOLD
.nodeset v(xldo.xregulator.xcore.ref_soft)={vref}
.nodeset v(xldo.xregulator.xcore.ready_b)=0
.nodeset v(xldo.xregulator.xcore.soft_low)=0
.nodeset v(xldo.xregulator.xcore.release)={supply_at_start}
.nodeset v(xldo.xregulator.xcore.precharge)={supply_at_start}

* RANGE LEVEL SHIFTER
.nodeset v(xldo.xregulator.xcore.range_b)={range_at_start ? 0 : supply_at_start}
.nodeset v(xldo.xregulator.xcore.range_hv)={range_at_start ? supply_at_start : 0}
.nodeset v(xldo.xregulator.xcore.hyst)={supply_at_start}

* BLEED
.nodeset v(xldo.xregulator.xcore.bleed)={range_at_start ? supply_at_start-0.99 : supply_at_start-0.71}
.nodeset v(xldo.xregulator.xcore.bleed_leg)={range_at_start ? 1.03 : supply_at_start}
.nodeset v(xldo.xregulator.xcore.bleed_feed)={range_at_start ? 0.65 : 0}
.nodeset v(xldo.xregulator.xcore.bleed_bias)={range_at_start ? 0.65 : 0}
.nodeset v(xldo.xregulator.xcore.bleed_off)=0

* The extracted core is one flat subcircuit, in which the schematic's xota.tail is xota_tail, so
* every node inside the amplifier and the damper is named in both forms. ngspice skips a .nodeset
* on a missing node only when its value is a plain number. A substituted expression there leaves
* a token that ngspice reads as a syntax error, so these values are written out for each supply.
* The core's own nets above carry expressions and must keep their labels in the layout, which is
* why soft_mid, a joint inside the drawn soft-start resistor, has no starting value.

* AMPLIFIER AND DAMPER AT FIXED LEVELS
.nodeset v(xldo.xregulator.xcore.xota.limit)=0
.nodeset v(xldo.xregulator.xcore.xota_limit)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_snk1)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_snk1)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_gate)=0.46
.nodeset v(xldo.xregulator.xcore.xdamper_under_gate)=0.46
.nodeset v(xldo.xregulator.xcore.xdamper.under_rest)=0.46
.nodeset v(xldo.xregulator.xcore.xdamper_under_rest)=0.46
.nodeset v(xldo.xregulator.xcore.xdamper.under_deg)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_deg)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_src)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_src)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_lim)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_lim)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_lim2)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_lim2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_lim3)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_lim3)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_in)=0.68
.nodeset v(xldo.xregulator.xcore.xdamper_over_in)=0.68
.nodeset v(xldo.xregulator.xcore.xdamper.over_out)=0.68
.nodeset v(xldo.xregulator.xcore.xdamper_over_out)=0.68
.nodeset v(xldo.xregulator.xcore.xdamper.over_zero)=0.68
.nodeset v(xldo.xregulator.xcore.xdamper_over_zero)=0.68
.nodeset v(xldo.xregulator.xcore.xdamper.over_snk1)=0
.nodeset v(xldo.xregulator.xcore.xdamper_over_snk1)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_busy)=0
.nodeset v(xldo.xregulator.xcore.xdamper_over_busy)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_block)=0
.nodeset v(xldo.xregulator.xcore.xdamper_over_block)=0

* AMPLIFIER AND DAMPER NEAR THE INPUT RAIL
.if (supply_at_start < 1.575)
.nodeset v(xldo.xregulator.xcore.xota.pullgate)=1.5
.nodeset v(xldo.xregulator.xcore.xota_pullgate)=1.5
.nodeset v(xldo.xregulator.xcore.xota.pullsource)=1.5
.nodeset v(xldo.xregulator.xcore.xota_pullsource)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.under_in)=0.76
.nodeset v(xldo.xregulator.xcore.xdamper_under_in)=0.76
.nodeset v(xldo.xregulator.xcore.xdamper.under_out)=0.76
.nodeset v(xldo.xregulator.xcore.xdamper_under_out)=0.76
.nodeset v(xldo.xregulator.xcore.xdamper.under_src1)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_under_src1)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.under_busy)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_under_busy)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.under_enable)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_under_enable)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.over_src1)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_over_src1)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.over_gate)=1.07
.nodeset v(xldo.xregulator.xcore.xdamper_over_gate)=1.07
.nodeset v(xldo.xregulator.xcore.xdamper.over_rest)=1.07
.nodeset v(xldo.xregulator.xcore.xdamper_over_rest)=1.07
.nodeset v(xldo.xregulator.xcore.xdamper.over_src)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_over_src)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.over_unit)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_over_unit)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim2)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim2)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim3)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim3)=1.5
.elseif (supply_at_start < 1.725)
.nodeset v(xldo.xregulator.xcore.xota.pullgate)=1.65
.nodeset v(xldo.xregulator.xcore.xota_pullgate)=1.65
.nodeset v(xldo.xregulator.xcore.xota.pullsource)=1.65
.nodeset v(xldo.xregulator.xcore.xota_pullsource)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.under_in)=0.91
.nodeset v(xldo.xregulator.xcore.xdamper_under_in)=0.91
.nodeset v(xldo.xregulator.xcore.xdamper.under_out)=0.91
.nodeset v(xldo.xregulator.xcore.xdamper_under_out)=0.91
.nodeset v(xldo.xregulator.xcore.xdamper.under_src1)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_under_src1)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.under_busy)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_under_busy)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.under_enable)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_under_enable)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.over_src1)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_over_src1)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.over_gate)=1.22
.nodeset v(xldo.xregulator.xcore.xdamper_over_gate)=1.22
.nodeset v(xldo.xregulator.xcore.xdamper.over_rest)=1.22
.nodeset v(xldo.xregulator.xcore.xdamper_over_rest)=1.22
.nodeset v(xldo.xregulator.xcore.xdamper.over_src)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_over_src)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.over_unit)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_over_unit)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim2)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim2)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim3)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim3)=1.65
.else
.nodeset v(xldo.xregulator.xcore.xota.pullgate)=1.8
.nodeset v(xldo.xregulator.xcore.xota_pullgate)=1.8
.nodeset v(xldo.xregulator.xcore.xota.pullsource)=1.8
.nodeset v(xldo.xregulator.xcore.xota_pullsource)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.under_in)=1.06
.nodeset v(xldo.xregulator.xcore.xdamper_under_in)=1.06
.nodeset v(xldo.xregulator.xcore.xdamper.under_out)=1.06
.nodeset v(xldo.xregulator.xcore.xdamper_under_out)=1.06
.nodeset v(xldo.xregulator.xcore.xdamper.under_src1)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_under_src1)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.under_busy)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_under_busy)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.under_enable)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_under_enable)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.over_src1)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_over_src1)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.over_gate)=1.37
.nodeset v(xldo.xregulator.xcore.xdamper_over_gate)=1.37
.nodeset v(xldo.xregulator.xcore.xdamper.over_rest)=1.37
.nodeset v(xldo.xregulator.xcore.xdamper_over_rest)=1.37
.nodeset v(xldo.xregulator.xcore.xdamper.over_src)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_over_src)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.over_unit)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_over_unit)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim2)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim2)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.over_lim3)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_over_lim3)=1.8
.endif

* AMPLIFIER AND DAMPER IN EACH RANGE
.if (range_at_start && supply_at_start < 1.575)
.nodeset v(xldo.xregulator.xcore.xdamper.low_range)=0
.nodeset v(xldo.xregulator.xcore.xdamper_low_range)=0
.nodeset v(xldo.xregulator.xcore.xdamper.range_delayed)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_range_delayed)=1.5
.nodeset v(xldo.xregulator.xcore.xota.tail)=0.29
.nodeset v(xldo.xregulator.xcore.xota_tail)=0.29
.nodeset v(xldo.xregulator.xcore.xota.rangeleg)=0.29
.nodeset v(xldo.xregulator.xcore.xota_rangeleg)=0.29
.nodeset v(xldo.xregulator.xcore.xota.d1)=0.68
.nodeset v(xldo.xregulator.xcore.xota_d1)=0.68
.nodeset v(xldo.xregulator.xcore.xota.d2)=0.68
.nodeset v(xldo.xregulator.xcore.xota_d2)=0.68
.nodeset v(xldo.xregulator.xcore.xota.turn)=0.71
.nodeset v(xldo.xregulator.xcore.xota_turn)=0.71
.nodeset v(xldo.xregulator.xcore.xota.excess)=0.06
.nodeset v(xldo.xregulator.xcore.xota_excess)=0.06
.nodeset v(xldo.xregulator.xcore.xota.lowgain)=0
.nodeset v(xldo.xregulator.xcore.xota_lowgain)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_pull2)=0.95
.nodeset v(xldo.xregulator.xcore.xdamper_under_pull2)=0.95
.nodeset v(xldo.xregulator.xcore.xdamper.under_load2)=0.65
.nodeset v(xldo.xregulator.xcore.xdamper_under_load2)=0.65
.nodeset v(xldo.xregulator.xcore.xdamper.over_pull2)=0.62
.nodeset v(xldo.xregulator.xcore.xdamper_over_pull2)=0.62
.nodeset v(xldo.xregulator.xcore.xdamper.over_load2)=1
.nodeset v(xldo.xregulator.xcore.xdamper_over_load2)=1
.elseif (range_at_start && supply_at_start < 1.725)
.nodeset v(xldo.xregulator.xcore.xdamper.low_range)=0
.nodeset v(xldo.xregulator.xcore.xdamper_low_range)=0
.nodeset v(xldo.xregulator.xcore.xdamper.range_delayed)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_range_delayed)=1.65
.nodeset v(xldo.xregulator.xcore.xota.tail)=0.29
.nodeset v(xldo.xregulator.xcore.xota_tail)=0.29
.nodeset v(xldo.xregulator.xcore.xota.rangeleg)=0.29
.nodeset v(xldo.xregulator.xcore.xota_rangeleg)=0.29
.nodeset v(xldo.xregulator.xcore.xota.d1)=0.83
.nodeset v(xldo.xregulator.xcore.xota_d1)=0.83
.nodeset v(xldo.xregulator.xcore.xota.d2)=0.83
.nodeset v(xldo.xregulator.xcore.xota_d2)=0.83
.nodeset v(xldo.xregulator.xcore.xota.turn)=0.71
.nodeset v(xldo.xregulator.xcore.xota_turn)=0.71
.nodeset v(xldo.xregulator.xcore.xota.excess)=0.06
.nodeset v(xldo.xregulator.xcore.xota_excess)=0.06
.nodeset v(xldo.xregulator.xcore.xota.lowgain)=0
.nodeset v(xldo.xregulator.xcore.xota_lowgain)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_pull2)=1.1
.nodeset v(xldo.xregulator.xcore.xdamper_under_pull2)=1.1
.nodeset v(xldo.xregulator.xcore.xdamper.under_load2)=0.8
.nodeset v(xldo.xregulator.xcore.xdamper_under_load2)=0.8
.nodeset v(xldo.xregulator.xcore.xdamper.over_pull2)=0.62
.nodeset v(xldo.xregulator.xcore.xdamper_over_pull2)=0.62
.nodeset v(xldo.xregulator.xcore.xdamper.over_load2)=1
.nodeset v(xldo.xregulator.xcore.xdamper_over_load2)=1
.elseif (range_at_start)
.nodeset v(xldo.xregulator.xcore.xdamper.low_range)=0
.nodeset v(xldo.xregulator.xcore.xdamper_low_range)=0
.nodeset v(xldo.xregulator.xcore.xdamper.range_delayed)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_range_delayed)=1.8
.nodeset v(xldo.xregulator.xcore.xota.tail)=0.29
.nodeset v(xldo.xregulator.xcore.xota_tail)=0.29
.nodeset v(xldo.xregulator.xcore.xota.rangeleg)=0.29
.nodeset v(xldo.xregulator.xcore.xota_rangeleg)=0.29
.nodeset v(xldo.xregulator.xcore.xota.d1)=0.98
.nodeset v(xldo.xregulator.xcore.xota_d1)=0.98
.nodeset v(xldo.xregulator.xcore.xota.d2)=0.98
.nodeset v(xldo.xregulator.xcore.xota_d2)=0.98
.nodeset v(xldo.xregulator.xcore.xota.turn)=0.71
.nodeset v(xldo.xregulator.xcore.xota_turn)=0.71
.nodeset v(xldo.xregulator.xcore.xota.excess)=0.06
.nodeset v(xldo.xregulator.xcore.xota_excess)=0.06
.nodeset v(xldo.xregulator.xcore.xota.lowgain)=0
.nodeset v(xldo.xregulator.xcore.xota_lowgain)=0
.nodeset v(xldo.xregulator.xcore.xdamper.under_pull2)=1.25
.nodeset v(xldo.xregulator.xcore.xdamper_under_pull2)=1.25
.nodeset v(xldo.xregulator.xcore.xdamper.under_load2)=0.95
.nodeset v(xldo.xregulator.xcore.xdamper_under_load2)=0.95
.nodeset v(xldo.xregulator.xcore.xdamper.over_pull2)=0.62
.nodeset v(xldo.xregulator.xcore.xdamper_over_pull2)=0.62
.nodeset v(xldo.xregulator.xcore.xdamper.over_load2)=1
.nodeset v(xldo.xregulator.xcore.xdamper_over_load2)=1
.elseif (!range_at_start && supply_at_start < 1.575)
.nodeset v(xldo.xregulator.xcore.xdamper.low_range)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_low_range)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.range_delayed)=0
.nodeset v(xldo.xregulator.xcore.xdamper_range_delayed)=0
.nodeset v(xldo.xregulator.xcore.xota.tail)=0.34
.nodeset v(xldo.xregulator.xcore.xota_tail)=0.34
.nodeset v(xldo.xregulator.xcore.xota.rangeleg)=0
.nodeset v(xldo.xregulator.xcore.xota_rangeleg)=0
.nodeset v(xldo.xregulator.xcore.xota.d1)=0.79
.nodeset v(xldo.xregulator.xcore.xota_d1)=0.79
.nodeset v(xldo.xregulator.xcore.xota.d2)=0.79
.nodeset v(xldo.xregulator.xcore.xota_d2)=0.79
.nodeset v(xldo.xregulator.xcore.xota.turn)=0.61
.nodeset v(xldo.xregulator.xcore.xota_turn)=0.61
.nodeset v(xldo.xregulator.xcore.xota.excess)=0.03
.nodeset v(xldo.xregulator.xcore.xota_excess)=0.03
.nodeset v(xldo.xregulator.xcore.xota.lowgain)=1.5
.nodeset v(xldo.xregulator.xcore.xota_lowgain)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.under_pull2)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_under_pull2)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper.under_load2)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_load2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_pull2)=0
.nodeset v(xldo.xregulator.xcore.xdamper_over_pull2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_load2)=1.5
.nodeset v(xldo.xregulator.xcore.xdamper_over_load2)=1.5
.elseif (!range_at_start && supply_at_start < 1.725)
.nodeset v(xldo.xregulator.xcore.xdamper.low_range)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_low_range)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.range_delayed)=0
.nodeset v(xldo.xregulator.xcore.xdamper_range_delayed)=0
.nodeset v(xldo.xregulator.xcore.xota.tail)=0.34
.nodeset v(xldo.xregulator.xcore.xota_tail)=0.34
.nodeset v(xldo.xregulator.xcore.xota.rangeleg)=0
.nodeset v(xldo.xregulator.xcore.xota_rangeleg)=0
.nodeset v(xldo.xregulator.xcore.xota.d1)=0.94
.nodeset v(xldo.xregulator.xcore.xota_d1)=0.94
.nodeset v(xldo.xregulator.xcore.xota.d2)=0.94
.nodeset v(xldo.xregulator.xcore.xota_d2)=0.94
.nodeset v(xldo.xregulator.xcore.xota.turn)=0.61
.nodeset v(xldo.xregulator.xcore.xota_turn)=0.61
.nodeset v(xldo.xregulator.xcore.xota.excess)=0.03
.nodeset v(xldo.xregulator.xcore.xota_excess)=0.03
.nodeset v(xldo.xregulator.xcore.xota.lowgain)=1.65
.nodeset v(xldo.xregulator.xcore.xota_lowgain)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.under_pull2)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_under_pull2)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper.under_load2)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_load2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_pull2)=0
.nodeset v(xldo.xregulator.xcore.xdamper_over_pull2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_load2)=1.65
.nodeset v(xldo.xregulator.xcore.xdamper_over_load2)=1.65
.else
.nodeset v(xldo.xregulator.xcore.xdamper.low_range)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_low_range)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.range_delayed)=0
.nodeset v(xldo.xregulator.xcore.xdamper_range_delayed)=0
.nodeset v(xldo.xregulator.xcore.xota.tail)=0.34
.nodeset v(xldo.xregulator.xcore.xota_tail)=0.34
.nodeset v(xldo.xregulator.xcore.xota.rangeleg)=0
.nodeset v(xldo.xregulator.xcore.xota_rangeleg)=0
.nodeset v(xldo.xregulator.xcore.xota.d1)=1.09
.nodeset v(xldo.xregulator.xcore.xota_d1)=1.09
.nodeset v(xldo.xregulator.xcore.xota.d2)=1.09
.nodeset v(xldo.xregulator.xcore.xota_d2)=1.09
.nodeset v(xldo.xregulator.xcore.xota.turn)=0.61
.nodeset v(xldo.xregulator.xcore.xota_turn)=0.61
.nodeset v(xldo.xregulator.xcore.xota.excess)=0.03
.nodeset v(xldo.xregulator.xcore.xota_excess)=0.03
.nodeset v(xldo.xregulator.xcore.xota.lowgain)=1.8
.nodeset v(xldo.xregulator.xcore.xota_lowgain)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.under_pull2)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_under_pull2)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper.under_load2)=0
.nodeset v(xldo.xregulator.xcore.xdamper_under_load2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_pull2)=0
.nodeset v(xldo.xregulator.xcore.xdamper_over_pull2)=0
.nodeset v(xldo.xregulator.xcore.xdamper.over_load2)=1.8
.nodeset v(xldo.xregulator.xcore.xdamper_over_load2)=1.8
.endif

