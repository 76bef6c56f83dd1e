* behavioural stand-in of rodwell_bias for the bench tests, outputs with set output resistances

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* resistances in ohm
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
biout_a iout_a vss i = v(range_on) > 0.5 ? 5u + v(iout_a)/{rout_a1} : 1u + v(iout_a)/{rout_a0}
biout_b iout_b vss i = v(range_on) > 0.5 ? 5u + v(iout_b)/{rout_b1} : 1u + v(iout_b)/{rout_b0}
rcomp comp_out vss 1meg

.ends rodwell_bias
