* rodwell_bias with the sources and loads of the dc and ramp benches

.include benches/sources.inc
.include benches/pins.inc
.include ip/rodwell_bias.spice
xdut vdd 0 vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out rodwell_bias
