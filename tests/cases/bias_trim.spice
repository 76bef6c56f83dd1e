* behavioural stand-in of rodwell_bias for the bench tests, current falling by a fixed step per code

.subckt rodwell_bias vdd vss vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out

* pins read as logic at half supply
bcode code vss v = 16*(v(code4) > 0.5*v(vdd) + 10m) + 8*(v(code3) > 0.5*v(vdd) + 10m) + 4*(v(code2) > 0.5*v(vdd) + 10m) + 2*(v(code1) > 0.5*v(vdd) + 10m) + (v(code0) > 0.5*v(vdd) + 10m)
bhalf half_on vss v = v(half) > 0.5*v(vdd) + 10m
brange range_on vss v = v(range) > 0.5*v(vdd) + 10m

* ratio to target, 1 a quarter step above the right code in trim mode at 27 C and 1.8 V
* the half step in trim mode moves the result by one code, so a search without it ends one code low
bratio ratio vss v = 1 + {code_step}*({right_code} - 0.25 + 0.5*v(half_on) - v(code)) + {supply_slope}*(v(vdd) - 1.8) + {temperature_slope}*(temper - 27)
biout_a iout_a vss i = (v(range_on) > 0.5 ? 5u : 1u)*v(ratio)
biout_b iout_b vss i = (v(range_on) > 0.5 ? 5u*(v(ratio) + {offset_b1}) : 1u*(v(ratio) + {offset_b0}))

* comparator, out high while the pin is below trim_ref, low while disabled
* smooth edges, since a hard switch inside the trim loop stops the transient on a too small timestep
benable enable vss v = 0.5*(1 + tanh((v(comp_en) - 0.5*v(vdd))/10m))
bcomp comp_out vss v = v(enable)*v(vdd)*({comparator_works}*0.5*(1 + tanh((v(trim_ref) - v(iout_a))/1m)) + (1 - {comparator_works})*{comparator_stuck})

.ends rodwell_bias
