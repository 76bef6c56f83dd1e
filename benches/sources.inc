* supply, references and output loads of every bench around rodwell_bias

* gear integration, since trapezoidal rings on the ammeter currents after hard steps
* klu, which runs the whole circuit in about 60% of the time of the default solver
.options method=gear klu

* supply, 10 us ramp in transient
vvdd supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1

* bandgap, and the tester's comparison level with the same pin load as iout_a
vvbg vbg_source 0 {vbg}
rvbg vbg_source vbg 10k
cvbg vbg 0 1p
vtrim_ref trim_ref_source 0 {vtrim_ref}
rtrim_ref trim_ref_source trim_ref 10k
ctrim_ref trim_ref 0 10p

* tester load on iout_a, next-stage loads on the other outputs
vtester tester 0 dc {vtester} ac 0
rtester tester iout_a 200k
ctester iout_a 0 10p
vload_b load_b 0 dc 0.9 ac 0
rload_b load_b iout_b 1
vload_c load_c 0 dc 0.9 ac 0
rload_c load_c iout_c 1
vload_d load_d 0 dc 0.9 ac 0
rload_d load_d iout_d 1
