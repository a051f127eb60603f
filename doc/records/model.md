# Long records on the Verilog-A model

Written by `make model-records` (records/model.py, plots drawn by records/plots.py); do not edit by hand. Every figure below comes from the Verilog-A model (model/bilevel_ldo.va) fitted at tt by the model bench, simulated alone in ngspice with the testbench fixture's 100 pF load, unless a row says it comes from the transistors.

Made at c95a134. The make target took 133 s up to the writing of this record.

The model's damper is fitted in the high range only, so the low-range parts of these records (steps in the low range and the moments after range falls) are not held to the transistors.

## Fit

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_fit signoff/bilevel_ldo.toml model

signoff sim exited with status 0 after 70 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range undershoot of the Verilog-A model against the transistors with the extracted core | at most 25 | 10.959 | mV | tt | 10.959 | 10.959 | met on the schematic |

## Range switch and bursts

Range rises at 10 us with 1 ns edges from a source that follows vout, as in the range_switch testbench, and after the delay the load steps from 0.2 mA to the level in 100 ns. The level is held for 20 us, the load falls back to 0.2 mA in 100 ns, and range falls the same delay after the end of that edge. At level 0 the load stays at zero and only the range moves. A 20 mA level with a 5 us delay is the range_burst testbench.

Each phase is judged from the settled output before its first edge up to the next phase: the largest distance from 1.2 V, undershoot and overshoot from the settled level, the longest settling into 1.2 V +-36 mV after each edge, and the most reversals above 10 mV within 2 us of an edge. Margins in parentheses are to undershoot_high and range_burst_undershoot (250 mV), overshoot_high and range_burst_overshoot (200 mV), range_switch_settling (10 us), range_burst_swing (4) and, at level 0, range_switch_deviation (150 mV). Delays below 5 us are outside the operating conditions and are marked so. A settling time with '>' did not settle before the next edge.

### Range rises, then the burst starts

