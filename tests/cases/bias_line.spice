* behavioural stand-in of rodwell_bias for the bench tests, outputs with set supply sensitivities

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* sensitivities in 1/V from the 1.8 V value
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
biout_a iout_a vss i = v(range_on) > 0.5 ? 5u*(1 + {line_a1}*(v(vdd) - 1.8)) : 1u*(1 + {line_a0}*(v(vdd) - 1.8))
biout_b iout_b vss i = v(range_on) > 0.5 ? 5u*(1 + {line_b1}*(v(vdd) - 1.8)) : 1u*(1 + {line_b0}*(v(vdd) - 1.8))
rcomp comp_out vss 1meg

.ends rodwell_bias
