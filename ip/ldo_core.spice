.subckt ldo_core vin vss vref fb vout gate nbias pbias ready range
* The two blocks are defined inside the core, so the drawn core holds them and a bench that
* includes the whole regulator does not define them twice.
.include ldo_ota.spice
.include ldo_damper.spice

* ERROR AMPLIFIER AND DAMPER
xota vin vss fb ref_soft gate nbias range_hv ldo_ota
xdamper vin vss vout gate nbias pbias range_hv ldo_damper

* MILLER COMPENSATION
xnull gate miller vss rppd w=1u l=4u ; 1 kohm, so its pole with the pass gate stays above the Miller loop
* 10 pF in two halves, because one MIM may not exceed 5625 um2. Bottom plates on the low-impedance output.
xmiller1 miller vout cap_cmim w=57.28u l=57.28u
xmiller2 miller vout cap_cmim w=57.28u l=57.28u

* SOFT START
* The reference reaches the amplifier through a 10 us RC whose capacitor stays shorted until
* the bias is ready, so vout follows a slow ramp instead of the amplifier's full pull.
xsoft1 vref soft_mid vss rhigh w=0.5u l=368u ; 1 Mohm
xsoft2 soft_mid ref_soft vss rhigh w=0.5u l=368u ; 1 Mohm
xsoftcap ref_soft vss cap_cmim w=58u l=58u ; 5 pF
xsoftclear ref_soft ready_b vss vss sg13_hv_nmos w=1u l=1u
xreadyp ready_b ready vin vin sg13_hv_pmos w=1u l=0.5u
xreadyn ready_b ready vss vss sg13_hv_nmos w=1u l=0.5u

* PASS-GATE HOLD
* The gate is tied to vin until the bias is ready and ref_soft has passed about the nbias
* level. Below that the input pair carries no current and nothing else would hold the gate.
xholdset soft_low ready vin vin sg13_hv_pmos w=1u l=0.5u ; minimum switch, only presets a few fF
xholdsense soft_low ref_soft vss vss sg13_hv_nmos w=2u l=2u ; 0.25 uA near the nbias level
xholdload soft_low pbias vin vin sg13_hv_pmos w=2.5u l=2u ; 0.25 uA
xreleasep release soft_low vin vin sg13_hv_pmos w=1u l=0.5u ; minimum inverter into the hold gate
xreleasen release soft_low vss vss sg13_hv_nmos w=1u l=0.5u
xgatehold gate release vin vin sg13_hv_pmos w=4u l=0.4u ; outpulls the damper's undershoot pulse at ss_cold, a few fF on the gate

* SOFT-START PRECHARGE
* While the gate is held, one bias unit lifts ref_soft to the trip, so the RC starts where the
* input pair begins to conduct instead of at vss.
xprecharge precharge pbias vin vin sg13_hv_pmos w=10u l=2u ; one pbias unit, 5 pF to the trip in about 3 us
xprechargeswitch ref_soft release precharge vin sg13_hv_pmos w=1u l=0.5u ; minimum switch, off leakage stays far below the RC current

* RANGE LEVEL SHIFTER
* Range comes from the core domain and sags with vout during an undershoot. A wide input
* device against a 0.25 uA load still holds the high range at 0.9 V on ss_cold.
xrangepull range nbias vss vss sg13_hv_nmos w=2u l=8u ; 50 nA, a floating pin means the low range
xrangein range_b range vss vss sg13_hv_nmos w=8u l=1u
xrangeload range_b pbias vin vin sg13_hv_pmos w=10u l=8u ; 0.25 uA
* Range follows vout, and the high range loads vout with the bleed. Without hysteresis the
* shifter chatters at its trip during start-up, so the low range adds 0.75 uA of load and
* the high range is entered about 40 mV above the level that holds it.
xrangehyst hyst pbias vin vin sg13_hv_pmos w=30u l=8u ng=2 ; 0.75 uA, low range only
xrangehystswitch range_b range_hv hyst vin sg13_hv_pmos w=1u l=0.5u ; drain side, so the idle source rests at vin
xrangep range_hv range_b vin vin sg13_hv_pmos w=1u l=0.5u
xrangen range_hv range_b vss vss sg13_hv_nmos w=1u l=0.5u

* HIGH-RANGE BLEED
* 60 uA lifts the minimum pass current to 70 uA with the divider, for the phase margin.
* The cascode on top keeps load steps on vout out of the sink's gate.
* The sink's gate follows its own 1 uA diode through 1 Mohm and is discharged by 0.25 uA, so
* the bleed fades over a few microseconds. Cut in 1 ns it is a 60 uA load release that the
* low-range loop can't follow, and it would also close a fast loop from vout through the range
* pin back onto vout. Charging the sink's gate straight from nbias dipped every nbias mirror
* for several microseconds after a range rise.
xbleedleg bleed_leg pbias vin vin sg13_hv_pmos w=10u l=2u ; one pbias unit
xbleedpass bleed_feed range_b bleed_leg vin sg13_hv_pmos w=1u l=0.5u ; drain side, so the idle leg rests at vin
xbleeddiode bleed_feed bleed_feed vss vss sg13_hv_nmos w=10u l=2u ; one nbias unit
xbleedfilter bleed_feed bleed_bias vss rhigh w=0.5u l=368u ; 1 Mohm, about 4 us with the sink's gate
xbleedoff bleed_bias range_b bleed_off vss sg13_hv_nmos w=1u l=0.45u
xbleedoffsink bleed_off nbias vss vss sg13_hv_nmos w=10u l=8u ; 0.25 uA
xbleedcascode vout vin bleed vss sg13_hv_nmos w=10u l=0.5u
xbleed bleed bleed_bias vss vss sg13_hv_nmos w=600u l=2u ng=8 ; 60 nbias units in eight fingers
xbleedkeeper bleed nbias vss vss sg13_hv_nmos w=1u l=8u ; 25 nA holds the cascode on while the sink is off
.ends ldo_core
