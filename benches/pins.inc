* digital pins held by the testbench, for the benches without the trim logic

vcode0_set code0_set 0 0
vcode1_set code1_set 0 0
vcode2_set code2_set 0 0
vcode3_set code3_set 0 0
vcode4_set code4_set 0 0
vhalf_set half_set 0 0
bcode0 code0_drive 0 v = v(vdd)*v(code0_set)
bcode1 code1_drive 0 v = v(vdd)*v(code1_set)
bcode2 code2_drive 0 v = v(vdd)*v(code2_set)
bcode3 code3_drive 0 v = v(vdd)*v(code3_set)
bcode4 code4_drive 0 v = v(vdd)*v(code4_set)
bhalf half_drive 0 v = v(vdd)*v(half_set)
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rhalf half_drive half 1k

* comparator idle, its output loaded like a logic input
rcomp_clk comp_clk 0 1k
rcomp_en comp_en 0 1k
ccomp_out comp_out 0 5f
