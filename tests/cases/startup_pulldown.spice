* behavioural stand-in of rodwell_startup for the bench tests, set pull-down current on pgate

.subckt rodwell_startup vdd vss pgate isense

* sense pin as a resistor, 700 kohm for 0.7 V at 1 uA
rsense isense vss {sense_ohm}

* pgate sinks pulldown_na, plus pulldown_slope_na for each volt that it sits below vdd
bpull pgate vss i = 1e-9 * ({pulldown_na} + {pulldown_slope_na} * (v(vdd) - v(pgate)))

.ends rodwell_startup
