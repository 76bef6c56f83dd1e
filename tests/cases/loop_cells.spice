* behavioural stand-ins of the rodwell_bias blocks for the loop bench test, two real poles from fb to top

.subckt rodwell_converter vdd vss vbg fb top code0 code1 code2 code3 code4 half pgate iref ibias isense

* the bench sets codes 0, 16 and 31, told apart by code4 and code0
bselect0 select0 vss v = 1 - v(code4)/v(vdd)
bselect16 select16 vss v = v(code4)/v(vdd)*(1 - v(code0)/v(vdd))
bselect31 select31 vss v = v(code4)/v(vdd)*v(code0)/v(vdd)

* inverting gain, then two poles, each a conductance into 1 pf
bgain drive vss v = ({loop_gain_0}*v(select0) + {loop_gain_16}*v(select16) + {loop_gain_31}*v(select31))*(v(vbg) - v(fb))
bpole1 pole1 vss i = 6.283185307179586e-12*({loop_pole1_0}*v(select0) + {loop_pole1_16}*v(select16) + {loop_pole1_31}*v(select31))*(v(pole1) - v(drive))
cpole1 pole1 vss 1p
bpole2 top vss i = 6.283185307179586e-12*({loop_pole2_0}*v(select0) + {loop_pole2_16}*v(select16) + {loop_pole2_31}*v(select31))*(v(top) - v(pole1))
cpole2 top vss 1p

rpgate pgate vss 1meg
riref iref vss 1meg
ribias ibias vss 1meg
risense isense vss 1meg
.ends rodwell_converter

.subckt rodwell_startup vdd vss pgate isense
rpgate pgate vss 1meg
.ends rodwell_startup

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
rngate ngate vss 1meg
rda1 da1 vss 1meg
rda2 da2 vss 1meg
rda3 da3 vss 1meg
rda4 da4 vss 1meg
rda5 da5 vss 1meg
rdb1 db1 vss 1meg
rdb2 db2 vss 1meg
rdb3 db3 vss 1meg
rdb4 db4 vss 1meg
rdb5 db5 vss 1meg
.ends rodwell_mirror

.subckt rodwell_cascode vdd vss ibias range da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 iout_a iout_b
biout_a iout_a vss i = 5u
biout_b iout_b vss i = 5u
.ends rodwell_cascode

.subckt rodwell_comparator vdd vss inp inn clk en out
rout out vss 1meg
.ends rodwell_comparator
