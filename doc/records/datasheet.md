# Datasheet runs

Written by `make datasheet` (records/datasheet.py, plots drawn by records/plots.py); do not edit by hand. Every run simulates ldo_core extracted by signoff from build/gds/ldo_core.gds, beside the schematic pass device, bias and divider, as signoff/bilevel_ldo.toml gives it. The status column of signoff's tables reads 'on the schematic' because those three blocks are schematics.

Made at 17722e9, started 2026-12-23 15:08 UTC. The runs took 302 s.

## Plots

| Plot | Runs | Status |
|---|---|---|
| doc/plots/step_high.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/step_low.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/loop_gain.png | loop_gain_tt | drawn |
| doc/plots/startup.png | startup_tt | drawn |

## step_tt

    signoff sim -j 2 --corner tt --samples 0 --out build/datasheet/step_tt signoff/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 22 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 143.83 | mV | tt | 143.83 | 143.83 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 114.48 | mV | tt | 114.48 | 114.48 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 103.98 | mV | tt | 103.98 | 103.98 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 143.83 | mV | tt | 143.83 | 143.83 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.35999 | us | tt | 0.35999 | 0.35999 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2675 | us | tt | 1.2675 | 1.2675 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 55.28 | mV | tt | 55.28 | 55.28 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 20.227 | mV | tt | 20.227 | 20.227 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.37 | mV | tt | 138.37 | 138.37 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt | 3 | 3 | met on the schematic |

## step_ss_cold

    signoff sim -j 2 --corner ss_cold --samples 0 --out build/datasheet/step_ss_cold signoff/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 21 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 124.15 | mV | ss_cold | 124.15 | 124.15 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 102.91 | mV | ss_cold | 102.91 | 102.91 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 96.207 | mV | ss_cold | 96.207 | 96.207 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 124.15 | mV | ss_cold | 124.15 | 124.15 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.38152 | us | ss_cold | 0.38152 | 0.38152 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.3922 | us | ss_cold | 1.3922 | 1.3922 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 51.043 | mV | ss_cold | 51.043 | 51.043 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 15.718 | mV | ss_cold | 15.718 | 15.718 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 124.36 | mV | ss_cold | 124.36 | 124.36 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |

## step_ff_hot

    signoff sim -j 2 --corner ff_hot --samples 0 --out build/datasheet/step_ff_hot signoff/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 21 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 207.83 | mV | ff_hot | 207.83 | 207.83 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 166.52 | mV | ff_hot | 166.52 | 166.52 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 124.8 | mV | ff_hot | 124.8 | 124.8 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 207.83 | mV | ff_hot | 207.83 | 207.83 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.48926 | us | ff_hot | 0.48926 | 0.48926 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1619 | us | ff_hot | 1.1619 | 1.1619 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 76.921 | mV | ff_hot | 76.921 | 76.921 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 25.067 | mV | ff_hot | 25.067 | 25.067 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 162.83 | mV | ff_hot | 162.83 | 162.83 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ff_hot | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot | 3 | 3 | met on the schematic |

## loop_gain_tt

    signoff sim -j 2 --corner tt --at load_fraction=0,1 --samples 0 --out build/datasheet/loop_gain_tt signoff/bilevel_ldo.toml loop_gain

signoff sim exited with status 0 after 11 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 62.24 | deg | tt high_range=1 load_fraction=1.0 | 62.24 | 89.89 | met on the schematic |

## startup_tt

    signoff sim -j 2 --corner tt --samples 0 --out build/datasheet/startup_tt signoff/bilevel_ldo.toml startup

signoff sim exited with status 0 after 227 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 55.181 | us | tt high_range=0 | 37.098 | 55.181 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt high_range=1 | 1.1981 | 1.2002 | met on the schematic |

## Failures

None: every run wrote its table and every plot was drawn.
