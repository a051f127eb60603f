# bilevel-ldo datasheet

bilevel-ldo is an output-capacitorless low-dropout regulator on IHP SG13G2 that makes 1.2 V for an
always-on core domain from a 1.5 to 1.8 V input. The range pin selects a sensing range of up to
2 mA or a burst range of up to 20 mA. A slow error loop holds the DC level, and a voltage damper
couples load steps through MIM capacitors onto the pass gate, so that the gate moves within
nanoseconds of an output edge, long before the loop can. Every device is sg13_hv.

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| vin | supply | 1.5 to 1.8 V | feeds every block |
| vss | ground | 0 V | |
| vref | input | 1.0 V | from the chip's reference, through its source impedance |
| range | input | 0 or vout | from core-domain logic, level-shifted into the vin domain inside the core; low or floating selects the sensing range |
| vout | output | 1.2 V | 0 to 2 mA with range low, 0 to 20 mA with range high |

## Operating conditions

| Condition | Value |
|---|---|
| Input voltage (vin) | 1.5 to 1.8 V |
| Temperature | -20 to 85 C |
| Output voltage | 1.2 V, within +-36 mV untrimmed |
| Load, sensing range (range low) | 0 to 2 mA |
| Load, burst range (range high) | 0 to 20 mA |
| Range high to the start of a 20 mA burst | at least 5 us |
| End of a burst to range low | at least 5 us |
| Reference (vref) | 1.0 V, characterised through 10 kOhm |
| Load decoupling | 100 pF of cap_cmim, brought by the load; the regulator has no output capacitor of its own |
| Load edges as characterised | 100 ns |

The 5 us delays between range and a burst are held on the transistors at that delay alone (the
range_burst testbench). The model's range-switch record at tt (doc/records/model.md, from
`make model-records` at 5cbdf41) sweeps the delay from 0.5 to 20 us. On the model a 20 mA burst
undershoots 138 to 147 mV for every delay from 0.5 to 20 us, and after the burst ends the output
settles within 0.63 us. A delay below 5 us is nevertheless not offered, because the model's
undershoot is about 30 mV short of the transistors' at 5 us and no shorter delay has been run on
the transistors.

Every figure below is the worst over the sign-off corners tt (1.65 V, 27 C), ss_cold (1.5 V,
-20 C, passives wcs) and ff_hot (1.8 V, 85 C, passives bcs) unless a row names fewer.

## Results

Two views are given. In the extracted view, ldo_core is drawn by layout/ldo_core.py and extracted
by signoff beside the schematic pass device, bias and divider. In the schematic view every block
is simulated from its SPICE schematic. The runs are:

- Schematic: `signoff run signoff/bilevel_ldo.toml` in CI (`.ci/run`) on a fresh clone of
  commit 445cd02.
- Extracted: `make extracted` at commit 16a475c (doc/records/extracted.md) for every testbench
  row, and `make model-extracted` at 27e016c (doc/records/model_extracted.md) for the model's
  agreement with the extracted core. CI simulates the schematic core in the models
  configuration, because the extracted rows take about 35 minutes on 8 cores, and signs off the
  extracted core on its own (DRC, LVS, extraction and undershoot_high at every corner).

Rows of the specification (signoff/bilevel_ldo.limits.toml):

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| Output, both ranges, typical corner | 1.164 to 1.236 V | 1.1973 V, tt | 1.1972 V, tt |
| Output, both ranges, every corner | 1.164 to 1.236 V | 1.1970 V, ss_cold | 1.1969 V, ss_cold |
| Output accuracy, mean + 3 sigma, 30 samples | at most 1.236 V | 1.2059 V, ff_hot | 1.2064 V, ff_hot |
| Output accuracy, mean - 3 sigma, 30 samples | at least 1.164 V | 1.1919 V, ff_hot | 1.1915 V, ff_hot |
| High-range undershoot, 0.2 to 20 mA in 100 ns | at most 250 mV | 213.5 mV, ff_hot | 206.1 mV, ff_hot |
| High-range overshoot, 20 to 0.2 mA in 100 ns | at most 200 mV | 171.9 mV, ff_hot | 161.5 mV, ff_hot |
| Low-range undershoot, 20 uA to 2 mA in 100 ns | at most 150 mV | 148.7 mV, ff_hot | 142.6 mV, ff_hot |
| Phase margin, loop broken at fb and at the pass gate | at least 45 deg | 59.9 deg, ff_hot | 59.2 deg, ff_hot |
| Quiescent current, low range | at most 40 uA | 22.8 uA, tt | 22.8 uA, tt |
| Quiescent current, high range | at most 170 uA | 108.8 uA, tt | 108.8 uA, tt |
| Start-up time, 1 us and 20 us ramps | at most 100 us | 71.5 us, ss_cold | 71.3 us, ss_cold |
| Start-up peak | at most 1.32 V | 1.2008 V, ff_hot | 1.2008 V, ff_hot |
| Bias start-up on a 200 us ramp | at most 250 us | 150.4 us, ss_cold | 150.6 us, ss_cold |
| Model against transistors, high-range undershoot | at most 25 mV | 19.8 mV, ss_cold | 17.1 mV, ss_cold |
| High-range undershoot (stretch) | at most 150 mV | 213.5 mV, ff_hot, missed | 206.1 mV, ff_hot, missed |
| PSRR at 10 kHz, 10 mA (stretch) | at least 30 dB | 36.3 dB, ss_cold | 36.4 dB, ss_cold |

