# Model overshoot path on the falling load edge

On the high-range step the model's overshoot after the 20 to 0.2 mA edge stays 23 to 31 mV
below the transistors', and at tt its rebound below 1.2 V is about 40 mV deeper (178 against
141 mV). No row holds these figures. The model bench prints them as overshoot_error_mv and
rebound_model_mv, and model_agreement stays on the rising edge. Figures are from the schematic
core, model fitted at each corner.

Before any change the model rebounded 318 mV with 22 swings at tt. Three changes were recorded:

- Each damper parameter bounded to the circuit and a floor put on the inverter output. The
  undershoot path's output had run 3 to 4 V below rest while vout rose, and its recovery
  fired the undershoot pulse through C2. The model alone, refitted from the tt block runs,
  gave 79 mV of overshoot and 273 mV of rebound.
- The overshoot path fitted with the gate held at the full-load voltage, with the feedback
  capacitor of its inverter in the model (model bench at tt). Overshoot 90 against 116 mV,
  rebound 255 mV.
- A 110 mV excursion that turns back within 190 ns added to each path's records. The
  overshoot threshold rose from the 0.1 V bound to 0.21 V. Overshoot 93 mV, rebound 178 mV,
  with an overshoot error of 23.0 mV at tt, 24.9 mV at ss_cold and 31.2 mV at ff_hot.

Node by node at tt the pass gate follows the transistors' to within 5 mV for the first 110 ns.
The transistors' overshoot pulse then stops within 30 ns of the output's peak, and the pass gate
turns at 1.26 V. The model's pulse stops about 25 ns later, and its gate reaches 1.39 V. On the
transistors part of the overshoot limit is fed through a copy of the pass device and the limit
devices fall into the linear region as the pulse source rises, so the pulse fades as the pass
gate rises. The model's pulse has no such dependence on the pass gate.
