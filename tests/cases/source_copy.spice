* behavioural stand-in of rodwell_source for the bench tests, each output a set multiple of a quarter of the reference current

.subckt rodwell_source vdd vss pref pbias range source0 source1 source2 source3 iout_a iout_b iout_c iout_d

* reference pin held about 0.6 V under vdd at 4 uA, cascode bias pin on a resistor
vsense vdd top 0
rreference top pref 150k
rbias vdd pbias 600k

* outputs: one finger in the 1 uA range, five in the 5 uA range, none while the source line is low
bia vdd iout_a i = {copy_a} * i(vsense) / 4 * (v(source0) > 0.9 ? 1 : 0) * (v(range) > 0.9 ? {fingers_a} : 1)
bib vdd iout_b i = {copy_b} * i(vsense) / 4 * (v(source1) > 0.9 ? 1 : 0) * (v(range) > 0.9 ? {fingers_b} : 1)
bic vdd iout_c i = {copy_c} * i(vsense) / 4 * (v(source2) > 0.9 ? 1 : 0) * (v(range) > 0.9 ? {fingers_c} : 1)
bid vdd iout_d i = {copy_d} * i(vsense) / 4 * (v(source3) > 0.9 ? 1 : 0) * (v(range) > 0.9 ? {fingers_d} : 1)
bleak vdd iout_b i = {leak_b} * (v(source1) > 0.9 ? 0 : 1)

.ends rodwell_source
