.subckt ldo_ota vin vss inp inn out nbias range
* TAIL
xtail tail nbias vss vss sg13_hv_nmos w=10u l=2u ; one nbias unit, always on
xswitch tail range rangeleg vss sg13_hv_nmos w=4u l=0.45u ; drain side, so the tail keeps its current and loses only a few mV
xrange rangeleg nbias vss vss sg13_hv_nmos w=50u l=2u ; five units in one finger for the high range

* INPUT PAIR
* Four 12/2 units a side, drawn as a common-centroid quad (weak inversion, tail keeps 0.25 V at ss_cold)
xinp1 d1 inp tail vss sg13_hv_nmos w=12u l=2u
xinp2 d1 inp tail vss sg13_hv_nmos w=12u l=2u
xinp3 d1 inp tail vss sg13_hv_nmos w=12u l=2u
xinp4 d1 inp tail vss sg13_hv_nmos w=12u l=2u
xinn1 d2 inn tail vss sg13_hv_nmos w=12u l=2u
xinn2 d2 inn tail vss sg13_hv_nmos w=12u l=2u
xinn3 d2 inn tail vss sg13_hv_nmos w=12u l=2u
xinn4 d2 inn tail vss sg13_hv_nmos w=12u l=2u

* LOADS AND MIRRORS
* Two 12/3 units a device, 72 um2, W/L 8 so the source side holds gain 0.2 V below vin
xload1a d1 d1 vin vin sg13_hv_pmos w=12u l=3u
xload1b d1 d1 vin vin sg13_hv_pmos w=12u l=3u
xload2a d2 d2 vin vin sg13_hv_pmos w=12u l=3u
xload2b d2 d2 vin vin sg13_hv_pmos w=12u l=3u
xsourcea out d1 vin vin sg13_hv_pmos w=12u l=3u
xsourceb out d1 vin vin sg13_hv_pmos w=12u l=3u
xturna turn d2 vin vin sg13_hv_pmos w=12u l=3u
xturnb turn d2 vin vin sg13_hv_pmos w=12u l=3u
* Two 8/4 units a device, 64 um2, saturated at out = 0.3 V with 3 uA
xdiodea turn turn vss vss sg13_hv_nmos w=8u l=4u
xdiodeb turn turn vss vss sg13_hv_nmos w=8u l=4u
xsinka out turn vss vss sg13_hv_nmos w=8u l=4u
xsinkb out turn vss vss sg13_hv_nmos w=8u l=4u

* GATE PULL-UP
* The sense pair compares half of the inp-side current with 0.72 of the
* inn-side current. Only the difference above that ratio (fb about 11 mV
* above the balance point) reaches the excess diode, so the pull-up grows
* in proportion and is off in regulation.
xsensep excess d1 vin vin sg13_hv_pmos w=12u l=3u ; ratio 0.5 to the d1 load
xsensen excess turn vss vss sg13_hv_nmos w=11.5u l=4u ; ratio 0.72 to the turn diode
xexcess excess excess vss vss sg13_hv_nmos w=1u l=2u
xgainhigh pullgate excess limit vss sg13_hv_nmos w=45u l=2u ; gain 45, both ranges
xgainlow lowgain excess limit vss sg13_hv_nmos w=45u l=2u ; another 45 in the low range, whose excess is about five times smaller
xgainswitch pullgate range lowgain vin sg13_hv_pmos w=2u l=0.4u ; PMOS, because pullgate rests at vin
xgainshort lowgain range limit vss sg13_hv_nmos w=1u l=0.45u ; shorts the idle gain device in the high range
* The limit device sits below the gain devices and saturates softly, which
* caps the pull-up near 60 uA.
xlimit limit nbias vss vss sg13_hv_nmos w=30u l=2u ; three units in one finger
xpulldiode pullgate pullgate vin vin sg13_hv_pmos w=1u l=0.5u
* In regulation the gain devices carry only leakage, so the keeper holds the pull-up firmly
* off. The gain devices outpull its 25 nA long before the excess reaches 1 nA.
xpullkeeper pullgate vss vin vin sg13_hv_pmos w=0.3u l=200u ; about 25 nA at tt
xpull out pullgate pullsource vin sg13_hv_pmos w=20u l=0.5u ; ratio 20
* A one-fiftieth copy of the pass device feeds the pull-up, so the pull-up
* fades once the pass current falls below about 50 times its own. A pull-up
* that drives the gate to vin leaves the 1 uA tail to bring it back while
* vout droops.
xreplica pullsource out vin vin sg13_hv_pmos w=60u l=0.4u ; pass W/50 at the pass L, one finger
.ends ldo_ota
