rodwell-bias whole circuit trimmed by its own comparator and sar logic, then every output sinking and sourcing
.include benches/sources.inc
.include ip/rodwell_bias.spice
* sar logic in icarus; the first node of each vector is its msb
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rodwell_trim_cosim.vvp"]
.include benches/trim.inc
.end
