# Datasheet runs

Written by `make datasheet` (records/datasheet.py, plots drawn by records/plots.py); do not edit by hand. Every run simulates ldo_core extracted by signoff from build/gds/ldo_core.gds, beside the schematic pass device, bias and divider, as signoff/bilevel_ldo.toml gives it. The status column of signoff's tables reads 'on the schematic' because those three blocks are schematics.

Made at 5ef2ae5-dirty, started 2026-12-24 03:53 UTC. The runs took 317 s.

## Plots

| Plot | Runs | Status |
|---|---|---|
| doc/plots/step_high.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/step_low.png | step_tt, step_ss_cold, step_ff_hot | drawn |
| doc/plots/loop_gain.png | loop_gain_tt | drawn |
| doc/plots/startup.png | startup_tt | drawn |

## step_tt

    signoff sim -j 2 --corner tt --samples 0 --out build/datasheet/step_tt signoff/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 23 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 143.47 | mV | tt | 143.47 | 143.47 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 114.59 | mV | tt | 114.59 | 114.59 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 104.47 | mV | tt | 104.47 | 104.47 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 143.47 | mV | tt | 143.47 | 143.47 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.36006 | us | tt | 0.36006 | 0.36006 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2674 | us | tt | 1.2674 | 1.2674 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 55.22 | mV | tt | 55.22 | 55.22 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 20.23 | mV | tt | 20.23 | 20.23 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.4 | mV | tt | 138.4 | 138.4 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt | 3 | 3 | met on the schematic |

## step_ss_cold

    signoff sim -j 2 --corner ss_cold --samples 0 --out build/datasheet/step_ss_cold signoff/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 27 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 122.96 | mV | ss_cold | 122.96 | 122.96 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 102.78 | mV | ss_cold | 102.78 | 102.78 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 96.413 | mV | ss_cold | 96.413 | 96.413 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 122.96 | mV | ss_cold | 122.96 | 122.96 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.37995 | us | ss_cold | 0.37995 | 0.37995 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.3925 | us | ss_cold | 1.3925 | 1.3925 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 50.588 | mV | ss_cold | 50.588 | 50.588 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 16.256 | mV | ss_cold | 16.256 | 16.256 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 124.33 | mV | ss_cold | 124.33 | 124.33 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ss_cold | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |

## step_ff_hot

    signoff sim -j 2 --corner ff_hot --samples 0 --out build/datasheet/step_ff_hot signoff/bilevel_ldo.toml step_high step_low

signoff sim exited with status 0 after 24 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 206.91 | mV | ff_hot | 206.91 | 206.91 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 166.49 | mV | ff_hot | 166.49 | 166.49 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 125.27 | mV | ff_hot | 125.27 | 125.27 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 206.91 | mV | ff_hot | 206.91 | 206.91 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.51067 | us | ff_hot | 0.51067 | 0.51067 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1625 | us | ff_hot | 1.1625 | 1.1625 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 76.837 | mV | ff_hot | 76.837 | 76.837 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 25.07 | mV | ff_hot | 25.07 | 25.07 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 162.8 | mV | ff_hot | 162.8 | 162.8 | met on the schematic |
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

signoff sim exited with status 0 after 231 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 55.178 | us | tt high_range=0 | 37.092 | 55.178 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt high_range=1 | 1.1981 | 1.2002 | met on the schematic |

## Failures

None: every run wrote its table and every plot was drawn.