| Level (mA) | Delay (us) | From 1.2 V (mV) | Undershoot (mV) | Overshoot (mV) | Settling (us) | Swings | Rows |
|---|---|---|---|---|---|---|---|
| 0 | 0.5 (outside) | 449.7 | 100.1 (149.9) | 461.3 (-261.3, -311.3 to 150 mV) | 21.09 (-11.09) | 12 | missed: overshoot, range_switch, settling, swings |
| 0 | 1 (outside) | 449.7 | 99.5 (150.5) | 461.3 (-261.3, -311.3 to 150 mV) | > 22.10 (-12.10) | 12 | missed: overshoot, range_switch, settling, swings |
| 0 | 2 (outside) | 449.7 | 99.9 (150.1) | 461.3 (-261.3, -311.3 to 150 mV) | > 24.10 (-14.10) | 12 | missed: overshoot, range_switch, settling, swings |
| 0 | 3 (outside) | 449.7 | 99.9 (150.1) | 461.3 (-261.3, -311.3 to 150 mV) | > 26.10 (-16.10) | 12 | missed: overshoot, range_switch, settling, swings |
| 0 | 5 | 449.7 | 99.9 (150.1) | 461.3 (-261.3, -311.3 to 150 mV) | > 30.10 (-20.10) | 12 | missed: overshoot, range_switch, settling, swings |
| 0 | 10 | 449.7 | 99.9 (150.1) | 461.3 (-261.3, -311.3 to 150 mV) | 40.05 (-30.05) | 12 | missed: overshoot, range_switch, settling, swings |
| 0 | 20 | 449.7 | 99.9 (150.1) | 461.3 (-261.3, -311.3 to 150 mV) | > 60.10 (-50.10) | 12 | missed: overshoot, range_switch, settling, swings |
| 2 | 0.5 (outside) | 61.9 | 49.9 (200.1) | 33.5 (166.5) | 0.10 (9.90) | 5 | missed: swings |
| 2 | 1 (outside) | 56.4 | 44.4 (205.6) | 40.0 (160.0) | 0.09 (9.91) | 5 | missed: swings |
| 2 | 2 (outside) | 48.7 | 36.7 (213.3) | 48.5 (151.5) | 0.05 (9.95) | 4 | met |
| 2 | 3 (outside) | 47.3 | 35.2 (214.8) | 49.2 (150.8) | 0.05 (9.95) | 4 | met |
| 2 | 5 | 48.9 | 36.9 (213.1) | 47.2 (152.8) | 0.03 (9.97) | 4 | met |
| 2 | 10 | 49.3 | 37.3 (212.7) | 46.9 (153.1) | 0.03 (9.97) | 4 | met |
| 2 | 20 | 49.3 | 37.3 (212.7) | 46.9 (153.1) | 0.03 (9.97) | 4 | met |
| 5 | 0.5 (outside) | 89.2 | 77.1 (172.9) | 11.6 (188.4) | 0.09 (9.91) | 5 | missed: swings |
| 5 | 1 (outside) | 83.3 | 71.2 (178.8) | 20.6 (179.4) | 0.09 (9.91) | 5 | missed: swings |
| 5 | 2 (outside) | 74.1 | 62.1 (187.9) | 35.4 (164.6) | 0.08 (9.92) | 7 | missed: swings |
| 5 | 3 (outside) | 72.4 | 60.4 (189.6) | 35.7 (164.3) | 0.08 (9.92) | 7 | missed: swings |
| 5 | 5 | 74.4 | 62.3 (187.7) | 30.3 (169.7) | 0.09 (9.91) | 7 | missed: swings |
| 5 | 10 | 74.8 | 62.8 (187.2) | 29.2 (170.8) | 0.09 (9.91) | 7 | missed: swings |
| 5 | 20 | 74.8 | 62.8 (187.2) | 29.2 (170.8) | 0.09 (9.91) | 7 | missed: swings |
| 10 | 0.5 (outside) | 119.7 | 107.7 (142.3) | 10.9 (189.1) | 0.16 (9.84) | 5 | missed: swings |
| 10 | 1 (outside) | 113.4 | 101.3 (148.7) | 10.8 (189.2) | 0.13 (9.87) | 5 | missed: swings |
| 10 | 2 (outside) | 102.8 | 90.7 (159.3) | 10.5 (189.5) | 0.10 (9.90) | 7 | missed: swings |
| 10 | 3 (outside) | 100.7 | 88.6 (161.4) | 11.1 (188.9) | 0.09 (9.91) | 7 | missed: swings |
| 10 | 5 | 102.9 | 90.9 (159.1) | 11.1 (188.9) | 0.10 (9.90) | 7 | missed: swings |
| 10 | 10 | 103.6 | 91.6 (158.4) | 11.1 (188.9) | 0.10 (9.90) | 7 | missed: swings |
| 10 | 20 | 103.6 | 91.6 (158.4) | 11.1 (188.9) | 0.10 (9.90) | 7 | missed: swings |
| 20 | 0.5 (outside) | 166.6 | 154.6 (95.4) | 11.0 (189.0) | 1.07 (8.93) | 3 | met |
| 20 | 1 (outside) | 159.4 | 147.4 (102.6) | 10.9 (189.1) | 0.75 (9.25) | 3 | met |
| 20 | 2 (outside) | 146.9 | 134.9 (115.1) | 10.6 (189.4) | 0.20 (9.80) | 5 | missed: swings |
| 20 | 3 (outside) | 144.1 | 132.0 (118.0) | 11.1 (188.9) | 0.19 (9.81) | 5 | missed: swings |
| 20 | 5 | 146.4 | 134.3 (115.7) | 11.1 (188.9) | 0.21 (9.79) | 3 | met |
| 20 | 10 | 147.5 | 135.5 (114.5) | 11.1 (188.9) | 0.21 (9.79) | 3 | met |
| 20 | 20 | 147.4 | 135.4 (114.6) | 11.1 (188.9) | 0.21 (9.79) | 3 | met |

### The burst ends, then range falls

