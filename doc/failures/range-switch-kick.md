# Range change fires the undershoot path

When range fell, the output rose. At ss_cold the schematic core gave 75.6 mV (CI run of
df52454) and the extracted core 197.9 mV with no load against 150 mV (CI run of 3360fd9 with the
layout key set). We read the waveforms of `signoff sim --corner ss_cold --at load_ma=0` on the
range_switch testbench in both views with the damper's nodes written out.

| Net | Before the edge | Schematic, peak | Extracted, peak |
|---|---|---|---|
| range_hv | 1.50 V | falls in about 50 ns | falls in about 150 ns |
| under_out | 0.72 V | 0.98 V | 1.06 V |
| under_gate | 0.53 V | 0.77 V | 0.84 V |
| gate | 0.879 V | 0.816 V | 0.783 V |
| vout | 1.199 V | 1.266 V | 1.397 V |

## Cause

The high-range copy of the undershoot inverter left in the wrong order. Its load switch xuenn2
is gated by range and opens while the shifter's output passes mid-rail, but the pull-up's source
switch xuenp2 is gated by low_range and opens one inverter delay later. In between, the
high-range pull-up runs against the low-range load alone, and the inverter's output jumps by
0.26 to 0.34 V. Through C2 this looks like an output dip to the pulse device, which pulls the
pass gate down by 60 to 100 mV. The pass current then exceeds the 10 uA minimum load and vout
rises until the overshoot path and the loop catch it. The extracted shifter edge is slower, so
the inverter sits longer in the disturbed state and the pulse lasts longer.

The bleed is not the cause. It fades over a few microseconds in both views as designed.

## Fix

The high-range load now has a second switch, xuhold2 (10 um by 0.45 um, as xuenn2), in parallel
with xuenn2 and gated by range_delayed. A minimum inverter on low_range (xdelayp, xdelayn) makes
range_delayed, so on a range fall it drops only after low_range has cut the pull-up copy. On a
range rise xuenn2 still brings the load in ahead of the pull-up copy. The load copy is therefore
connected whenever its pull-up copy is.

In the layout the hold switch continues the undershoot inverter's NMOS row, and the inverter
stands between the under_out riser and the under_in plate, with low_range taken from its Metal4
bus. `signoff run signoff/ldo_core.toml --only drc,lvs` passes (DRC clean, LVS match), and
`signoff extract signoff/ldo_core.toml ldo_core` gives 179 MOS devices, three more than before.

With the fix, on the extracted core at ss_cold with no load, under_out and under_gate rise by
less than 50 mV on the range fall and the pass gate no longer dips. What remains at no load is a
slow rise of 25 to 53 mV over about a microsecond, largest at ff_hot. There the undershoot pulse gate
stays near rest, and the output drifts up while the 1 uA low-range loop follows the fading bleed.

The overshoot inverter's high-range cell has the mirror-image order on a range rise. Its
pull-down switch xoenn2 closes on range, one inverter delay before the load switch xoenp2
closes on low_range. The rising shifter edge is fast in both views, so the window is short. On
the extracted core over_gate dips by 120 mV at ss_cold and 174 mV at ff_hot for about 30 ns,
and the output moves by less than 2 mV. The largest dip after a range rise is 5.3 mV over every
corner, load and view, so that cell is left as it was.

## Results

Every figure below is range_switch_deviation in mV from `signoff sim -j 2 --corner CORNER
signoff/bilevel_ldo.toml range_switch`, which runs both loads. The schematic view is that
configuration as committed. The extracted view is the same command on a copy of it with
ldo_core's layout key set (`[[cell]]` with `name = "ldo_core"` and `layout =
"build/gds/{cell}.gds"`), so ldo_core is extracted by signoff beside the schematic pass device,
bias and divider. Before is commit c6dd3dc and after is commit 9e06a22. The limit is 150 mV.

| Corner | Load | Schematic, before | Schematic, after | Extracted, before | Extracted, after |
|---|---|---|---|---|---|
| ss_cold | 0 mA | 67.3 | 29.1 | 197.9 | 25.1 |
| ss_cold | 2 mA | 75.6 | 4.9 | 99.9 | 3.5 |
| tt | 0 mA | 56.4 | 40.0 | 106.5 | 37.9 |
| tt | 2 mA | 31.0 | 4.7 | 67.6 | 4.4 |
| ff_hot | 0 mA | 54.2 | 52.7 | 54.4 | 50.8 |
| ff_hot | 2 mA | 15.1 | 6.1 | 33.5 | 5.9 |

After the fix, range_switch_settling is at most 1.66 us (schematic, tt) and range_switch_swing
at most 1 in both views at the three corners. Before, they reached 5.27 us and 3 swings.

The load steps are unchanged. The schematic figures come from `signoff sim -j 2 --corner CORNER
signoff/bilevel_ldo.toml step_high step_low` and the extracted one from `signoff sim -j 2
--samples 0 --corner ss_cold` on the copy with the layout key set, running step_high. The before
runs had `--samples 0`, and the after runs on the schematic also ran the ten mismatch samples,
which are not listed here.

| Row | Limit | View, corner | Before | After |
|---|---|---|---|---|
| undershoot_high | 250 mV | schematic, tt | 156.9 | 156.5 |
| undershoot_high | 250 mV | schematic, ss_cold | 144.1 | 143.7 |
| undershoot_high | 250 mV | extracted, ss_cold | 139.1 | 139.1 |
| overshoot_high | 200 mV | schematic, tt | 115.3 | 115.4 |
| overshoot_high | 200 mV | schematic, ss_cold | 104.7 | 104.7 |
| overshoot_high | 200 mV | extracted, ss_cold | 101.1 | 101.1 |
| undershoot_low | 150 mV | schematic, tt | 118.9 | 118.9 |
| undershoot_low | 150 mV | schematic, ss_cold | 107.1 | 107.1 |
| swing_high | 4 | every run above | 4 | 4 |
| swing_low | 4 | schematic, tt and ss_cold | 3 | 3 |
