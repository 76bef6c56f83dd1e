* behavioural stand-in of rodwell_mirror for the bench tests, each leg a set multiple of a fifth of the reference current

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5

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

.ends rodwell_mirror
