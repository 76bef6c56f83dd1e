rodwell_converter copy ratio of the reference leg against the string, converter alone

* supply, vbg through the bandgap's output impedance
vvdd vdd 0 {vdd}
vvbg vbg_source 0 {vbg}
rvbg vbg_source vbg 10k
cvbg vbg 0 1p

* code 16 with the half segment in
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vhalf half 0 0

* loop closed at fb, iref at the mirror's gate level through an ammeter, the other copies at their loads' levels
xconverter vdd 0 vbg top top code0 code1 code2 code3 code4 half pgate iref ibias isense rodwell_converter
viref iref 0 0.5
vibias ibias 0 0.7
visense isense 0 0.7

* open until the second operating point, which forces the string top with the pass devices off
vforce force 0 0
rforce force top 1e15
rhold pgate vdd 1e15

.control
set num_threads=1
op
let top_loop = v(top)
let iref_loop = i(viref)
let pgate_loop = v(pgate)

* the string alone at the loop's top voltage gives the current that the pass devices fed it
alter vforce dc = $&top_loop
alter rforce = 1m
alter rhold = 1m
op
let string_current = -i(vforce)
let iref_loop = op1.iref_loop
let top_loop = op1.top_loop
let pgate_loop = op1.pgate_loop

* a string current far outside the untrimmed spread about 5 uA, or an iref that is not sunk, is a broken circuit
if string_current gt 2.5e-6 and string_current lt 10e-6 and iref_loop gt 1e-6
  let copy_error_pct = 100 * (iref_loop / string_current - 1)
  let string_ua = 1e6 * string_current
  let iref_ua = 1e6 * iref_loop
  echo "copy_error_pct = $&copy_error_pct"
  echo "string_ua = $&string_ua"
  echo "iref_ua = $&iref_ua"
  echo "top_v = $&top_loop"
  echo "pgate_v = $&pgate_loop"
else
  let string_ua = 1e6 * string_current
  let iref_ua = 1e6 * iref_loop
  echo "error: string $&string_ua uA, iref $&iref_ua uA"
end
.endc
.end
