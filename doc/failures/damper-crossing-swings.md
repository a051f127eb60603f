# Undershoot path rings on the high-range load rise at ff_cold_high

At ff_cold_high (ff, 1.8 V, -20 C, bcs passives) the undershoot pulse and the pass gate ring at about
55 MHz while the high-range load rises (step_high, 0.2 to 20 mA in 100 ns). The pulse current swings
between about 20 and 65 uA and vout by 10 to 20 mV each half cycle, so the swing count exceeds its
limit of 4. Fast devices at -20 C give the path its highest loop gain, and the undershoot sense has
no feedback capacitor to hold its phase as the overshoot sense does.

The count sits close to the 10 mV threshold and moves with small changes in the hold-off. At
a38c044 it rose from 5 to 9 at this corner, while tt_wcs fell from 6 to 4. Restoring the undershoot
hold-off capacitor alone brings ff_cold_high back to 5. Which part of that hold-off's timing couples
into the ringing is not yet traced. Holding the overshoot path's series switch on for the whole run
left the count at 9, so it is not the blocking itself.

## Attempts

Every run is step_high on the schematic, made by `signoff sim records/crossings.toml step_high
--corner CORNER --schematic --samples 0` on a38c044 with the change in the first column. Undershoot
figures are in mV, and the last column gives range_burst at ff_hot, whose aim is 225 mV.

| Change | Swings, ff_cold_high | Undershoot, ff_cold_high | Undershoot, ff_hot | range_burst, ff_hot |
|---|---|---|---|---|
| none (a8d5f54, before the hold-off change) | 5 | 122.4 | 215.4 | 222.4 |
| none (a38c044) | 9 | 122.7 | 215.6 | 222.5 |
| undershoot hold-off capacitor back to 70 fF | 5 | 122.4 | not run | not run |
| undershoot hold-off capacitor 28 fF | 9 | 122.5 | not run | not run |
| undershoot hold-off load back to 0.25 uA | 9 | 122.5 | not run | not run |
| block inverter 1/4 um instead of 1/0.5 um | 7 | 122.5 | not run | not run |
| overshoot series switch always on | 9 | 122.4 | not run | not run |
| block inverter load 3 uA | 9 | 122.6 | not run | not run |
| high-range source resistor 1.2 kohm | 4 | 126.3 | 223.4 | 230.5 |
| high-range source resistor 1.5 kohm | 4 | 131.7 | 234.2 | 241.5 |
| undershoot sense with 0.1 pF and 20 kohm feedback | 5 | 158.9 | not run | not run |

A 70 fF capacitor with the 50 nA load would stretch the hold-off to about 2.5 us, and a larger
source resistor costs the range_burst undershoot at ff_hot, so neither was kept. The row stays open
(crossings_swing_high).
