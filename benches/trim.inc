* the trim bench after its sources and cells: tester pins, sar logic, transient and figures

* tester pins: 50 kHz clock, reset, trim mode, range low through the search
* en and src ask for a mode during the search that the logic must override (iout_a and iout_b off,
* iout_b and iout_c sourcing); afterwards every output sinks, then sources from 550 us
vtrim_clk trim_clk_source 0 pulse(0 {vdd} 5u 5n 5n 10u 20u)
vrst_n rst_n_source 0 pwl(0 0 20u 0 20.005u {vdd})
vtrim_en trim_en_source 0 pwl(0 0 60u 0 60.005u {vdd} 460u {vdd} 460.005u 0)
vrange range_source 0 pwl(0 0 505u 0 505.005u {vdd} 595u {vdd} 595.005u 0)
ven_low en_low_source 0 pwl(0 0 460u 0 460.005u {vdd})
ven_high en_high_source 0 {vdd}
vsrc_edge src_edge_source 0 pwl(0 0 550u 0 550.005u {vdd})
vsrc_middle src_middle_source 0 pwl(0 {vdd} 460u {vdd} 460.005u 0 550u 0 550.005u {vdd})
rtrim_clk trim_clk_source trim_clk_pin 1k
rrst_n rst_n_source rst_n_pin 1k
rtrim_en trim_en_source trim_en_pin 1k
rrange range_source range_pin 1k
ren0 en_low_source en0_pin 1k
ren1 en_low_source en1_pin 1k
ren2 en_high_source en2_pin 1k
ren3 en_high_source en3_pin 1k
rsrc0 src_edge_source src0_pin 1k
rsrc1 src_middle_source src1_pin 1k
rsrc2 src_middle_source src2_pin 1k
rsrc3 src_edge_source src3_pin 1k
ctrim_clk trim_clk_pin 0 5f
crst_n rst_n_pin 0 5f
ctrim_en trim_en_pin 0 5f
crange range_pin 0 5f
cen0 en0_pin 0 5f
cen1 en1_pin 0 5f
cen2 en2_pin 0 5f
cen3 en3_pin 0 5f
csrc0 src0_pin 0 5f
csrc1 src1_pin 0 5f
csrc2 src2_pin 0 5f
csrc3 src3_pin 0 5f

* the tester's force-and-measure relay holds iout_a at 0.9 V once trim_en has fallen, since a sourced
* current would drive the 200 kohm trim load above the supply
vforce force 0 0.9
vrelay relay 0 pwl(0 0 462u 0 462.005u 1)
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
srelay iout_a force relay 0 tester_relay

* threshold at mid-supply, since a gap between in_low and in_high gives the logic double edges
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd}
abridge_in [trim_clk_pin rst_n_pin trim_en_pin range_pin comp_out en0_pin en1_pin en2_pin en3_pin src0_pin src1_pin src2_pin src3_pin]
+ [clk rst_n trim_en range_in comp_out_d en0 en1 en2 en3 src0 src1 src2 src3] to_logic

acosim [src3 src2 src1 src0 en3 en2 en1 en0 comp_out_d trim4 trim3 trim2 trim1 trim0 range_in trim_en rst_n clk]
+ [source3_d source2_d source1_d source0_d sink3_d sink2_d sink1_d sink0_d trim_done trim_code4 trim_code3 trim_code2
+ trim_code1 trim_code0 range_d comp_en_d comp_clk_d half_d code4_d code3_d code2_d code1_d code0_d] trim_logic

* fuses, written from trim_code on trim_done and unfused at mid-scale (16)
.model fuse_one d_dff ic=1
.model fuse_zero d_dff ic=0
afuse4 trim_code4 trim_done null null trim4 null fuse_one
afuse3 trim_code3 trim_done null null trim3 null fuse_zero
afuse2 trim_code2 trim_done null null trim2 null fuse_zero
afuse1 trim_code1 trim_done null null trim1 null fuse_zero
afuse0 trim_code0 trim_done null null trim0 null fuse_zero

