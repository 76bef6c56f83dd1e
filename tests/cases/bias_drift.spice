* behavioural stand-in of rodwell_bias for the bench tests, outputs with set temperature coefficients

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* coefficients in ppm/K, separate above and below 27 C
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
bhot hot vss v = max(temper - 27, 0)
bcold cold vss v = min(temper - 27, 0)
biout_a iout_a vss i = v(range_on) > 0.5 ? 5u*(1 + 1e-6*({hot_a1}*v(hot) + {cold_a1}*v(cold))) : 1u*(1 + 1e-6*({hot_a0}*v(hot) + {cold_a0}*v(cold)))
biout_b iout_b vss i = v(range_on) > 0.5 ? 5u*(1 + 1e-6*({hot_b1}*v(hot) + {cold_b1}*v(cold))) : 1u*(1 + 1e-6*({hot_b0}*v(hot) + {cold_b0}*v(cold)))
rcomp comp_out vss 1meg

.ends rodwell_bias
