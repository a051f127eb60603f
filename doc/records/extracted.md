# Every testbench row on the extracted core

Written by `make extracted` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider (records/extracted.toml). signoff's tables say 'schematic' for every row because those three blocks are schematics.

Every row of the models configuration that a SPICE testbench prints, at the sign-off corners and with the rows' own mismatch samples, as CI runs them but with ldo_core extracted from its layout. The model benches are left out here; the model's own record compares it with the extracted core.

## tt, ss_cold and ff_hot, with the rows' own samples

    signoff sim records/extracted.toml regulation accuracy step_high step_low loop_gain quiescent startup bias_startup psrr range_switch range_burst

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1972 | V | tt high_range=0 | 1.1972 | 1.2002 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1969 | V | ss_cold high_range=0 | 1.1969 | 1.2008 | met on the schematic |
| highest output from no load to full load, mean plus three sigma of mismatch | at most 1.236 | 1.2064 | V | ff_hot high_range=1 vdd=1.8, 3sigma of 30 samples | 1.1928 | 1.2064 | met on the schematic |
| lowest output from no load to full load, mean minus three sigma of mismatch | at least 1.164 | 1.1915 | V | ff_hot high_range=0 vdd=1.5, 3sigma of 30 samples | 1.1915 | 1.2051 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 206.07 | mV | ff_hot | 139.09 | 206.07 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 161.48 | mV | ff_hot | 101.12 | 161.48 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 142.63 | mV | ff_hot | 105.75 | 142.63 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 59.21 | deg | ff_hot high_range=1 load_fraction=1 | 59.21 | 92.1 | met on the schematic |
| input current with no load, low range | at most 40 | 22.84 | uA | tt high_range=0 | 22.84 | 22.84 | met on the schematic |
| input current with no load, high range | at most 170 | 108.76 | uA | tt high_range=1 | 108.76 | 108.76 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 71.278 | us | ss_cold high_range=0 | 24.83 | 71.278 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2008 | V | ff_hot high_range=1 | 1.1974 | 1.2008 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 150.62 | us | ss_cold | 114.2 | 150.62 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 206.07 | mV | ff_hot | 139.09 | 206.07 | missed on the schematic (stretch) |
| at 10 kHz, 10 mA load, high range | at least 30 | 36.403 | dB | ss_cold | 36.403 | 39.695 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1554 | us | ss_cold | 0.51956 | 1.1554 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.5589 | us | ss_cold | 1.2941 | 2.5589 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 160.28 | mV | ss_cold | 107.27 | 160.28 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 23.562 | mV | ff_hot | 18.128 | 23.562 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 170.36 | mV | ff_hot | 138.45 | 170.36 | met on the schematic |
| range switched up and down with 1 ns edges at a fixed load, from the settled output | at most 150 | 50.794 | mV | ff_hot load_ma=0 | 3.5002 | 50.794 | met on the schematic |
| after each range change, until the output stays within 1.2 V +-36 mV | at most 10 | 1.6225 | us | ff_hot load_ma=0 | 0 | 1.6225 | met on the schematic |
| 0.2 to 20 mA burst 5 us after range rises, the minimum delay the datasheet allows | at most 250 | 227.13 | mV | ff_hot | 161.83 | 227.13 | met on the schematic |
| burst ends 5 us before range falls, the minimum delay the datasheet allows | at most 200 | 161.53 | mV | ff_hot | 101.49 | 161.53 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt | 3 | 3 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each range change | at most 4 | 1 | swings | ff_hot load_ma=0 | 0 | 1 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each burst edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 157.34 | mV | tt sample 9 | 147.48 | 157.34 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 120.47 | mV | tt sample 9 | 113.64 | 120.47 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 119.39 | uA | tt high_range=1 sample 1 | 98.319 | 119.39 | met on the schematic |

signoff sim exited with status 0.
