* behavioural stand-in of rodwell_bias for the bench tests, off outputs with set leakage at each pin level

.subckt rodwell_bias vdd vss vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3 trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* leakage in A, positive into the pin, the low value below 0.9 V on the pin and the high one above
* on_x is the current of a sinking output in the 1 uA range
* pins read as logic at half supply
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
bsink_a sink_a vss v = v(sink0) > 0.5*v(vdd) + 10m
bsource_a source_a vss v = v(source0) > 0.5*v(vdd) + 10m
bsink_b sink_b vss v = v(sink1) > 0.5*v(vdd) + 10m
bsource_b source_b vss v = v(source1) > 0.5*v(vdd) + 10m
bsink_c sink_c vss v = v(sink2) > 0.5*v(vdd) + 10m
bsource_c source_c vss v = v(source2) > 0.5*v(vdd) + 10m
bsink_d sink_d vss v = v(sink3) > 0.5*v(vdd) + 10m
bsource_d source_d vss v = v(source3) > 0.5*v(vdd) + 10m

bsink_out_a iout_a vss i = v(sink_a)*(v(range_on) > 0.5 ? 5u : {on_a}) + (1 - v(sink_a))*(1 - v(source_a))*(v(iout_a) < 0.9 ? {leak_low_a} : {leak_high_a})*(v(range_on) > 0.5 ? {leak_scale1} : 1)
bsource_out_a vdd iout_a i = v(source_a)*(v(range_on) > 0.5 ? 5u : 1u)
bsink_out_b iout_b vss i = v(sink_b)*(v(range_on) > 0.5 ? 5u : {on_b}) + (1 - v(sink_b))*(1 - v(source_b))*(v(iout_b) < 0.9 ? {leak_low_b} : {leak_high_b})*(v(range_on) > 0.5 ? {leak_scale1} : 1)
bsource_out_b vdd iout_b i = v(source_b)*(v(range_on) > 0.5 ? 5u : 1u)
bsink_out_c iout_c vss i = v(sink_c)*(v(range_on) > 0.5 ? 5u : {on_c}) + (1 - v(sink_c))*(1 - v(source_c))*(v(iout_c) < 0.9 ? {leak_low_c} : {leak_high_c})*(v(range_on) > 0.5 ? {leak_scale1} : 1)
bsource_out_c vdd iout_c i = v(source_c)*(v(range_on) > 0.5 ? 5u : 1u)
bsink_out_d iout_d vss i = v(sink_d)*(v(range_on) > 0.5 ? 5u : {on_d}) + (1 - v(sink_d))*(1 - v(source_d))*(v(iout_d) < 0.9 ? {leak_low_d} : {leak_high_d})*(v(range_on) > 0.5 ? {leak_scale1} : 1)
bsource_out_d vdd iout_d i = v(source_d)*(v(range_on) > 0.5 ? 5u : 1u)
rcomp comp_out vss 1meg

.ends rodwell_bias
