# Model agreement on the extracted core

Written by `make model-extracted` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider (records/extracted.toml).

The model bench (python3 -m model.bench step) fitted from block runs at the ports of the sign-off cells, with ldo_core extracted, at the three sign-off corners. Each corner fits its own model and compares its high-range step (0.2 to 20 mA in 100 ns) with the same step on the transistors. CI fits the model on the schematic core.

## Results

The error is the difference of the two undershoots, held to at most 25 mV (model_agreement).

| Corner | Dip at 10 ns, model / transistors | Undershoot, model / transistors | Error | Status | Run time |
|---|---|---|---|---|---|
| tt | 86.7 / 86.5 mV | 137.7 / 151.1 mV | 13.3 mV | met | 399 s |
| ss_cold | 76.6 / 80.0 mV | 122.0 / 139.1 mV | 17.1 mV | met | 530 s |
| ff_hot | 98.1 / 94.8 mV | 193.1 / 206.1 mV | 13.0 mV | met | 447 s |

## Fitted parameters

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pass device threshold (pass_vth) | V | 0.568 | 0.676 | 0.448 |
| pass device slope factor (pass_n) |  | 1.360 | 1.350 | 1.390 |
| pass device Cgs (cgs) | pF | 3.149 | 2.386 | 3.729 |
| pass device Cgd (cgd) | pF | 0.881 | 1.709 | 0.317 |
| amplifier gm, high range (gm_high) | uS | 59.743 | 51.816 | 68.061 |
| amplifier offset, high range (offset_high) | mV | 0.317 | -0.179 | 0.749 |
| amplifier current limit, high range (limit_high) | uA | 4.473 | 3.520 | 5.555 |
| amplifier gm, low range (gm_low) | uS | 13.463 | 11.828 | 15.370 |
| amplifier offset, low range (offset_low) | mV | -1.695 | -2.049 | -1.571 |
| Miller capacitance (cc) | pF | 9.958 | 11.088 | 8.918 |
| undershoot path onset (under_onset) | mV | 90.253 | 120.000 | 120.000 |
| undershoot pulse threshold (under_threshold) | V | 0.278 | 0.124 | 0.268 |
| undershoot pulse limit (under_limit) | uA | 97.066 | 103.979 | 60.795 |
| overshoot pulse threshold (over_threshold) | V | 0.214 | 0.214 | 0.193 |
| overshoot pulse limit (over_limit) | uA | 163.322 | 154.487 | 96.791 |
| undershoot path fit, rms of peak (damper_under_fit_rms) |  | 0.042 | 0.035 | 0.056 |
| overshoot path fit, rms of peak (damper_over_fit_rms) |  | 0.051 | 0.044 | 0.040 |

## Runs

### tt

    signoff sim --corner tt --samples 0 records/extracted.toml model

signoff sim exited with status 0.

### ss_cold

    signoff sim --corner ss_cold --samples 0 records/extracted.toml model

signoff sim exited with status 0.

### ff_hot

    signoff sim --corner ff_hot --samples 0 records/extracted.toml model

signoff sim exited with status 0.
