# Datasheet runs

Written by `make datasheet` (records/datasheet.py, plots drawn by records/plots.py); do not edit by hand. Every run simulates ldo_core extracted by signoff from build/gds/ldo_core.gds, beside the schematic pass device, bias and divider, through a copy of signoff/bilevel_ldo.toml with ldo_core's layout key that the target generates under build/datasheet/. The status column of signoff's tables reads 'on the schematic' because those three blocks are schematics.

Made at bb8c777. The runs took 631 s.

## Plots

| Plot | Runs | Status |
|---|---|---|
| doc/plots/step_high.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/step_low.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/loop_gain.png | loop_gain_tt | drawn |
| doc/plots/startup.png | startup_tt | drawn |

## step_tt

    signoff sim -j 2 --corner tt --samples 0 --out build/datasheet/step_tt build/datasheet/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 59 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 151.3 | mV | tt | 151.3 | 151.3 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 110.06 | mV | tt | 110.06 | 110.06 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 116 | mV | tt | 116 | 116 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 151.3 | mV | tt | 151.3 | 151.3 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.73149 | us | tt | 0.73149 | 0.73149 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.8542 | us | tt | 1.8542 | 1.8542 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 135.53 | mV | tt | 135.53 | 135.53 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 19.704 | mV | tt | 19.704 | 19.704 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 146.48 | mV | tt | 146.48 | 146.48 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt | 3 | 3 | met on the schematic |

## step_ss_cold

    signoff sim -j 2 --corner ss_cold --samples 0 --out build/datasheet/step_ss_cold build/datasheet/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 111 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 139.08 | mV | ss_cold | 139.08 | 139.08 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 101.13 | mV | ss_cold | 101.13 | 101.13 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 105 | mV | ss_cold | 105 | 105 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 139.08 | mV | ss_cold | 139.08 | 139.08 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1562 | us | ss_cold | 1.1562 | 1.1562 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.554 | us | ss_cold | 2.554 | 2.554 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 160.33 | mV | ss_cold | 160.33 | 160.33 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.013 | mV | ss_cold | 18.013 | 18.013 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.26 | mV | ss_cold | 138.26 | 138.26 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ss_cold | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |

## step_ff_hot

    signoff sim -j 2 --corner ff_hot --samples 0 --out build/datasheet/step_ff_hot build/datasheet/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 65 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 207.14 | mV | ff_hot | 207.14 | 207.14 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 161.46 | mV | ff_hot | 161.46 | 161.46 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 142.44 | mV | ff_hot | 142.44 | 142.44 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 207.14 | mV | ff_hot | 207.14 | 207.14 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.51946 | us | ff_hot | 0.51946 | 0.51946 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2935 | us | ff_hot | 1.2935 | 1.2935 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 107.24 | mV | ff_hot | 107.24 | 107.24 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 23.562 | mV | ff_hot | 23.562 | 23.562 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 170.36 | mV | ff_hot | 170.36 | 170.36 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ff_hot | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot | 3 | 3 | met on the schematic |

## loop_gain_tt

    signoff sim -j 2 --corner tt --at load_fraction=0,1 --samples 0 --out build/datasheet/loop_gain_tt build/datasheet/bilevel_ldo.toml loop_gain

signoff sim exited with status 0 after 270 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 62.37 | deg | tt high_range=1 load_fraction=1.0 | 62.37 | 90.05 | met on the schematic |

## startup_tt

    signoff sim -j 2 --corner tt --samples 0 --out build/datasheet/startup_tt build/datasheet/bilevel_ldo.toml startup

signoff sim exited with status 0 after 127 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 55.191 | us | tt high_range=0 | 37.231 | 55.191 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt high_range=1 | 1.1984 | 1.2002 | met on the schematic |

## Failures

None: every run wrote its table and every plot was drawn.
