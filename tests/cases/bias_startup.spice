* behavioural stand-in of rodwell_bias for the bench tests, outputs rising from the end of the supply ramp

.subckt rodwell_bias vdd vss vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3 trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* final values off target by a set fraction, zero before 10 us and in dc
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

brise_sink_a rise_sink_a vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_sink_a1} : {tau_sink_a0})) : 0
brise_source_a rise_source_a vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_source_a1} : {tau_source_a0})) : 0
brise_sink_b rise_sink_b vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_sink_b1} : {tau_sink_b0})) : 0
brise_source_b rise_source_b vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_source_b1} : {tau_source_b0})) : 0
brise_sink_c rise_sink_c vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_sink_c1} : {tau_sink_c0})) : 0
brise_source_c rise_source_c vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_source_c1} : {tau_source_c0})) : 0
brise_sink_d rise_sink_d vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_sink_d1} : {tau_sink_d0})) : 0
brise_source_d rise_source_d vss v = time > 10u ? 1 - exp(-(time - 10u)/(v(range_on) > 0.5 ? {tau_source_d1} : {tau_source_d0})) : 0
bsink_out_a iout_a vss i = {started}*v(sink_a)*v(rise_sink_a)*(v(range_on) > 0.5 ? 5u*(1 + {error_sink_a1}) : 1u*(1 + {error_sink_a0}))
bsource_out_a vdd iout_a i = {started}*v(source_a)*v(rise_source_a)*(v(range_on) > 0.5 ? 5u*(1 + {error_source_a1}) : 1u*(1 + {error_source_a0}))
bsink_out_b iout_b vss i = {started}*v(sink_b)*v(rise_sink_b)*(v(range_on) > 0.5 ? 5u*(1 + {error_sink_b1}) : 1u*(1 + {error_sink_b0}))
bsource_out_b vdd iout_b i = {started}*v(source_b)*v(rise_source_b)*(v(range_on) > 0.5 ? 5u*(1 + {error_source_b1}) : 1u*(1 + {error_source_b0}))
bsink_out_c iout_c vss i = {started}*v(sink_c)*v(rise_sink_c)*(v(range_on) > 0.5 ? 5u*(1 + {error_sink_c1}) : 1u*(1 + {error_sink_c0}))
bsource_out_c vdd iout_c i = {started}*v(source_c)*v(rise_source_c)*(v(range_on) > 0.5 ? 5u*(1 + {error_source_c1}) : 1u*(1 + {error_source_c0}))
bsink_out_d iout_d vss i = {started}*v(sink_d)*v(rise_sink_d)*(v(range_on) > 0.5 ? 5u*(1 + {error_sink_d1}) : 1u*(1 + {error_sink_d0}))
bsource_out_d vdd iout_d i = {started}*v(source_d)*v(rise_source_d)*(v(range_on) > 0.5 ? 5u*(1 + {error_source_d1}) : 1u*(1 + {error_source_d0}))
rcomp comp_out vss 1meg

.ends rodwell_bias
