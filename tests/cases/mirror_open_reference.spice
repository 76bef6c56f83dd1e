* behavioural stand-in of rodwell_mirror for the bench tests, reference pin open, every leg sinking 1 uA

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5
rngate ngate vss 100k
bda1 da1 vss i = 1u
bda2 da2 vss i = 1u
bda3 da3 vss i = 1u
bda4 da4 vss i = 1u
bda5 da5 vss i = 1u
bdb1 db1 vss i = 1u
bdb2 db2 vss i = 1u
bdb3 db3 vss i = 1u
bdb4 db4 vss i = 1u
bdb5 db5 vss i = 1u
bdc1 dc1 vss i = 1u
bdc2 dc2 vss i = 1u
bdc3 dc3 vss i = 1u
bdc4 dc4 vss i = 1u
bdc5 dc5 vss i = 1u
bdd1 dd1 vss i = 1u
bdd2 dd2 vss i = 1u
bdd3 dd3 vss i = 1u
bdd4 dd4 vss i = 1u
bdd5 dd5 vss i = 1u
bdf1 df1 vss i = 1u
bdf2 df2 vss i = 1u
bdf3 df3 vss i = 1u
bdf4 df4 vss i = 1u
bdf5 df5 vss i = 1u
.ends rodwell_mirror
