rodwell_source finger copy of the PMOS reference current, source block alone

* supply
vvdd vdd 0 {vdd}

* 4 uA drawn from pref and 1 uA from pbias, each from a sink of 1 Gohm, with an ammeter on pref
vref_meter pref feed 0
iref feed 0 4u
rref feed 0 1g
ibias pbias 0 1u
rbias pbias 0 1g

* source lines and range through 1 kohm from the supply
vsource0 lsource0 0 {vdd}
vsource1 lsource1 0 {vdd}
vsource2 lsource2 0 {vdd}
vsource3 lsource3 0 {vdd}
vrange lrange 0 0
rsource0 lsource0 source0 1k
rsource1 lsource1 source1 1k
rsource2 lsource2 source2 1k
rsource3 lsource3 source3 1k
rrange lrange range 1k

xdut vdd 0 pref pbias range source0 source1 source2 source3 iout_a iout_b iout_c iout_d rodwell_source

* pins held at 0.9 V, each source an ammeter
vout_a iout_a 0 0.9
vout_b iout_b 0 0.9
vout_c iout_c 0 0.9
vout_d iout_d 0 0.9

.control
set num_threads=1
set numdgt=10

* 1 uA range, every output sourcing
op
let reference = i(vref_meter)
let pref_v = v(pref)
let pbias_v = v(pbias)
let small = vector(4)
let small[0] = i(vout_a)
let small[1] = i(vout_b)
let small[2] = i(vout_c)
let small[3] = i(vout_d)
let idd_small = -i(vvdd)
let supply = v(vdd)

* 5 uA range
alter vrange dc = $&supply
op
let large = vector(4)
let large[0] = i(vout_a)
let large[1] = i(vout_b)
let large[2] = i(vout_c)
let large[3] = i(vout_d)

* every output off, 5 uA range, fingers dumped
alter vsource0 dc = 0
alter vsource1 dc = 0
alter vsource2 dc = 0
alter vsource3 dc = 0
op
let off = vector(4)
let off[0] = i(vout_a)
let off[1] = i(vout_b)
let off[2] = i(vout_c)
let off[3] = i(vout_d)
let idd_off = -i(vvdd)

* each op opens a new plot, so the first two runs are read back by plot name
let reference = op1.reference
let pref_v = op1.pref_v
let pbias_v = op1.pbias_v
let small = op1.small
let idd_small = op1.idd_small
let large = op2.large

* a reference that takes under 3 uA of the 4 uA, or an output that sources nothing, is a broken circuit
let reference_ok = reference gt 3e-6 and reference lt 5e-6
let outputs_ok = vecmin(small) gt 0.5e-6 and vecmin(large) gt 2.5e-6
if reference_ok and outputs_ok
  let quarter = reference / 4
  let k_p = small[0] / quarter
  let copy_pct = 100 * k_p
  let k_p_large = large[0] / (5 * quarter)
  let spread_pct = 100 * (vecmax(small) - vecmin(small)) / mean(small)
  let spread_large_pct = 100 * (vecmax(large) - vecmin(large)) / mean(large)
  let range_ratio = large[0] / small[0]
  let reference_ua = 1e6 * reference
  let off_na = 1e9 * vecmax(abs(off))
  let idd_small_ua = 1e6 * idd_small
  let idd_off_ua = 1e6 * idd_off
  echo "copy_pct = $&copy_pct"
  echo "k_p = $&k_p"
  echo "k_p_large = $&k_p_large"
  echo "range_ratio = $&range_ratio"
  echo "spread_pct = $&spread_pct"
  echo "spread_large_pct = $&spread_large_pct"
  echo "reference_ua = $&reference_ua"
  echo "pref_v = $&pref_v"
  echo "pbias_v = $&pbias_v"
  echo "off_na = $&off_na"
  echo "idd_small_ua = $&idd_small_ua"
  echo "idd_off_ua = $&idd_off_ua"
else
  let reference_ua = 1e6 * reference
  let smallest_ua = 1e6 * vecmin(small)
  echo "error: reference $&reference_ua uA, smallest output $&smallest_ua uA in the 1 uA range"
end
.endc
.end
