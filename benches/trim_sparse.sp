rodwell-bias whole circuit trimmed by its own logic, as trim.sp, on the sparse solver for the macro's flat extraction
.include benches/sources.inc
.options sparse
.include ip/rodwell_bias.spice
* sar logic in icarus; the first node of each vector is its msb
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rodwell_trim_cosim.vvp"]
.include benches/trim.inc
.end