| Level (mA) | Delay (us) | From 1.2 V (mV) | Undershoot (mV) | Overshoot (mV) | Settling (us) | Swings | Rows |
|---|---|---|---|---|---|---|---|
| 0 | 0.5 (outside) | 450.0 | -5.5 (255.5) | 471.1 (-271.1, -321.1 to 150 mV) | > 19.90 (-9.90) | 7 | missed: overshoot, range_switch, settling, swings |
| 0 | 1 (outside) | 450.0 | -11.1 (261.1) | 409.0 (-209.0, -259.0 to 150 mV) | > 19.90 (-9.90) | 8 | missed: overshoot, range_switch, settling, swings |
| 0 | 2 (outside) | 450.0 | 45.4 (204.6) | 232.4 (-32.4, -82.4 to 150 mV) | > 19.90 (-9.90) | 4 | missed: overshoot, range_switch, settling |
| 0 | 3 (outside) | 449.9 | 533.0 (-283.0) | 10.1 (189.9, -383.0 to 150 mV) | > 19.90 (-9.90) | 0 | missed: undershoot, range_switch, settling |
| 0 | 5 | 464.3 | 561.1 (-311.1) | 67.5 (132.5, -411.1 to 150 mV) | > 19.90 (-9.90) | 4 | missed: undershoot, range_switch, settling |
| 0 | 10 | 450.0 | -33.8 (283.8) | 474.6 (-274.6, -324.6 to 150 mV) | > 19.90 (-9.90) | 7 | missed: overshoot, range_switch, settling, swings |
| 0 | 20 | 449.0 | 581.8 (-331.8) | 31.4 (168.6, -431.8 to 150 mV) | 19.18 (-9.18) | 3 | missed: undershoot, range_switch, settling |
| 2 | 0.5 (outside) | 32.6 | 30.5 (219.5) | 26.3 (173.7) | 0.00 (10.00) | 4 | met |
| 2 | 1 (outside) | 32.6 | 30.5 (219.5) | 26.3 (173.7) | 0.00 (10.00) | 4 | met |
| 2 | 2 (outside) | 32.6 | 30.5 (219.5) | 26.3 (173.7) | 0.00 (10.00) | 4 | met |
| 2 | 3 (outside) | 32.7 | 30.6 (219.4) | 26.2 (173.8) | 0.00 (10.00) | 4 | met |
| 2 | 5 | 32.7 | 30.6 (219.4) | 26.0 (174.0) | 0.00 (10.00) | 4 | met |
| 2 | 10 | 32.6 | 30.5 (219.5) | 26.3 (173.7) | 0.00 (10.00) | 4 | met |
| 2 | 20 | 32.6 | 30.5 (219.5) | 26.3 (173.7) | 0.00 (10.00) | 4 | met |
| 5 | 0.5 (outside) | 81.0 | 78.7 (171.3) | 41.1 (158.9) | 0.23 (9.77) | 3 | met |
| 5 | 1 (outside) | 82.6 | 80.2 (169.8) | 41.3 (158.7) | 0.23 (9.77) | 4 | met |
| 5 | 2 (outside) | 82.0 | 79.6 (170.4) | 41.2 (158.8) | 0.23 (9.77) | 4 | met |
| 5 | 3 (outside) | 81.0 | 78.6 (171.4) | 41.1 (158.9) | 0.23 (9.77) | 4 | met |
| 5 | 5 | 82.1 | 79.8 (170.2) | 41.2 (158.8) | 0.23 (9.77) | 4 | met |
| 5 | 10 | 82.5 | 80.2 (169.8) | 41.2 (158.8) | 0.23 (9.77) | 4 | met |
| 5 | 20 | 81.0 | 78.7 (171.3) | 41.1 (158.9) | 0.23 (9.77) | 4 | met |
| 10 | 0.5 (outside) | 222.2 | 219.6 (30.4) | 63.0 (137.0) | > 3.14 (6.86) | 8 | missed: settling, swings |
| 10 | 1 (outside) | 222.1 | 219.5 (30.5) | 63.0 (137.0) | > 2.75 (7.25) | 10 | missed: settling, swings |
| 10 | 2 (outside) | 222.0 | 219.4 (30.6) | 63.0 (137.0) | > 2.10 (7.90) | 12 | missed: settling, swings |
| 10 | 3 (outside) | 222.5 | 220.0 (30.0) | 63.0 (137.0) | 2.49 (7.51) | 12 | missed: swings |
| 10 | 5 | 218.0 | 215.4 (34.6) | 62.3 (137.7) | 2.43 (7.57) | 12 | missed: swings |
| 10 | 10 | 223.5 | 220.9 (29.1) | 62.9 (137.1) | 2.49 (7.51) | 12 | missed: swings |
| 10 | 20 | 221.4 | 218.8 (31.2) | 62.9 (137.1) | 2.48 (7.52) | 12 | missed: swings |
| 20 | 0.5 (outside) | 322.4 | 319.5 (-69.5) | 89.0 (111.0) | > 6.74 (3.26) | 5 | missed: undershoot, settling, swings |
| 20 | 1 (outside) | 324.7 | 321.8 (-71.8) | 88.9 (111.1) | > 3.11 (6.89) | 20 | missed: undershoot, settling, swings |
| 20 | 2 (outside) | 322.8 | 319.9 (-69.9) | 89.1 (110.9) | > 2.10 (7.90) | 22 | missed: undershoot, settling, swings |
| 20 | 3 (outside) | 322.8 | 319.9 (-69.9) | 89.1 (110.9) | > 3.10 (6.90) | 22 | missed: undershoot, settling, swings |
| 20 | 5 | 320.9 | 318.0 (-68.0) | 89.0 (111.0) | 3.22 (6.78) | 22 | missed: undershoot, swings |
| 20 | 10 | 323.4 | 320.5 (-70.5) | 89.0 (111.0) | 3.23 (6.77) | 22 | missed: undershoot, swings |
| 20 | 20 | 320.8 | 317.9 (-67.9) | 89.0 (111.0) | 3.23 (6.77) | 22 | missed: undershoot, swings |

