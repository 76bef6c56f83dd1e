rodwell-bias converter loop gain, opened at the ota feedback input
.include benches/sources.inc
.include benches/pins.inc

* the blocks of rodwell_bias, with the loop opened between top and fb
xconverter vdd 0 vbg fb top code0 code1 code2 code3 code4 half pgate iref ibias isense rodwell_converter
xstartup vdd 0 pgate isense rodwell_startup
xmirror 0 iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 rodwell_mirror
xcascode vdd 0 ibias range da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 iout_a iout_b rodwell_cascode
xcomparator vdd 0 trim_ref iout_a comp_clk comp_en comp_out rodwell_comparator

* dc closed through the inductor, ac driven through the capacitor
lbreak top fb 1g
cinject fb inject 1g
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* mid-scale code, 5 uA range, normal mode
alter vcode4_set dc = 1
alter vrange_set dc = 1
ac dec 20 1 1g
let loop_gain = -v(top)/v(fb)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
