* analog top of rodwell-bias; included by the benches, never listed as a cell

.subckt rodwell_bias vdd vss vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3
+ source0 source1 source2 source3 trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* the loop closes through top; the loop bench opens it between top and fb
xconverter vdd vss vbg top top code0 code1 code2 code3 code4 half pgate iref ibias isense rodwell_converter
xstartup vdd vss pgate isense rodwell_startup

* sink fingers and feeders, then the pmos range fed by the feeders
xmirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5
+ df1 df2 df3 df4 df5 rodwell_mirror
xcascode vdd vss ibias range sink0 sink1 sink2 sink3 da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5 iout_a iout_b iout_c iout_d pref pbias rodwell_cascode
xsource vdd vss pref pbias range source0 source1 source2 source3 iout_a iout_b iout_c iout_d rodwell_source

* out high means the pin is below trim_ref, so the current is too high
xcomparator vdd vss trim_ref iout_a comp_clk comp_en comp_out rodwell_comparator

.ends rodwell_bias
