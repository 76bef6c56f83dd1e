* rodwell_bias with the sources and loads of the dc and ramp benches

.include benches/sources.inc
.include benches/pins.inc
.include benches/modes.inc
.include ip/rodwell_bias.spice
xdut vdd 0 vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3
+ trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out rodwell_bias
