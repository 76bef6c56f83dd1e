rodwell-bias start-up after a 10 us supply ramp, every output sinking and sourcing
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
setplot const
let sinking = 0
let sign = 1
let late = 0
let error = 0
let settle_sink = 0
let settle_source = 0
let final_sink = 0
let final_source = 0
let target = vector(2)
let target[0] = 1e-6
let target[1] = 5e-6

* each output must settle to 1% of its final value, and that value must be near target
foreach mode 0 1
  let sinking = 1 - $mode
  let sign = 1 - 2*$mode
  foreach out 0 1 2 3
    alter vsink{$out}_set dc = $&sinking
    alter vsource{$out}_set dc = $mode
  end
  foreach range 0 1
    alter vrange_set dc = $range
    tran 0.1u 100u
    let last = length(time) - 1
    foreach load vtester vload_b vload_c vload_d
      let current = -sign*i($load)
      let late = vecmax(time*(abs(current - current[last]) gt 0.01*abs(current[last]))) - 10u
      let error = abs(current[last]/target[$range] - 1)
      if $mode eq 0
        if late gt settle_sink
          let settle_sink = late
        end
        if error gt final_sink
          let final_sink = error
        end
      else
        if late gt settle_source
          let settle_source = late
        end
        if error gt final_source
          let final_source = error
        end
      end
    end
  end
end
let settle_us = 1e6*settle_sink
let final_error_pct = 100*final_sink
let source_settle_us = 1e6*settle_source
let source_final_error_pct = 100*final_source
echo "settle_us = $&settle_us"
echo "final_error_pct = $&final_error_pct"
echo "source_settle_us = $&source_settle_us"
echo "source_final_error_pct = $&source_final_error_pct"
.endc
.end
