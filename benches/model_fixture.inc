* the blocks of rodwell_bias wired as in its analog top, with ammeters on iref and every unit leg
* node names inside the extracted blocks are not dependable, so every current is taken between blocks

.include benches/sources.inc
.include benches/pins.inc

xconverter vdd 0 vbg top top code0 code1 code2 code3 code4 half pgate iref_pin ibias isense rodwell_converter
xstartup vdd 0 pgate isense rodwell_startup
vmeter_ref iref_pin iref 0

xmirror 0 iref ngate ma1 ma2 ma3 ma4 ma5 mb1 mb2 mb3 mb4 mb5 rodwell_mirror
vmeter_a1 da1 ma1 0
vmeter_a2 da2 ma2 0
vmeter_a3 da3 ma3 0
vmeter_a4 da4 ma4 0
vmeter_a5 da5 ma5 0
vmeter_b1 db1 mb1 0
vmeter_b2 db2 mb2 0
vmeter_b3 db3 mb3 0
vmeter_b4 db4 mb4 0
vmeter_b5 db5 mb5 0
xcascode vdd 0 ibias range da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 iout_a iout_b rodwell_cascode

xcomparator vdd 0 trim_ref iout_a comp_clk comp_en comp_out rodwell_comparator
