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
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5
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
rdc1 dc1 vss 1meg
rdc2 dc2 vss 1meg
rdc3 dc3 vss 1meg
rdc4 dc4 vss 1meg
rdc5 dc5 vss 1meg
rdd1 dd1 vss 1meg
rdd2 dd2 vss 1meg
rdd3 dd3 vss 1meg
rdd4 dd4 vss 1meg
rdd5 dd5 vss 1meg
rdf1 df1 vss 1meg
rdf2 df2 vss 1meg
rdf3 df3 vss 1meg
rdf4 df4 vss 1meg
rdf5 df5 vss 1meg
.ends rodwell_mirror

.subckt rodwell_cascode vdd vss ibias range sink0 sink1 sink2 sink3 da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5 iout_a iout_b iout_c iout_d pref pbias
biout_a iout_a vss i = 5u
biout_b iout_b vss i = 5u
biout_c iout_c vss i = 5u
biout_d iout_d vss i = 5u
rpref pref vss 1meg
rpbias pbias vss 1meg
.ends rodwell_cascode

.subckt rodwell_source vdd vss pref pbias range source0 source1 source2 source3 iout_a iout_b iout_c iout_d
rpref pref vss 1meg
.ends rodwell_source

.subckt rodwell_comparator vdd vss inp inn clk en out
rout out vss 1meg
.ends rodwell_comparator
