* behavioural stand-in of rodwell_bias for the bench tests, outputs with set output resistances

.subckt rodwell_bias vdd vss vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3 trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* resistances in ohm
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

bsink_out_a iout_a vss i = v(sink_a)*(v(range_on) > 0.5 ? 5u + v(iout_a)/10meg : 1u + v(iout_a)/{rout_sink_a})
bsource_out_a vdd iout_a i = v(source_a)*(v(range_on) > 0.5 ? 5u - v(iout_a)/10meg : 1u - v(iout_a)/{rout_source_a})
bsink_out_b iout_b vss i = v(sink_b)*(v(range_on) > 0.5 ? 5u + v(iout_b)/10meg : 1u + v(iout_b)/{rout_sink_b})
bsource_out_b vdd iout_b i = v(source_b)*(v(range_on) > 0.5 ? 5u - v(iout_b)/10meg : 1u - v(iout_b)/{rout_source_b})
bsink_out_c iout_c vss i = v(sink_c)*(v(range_on) > 0.5 ? 5u + v(iout_c)/10meg : 1u + v(iout_c)/{rout_sink_c})
bsource_out_c vdd iout_c i = v(source_c)*(v(range_on) > 0.5 ? 5u - v(iout_c)/10meg : 1u - v(iout_c)/{rout_source_c})
bsink_out_d iout_d vss i = v(sink_d)*(v(range_on) > 0.5 ? 5u + v(iout_d)/10meg : 1u + v(iout_d)/{rout_sink_d})
bsource_out_d vdd iout_d i = v(source_d)*(v(range_on) > 0.5 ? 5u - v(iout_d)/10meg : 1u - v(iout_d)/{rout_source_d})
rcomp comp_out vss 1meg

.ends rodwell_bias