* logic outputs into the ip through the wiring resistance of the digital block
abridge_out [code4_d code3_d code2_d code1_d code0_d half_d comp_clk_d comp_en_d range_d trim_done trim_code4 trim_code3
+ trim_code2 trim_code1 trim_code0 sink0_d sink1_d sink2_d sink3_d source0_d source1_d source2_d source3_d]
+ [code4_a code3_a code2_a code1_a code0_a half_a comp_clk_a comp_en_a range_a done_a trim_code4_a trim_code3_a
+ trim_code2_a trim_code1_a trim_code0_a sink0_a sink1_a sink2_a sink3_a source0_a source1_a source2_a source3_a] to_analog
rcode4_logic code4_a code4 1k
rcode3_logic code3_a code3 1k
rcode2_logic code2_a code2 1k
rcode1_logic code1_a code1 1k
rcode0_logic code0_a code0 1k
rhalf_logic half_a half 1k
rcomp_clk_logic comp_clk_a comp_clk 1k
rcomp_en_logic comp_en_a comp_en 1k
rrange_logic range_a range 1k
rsink0_logic sink0_a sink0 1k
rsink1_logic sink1_a sink1 1k
rsink2_logic sink2_a sink2 1k
rsink3_logic sink3_a sink3 1k
rsource0_logic source0_a source0 1k
rsource1_logic source1_a source1 1k
rsource2_logic source2_a source2 1k
rsource3_logic source3_a source3 1k
ccomp_out comp_out 0 5f

xdut vdd 0 vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3
+ trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out rodwell_bias

.control
set num_threads=1
save v(iout_a) v(vdd) i(vtester) i(vforce) i(vload_b) i(vload_c) i(vload_d) done_a
+ trim_code4_a trim_code3_a trim_code2_a trim_code1_a trim_code0_a
tran 0.5u 640u

* untrimmed, unfused code 16, 1 uA range, on iout_d, the output that sinks before the trim
meas tran id_untrimmed find i(vload_d) at=55u
let untrimmed_pct = 100*(-id_untrimmed/1e-6 - 1)
echo "untrimmed_pct = $&untrimmed_pct"

* trim_done as the tester sees it before leaving trim mode
meas tran done_level find done_a at=455u
meas tran logic_high find v(vdd) at=455u

* fused code, normal mode: sinking 1 uA, 5 uA, then sourcing 5 uA, 1 uA; pin currents positive while sinking
let current_a = -i(vtester) - i(vforce)
let current_b = -i(vload_b)
let current_c = -i(vload_c)
let current_d = -i(vload_d)
let sink_worst = 0
let source_worst = 0
foreach name current_a current_b current_c current_d
  meas tran sink_1 find $name at=500u
  meas tran sink_5 find $name at=545u
  meas tran source_5 find $name at=590u
  meas tran source_1 find $name at=635u

  * the larger of two values is (x + y + |x - y|) / 2
  foreach error abs(sink_1/1e-6-1) abs(sink_5/5e-6-1)
    let sink_worst = (sink_worst + $error + abs(sink_worst - $error))/2
  end
  foreach error abs(-source_1/1e-6-1) abs(-source_5/5e-6-1)
    let source_worst = (source_worst + $error + abs(source_worst - $error))/2
  end
end
let error_pct = 100*sink_worst
let source_error_pct = 100*source_worst

* a search that never finished gives no figure
if done_level gt 0.5*logic_high
  let code_bits = (16*trim_code4_a + 8*trim_code3_a + 4*trim_code2_a + 2*trim_code1_a + trim_code0_a)/logic_high
  meas tran code_level find code_bits at=455u
  let code = floor(code_level + 0.5)
  echo "code = $&code"
  echo "error_pct = $&error_pct"
  echo "source_error_pct = $&source_error_pct"
else
  echo "trim_done was low when trim_en fell"
end
.endc
