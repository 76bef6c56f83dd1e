* behavioural stand-in of rodwell_mirror for the cascode bench test, unit legs as resistors

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5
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
rdc1 dc1 vss 100k
rdc2 dc2 vss 100k
rdc3 dc3 vss 100k
rdc4 dc4 vss 100k
rdc5 dc5 vss 100k
rdd1 dd1 vss 100k
rdd2 dd2 vss 100k
rdd3 dd3 vss 100k
rdd4 dd4 vss 100k
rdd5 dd5 vss 100k
rdf1 df1 vss 100k
rdf2 df2 vss 100k
rdf3 df3 vss 100k
rdf4 df4 vss 100k
rdf5 df5 vss 100k
.ends rodwell_mirror
