* range and output modes held by the testbench, levels set in control by the v*_set sources
* every output sinks until a bench says otherwise
vrange_set range_set 0 0
vsink0_set sink0_set 0 1
vsink1_set sink1_set 0 1
vsink2_set sink2_set 0 1
vsink3_set sink3_set 0 1
vsource0_set source0_set 0 0
vsource1_set source1_set 0 0
vsource2_set source2_set 0 0
vsource3_set source3_set 0 0
brange range_drive 0 v = v(vdd)*v(range_set)
bsink0 sink0_drive 0 v = v(vdd)*v(sink0_set)
bsink1 sink1_drive 0 v = v(vdd)*v(sink1_set)
bsink2 sink2_drive 0 v = v(vdd)*v(sink2_set)
bsink3 sink3_drive 0 v = v(vdd)*v(sink3_set)
bsource0 source0_drive 0 v = v(vdd)*v(source0_set)
bsource1 source1_drive 0 v = v(vdd)*v(source1_set)
bsource2 source2_drive 0 v = v(vdd)*v(source2_set)
bsource3 source3_drive 0 v = v(vdd)*v(source3_set)
rrange range_drive range 1k
rsink0 sink0_drive sink0 1k
rsink1 sink1_drive sink1 1k
rsink2 sink2_drive sink2 1k
rsink3 sink3_drive sink3 1k
rsource0 source0_drive source0 1k
rsource1 source1_drive source1 1k
rsource2 source2_drive source2 1k
rsource3 source3_drive source3 1k
