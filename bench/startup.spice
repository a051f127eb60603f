bilevel-ldo start-up from 1 us and 20 us input ramps, no load
.include ../ip/bilevel_ldo.spice
.include fixture.spice
.param high_range=0 vdd=1.65 vref=1.0 vcore=1.2

vreference reference 0 {vref}
vload load_ma 0 0

* FAST RAMP
vsupplyfast vin_fast 0 pwl(0 0 1u {vdd})
rreferencefast reference vref_fast 10k
* Range comes from logic on the regulated domain, so it rises with vout.
erangefast range_drive_fast 0 vout_fast 0 {high_range*vcore/1.2}
rrangefast range_drive_fast range_fast 1k
xfast vin_fast 0 vref_fast range_fast vout_fast bilevel_ldo
xloadfast vout_fast 0 load_ma bench_load

* SLOW RAMP
vsupplyslow vin_slow 0 pwl(0 0 20u {vdd})
rreferenceslow reference vref_slow 10k
erangeslow range_drive_slow 0 vout_slow 0 {high_range*vcore/1.2}
rrangeslow range_drive_slow range_slow 1k
xslow vin_slow 0 vref_slow range_slow vout_slow bilevel_ldo
xloadslow vout_slow 0 load_ma bench_load

* Steps of at most 10 ns. ngspice stopped on "timestep too small" when the range level shifter
* switched during the ramp, with 100 ns steps at ss_cold and, on the extracted core, with 20 ns
* steps at ss_cold in the high range.
.control
save v(vout_fast) v(vout_slow)
tran 10n 150u 0 10n
write startup.raw v(vout_fast) v(vout_slow)
.endc
.end
