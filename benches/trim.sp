rodwell-bias whole circuit trimmed by its own comparator and sar logic
.include benches/sources.inc
.include ip/rodwell_bias.spice

* tester pins: 50 kHz clock, reset, trim mode, range low through the search
vtrim_clk trim_clk_source 0 pulse(0 {vdd} 5u 5n 5n 10u 20u)
vrst_n rst_n_source 0 pwl(0 0 20u 0 20.005u {vdd})
vtrim_en trim_en_source 0 pwl(0 0 60u 0 60.005u {vdd} 460u {vdd} 460.005u 0)
vrange range_source 0 pwl(0 0 560u 0 560.005u {vdd})
rtrim_clk trim_clk_source trim_clk_pin 1k
rrst_n rst_n_source rst_n_pin 1k
rtrim_en trim_en_source trim_en_pin 1k
rrange range_source range_pin 1k
ctrim_clk trim_clk_pin 0 5f
crst_n rst_n_pin 0 5f
ctrim_en trim_en_pin 0 5f
crange range_pin 0 5f

* threshold at mid-supply, since a gap between in_low and in_high gives the logic double edges
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd}
abridge_in [trim_clk_pin rst_n_pin trim_en_pin range_pin comp_out] [clk rst_n trim_en range_in comp_out_d] to_logic

* sar logic in icarus; the first node of each vector is its msb
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rodwell_trim_cosim.vvp"]
acosim [comp_out_d trim4 trim3 trim2 trim1 trim0 range_in trim_en rst_n clk] [trim_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 range_d comp_en_d comp_clk_d half_d code4_d code3_d code2_d code1_d code0_d] trim_logic

* fuses, written from trim_code on trim_done and unfused at mid-scale (16)
.model fuse_one d_dff ic=1
.model fuse_zero d_dff ic=0
afuse4 trim_code4 trim_done null null trim4 null fuse_one
afuse3 trim_code3 trim_done null null trim3 null fuse_zero
afuse2 trim_code2 trim_done null null trim2 null fuse_zero
afuse1 trim_code1 trim_done null null trim1 null fuse_zero
afuse0 trim_code0 trim_done null null trim0 null fuse_zero

* logic outputs into the ip through the wiring resistance of the digital block
abridge_out [code4_d code3_d code2_d code1_d code0_d half_d comp_clk_d comp_en_d range_d trim_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0] [code4_a code3_a code2_a code1_a code0_a half_a comp_clk_a comp_en_a range_a done_a trim_code4_a trim_code3_a trim_code2_a trim_code1_a trim_code0_a] to_analog
rcode4_logic code4_a code4 1k
rcode3_logic code3_a code3 1k
rcode2_logic code2_a code2 1k
rcode1_logic code1_a code1 1k
rcode0_logic code0_a code0 1k
rhalf_logic half_a half 1k
rcomp_clk_logic comp_clk_a comp_clk 1k
rcomp_en_logic comp_en_a comp_en 1k
rrange_logic range_a range 1k
ccomp_out comp_out 0 5f

xdut vdd 0 vbg iout_a iout_b range trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out rodwell_bias

.control
set num_threads=1
save v(iout_a) v(vdd) i(vtester) i(vload_b) done_a trim_code4_a trim_code3_a trim_code2_a trim_code1_a trim_code0_a
tran 0.2u 660u

* untrimmed, unfused code 16, 1 uA range
meas tran ib_untrimmed find i(vload_b) at=55u
let untrimmed_pct = 100*(-ib_untrimmed/1e-6 - 1)
echo "untrimmed_pct = $&untrimmed_pct"

* trim_done as the tester sees it before leaving trim mode
meas tran done_level find done_a at=455u
meas tran logic_high find v(vdd) at=455u

* fused code, normal mode: 1 uA range, then 5 uA
meas tran ia_1 find i(vtester) at=550u
meas tran ib_1 find i(vload_b) at=550u
meas tran ia_5 find i(vtester) at=650u
meas tran ib_5 find i(vload_b) at=650u
let errors = abs(vector(4))
let errors[0] = abs(-ia_1/1e-6 - 1)
let errors[1] = abs(-ib_1/1e-6 - 1)
let errors[2] = abs(-ia_5/5e-6 - 1)
let errors[3] = abs(-ib_5/5e-6 - 1)
let error_pct = 100*vecmax(errors)

* a search that never finished gives no figure
if done_level gt 0.5*logic_high
  let code_bits = (16*trim_code4_a + 8*trim_code3_a + 4*trim_code2_a + 2*trim_code1_a + trim_code0_a)/logic_high
  meas tran code_level find code_bits at=455u
  let code = floor(code_level + 0.5)
  echo "code = $&code"
  echo "error_pct = $&error_pct"
else
  echo "trim_done was low when trim_en fell"
end
.endc
.end
