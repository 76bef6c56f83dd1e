* behavioural stand-in of rodwell_cascode for the bench tests, finger 1 with a set output resistance, fingers 2 to 5 leaking

.subckt rodwell_cascode vdd vss ibias range da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 iout_a iout_b
ribias ibias vss 1meg
rrange range vss 1meg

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
.ends rodwell_cascode
