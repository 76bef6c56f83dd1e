* behavioural stand-in of rodwell_bias for the bench tests, 5 uA outputs falling below a set knee

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* flat in the 1 uA range, so a bench left in that range reads no error
* slopes in 1/V below the knee
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
biout_a iout_a vss i = v(range_on) > 0.5 ? 5u*(1 - {slope_a}*max({knee_a} - v(iout_a), 0)) : 1u
biout_b iout_b vss i = v(range_on) > 0.5 ? 5u*(1 - {slope_b}*max({knee_b} - v(iout_b), 0)) : 1u
rcomp comp_out vss 1meg

.ends rodwell_bias
