# bilevel-ldo datasheet (draft)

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

- Extracted: `signoff run signoff/bilevel_ldo.toml` with ldo_core's layout key set, in CI on a
  fresh clone of commit 3360fd9. Its quiescent figures predate the quiescent testbench that starts
  from the settled regulator; at tt they did not move.
- Schematic: `signoff run signoff/bilevel_ldo.toml` in CI on a fresh clone of commit df52454,
  which ended SIGNOFF OPEN with model_agreement the only open row.

Rows of the specification (signoff/bilevel_ldo.limits.toml):

| Row | Limit | Extracted, worst and corner | Schematic, worst and corner |
|---|---|---|---|
| regulation_typical | 1.164 to 1.236 V | 1.1972 V, tt | 1.1973 V, tt |
| regulation_corners | 1.164 to 1.236 V | 1.1971 V, ff_hot | 1.1970 V, ss_cold |
| output_accuracy_high (mean + 3 sigma, 30 samples) | at most 1.236 V | 1.2058 V, ff_hot | 1.2066 V, ff_hot |
| output_accuracy_low (mean - 3 sigma, 30 samples) | at least 1.164 V | 1.1908 V, ff_hot | 1.1901 V, ff_hot |
| undershoot_high (0.2 to 20 mA in 100 ns) | at most 250 mV | 207.1 mV, ff_hot | 214.5 mV, ff_hot |
| overshoot_high (20 to 0.2 mA in 100 ns) | at most 200 mV | 161.5 mV, ff_hot | 172.0 mV, ff_hot |
| undershoot_low (20 uA to 2 mA in 100 ns) | at most 150 mV | 142.4 mV, ff_hot | 148.7 mV, ff_hot |
| phase_margin (broken at fb and at the pass gate) | at least 45 deg | 59.2 deg, ff_hot | 59.9 deg, ff_hot |
| quiescent_low (tt only) | at most 40 uA | 22.8 uA, tt | 22.8 uA, tt |
| quiescent_high (tt only) | at most 170 uA | 108.4 uA, tt | 108.4 uA, tt |
| startup_time (1 us and 20 us ramps) | at most 100 us | 71.3 us, ss_cold | 71.5 us, ss_cold |
| startup_peak | at most 1.32 V | 1.2008 V, ff_hot | 1.2008 V, ff_hot |
| bias_startup (200 us ramp) | at most 250 us | 150.6 us, ss_cold | 150.4 us, ss_cold |
| model_agreement | at most 25 mV | open, model not built | open, model not built |
| undershoot_high_stretch (stretch) | at most 150 mV | 207.1 mV, ff_hot, missed | 214.5 mV, ff_hot, missed |
| psrr_stretch (10 kHz, 10 mA, stretch) | at least 30 dB | 36.4 dB, ss_cold | 36.3 dB, ss_cold |

The project's own rows (signoff/bilevel_ldo.toml):

| Row | Limit | Extracted, worst and corner | Schematic, worst and corner |
|---|---|---|---|
| settling_high | at most 10 us | 1.16 us, ss_cold | 1.16 us, ss_cold |
| settling_low | at most 10 us | 2.55 us, ss_cold | 2.35 us, ss_cold |
| rebound_high | at most 250 mV | 160.3 mV, ss_cold | 164.8 mV, ss_cold |
| rebound_low | at most 150 mV | 23.6 mV, ff_hot | 24.4 mV, ff_hot |
| overshoot_low | at most 200 mV | 170.4 mV, ff_hot | 173.7 mV, ff_hot |
| range_switch_deviation (0 and 2 mA) | at most 150 mV | 197.9 mV, ss_cold, missed | 75.6 mV, ss_cold |
| range_switch_settling | at most 10 us | 5.27 us, ss_cold | 2.41 us, ss_cold |
| range_burst_undershoot | at most 250 mV | 227.5 mV, ff_hot | 233.6 mV, ff_hot |
| range_burst_overshoot | at most 200 mV | 161.5 mV, ff_hot | 171.9 mV, ff_hot |
| swing_high | at most 4 | 4, every corner | 4, every corner |
| swing_low | at most 4 | 3 | 3 |
| range_switch_swing | at most 4 | 3 | 3 |
| range_burst_swing | at most 4 | 4 | 4 |
| undershoot_high_mismatch (10 samples, tt) | at most 250 mV | 155.7 mV | 164.6 mV |
| undershoot_low_mismatch (10 samples, tt) | at most 150 mV | 120.1 mV | 123.4 mV |
| quiescent_high_mismatch (10 samples, tt) | at most 170 uA | 117.9 uA | 118.0 uA |

The range-switch deviation on the extracted core is missed and not analysed yet. Until it is met
in the whole configuration, CI signs off ldo_core's extraction on its own (DRC, LVS, extraction
and undershoot_high at every corner) and simulates the schematic core in the models
configuration.

## Figure of merit

We give FOM = Cout * dVout * Iq / dIload^2 with Cout = 100 pF, dVout the worst undershoot of the
extracted view and Iq the quiescent current at tt (both from the extracted run above).

| Range | dIload | dVout | Iq | FOM |
|---|---|---|---|---|
| High | 19.8 mA | 207.1 mV (ff_hot) | 108.4 uA | 5.73 ps |
| Low | 1.98 mA | 142.4 mV (ff_hot) | 22.8 uA | 82.8 ps |

The ff_hot undershoots are reproduced by `make datasheet` at bb8c777 (below). With the
schematic view's undershoots (214.5 and 148.7 mV) the figures are 5.93 ps and 86.5 ps, and with
the extracted undershoots at tt (151.3 and 116.0 mV, from `make datasheet`) they are 4.18 ps and
67.5 ps.

## Plots

The plots come from `make datasheet` at commit 27e016c, which simulates the extracted core
beside the schematic pass device, bias and divider. Their runs and every figure that those runs
printed are in doc/records/datasheet.md. The grey band is 1.2 V +-36 mV.

Load step in the high range at tt, ss_cold and ff_hot. The undershoot is 151.1, 139.1 and
206.1 mV and the overshoot 110.0, 101.1 and 161.5 mV, with the output back in the band within
1.16 us of either edge:

![High-range load step](plots/step_high.png)

Load step in the low range at tt, ss_cold and ff_hot. The undershoot is 116.2, 105.8 and
142.6 mV and the overshoot 146.6, 138.5 and 170.4 mV, with the output back in the band within
2.56 us:

![Low-range load step](plots/step_low.png)

Loop gain at tt, broken at fb, at no load and at each range's full load. The legend gives the
phase margin at both breaks, the least being 62.4 deg at the pass gate with 20 mA:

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

The drawn core is 495 um by 161 um (79,695 um2), from layout/ldo_core.py:

![ldo_core layout](ldo_core_layout.png)
