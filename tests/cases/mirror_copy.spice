* behavioural stand-in of rodwell_mirror for the bench tests, each leg a set multiple of a fifth of the reference current

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5

* reference pin held near 0.5 V at 5 uA
vsense iref ngate 0
rreference ngate vss 100k

* legs
bda1 da1 vss i = {copy_a1} * i(vsense) / 5
bda2 da2 vss i = {copy_a2} * i(vsense) / 5
bda3 da3 vss i = {copy_a3} * i(vsense) / 5
bda4 da4 vss i = {copy_a4} * i(vsense) / 5
bda5 da5 vss i = {copy_a5} * i(vsense) / 5
bdb1 db1 vss i = {copy_b1} * i(vsense) / 5
bdb2 db2 vss i = {copy_b2} * i(vsense) / 5
bdb3 db3 vss i = {copy_b3} * i(vsense) / 5
bdb4 db4 vss i = {copy_b4} * i(vsense) / 5
bdb5 db5 vss i = {copy_b5} * i(vsense) / 5
bdc1 dc1 vss i = {copy_c1} * i(vsense) / 5
bdc2 dc2 vss i = {copy_c2} * i(vsense) / 5
bdc3 dc3 vss i = {copy_c3} * i(vsense) / 5
bdc4 dc4 vss i = {copy_c4} * i(vsense) / 5
bdc5 dc5 vss i = {copy_c5} * i(vsense) / 5
bdd1 dd1 vss i = {copy_d1} * i(vsense) / 5
bdd2 dd2 vss i = {copy_d2} * i(vsense) / 5
bdd3 dd3 vss i = {copy_d3} * i(vsense) / 5
bdd4 dd4 vss i = {copy_d4} * i(vsense) / 5
bdd5 dd5 vss i = {copy_d5} * i(vsense) / 5
bdf1 df1 vss i = {copy_f1} * i(vsense) / 5
bdf2 df2 vss i = {copy_f2} * i(vsense) / 5
bdf3 df3 vss i = {copy_f3} * i(vsense) / 5
bdf4 df4 vss i = {copy_f4} * i(vsense) / 5
bdf5 df5 vss i = {copy_f5} * i(vsense) / 5

.ends rodwell_mirror
