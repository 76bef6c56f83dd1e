rodwell-bias converter loop gain, opened at the ota feedback input
.include benches/sources.inc
.include benches/pins.inc
.include benches/modes.inc

* the sparse solver, since klu loses the operating point at code 31 in some mismatch samples and ngspice
* then falls back to a transient operating point, which the open loop's 1e12 h break leaves meaningless
.options sparse

* the blocks of rodwell_bias, with the loop opened between top and fb
xconverter vdd 0 vbg fb top code0 code1 code2 code3 code4 half pgate iref ibias isense rodwell_converter
xstartup vdd 0 pgate isense rodwell_startup
xmirror 0 iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5
+ df1 df2 df3 df4 df5 rodwell_mirror
xcascode vdd 0 ibias range sink0 sink1 sink2 sink3 da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5 iout_a iout_b iout_c iout_d pref pbias rodwell_cascode
xsource vdd 0 pref pbias range source0 source1 source2 source3 iout_a iout_b iout_c iout_d rodwell_source
xcomparator vdd 0 trim_ref iout_a comp_clk comp_en comp_out rodwell_comparator

* dc closed through the inductor, ac driven through the capacitor
* 1 gh would load the string's 240 kohm with 6 mohm at 1 mhz and tilt the dc phase by 2 degrees
lbreak top fb 1e12
cinject fb inject 1e12
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* worst figures kept in the const plot, which every analysis can see
setplot const
let worst_margin = 1e9
let worst_dc_phase = 0
let lowest_gain_db = 1e9
let highest_unity = 0
let all_measured = 1
let dc_below_pole = 1

* 5 uA range, normal mode, both ends and the middle of the trim range
alter vrange_set dc = 1
foreach code 0 16 31
  foreach bit 0 1 2 3 4
    let level = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
    alter vcode{$bit}_set dc = $&level
  end

  ac dec 20 1m 1g
  let loop_gain = -v(top)/v(fb)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let low_gain_db = gain_db[0]
  let pole_level = low_gain_db - 3

  * a failed measure leaves the value set here, so it is caught below
  let crossing_hz = -1
  let crossing_phase = 0
  let pole_hz = -1
  meas ac crossing_hz when gain_db=0 fall=1
  meas ac crossing_phase find phase_deg at=crossing_hz
  meas ac pole_hz when gain_db=$&pole_level fall=1
  if crossing_hz le 0 or pole_hz le 0
    let all_measured = 0
  end
  let margin = 180 + crossing_phase

  * the lowest point counts as dc only two decades below the dominant pole
  let lowest_hz = real(frequency[0])
  let dc_limit_hz = pole_hz/100
  if lowest_hz gt dc_limit_hz
    let dc_below_pole = 0
  end
  let dc_phase = abs(180/pi*ph(loop_gain[0]))
  echo "code $code: margin $&margin deg, dc phase $&dc_phase deg, dc gain $&low_gain_db dB, pole $&pole_hz Hz"

  if margin lt worst_margin
    let worst_margin = margin
  end
  if dc_phase gt worst_dc_phase
    let worst_dc_phase = dc_phase
  end
  if low_gain_db lt lowest_gain_db
    let lowest_gain_db = low_gain_db
  end
  if crossing_hz gt highest_unity
    let highest_unity = crossing_hz
  end
end

if all_measured eq 0
  echo "error: the loop gain has no unity crossing or no dominant pole at some code"
else
  let dc_gain_db = lowest_gain_db
  let unity_hz = highest_unity
  let phase_margin_deg = worst_margin
  echo "dc_gain_db = $&dc_gain_db"
  echo "unity_hz = $&unity_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
  if dc_below_pole eq 0
    echo "error: the lowest frequency is not two decades below the dominant pole"
  else
    let dc_phase_deg = worst_dc_phase
    echo "dc_phase_deg = $&dc_phase_deg"
  end
end
.endc
.end
