rodwell_cascode output resistance in the 1 uA range at 0.9 V, on the mirror's unit legs
.include ip/rodwell_mirror.spice

* supply, range low and every output sinking, each logic line through 10 kohm
vvdd vdd 0 {vdd}
vrange range_drive 0 0
rrange range_drive range 10k
rsink0 vdd sink0 10k
rsink1 vdd sink1 10k
rsink2 vdd sink2 10k
rsink3 vdd sink3 10k

* 5 uA into the mirror, and 1 uA of cascode bias with the 40 Mohm of the converter's pfet copy
iiref vdd iref 5u
iibias vdd ibias 1u
ribias vdd ibias 40meg

* ammeters between the mirror legs and the cascode sources, pmos reference and cascode bias held
xmirror 0 iref ngate la1 la2 la3 la4 la5 lb1 lb2 lb3 lb4 lb5
+ lc1 lc2 lc3 lc4 lc5 ld1 ld2 ld3 ld4 ld5 lf1 lf2 lf3 lf4 lf5 rodwell_mirror
vla1 da1 la1 0
vla2 da2 la2 0
vla3 da3 la3 0
vla4 da4 la4 0
vla5 da5 la5 0
vlb1 db1 lb1 0
vlb2 db2 lb2 0
vlb3 db3 lb3 0
vlb4 db4 lb4 0
vlb5 db5 lb5 0
vlc1 dc1 lc1 0
vlc2 dc2 lc2 0
vlc3 dc3 lc3 0
vlc4 dc4 lc4 0
vlc5 dc5 lc5 0
vld1 dd1 ld1 0
vld2 dd2 ld2 0
vld3 dd3 ld3 0
vld4 dd4 ld4 0
vld5 dd5 ld5 0
vlf1 df1 lf1 0
vlf2 df2 lf2 0
vlf3 df3 lf3 0
vlf4 df4 lf4 0
vlf5 df5 lf5 0
vpref pref 0 0.9
vpbias pbias 0 1.0
xdut vdd 0 ibias range sink0 sink1 sink2 sink3 da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5 iout_a iout_b iout_c iout_d pref pbias rodwell_cascode

* outputs held at 0.9 V
vout_a iout_a 0 dc 0.9 ac 0
vout_b iout_b 0 dc 0.9 ac 0
vout_c iout_c 0 dc 0.9 ac 0
vout_d iout_d 0 dc 0.9 ac 0

.control
set num_threads=1
setplot const
let rout = 0
let rout_a = 0
let rout_b = 0
let rout_c = 0
let rout_d = 0
let off_leak = 0
let carried = 1

* an open output would read as an endless resistance, so each must carry its current
op
let current_a = -i(vout_a)
if current_a lt 0.5e-6
  echo "error: iout_a sinks $&current_a A at 0.9 V"
  let carried = 0
end
let current_b = -i(vout_b)
if current_b lt 0.5e-6
  echo "error: iout_b sinks $&current_b A at 0.9 V"
  let carried = 0
end
let current_c = -i(vout_c)
if current_c lt 0.5e-6
  echo "error: iout_c sinks $&current_c A at 0.9 V"
  let carried = 0
end
let current_d = -i(vout_d)
if current_d lt 0.5e-6
  echo "error: iout_d sinks $&current_d A at 0.9 V"
  let carried = 0
end

* cut fingers 2 to 5, for information
let leak_a = i(vla2) + i(vla3) + i(vla4) + i(vla5)
let leak_b = i(vlb2) + i(vlb3) + i(vlb4) + i(vlb5)
let leak_c = i(vlc2) + i(vlc3) + i(vlc4) + i(vlc5)
let leak_d = i(vld2) + i(vld3) + i(vld4) + i(vld5)
let off_leak = leak_a
if leak_b gt off_leak
  let off_leak = leak_b
end
if leak_c gt off_leak
  let off_leak = leak_c
end
if leak_d gt off_leak
  let off_leak = leak_d
end
let off_leak_na = 1e9*off_leak
echo "off_leak_na = $&off_leak_na"

* small-signal resistance at 1 Hz from the in-phase current, so the pin capacitance drops out
alter vout_a acmag = 1
ac lin 1 1 1
let rout_a = 1/abs(real(i(vout_a)))
alter vout_a acmag = 0
alter vout_b acmag = 1
ac lin 1 1 1
let rout_b = 1/abs(real(i(vout_b)))
alter vout_b acmag = 0
alter vout_c acmag = 1
ac lin 1 1 1
let rout_c = 1/abs(real(i(vout_c)))
alter vout_c acmag = 0
alter vout_d acmag = 1
ac lin 1 1 1
let rout_d = 1/abs(real(i(vout_d)))

let rout = rout_a
if rout_b lt rout
  let rout = rout_b
end
if rout_c lt rout
  let rout = rout_c
end
if rout_d lt rout
  let rout = rout_d
end
let rout_mohm = rout/1e6
if carried
  echo "rout_mohm = $&rout_mohm"
end
.endc
.end
