* behavioural stand-in of rodwell_bias for the bench tests, outputs rising from the end of the supply ramp

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* final values off target by a set fraction, zero before 10 us and in dc
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
brise_a rise_a vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_a1} : {tau_a0})) : 0
brise_b rise_b vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_b1} : {tau_b0})) : 0
biout_a iout_a vss i = {started}*v(rise_a)*(v(range_on) > 0.5 ? 5u*(1 + {error_a1}) : 1u*(1 + {error_a0}))
biout_b iout_b vss i = {started}*v(rise_b)*(v(range_on) > 0.5 ? 5u*(1 + {error_b1}) : 1u*(1 + {error_b0}))
rcomp comp_out vss 1meg

.ends rodwell_bias