### Worst cases

The case with the least margin at each level, inside the operating conditions (delays of 5 us and more) and outside them.

| Level (mA) | Direction | Inside: case, least margin | Outside: case, least margin |
|---|---|---|---|
| 0 | range rises, then burst | 10 us, -311.3 mV (range_switch), missed: overshoot, range_switch, settling, swings | 0.5 us, -311.3 mV (range_switch), missed: overshoot, range_switch, settling, swings |
| 0 | burst ends, then range falls | 20 us, -431.8 mV (range_switch), missed: undershoot, range_switch, settling | 3 us, -383.0 mV (range_switch), missed: undershoot, range_switch, settling |
| 2 | range rises, then burst | 5 us, 152.8 mV (overshoot), met | 3 us, 150.8 mV (overshoot), met |
| 2 | burst ends, then range falls | 10 us, 173.7 mV (overshoot), met | 0.5 us, 173.7 mV (overshoot), met |
| 5 | range rises, then burst | 5 us, 169.7 mV (overshoot), missed: swings | 3 us, 164.3 mV (overshoot), missed: swings |
| 5 | burst ends, then range falls | 10 us, 158.8 mV (overshoot), met | 1 us, 158.7 mV (overshoot), met |
| 10 | range rises, then burst | 10 us, 158.4 mV (undershoot), missed: swings | 0.5 us, 142.3 mV (undershoot), missed: swings |
| 10 | burst ends, then range falls | 10 us, 29.1 mV (undershoot), missed: swings | 3 us, 30.0 mV (undershoot), missed: swings |
| 20 | range rises, then burst | 10 us, 114.5 mV (undershoot), met | 0.5 us, 95.4 mV (undershoot), met |
| 20 | burst ends, then range falls | 10 us, -70.5 mV (undershoot), missed: undershoot, swings | 1 us, -71.8 mV (undershoot), missed: undershoot, settling, swings |

### Beside the transistors

Two cases were run once on the transistors, with the schematic core as the models configuration simulates it, through the project's own testbenches at tt. The 20 mA level at the 5 us minimum is the range_burst testbench, and level 0 is the range_switch testbench at 0 mA (range up at 10 us and down at 30 us, where the model's level-0 case holds range high for 30.2 us at a 5 us delay).

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_transistors signoff/bilevel_ldo.toml range_burst

