# Datasheet runs

Written by `make datasheet` (records/datasheet.py, plots drawn by records/plots.py); do not edit by hand. Every run simulates ldo_core extracted by signoff from build/gds/ldo_core.gds, beside the schematic pass device, bias and divider, through records/extracted.toml, which adds ldo_core's layout key to signoff/bilevel_ldo.toml. The status column of signoff's tables reads 'on the schematic' because those three blocks are schematics.

Made at 27e016c. The runs took 753 s.

## Plots

| Plot | Runs | Status |
|---|---|---|
| doc/plots/step_high.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/step_low.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/loop_gain.png | loop_gain_tt | drawn |
| doc/plots/startup.png | startup_tt | drawn |

## step_tt

    signoff sim -j 2 --corner tt --samples 0 --out build/datasheet/step_tt records/extracted.toml step_high step_low

signoff sim exited with status 0 after 76 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 151.07 | mV | tt | 151.07 | 151.07 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 110 | mV | tt | 110 | 110 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 116.2 | mV | tt | 116.2 | 116.2 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 151.07 | mV | tt | 151.07 | 151.07 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.72847 | us | tt | 0.72847 | 0.72847 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.8593 | us | tt | 1.8593 | 1.8593 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 135.22 | mV | tt | 135.22 | 135.22 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 19.71 | mV | tt | 19.71 | 19.71 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 146.55 | mV | tt | 146.55 | 146.55 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt | 3 | 3 | met on the schematic |

## step_ss_cold

    signoff sim -j 2 --corner ss_cold --samples 0 --out build/datasheet/step_ss_cold records/extracted.toml step_high step_low

signoff sim exited with status 0 after 129 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 139.09 | mV | ss_cold | 139.09 | 139.09 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 101.12 | mV | ss_cold | 101.12 | 101.12 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 105.75 | mV | ss_cold | 105.75 | 105.75 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 139.09 | mV | ss_cold | 139.09 | 139.09 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1554 | us | ss_cold | 1.1554 | 1.1554 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.5589 | us | ss_cold | 2.5589 | 2.5589 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 160.28 | mV | ss_cold | 160.28 | 160.28 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.128 | mV | ss_cold | 18.128 | 18.128 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.45 | mV | ss_cold | 138.45 | 138.45 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ss_cold | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |

## step_ff_hot

    signoff sim -j 2 --corner ff_hot --samples 0 --out build/datasheet/step_ff_hot records/extracted.toml step_high step_low

signoff sim exited with status 0 after 112 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 206.07 | mV | ff_hot | 206.07 | 206.07 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 161.48 | mV | ff_hot | 161.48 | 161.48 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 142.63 | mV | ff_hot | 142.63 | 142.63 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 206.07 | mV | ff_hot | 206.07 | 206.07 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.51956 | us | ff_hot | 0.51956 | 0.51956 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2941 | us | ff_hot | 1.2941 | 1.2941 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 107.27 | mV | ff_hot | 107.27 | 107.27 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 23.562 | mV | ff_hot | 23.562 | 23.562 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 170.36 | mV | ff_hot | 170.36 | 170.36 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ff_hot | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot | 3 | 3 | met on the schematic |

## loop_gain_tt

    signoff sim -j 2 --corner tt --at load_fraction=0,1 --samples 0 --out build/datasheet/loop_gain_tt records/extracted.toml loop_gain

signoff sim exited with status 0 after 307 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 62.37 | deg | tt high_range=1 load_fraction=1.0 | 62.37 | 90.05 | met on the schematic |

## startup_tt

    signoff sim -j 2 --corner tt --samples 0 --out build/datasheet/startup_tt records/extracted.toml startup

signoff sim exited with status 0 after 129 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 55.191 | us | tt high_range=0 | 37.23 | 55.191 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt high_range=1 | 1.1984 | 1.2002 | met on the schematic |

## Failures

None: every run wrote its table and every plot was drawn.
