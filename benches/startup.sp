rodwell-bias start-up after a 10 us supply ramp
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
setplot const
let settle = 0
let final_error = 0
let target = vector(2)
let target[0] = 1e-6
let target[1] = 5e-6

* each output must settle to 1% of its final value, and that value must be near target
foreach range 0 1
  alter vrange_set dc = $range
  tran 0.1u 100u
  let ia = -i(vtester)
  let ib = -i(vload_b)
  let last = length(time) - 1
  let late_a = vecmax(time*(abs(ia - ia[last]) gt 0.01*abs(ia[last])))
  let late_b = vecmax(time*(abs(ib - ib[last]) gt 0.01*abs(ib[last])))
  if late_a - 10u gt settle
    let settle = late_a - 10u
  end
  if late_b - 10u gt settle
    let settle = late_b - 10u
  end
  let ea = abs(ia[last]/target[$range] - 1)
  let eb = abs(ib[last]/target[$range] - 1)
  if ea gt final_error
    let final_error = ea
  end
  if eb gt final_error
    let final_error = eb
  end
end
let settle_us = 1e6*settle
let final_error_pct = 100*final_error
echo "settle_us = $&settle_us"
echo "final_error_pct = $&final_error_pct"
.endc
.end