The project's own rows (signoff/bilevel_ldo.toml):

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| Settling after a high-range load edge | at most 10 us | 1.16 us, ss_cold | 1.16 us, ss_cold |
| Settling after a low-range load edge | at most 10 us | 2.35 us, ss_cold | 2.56 us, ss_cold |
| Rebound after a high-range load edge | at most 250 mV | 164.6 mV, ss_cold | 160.3 mV, ss_cold |
| Rebound after a low-range load edge | at most 150 mV | 24.4 mV, ff_hot | 23.6 mV, ff_hot |
| Low-range overshoot | at most 200 mV | 173.6 mV, ff_hot | 170.4 mV, ff_hot |
| Range switched at 0 and 2 mA, deviation | at most 150 mV | 52.7 mV, ff_hot | 50.8 mV, ff_hot |
| Range switched, settling | at most 10 us | 1.66 us, tt | 1.62 us, ff_hot |
| Burst 5 us after range rises, undershoot | at most 250 mV | 233.1 mV, ff_hot | 227.1 mV, ff_hot |
| Burst ending 5 us before range falls, overshoot | at most 200 mV | 171.9 mV, ff_hot | 161.5 mV, ff_hot |
| Settled output of the model, both ranges, no load and full load | 1.164 to 1.236 V | 1.1970 V, ss_cold | model only |
| Swings after a high-range load edge | at most 4 swings | 4 swings, tt | 4 swings, tt |
| Swings after a low-range load edge | at most 4 swings | 3 swings, tt | 3 swings, tt |
| Swings after a range change | at most 4 swings | 1 swing, tt | 1 swing, ff_hot |
| Swings after a burst edge | at most 4 swings | 4 swings, tt | 4 swings, tt |
| High-range undershoot, 10 mismatch samples at tt | at most 250 mV | 164.5 mV, tt | 157.3 mV, tt |
| Low-range undershoot, 10 mismatch samples at tt | at most 150 mV | 123.5 mV, tt | 120.5 mV, tt |
| High-range quiescent current, 10 mismatch samples at tt | at most 170 uA | 118.4 uA, tt | 119.4 uA, tt |

The model's settled-output row (model_output) is a DC fit of the Verilog-A model alone, with no
extracted figure. doc/model.md describes the model and its fit.

## Figure of merit

We give FOM = Cout * dVout * Iq / dIload^2 with Cout = 100 pF, dVout the worst undershoot of the
extracted view (ff_hot) and Iq the quiescent current at tt, both from `make extracted` at 16a475c.

| Range | dIload | dVout | Iq | FOM |
|---|---|---|---|---|
| High | 19.8 mA | 206.1 mV (ff_hot) | 108.8 uA | 5.72 ps |
| Low | 1.98 mA | 142.6 mV (ff_hot) | 22.8 uA | 83.1 ps |

## Plots

The plots come from `make datasheet` at commit 17722e9, which simulates the extracted core
beside the schematic pass device, bias and divider. Their runs and every figure that those runs
printed are in doc/records/datasheet.md. The grey band is 1.2 V +-36 mV.

Load step in the high range at tt, ss_cold and ff_hot. The undershoot is 143.8, 124.2 and
207.8 mV and the overshoot 114.5, 102.9 and 166.5 mV, with the output back in the band within
0.49 us of either edge:

![High-range load step](plots/step_high.png)

Load step in the low range at tt, ss_cold and ff_hot. The undershoot is 104.0, 96.2 and
124.8 mV and the overshoot 138.4, 124.4 and 162.8 mV, with the output back in the band within
1.39 us:

![Low-range load step](plots/step_low.png)

Loop gain at tt, broken at fb, at no load and at each range's full load. The legend gives the
phase margin at both breaks, the least being 62.2 deg at the pass gate with 20 mA:

![Loop gain](plots/loop_gain.png)

Start-up at tt on the 1 us and 20 us input ramps with no load, in both ranges. The output is in
the band 55.2 us after the start of the ramp at the latest and peaks at 1.2002 V:

![Start-up](plots/startup.png)

### Model records

These two plots come from the Verilog-A model fitted at tt, simulated alone by
`make model-records` at commit 5cbdf41. Their runs, tables and the transistor runs set beside
them are in doc/records/model.md.

PSRR of the model from 10 Hz to 100 MHz in both ranges at no load, 10 % and full load. At 10 kHz
it is 24.1 dB in the low range and 37.1 dB in the high range at every load. The psrr testbench on
the transistors (schematic core, tt, 10 mA) gives 37.9 dB there:

![PSRR, model](plots/psrr_model.png)

Largest distance of the output from 1.2 V against the delay between range and a burst, for each
burst level (model, tt). The crosses are the range_burst testbench on the transistors (schematic
core) at 20 mA and 5 us. As range rises the model's undershoot is 144 mV against the transistors'
175 mV, and after the burst ends 182 mV against 141 mV, with 4 swings on both. At no load both
views stay within 40 mV of 1.2 V. The model rings 5 to 7 times at 5 and 10 mA bursts, where no
transistor run has been made (signoff/pending, model_range_records):

![Range switch, model](plots/range_switch_model.png)

## Layout

The drawn core is 530 um by 161 um (85,330 um2), from layout/ldo_core.py:

![ldo_core layout](ldo_core_layout.png)
