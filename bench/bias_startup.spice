bilevel-ldo bias start-up on a 200 us input ramp
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param vdd=1.65 vref=1.0 vcore=1.2

vsupply vin 0 pwl(0 0 200u {vdd})
vreference reference 0 {vref}
rreference reference vref 10k
vrange range_drive 0 0
rrange range_drive range 1k
xldo vin 0 vref range vout bilevel_ldo
vload load_ma 0 0
xload vout 0 load_ma bench_load

* A copy of the nbias unit reads the bias current.
xsense sense xldo.xregulator.nbias 0 0 sg13_hv_nmos w=10u l=2u
vsense sense_supply sense 0
vsensesupply sense_supply 0 1.2

* Steps of at most 50 ns. With 200 ns, ngspice stopped on "timestep too small" near 110 us of the
* ramp at ff_cold_high and tt_wcs on the extracted core.
.control
save i(vsense)
tran 20n 400u 0 50n
write bias.raw i(vsense)
.endc
.end
