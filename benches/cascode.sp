rodwell_cascode output resistance in the 1 uA range at 0.9 V, on the mirror's unit legs
.include ip/rodwell_mirror.spice

* supply, range low
vvdd vdd 0 {vdd}
vrange range 0 0

* 5 uA into the mirror, and 1 uA of cascode bias with the 40 Mohm of the converter's pfet copy
iiref vdd iref 5u
iibias vdd ibias 1u
ribias vdd ibias 40meg

* ammeters between the unit legs and the cascode sources
xmirror 0 iref ngate la1 la2 la3 la4 la5 lb1 lb2 lb3 lb4 lb5 rodwell_mirror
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
xdut vdd 0 ibias range da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 iout_a iout_b rodwell_cascode

* outputs held at 0.9 V
vout_a iout_a 0 dc 0.9 ac 0
vout_b iout_b 0 dc 0.9 ac 0

.control
set num_threads=1
setplot const
let rout_a = 0
let rout_b = 0
let off_leak = 0
let carried = 1

* an open output would read as an endless resistance, so each must carry its current
op
let current_a = -i(vout_a)
let current_b = -i(vout_b)
if current_a lt 0.5e-6
  echo "error: iout_a sinks $&current_a A at 0.9 V"
  let carried = 0
end
if current_b lt 0.5e-6
  echo "error: iout_b sinks $&current_b A at 0.9 V"
  let carried = 0
end

* off fingers 2 to 5, for information
let leak_a = i(vla2) + i(vla3) + i(vla4) + i(vla5)
let leak_b = i(vlb2) + i(vlb3) + i(vlb4) + i(vlb5)
let off_leak = leak_a
if leak_b gt off_leak
  let off_leak = leak_b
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

let rout = rout_a
if rout_b lt rout
  let rout = rout_b
end
let rout_mohm = rout/1e6
if carried
  echo "rout_mohm = $&rout_mohm"
end
.endc
.end
