* The load: 100 pF of cap_cmim decoupling and 1 mA per volt of the control node.
* Like a real load it can't pull its rail below ground, so its current fades below about 0.2 V.
.subckt bench_load out vss control
xdecoupling out vss cap_cmim w=258u l=258u ; 100 pF
bload out vss i = 1m*v(control)*(1 - exp(-max(v(out,vss), 0)/50m))
.ends bench_load
