# Range change fires the undershoot path

When range falls with no load, the output rises. At ss_cold the schematic core gives 75.6 mV
(CI run of df52454) and the extracted core 197.9 mV against 150 mV (CI run of 3360fd9 with the
layout key set). We read the waveforms of `signoff sim --corner ss_cold --at load_ma=0` on the
range_switch testbench in both views with the damper's nodes written out.

| Net | Before the edge | Schematic, peak | Extracted, peak |
|---|---|---|---|
| range_hv | 1.50 V | falls in about 50 ns | falls in about 150 ns |
| under_out | 0.72 V | 0.98 V | 1.06 V |
| under_gate | 0.53 V | 0.77 V | 0.84 V |
| gate | 0.879 V | 0.816 V | 0.783 V |
| vout | 1.199 V | 1.266 V | 1.397 V |

The high-range copy of the undershoot inverter is switched out while the shifter's output
passes through mid-rail, and the inverter's output jumps by 0.26 to 0.34 V. Through C2 this
looks like an output dip to the pulse device, which pulls the pass gate down by 60 to 100 mV.
The pass current then exceeds the 10 uA minimum load and vout rises until the overshoot path
and the loop catch it. The extracted shifter edge is slower, so the inverter sits longer in the
disturbed state and the pulse lasts longer.

The bleed is not the cause: it fades over a few microseconds in both views as designed.

Fix, not yet made: switch the inverter copies so that the output's rest level does not move on
a range change (the copy's switching device and its load leave together), or hold both pulse
devices off for the length of the shifter's edge, as the busy nodes do between the two paths.
