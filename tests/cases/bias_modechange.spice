* behavioural stand-in of rodwell_bias for the bench tests, outputs that follow their mode with a set lag
* and move by a set fraction of iout_a's remaining step while iout_a settles

.subckt rodwell_bias vdd vss vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3 trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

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

* currents in uA, positive while sinking, each lagging its target with its own time constant
bnominal nominal vss v = v(range_on) > 0.5 ? 5 : 1
btarget_a target_a vss v = v(nominal)*(v(sink_a) - v(source_a))
rlag_a target_a lag_a 1k
clag_a lag_a vss {tau_a/1k}
btarget_b target_b vss v = v(nominal)*(v(sink_b) - v(source_b))
rlag_b target_b lag_b 1k
clag_b lag_b vss {tau_b/1k}
btarget_c target_c vss v = v(nominal)*(v(sink_c) - v(source_c))
rlag_c target_c lag_c 1k
clag_c lag_c vss {tau_c/1k}
btarget_d target_d vss v = v(nominal)*(v(sink_d) - v(source_d))
rlag_d target_d lag_d 1k
clag_d lag_d vss {tau_d/1k}
bstep step vss v = abs(v(target_a) - v(lag_a))/v(nominal)
bout_a iout_a vss i = 1e-6*v(lag_a)
bout_b iout_b vss i = 1e-6*v(lag_b)*(1 + {kick_b}*v(step))
bout_c iout_c vss i = 1e-6*v(lag_c)*(1 + {kick_c}*v(step))
bout_d iout_d vss i = 1e-6*v(lag_d)*(1 + {kick_d}*v(step))
rcomp comp_out vss 1meg

.ends rodwell_bias
