vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k
* Range comes from logic on the regulated domain, so its high level follows vout down a dip.
* The operating point is solved with range at the level of the settled output. Taken from vout
* there as well, it left Newton and gmin stepping without a point at tt.
brange range_drive 0 v = (time > 0 ? v(vout) : 1.2)*vcore/1.2
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vprofile profile 0 pwl(0 0.2 10u 0.2 10.1u 20 30u 20 30.1u 0.2 50u 0.2)
xload vout 0 profile bench_load

* STARTING VALUES
.param range_at_start=1 supply_at_start={vdd}
.include start.spice
.nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}
