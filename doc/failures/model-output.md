# Low-range amplifier fit at ss_cold

The first model_dc run at ss_cold gave a settled model output of 1.136 V in the low range
(model_output, limit 1.164 V), against 1.200 V in the high range. The fitted low-range offset
was -49.7 mV, where tt and ff_hot gave -5.6 and about -2 mV.

The fit reads the amplifier's balance from a slow fb ramp with the gate held. The power-up fires
the gate pull-up, and at ss_cold the low-range amplifier was still recovering from it 30 us later,
when the ramp started. Its gate current was still falling by about 50 nA/us, so the ramp crossed
zero some 45 mV early.

We hold fb 100 mV below the balance for 60 us before the first ramp. The same run then gave
1.1935 to 1.2000 V at ss_cold, and the model fitted from the faulted divider settles at 1.243 to
1.250 V there.
