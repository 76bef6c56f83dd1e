* behavioural stand-in of rodwell_bias for the bench tests, set supply current per range

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* a 50 uA surge through the first 20 us, outside the averaging window
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
bsupply vdd vss i = 1e-6*(v(range_on) > 0.5 ? {idd_ua1} : {idd_ua0}) + (time < 20u ? 50u : 0)
biout_a iout_a vss i = v(range_on) > 0.5 ? 5u : 1u
biout_b iout_b vss i = v(range_on) > 0.5 ? 5u : 1u
rcomp comp_out vss 1meg

.ends rodwell_bias
