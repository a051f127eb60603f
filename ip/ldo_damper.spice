.subckt ldo_damper vin vss vout gate nbias pbias range

* RANGE COMPLEMENT
xrangep low_range range vin vin sg13_hv_pmos w=1u l=0.4u
xrangen low_range range vss vss sg13_hv_nmos w=1u l=0.45u
xdelayp range_delayed low_range vin vin sg13_hv_pmos w=1u l=0.4u
xdelayn range_delayed low_range vss vss sg13_hv_nmos w=1u l=0.45u

* UNDERSHOOT SENSE
xcund1 under_in vout cap_cmim w=26u l=26u ; 1 pF, short sense time constant so a pass-off droop stays below the trip
xrund under_out under_in vss rhigh w=0.5u l=300u ; 1 Mohm self-bias, input corner above the loop crossover

* UNDERSHOOT INVERTER, LOW RANGE CELL
xuenp1 under_src1 vss vin vin sg13_hv_pmos w=10u l=0.4u
xusw1 under_out under_in under_src1 under_src1 sg13_hv_pmos w=10u l=0.5u ng=2 ; narrow, so the output rests further below vin and C1 sees little Miller load
xuld1 under_out nbias under_snk1 vss sg13_hv_nmos w=40u l=2u ng=2 ; 4 units
xuenn1 under_snk1 vin vss vss sg13_hv_nmos w=10u l=0.45u

* UNDERSHOOT INVERTER, HIGH RANGE CELL
* The enable switches sit between under_out and the cell's drains, so an idle cell rests on its
* own rails and its drains leave the low-range inverter output unloaded.
xusw2 under_pull2 under_in vin vin sg13_hv_pmos w=27.5u l=0.5u ng=5 ; 2.75 times the low-range cell
xuenp2 under_out low_range under_pull2 vin sg13_hv_pmos w=10u l=0.4u
xuld2 under_load2 nbias vss vss sg13_hv_nmos w=110u l=2u ng=5 ; 11 units
xuenn2 under_out range under_load2 vss sg13_hv_nmos w=10u l=0.45u
* On a range fall the load copy must stay until low_range has cut the pull-up copy, or under_out
* jumps and fires the undershoot pulse. A second switch on the delayed range holds it that long.
xuhold2 under_out range_delayed under_load2 vss sg13_hv_nmos w=10u l=0.45u

* UNDERSHOOT PULSE
xcund2 under_gate under_out cap_cmim w=26u l=26u ; 1 pF
xrrest under_rest under_gate vss rhigh w=0.5u l=300u ; 1 Mohm
xurefp under_rest pbias vin vin sg13_hv_pmos w=2.5u l=4u ; 0.125 uA, rest gm low enough for the gate margin
xuref under_rest under_rest vss vss sg13_hv_nmos w=320u l=0.5u ng=8 ; 8 times the pulse device, in its 40 um fingers
* In the high range the source resistor makes the pulse current follow under_gate instead of
* switching it between zero and the limit, so the path no longer rings with the pass gate
* during a ramp.
xupulse gate under_gate under_deg vss sg13_hv_nmos w=40u l=0.5u ng=1
xudeg under_deg under_src vss rppd w=1u l=4u ; 1 kohm
xudegshort under_deg low_range under_src vss sg13_hv_nmos w=40u l=0.45u ; the low range keeps the full drive for undershoot_low at ff_hot
xulock under_src under_enable under_lim vss sg13_hv_nmos w=80u l=0.45u ; twice the pulse device, so its drop takes little of the pulse drive at ff_hot
xulim1 under_lim nbias vss vss sg13_hv_nmos w=750u l=2u ng=8 ; 75 uA, makes up the low-range drive lost with the smaller sense capacitor
xulsw2 under_lim range under_lim2 vss sg13_hv_nmos w=10u l=0.45u
xulim2 under_lim2 nbias vss vss sg13_hv_nmos w=150u l=2u ng=5 ; 15 uA, a larger high-range limit rings on the ramp at ss_cold
xulsw3 under_lim range under_lim3 vss sg13_hv_nmos w=10u l=0.45u
xulim3 under_lim3 nbias vss vss sg13_hv_nmos w=150u l=2u ng=5 ; 15 uA

* UNDERSHOOT HOLD-OFF
* The overshoot pulse is held off only while the undershoot pulse conducts. under_busy has no
* capacitor of its own and lets go 50 to 80 ns after the pulse falls below 4 uA, so a release
* that follows a load rise is answered. The recovery after a rise does not fire the overshoot
* path, unlike the recovery after a release, so this side needs no longer hold-off.
xubusy under_busy under_gate under_deg vss sg13_hv_nmos w=1u l=0.5u ; pulse W/40, a larger copy loads the pulse gate and costs undershoot_low at ff_hot
xubusyload under_busy pbias vin vin sg13_hv_pmos w=2u l=4u ; 0.1 uA, trips at 1.5 to 3.3 uA of pulse current
xoblock over_block under_busy vin vin sg13_hv_pmos w=1u l=0.5u
xoblockn over_block under_busy vss vss sg13_hv_nmos w=1u l=0.45u

