* behavioural stand-in of rodwell_bias for the bench tests, current falling by a fixed step per code

.subckt rodwell_bias vdd vss vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3 trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* pins read as logic at half supply
bcode code vss v = 16*(v(code4) > 0.5*v(vdd) + 10m) + 8*(v(code3) > 0.5*v(vdd) + 10m) + 4*(v(code2) > 0.5*v(vdd) + 10m) + 2*(v(code1) > 0.5*v(vdd) + 10m) + (v(code0) > 0.5*v(vdd) + 10m)
bhalf half_on vss v = v(half) > 0.5*v(vdd) + 10m
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m
bsink_a sink_a vss v = v(sink0) > 0.5*v(vdd) + 10m
bsource_a source_a vss v = v(source0) > 0.5*v(vdd) + 10m
bsink_b sink_b vss v = v(sink1) > 0.5*v(vdd) + 10m
bsource_b source_b vss v = v(source1) > 0.5*v(vdd) + 10m
bsink_c sink_c vss v = v(sink2) > 0.5*v(vdd) + 10m
bsource_c source_c vss v = v(source2) > 0.5*v(vdd) + 10m
bsink_d sink_d vss v = v(sink3) > 0.5*v(vdd) + 10m
bsource_d source_d vss v = v(source3) > 0.5*v(vdd) + 10m

* ratio to target, 1 a quarter step above the right code in trim mode at 27 C and 1.8 V
* the half step in trim mode moves the result by one code, so a search without it ends one code low
bratio ratio vss v = 1 + {code_step}*({right_code} - 0.25 + 0.5*v(half_on) - v(code)) + {supply_slope}*(v(vdd) - 1.8) + {temperature_slope}*(temper - 27)
* each output and mode off the ratio by a set fraction in each range; sourcing pushes current into the pin
bsink_out_a iout_a vss i = v(sink_a)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_sink_a1}) : 1u*(v(ratio) + {offset_sink_a0}))
bsource_out_a vdd iout_a i = v(source_a)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_source_a1}) : 1u*(v(ratio) + {offset_source_a0}))
bsink_out_b iout_b vss i = v(sink_b)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_sink_b1}) : 1u*(v(ratio) + {offset_sink_b0}))
bsource_out_b vdd iout_b i = v(source_b)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_source_b1}) : 1u*(v(ratio) + {offset_source_b0}))
bsink_out_c iout_c vss i = v(sink_c)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_sink_c1}) : 1u*(v(ratio) + {offset_sink_c0}))
bsource_out_c vdd iout_c i = v(source_c)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_source_c1}) : 1u*(v(ratio) + {offset_source_c0}))
bsink_out_d iout_d vss i = v(sink_d)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_sink_d1}) : 1u*(v(ratio) + {offset_sink_d0}))
bsource_out_d vdd iout_d i = v(source_d)*(v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_source_d1}) : 1u*(v(ratio) + {offset_source_d0}))

* comparator, out high while the pin is below trim_ref, low while disabled
* smooth edges, since a hard switch inside the trim loop stops the transient on a too small timestep
benable enable vss v = 0.5*(1 + tanh((v(comp_en) - 0.5*v(vdd))/10m))
bcomp comp_out vss v = v(enable)*v(vdd)*({comparator_works}*0.5*(1 + tanh((v(trim_ref) - v(iout_a))/1m)) + (1 - {comparator_works})*{comparator_stuck})

.ends rodwell_bias
