# Every row on the schematic core

Written by `make schematic` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from the netlists that the configuration names (the schematic, or the extracted core where ldo_core has a layout).

Every testbench of the project's configuration at its own corners and samples, with ldo_core simulated from its schematic in place of its extraction, for comparison with the sign-off run, which simulates the extracted core.

## tt, ss_cold and ff_hot, schematic core

    signoff sim --schematic signoff/bilevel_ldo.toml regulation accuracy step_high step_low loop_gain quiescent startup bias_startup psrr range_switch range_burst

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1973 | V | tt high_range=0 | 1.1973 | 1.2002 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.197 | V | ss_cold high_range=0 | 1.197 | 1.2008 | met on the schematic |
| highest output from no load to full load, mean plus three sigma of mismatch | at most 1.236 | 1.2066 | V | ff_hot high_range=1 vdd=1.8, 3sigma of 30 samples | 1.1911 | 1.2066 | met on the schematic |
| lowest output from no load to full load, mean minus three sigma of mismatch | at least 1.164 | 1.1901 | V | ff_hot high_range=0 vdd=1.5, 3sigma of 30 samples | 1.1901 | 1.2054 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 214.5 | mV | ff_hot | 144.08 | 214.5 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 171.99 | mV | ff_hot | 104.73 | 171.99 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 148.73 | mV | ff_hot | 107.14 | 148.73 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 59.86 | deg | ff_hot high_range=1 load_fraction=1 | 59.86 | 92.57 | met on the schematic |
| input current with no load, low range | at most 40 | 22.84 | uA | tt high_range=0 | 22.84 | 22.84 | met on the schematic |
| input current with no load, high range | at most 170 | 108.42 | uA | tt high_range=1 | 108.42 | 108.42 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 71.498 | us | ss_cold high_range=0 | 24.86 | 71.498 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2008 | V | ff_hot high_range=1 | 1.1974 | 1.2008 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 150.4 | us | ss_cold | 114.24 | 150.4 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 214.5 | mV | ff_hot | 144.08 | 214.5 | missed on the schematic (stretch) |
| at 10 kHz, 10 mA load, high range | at least 30 | 36.34 | dB | ss_cold | 36.34 | 39.626 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1649 | us | ss_cold | 0.50033 | 1.1649 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.3514 | us | ss_cold | 1.2997 | 2.3514 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 164.79 | mV | ss_cold | 106.92 | 164.79 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 24.399 | mV | ff_hot | 19.946 | 24.399 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 173.65 | mV | ff_hot | 134.64 | 173.65 | met on the schematic |
| range switched up and down with 1 ns edges at a fixed load, from the settled output | at most 150 | 75.566 | mV | ss_cold load_ma=2 | 15.142 | 75.566 | met on the schematic |
| after each range change, until the output stays within 1.2 V +-36 mV | at most 10 | 2.4149 | us | ss_cold load_ma=0 | 0 | 2.4149 | met on the schematic |
| 0.2 to 20 mA burst 5 us after range rises, the minimum delay the datasheet allows | at most 250 | 233.61 | mV | ff_hot | 164.65 | 233.61 | met on the schematic |
| burst ends 5 us before range falls, the minimum delay the datasheet allows | at most 200 | 171.89 | mV | ff_hot | 104.94 | 171.89 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt | 3 | 3 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each range change | at most 4 | 3 | swings | tt load_ma=0 | 1 | 3 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each burst edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 164.61 | mV | tt sample 9 | 151.38 | 164.61 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 123.35 | mV | tt sample 9 | 116.02 | 123.35 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 118.01 | uA | tt high_range=1 sample 1 | 97.96 | 118.01 | met on the schematic |

signoff sim exited with status 0.
