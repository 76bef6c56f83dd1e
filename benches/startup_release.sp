rodwell start-up pull-down on pgate once released
.option reltol=1e-4

vsupply vdd 0 {vdd}
xdut vdd 0 pgate isense rodwell_startup

* isense copy of the converter: 1 uA from a source of high output resistance
iisense vdd isense 1u
risense vdd isense 1g

* pgate held below vdd by the pass device's source-gate voltage, current measured into the start-up
vlevel pgatelevel vdd -0.7
vmeter pgatelevel pgate 0

.control
set num_threads=1
save i(vmeter) isense vdd

* pgate swept over its working range, from 1 V to 0.3 V below vdd, the largest current read
dc vlevel -1.0 -0.3 0.05

* a sense pin that does not take the 1 uA well inside the supply is a broken circuit
let sense_ok = vecmax(v(isense)) lt vecmin(v(vdd)) - 0.1 and vecmin(v(isense)) gt 0.1
if sense_ok
  let pulldown_na = vecmax(i(vmeter)) * 1e9
  print pulldown_na
else
  let sense_v = vecmax(v(isense))
  echo "error: isense at $&sense_v V with 1 uA in"
end
.endc
.end