signoff sim exited with status 0 after 19 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.2 to 20 mA burst 5 us after range rises, the minimum delay the datasheet allows | at most 250 | 175.84 | mV | tt | 175.84 | 175.84 | met on the schematic |
| burst ends 5 us before range falls, the minimum delay the datasheet allows | at most 200 | 115.41 | mV | tt | 115.41 | 115.41 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each burst edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |

    signoff sim -j 1 --corner tt --samples 0 --at load_ma=0,2 --out build/records/model_switch signoff/bilevel_ldo.toml range_switch

signoff sim exited with status 0 after 34 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| range switched up and down with 1 ns edges at a fixed load, from the settled output | at most 150 | 39.995 | mV | tt load_ma=0.0 | 4.6504 | 39.995 | met on the schematic |
| after each range change, until the output stays within 1.2 V +-36 mV | at most 10 | 1.6615 | us | tt load_ma=0.0 | 0 | 1.6615 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each range change | at most 4 | 1 | swings | tt load_ma=0.0 | 0 | 1 | met on the schematic |

| Case and figure | Model | Transistors (schematic core) |
|---|---|---|
| 20 mA at 5 us, range_burst undershoot_mv | 145 mV | 175.8 mV |
| 20 mA at 5 us, range_burst overshoot_mv | 89.03 mV | 115.4 mV |
| 20 mA at 5 us, range_burst rebound_mv | 318 mV | 141.3 mV |
| 20 mA at 5 us, range_burst settle_us | 3.222 us | 0.7995 us |
| 20 mA at 5 us, range_burst swing_count | 22  | 4  |
| 20 mA at 5 us, rising phase | 146.4 mV from 1.2 V | 177 mV from 1.2 V |
| 20 mA at 5 us, rising phase | 134.3 mV undershoot | 174.6 mV undershoot |
| 20 mA at 5 us, rising phase | 11.14 mV overshoot | 1.955 mV overshoot |
| 20 mA at 5 us, rising phase | 3 swings | 3 swings |
| 20 mA at 5 us, falling phase | 320.9 mV from 1.2 V | 142.6 mV from 1.2 V |
| 20 mA at 5 us, falling phase | 318 mV undershoot | 141.3 mV undershoot |
| 20 mA at 5 us, falling phase | 89.03 mV overshoot | 115.4 mV overshoot |
| 20 mA at 5 us, falling phase | 22 swings | 4 swings |
| 0 mA, rising phase | 449.7 mV from 1.2 V | 5.002 mV from 1.2 V |
| 0 mA, rising phase | 99.9 mV undershoot | 3.388 mV undershoot |
| 0 mA, rising phase | 461.3 mV overshoot | 2.093 mV overshoot |
| 0 mA, rising phase | 12 swings | 0 swings |
| 0 mA, falling phase | 464.3 mV from 1.2 V | 39.69 mV from 1.2 V |
| 0 mA, falling phase | 561.1 mV undershoot | 13.05 mV undershoot |
| 0 mA, falling phase | 67.48 mV overshoot | 40 mV overshoot |
| 0 mA, falling phase | 4 swings | 1 swings |

At 20 mA and 5 us the model's falling phase reaches 318.0 mV of undershoot with 22 swings, against 141.3 mV and 4 on the transistors. At 0 mA the model's rising phase reaches 449.7 mV from 1.2 V with 12 swings, against 5.0 mV and 0 on the transistors. Where the two views part this far, the model's record describes the model and not the regulator.

The range_burst rows use that testbench's own measure (measure.step, each load edge from the output settled before it), the phase rows the figures of the tables above, read from each testbench's raw file.

## PSRR

AC of 1 V on vin, vout/vin, at vin 1.65 V and 27 C with a constant load current and 100 pF. PSRR in dB at decade points:

