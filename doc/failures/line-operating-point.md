# Operating point of the line-transient testbench

The line testbench starts from the settled regulator at 1.5 V with 20 mA in the high range, and
it cuts the transient fallback to 10 ns (`optran 1 1 1 1n 10n 0`), as every other testbench does.
With its own short set of starting values (vout, gate, fb, nbias, pbias, ready, ref_soft, the
range shifter's two nodes and both pulse gates, all from the tt point) Newton, gmin and source
stepping all failed at tt and ss_cold on the schematic at a8d5f54, the fallback left vout near
0 V under the load, and the guard withheld both figures. At ff_hot gmin stepping found a point,
but the transient stopped at 1.7 us on "timestep too small", so no figure came either. Earlier
attempts with all 97 circuit nodes of the settled point at tt or at ss_cold still fell back at
ss_cold.

## Fix

The testbench now includes bench/start.spice like the others, with the range shifter high and
every node near the input rail at its level for 1.5 V (`supply_at_start=1.5`). vout starts at
1.2 V and the pass gate at 0.4 V, 1.1 V below the input, and fb is left to the divider. See
operating-point.md for the reasons behind those values.

## Result

`signoff sim signoff/bilevel_ldo.toml line --corner tt,ss_cold,ff_hot --schematic` at 75bfac8
found every point by Newton, and both rows are met.

| Corner | line_deviation | line_swing |
|---|---|---|
| tt | 9.3 mV | 0 |
| ss_cold | 11.4 mV | 0 |
| ff_hot | 7.8 mV | 0 |

The same testbench at ss_cold with 1 us input edges gave 109.7 mV and 1 swing, and with 100 ns
edges 292.9 mV and 11 swings, in a copy with the earlier 120 us power-up fallback. The dip of
about 100 mV at ss_cold in design review case 29 therefore matches edges of about 1 us, ten times
faster than the testbench's.
