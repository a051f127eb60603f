# Operating point of the line-transient testbench

The line testbench starts from the settled regulator at 1.5 V with 20 mA in the high range, and
it cuts the transient fallback to 10 ns (`optran 1 1 1 1n 10n 0`). On the schematic at ee9c00f
Newton, gmin and source stepping all failed at tt, ss_cold and ff_hot, the fallback left vout
near 0 V under the load, and the guard withheld both figures (fb 1.017, 1.008 and 0.983 V from
the reference at 9.9 us, `signoff sim signoff/bilevel_ldo.toml line --corner C`). Each such run
takes about 11 s. The ready flag was back at vin by 9.9 us in all three, so the guard withheld
the figures on fb alone.

We made three attempts with starting values, each at the corner named:

| Starting values | tt | ss_cold | ff_hot |
|---|---|---|---|
| vout, gate, fb, nbias, pbias, ready, ref_soft, the range shifter's two nodes and both pulse gates, from the settled point at tt | fallback | fallback | fallback |
| all 97 circuit nodes of the settled point at tt | Newton | fallback | Newton |
| all 97 circuit nodes of the settled point at ss_cold, with itl1 = 1000 | not run | fallback | not run |

The settled points came from a 120 us power-up inside optran followed by a load ramp to 20 mA,
and they held steady to 0.1 mV over their last 5 us, so they are true DC points that the solver
can't reach. With the full set at tt the run took 6 s. The leakage-held nodes of the damper and
the amplifier (design review cases 25 and 37) are the likely cause, and the mending of those
nodes in the circuit is the fix. The testbench keeps the short set of starting values until the
circuit converges from it.

Until then the line figures come from a copy of the testbench with the 120 us power-up fallback
that the other testbenches used at 4ee7c2b (`optran 1 1 1 20n 120u 20u`), otherwise the files of
ee9c00f, on the schematic. Each run took 19 s.

| Corner | line_deviation | line_swing |
|---|---|---|
| tt | 9.3 mV | 0 |
| ss_cold | 11.2 mV | 0 |
| ff_hot | 7.8 mV | 0 |

Both rows are met with a wide margin. The same copy at ss_cold with 1 us input edges gave 109.7 mV
and 1 swing, and with 100 ns edges 292.9 mV and 11 swings. The dip of about 100 mV at ss_cold in
design review case 29 therefore matches edges of about 1 us, ten times faster than the
testbench's.
