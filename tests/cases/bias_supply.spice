* behavioural stand-in of rodwell_bias for the bench tests, set supply current a range and a dump current a state of each output

.subckt rodwell_bias vdd vss vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3 trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* currents in uA; a 50 uA surge through the first 20 us, outside the averaging window
* a sourcing output draws its own current from vdd too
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

bstate_current dumped vss v = (v(sink_a) > 0.5 ? {idd_sink} : (v(source_a) > 0.5 ? {idd_source} : {idd_off})) + (v(sink_b) > 0.5 ? {idd_sink} : (v(source_b) > 0.5 ? {idd_source} : {idd_off})) + (v(sink_c) > 0.5 ? {idd_sink} : (v(source_c) > 0.5 ? {idd_source} : {idd_off})) + (v(sink_d) > 0.5 ? {idd_sink} : (v(source_d) > 0.5 ? {idd_source} : {idd_off}))
bsupply vdd vss i = 1e-6*((v(range_on) > 0.5 ? {idd_base1} : {idd_base0}) + v(dumped)) + (time < 20u ? 50u : 0)
bsink_out_a iout_a vss i = v(sink_a)*(v(range_on) > 0.5 ? 5u : 1u)
bsource_out_a vdd iout_a i = v(source_a)*(v(range_on) > 0.5 ? 5u : 1u)
bsink_out_b iout_b vss i = v(sink_b)*(v(range_on) > 0.5 ? 5u : 1u)
bsource_out_b vdd iout_b i = v(source_b)*(v(range_on) > 0.5 ? 5u : 1u)
bsink_out_c iout_c vss i = v(sink_c)*(v(range_on) > 0.5 ? 5u : 1u)
bsource_out_c vdd iout_c i = v(source_c)*(v(range_on) > 0.5 ? 5u : 1u)
bsink_out_d iout_d vss i = v(sink_d)*(v(range_on) > 0.5 ? 5u : 1u)
bsource_out_d vdd iout_d i = v(source_d)*(v(range_on) > 0.5 ? 5u : 1u)
rcomp comp_out vss 1meg

.ends rodwell_bias