| Range, load | 1e1 Hz | 1e2 Hz | 1e3 Hz | 1e4 Hz | 1e5 Hz | 1e6 Hz | 1e7 Hz | 1e8 Hz |
|---|---|---|---|---|---|---|---|---|
| low, 0 mA | 48.3 | 48.2 | 42.6 | 23.9 | 5.2 | 6.8 | 28.2 | 37.5 |
| low, 0.2 mA | 48.3 | 48.2 | 42.6 | 23.9 | 5.6 | 5.0 | 6.0 | 29.7 |
| low, 2 mA | 48.3 | 48.2 | 42.6 | 23.9 | 5.6 | 5.5 | -0.1 | 14.9 |
| high, 0 mA | 51.7 | 51.7 | 50.6 | 37.1 | 16.5 | 5.6 | 14.4 | 35.5 |
| high, 2 mA | 51.7 | 51.7 | 50.6 | 37.1 | 16.6 | 7.2 | -0.0 | 14.7 |
| high, 10 mA | 51.7 | 51.7 | 50.6 | 37.1 | 16.6 | 7.3 | -0.0 | 5.9 |
| high, 20 mA | 51.7 | 51.7 | 50.6 | 37.1 | 16.5 | 7.3 | 0.0 | 2.7 |

| Range | Load | PSRR at 10 kHz |
|---|---|---|
| low | 0 mA | 23.9 dB |
| low | 0.2 mA | 23.9 dB |
| low | 2 mA | 23.9 dB |
| high | 0 mA | 37.1 dB |
| high | 2 mA | 37.1 dB |
| high | 10 mA | 37.1 dB |
| high | 20 mA | 37.1 dB |

The specification's stretch row psrr_stretch (at least 30 dB at 10 kHz and 10 mA in the high range) is judged on the transistors by the psrr testbench. That testbench was run once at tt on the schematic core beside the model's 10 mA point:

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_psrr signoff/bilevel_ldo.toml psrr

signoff sim exited with status 0 after 3 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| at 10 kHz, 10 mA load, high range | at least 30 | 37.886 | dB | tt | 37.886 | 37.886 | met on the schematic (stretch) |

## Regulation

DC sweeps of the model. The slopes are least-squares lines through each curve.

| Load regulation | vout at 0 mA | vout at full load | Slope |
|---|---|---|---|
| low range, vin 1.5 V | 1.1879 V | 1.1869 V at 2 mA | -0.338 mV/mA |
| low range, vin 1.65 V | 1.1884 V | 1.1874 V at 2 mA | -0.337 mV/mA |
| low range, vin 1.8 V | 1.1890 V | 1.1880 V at 2 mA | -0.336 mV/mA |
| high range, vin 1.5 V | 1.1980 V | 1.1967 V at 20 mA | -0.050 mV/mA |
| high range, vin 1.65 V | 1.1984 V | 1.1971 V at 20 mA | -0.049 mV/mA |
| high range, vin 1.8 V | 1.1988 V | 1.1975 V at 20 mA | -0.049 mV/mA |

| Line regulation | vout at 1.5 V | vout at 1.8 V | Slope |
|---|---|---|---|
| low range, 0 mA | 1.1879 V | 1.1890 V | 3.82 mV/V |
| low range, 2 mA | 1.1869 V | 1.1880 V | 3.84 mV/V |
| high range, 0 mA | 1.1980 V | 1.1988 V | 2.60 mV/V |
| high range, 20 mA | 1.1967 V | 1.1975 V | 2.63 mV/V |

## Plots

| Plot | Status |
|---|---|
| doc/plots/psrr_model.png | drawn |
| doc/plots/range_switch_model.png | drawn |

## Rows missed on the model

Inside the operating conditions, 18 of 30 phases miss a row on the model:

- 0 mA, range rises, then burst, at 5, 10, 20 us: missed: overshoot, range_switch, settling, swings
- 0 mA, burst ends, then range falls, at 5, 10, 20 us: missed: undershoot, range_switch, settling
- 5 mA, range rises, then burst, at 5, 10, 20 us: missed: swings
- 10 mA, range rises, then burst, at 5, 10, 20 us: missed: swings
- 10 mA, burst ends, then range falls, at 5, 10, 20 us: missed: swings
- 20 mA, burst ends, then range falls, at 5, 10, 20 us: missed: undershoot, swings

## Runs that failed

None: every run gave its figures and every plot was drawn.
