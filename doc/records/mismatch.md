# Mismatch on the load steps and the quiescent current

Written by `make mismatch` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider, as signoff/bilevel_ldo.toml gives it. signoff's tables say 'schematic' for every row because those three blocks are schematics.

Made at e9a3cb5, started 2026-12-23 15:31 UTC. The runs took 166 s. Every run gave its figures.

The mismatch rows of the project's configuration (high- and low-range undershoot and high-range quiescent current) with 10 fixed-seed samples at ss_cold and ff_hot, where CI runs them at tt. The tables also judge the rows without samples that the same testbenches print, each on the nominal run.

## ss_cold, 10 samples

    signoff sim --corner ss_cold --samples 10 signoff/bilevel_ldo.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 124.15 | mV | ss_cold | 124.15 | 124.15 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 102.91 | mV | ss_cold | 102.91 | 102.91 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 96.207 | mV | ss_cold | 96.207 | 96.207 | met on the schematic |
| input current with no load, low range | at most 40 | 16.945 | uA | ss_cold high_range=0 | 16.945 | 16.945 | met on the schematic |
| input current with no load, high range | at most 170 | 82.891 | uA | ss_cold high_range=1 | 82.891 | 82.891 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 124.15 | mV | ss_cold | 124.15 | 124.15 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.38152 | us | ss_cold | 0.38152 | 0.38152 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.3922 | us | ss_cold | 1.3922 | 1.3922 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 51.043 | mV | ss_cold | 51.043 | 51.043 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 15.718 | mV | ss_cold | 15.718 | 15.718 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 124.36 | mV | ss_cold | 124.36 | 124.36 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 131.17 | mV | ss_cold sample 9 | 118.28 | 131.17 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 100.55 | mV | ss_cold sample 9 | 92.791 | 100.55 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 88.838 | uA | ss_cold high_range=1 sample 1 | 75.181 | 88.838 | met on the schematic |

signoff sim exited with status 0 after 81 s.

## ff_hot, 10 samples

    signoff sim --corner ff_hot --samples 10 signoff/bilevel_ldo.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 207.83 | mV | ff_hot | 207.83 | 207.83 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 166.52 | mV | ff_hot | 166.52 | 166.52 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 124.8 | mV | ff_hot | 124.8 | 124.8 | met on the schematic |
| input current with no load, low range | at most 40 | 32.458 | uA | ff_hot high_range=0 | 32.458 | 32.458 | met on the schematic |
| input current with no load, high range | at most 170 | 153.01 | uA | ff_hot high_range=1 | 153.01 | 153.01 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 207.83 | mV | ff_hot | 207.83 | 207.83 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.48926 | us | ff_hot | 0.48926 | 0.48926 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1619 | us | ff_hot | 1.1619 | 1.1619 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 76.921 | mV | ff_hot | 76.921 | 76.921 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 25.067 | mV | ff_hot | 25.067 | 25.067 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 162.83 | mV | ff_hot | 162.83 | 162.83 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ff_hot | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 213.54 | mV | ff_hot sample 9 | 201.36 | 213.54 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 128.66 | mV | ff_hot sample 9 | 121.03 | 128.66 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 160.37 | uA | ff_hot high_range=1 sample 1 | 143.51 | 160.37 | met on the schematic |

signoff sim exited with status 0 after 85 s.
