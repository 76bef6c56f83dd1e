* behavioural stand-in of rodwell_cascode for the bench tests, finger 1 with a set output resistance, fingers 2 to 5 leaking

.subckt rodwell_cascode vdd vss ibias range sink0 sink1 sink2 sink3 da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5 iout_a iout_b iout_c iout_d pref pbias
ribias ibias vss 1meg
rrange range vss 1meg
rsink0 sink0 vss 1meg
rsink1 sink1 vss 1meg
rsink2 sink2 vss 1meg
rsink3 sink3 vss 1meg
rpref pref vss 1meg
rpbias pbias vss 1meg
rf1 df1 vss 1meg
rf2 df2 vss 1meg
rf3 df3 vss 1meg
rf4 df4 vss 1meg
rf5 df5 vss 1meg

* resistances in ohm, currents in A
ba1 iout_a da1 i = {current_a} + v(iout_a)/{rout_a}
ba2 iout_a da2 i = {leak_a}
ba3 iout_a da3 i = {leak_a}
ba4 iout_a da4 i = {leak_a}
ba5 iout_a da5 i = {leak_a}
bb1 iout_b db1 i = {current_b} + v(iout_b)/{rout_b}
bb2 iout_b db2 i = {leak_b}
bb3 iout_b db3 i = {leak_b}
bb4 iout_b db4 i = {leak_b}
bb5 iout_b db5 i = {leak_b}
bc1 iout_c dc1 i = {current_c} + v(iout_c)/{rout_c}
bc2 iout_c dc2 i = {leak_c}
bc3 iout_c dc3 i = {leak_c}
bc4 iout_c dc4 i = {leak_c}
bc5 iout_c dc5 i = {leak_c}
bd1 iout_d dd1 i = {current_d} + v(iout_d)/{rout_d}
bd2 iout_d dd2 i = {leak_d}
bd3 iout_d dd3 i = {leak_d}
bd4 iout_d dd4 i = {leak_d}
bd5 iout_d dd5 i = {leak_d}
.ends rodwell_cascode
