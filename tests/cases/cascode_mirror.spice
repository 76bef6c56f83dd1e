* behavioural stand-in of rodwell_mirror for the cascode bench test, unit legs as resistors

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
riref iref vss 100k
rngate ngate vss 1meg
rda1 da1 vss 100k
rda2 da2 vss 100k
rda3 da3 vss 100k
rda4 da4 vss 100k
rda5 da5 vss 100k
rdb1 db1 vss 100k
rdb2 db2 vss 100k
rdb3 db3 vss 100k
rdb4 db4 vss 100k
rdb5 db5 vss 100k
.ends rodwell_mirror
