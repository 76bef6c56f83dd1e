rodwell_mirror unit leg copy of the reference current, mirror alone
.param vcascode=0.375

* 5 uA into iref from a source of 1 Gohm, with an ammeter at the pin
vvdd vdd 0 {vdd}
isource vdd feed 5u
rsource vdd feed 1g
vref_meter feed iref 0

xdut 0 iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5
+ df1 df2 df3 df4 df5 rodwell_mirror

* sink and feeder drains held at the cascode source level, each source an ammeter
vda1 da1 0 {vcascode}
vda2 da2 0 {vcascode}
vda3 da3 0 {vcascode}
vda4 da4 0 {vcascode}
vda5 da5 0 {vcascode}
vdb1 db1 0 {vcascode}
vdb2 db2 0 {vcascode}
vdb3 db3 0 {vcascode}
vdb4 db4 0 {vcascode}
vdb5 db5 0 {vcascode}
vdc1 dc1 0 {vcascode}
vdc2 dc2 0 {vcascode}
vdc3 dc3 0 {vcascode}
vdc4 dc4 0 {vcascode}
vdc5 dc5 0 {vcascode}
vdd1 dd1 0 {vcascode}
vdd2 dd2 0 {vcascode}
vdd3 dd3 0 {vcascode}
vdd4 dd4 0 {vcascode}
vdd5 dd5 0 {vcascode}
vdf1 df1 0 {vcascode}
vdf2 df2 0 {vcascode}
vdf3 df3 0 {vcascode}
vdf4 df4 0 {vcascode}
vdf5 df5 0 {vcascode}

.control
set num_threads=1
op

let reference = i(vref_meter)
let legs = vector(25)
let legs[0] = -i(vda1)
let legs[1] = -i(vda2)
let legs[2] = -i(vda3)
let legs[3] = -i(vda4)
let legs[4] = -i(vda5)
let legs[5] = -i(vdb1)
let legs[6] = -i(vdb2)
let legs[7] = -i(vdb3)
let legs[8] = -i(vdb4)
let legs[9] = -i(vdb5)
let legs[10] = -i(vdc1)
let legs[11] = -i(vdc2)
let legs[12] = -i(vdc3)
let legs[13] = -i(vdc4)
let legs[14] = -i(vdc5)
let legs[15] = -i(vdd1)
let legs[16] = -i(vdd2)
let legs[17] = -i(vdd3)
let legs[18] = -i(vdd4)
let legs[19] = -i(vdd5)
let legs[20] = -i(vdf1)
let legs[21] = -i(vdf2)
let legs[22] = -i(vdf3)
let legs[23] = -i(vdf4)
let legs[24] = -i(vdf5)

* a reference pin that takes less than 4 uA of the 5 uA, or a leg that sinks nothing, is a broken circuit
let reference_ok = reference gt 4e-6 and reference lt 6e-6
let legs_ok = vecmin(legs) gt 1e-9
if reference_ok and legs_ok
  let unit_ratio_pct = 100 * legs[0] / (reference / 5)
  let spread_pct = 100 * (vecmax(legs) - vecmin(legs)) / mean(legs)
  let unit_ua = 1e6 * legs[0]
  let reference_ua = 1e6 * reference
  echo "unit_ratio_pct = $&unit_ratio_pct"
  echo "spread_pct = $&spread_pct"
  echo "unit_ua = $&unit_ua"
  echo "reference_ua = $&reference_ua"
else
  let reference_ua = 1e6 * reference
  let smallest_ua = 1e6 * vecmin(legs)
  echo "error: reference $&reference_ua uA, smallest leg $&smallest_ua uA"
end
.endc
.end