* OVERSHOOT SENSE
xcovr1 over_in vout cap_cmim w=36u l=36u ; 2 pF
xrovr over_out over_in vss rhigh w=0.5u l=300u ; 1 Mohm self-bias, input corner above the loop crossover
* Above about 1 MHz the inverter alone would integrate vout, and the fast loop through the pass
* gate then rings at about 55 MHz while the pulse conducts. The feedback capacitor makes the
* inverter a charge amplifier with a gain of about 13 there, so the loop keeps its phase.
* The resistor in series puts a zero near that frequency. Without it the first swing of a
* release ramp took a second cycle above 10 mV at tt.
xovrfb over_zero over_in cap_cmim w=10u l=10u ; 0.15 pF
xovrzero over_out over_zero vss rhigh w=0.5u l=6u ; 20 kohm

* OVERSHOOT INVERTER, LOW RANGE CELL
xoenn1 over_snk1 vin vss vss sg13_hv_nmos w=10u l=0.45u
xosw1 over_out over_in over_snk1 vss sg13_hv_nmos w=10u l=0.5u ng=2 ; narrow, so the output rests further above vss and C1 sees little Miller load
xold1 over_out pbias over_src1 vin sg13_hv_pmos w=40u l=2u ng=2 ; 4 units
xoenp1 over_src1 vss vin vin sg13_hv_pmos w=10u l=0.4u

* OVERSHOOT INVERTER, HIGH RANGE CELL
xosw2 over_pull2 over_in vss vss sg13_hv_nmos w=27.5u l=0.5u ng=5 ; 2.75 times the low-range cell
xoenn2 over_out range over_pull2 vss sg13_hv_nmos w=10u l=0.45u
xold2 over_load2 pbias vin vin sg13_hv_pmos w=110u l=2u ng=5 ; 11 units
xoenp2 over_out low_range over_load2 vin sg13_hv_pmos w=10u l=0.4u

* OVERSHOOT PULSE
xcovr2 over_gate over_out cap_cmim w=36u l=36u ; 2 pF
xorest over_rest over_gate vss rhigh w=0.5u l=300u ; 1 Mohm
xorefn over_rest nbias vss vss sg13_hv_nmos w=2.5u l=4u ; 0.125 uA, rest gm low enough for the gate margin
xoref over_rest over_rest vin vin sg13_hv_pmos w=320u l=0.4u ng=8 ; 2.7 times the pulse device, rests nearer threshold for the ff_hot overshoot
xopulse gate over_gate over_src vin sg13_hv_pmos w=120u l=0.4u ng=3 ; wider for the ff_hot overshoot, where the pulse is limited by its gate drive
xolock over_src over_block over_lim vin sg13_hv_pmos w=80u l=0.4u ; a narrower switch cost 25 mV of high-range overshoot at ff_hot
xolim1 over_unit pbias vin vin sg13_hv_pmos w=500u l=2u ng=5 ; 50 uA
* The low-range unit feeds the gate through a tenth-size copy of the pass device, so this pulse
* fades as the pass current falls and can't switch the pass device off at light load.
xoreplica over_lim gate over_unit vin sg13_hv_pmos w=300u l=0.4u ng=4 ; pass W/10 at the pass L
* In the high range one unit drives the gate directly and a larger one through the replica.
* The pulse then fades as the pass device turns off and ends near the gate's new level. With
* the whole high-range limit direct, it held the pass device off after vout had come back, and
* the load pulled vout up to 146 mV below its level.
xolsw2 over_lim low_range over_lim2 vin sg13_hv_pmos w=20u l=0.4u
xolim2 over_lim2 pbias vin vin sg13_hv_pmos w=500u l=2u ng=5 ; 50 uA
xolsw3 over_unit low_range over_lim3 vin sg13_hv_pmos w=20u l=0.4u
xolim3 over_lim3 pbias vin vin sg13_hv_pmos w=1500u l=2u ng=15 ; 150 uA, through the replica

* OVERSHOOT HOLD-OFF
xobusy over_busy over_gate over_src vin sg13_hv_pmos w=8u l=0.4u ; pulse W/15
xobusyload over_busy nbias vss vss sg13_hv_nmos w=2u l=8u ; 50 nA, trips at about 1 uA of pulse current
xobusycap over_busy vss cap_cmim w=3.1u l=3.1u ; 14 fF, sets the hold-off
xublock under_enable over_busy vss vss sg13_hv_nmos w=1u l=0.45u
xuenload under_enable pbias vin vin sg13_hv_pmos w=10u l=2u ; 1 uA
.ends ldo_damper
