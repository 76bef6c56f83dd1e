* analog top of rodwell-bias; included by the benches, never listed as a cell

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* the loop closes through top; the loop bench opens it between top and fb
xconverter vdd vss vbg top top code0 code1 code2 code3 code4 half pgate iref ibias isense rodwell_converter
xstartup vdd vss pgate isense rodwell_startup

xmirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 rodwell_mirror
xcascode vdd vss ibias range da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 iout_a iout_b rodwell_cascode

* out high means the pin is below trim_ref, so the current is too high
xcomparator vdd vss trim_ref iout_a comp_clk comp_en comp_out rodwell_comparator

.ends rodwell_bias
