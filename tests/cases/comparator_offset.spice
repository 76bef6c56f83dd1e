* behavioural stand-in of rodwell_comparator for the bench tests, set input offset

.subckt rodwell_comparator vdd vss inp inn clk en out

* out high once inp is more than comparator_offset above inn, low while disabled
bout out vss v = v(en) > 0.5*v(vdd) && v(inp) - v(inn) > {comparator_offset} ? v(vdd) : 0

.ends rodwell_comparator
