* behavioural stand-in of rodwell_mirror for the bench tests, reference pin open, every leg sinking 1 uA

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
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
.ends rodwell_mirror
