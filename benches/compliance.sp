rodwell-bias compliance in the 5 uA range, sinking from 0.9 V down to 0.45 V and sourcing up to vdd - 0.45 V
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
* sweeps kept in the run folder for the datasheet
set wr_singlescale
set wr_vecnames

setplot const
let error = 0
alter vrange_set dc = 1
let error_sink = 0
let error_source = 0
let step = (@vvdd[dc] - 0.45 - 0.9)/30
let top = @vvdd[dc] - 0.45 + 1e-6

* each pin swept alone while the others sit at 0.9 V; in the sink sweep the last point is 0.9 V
foreach load vtester vload_b vload_c vload_d
  dc $load 0.45 0.9 0.01
  let current = -i($load)
  wrdata compliance_{$load}.dat current
  let error = vecmax(abs(current/current[length(current)-1] - 1))
  if error gt error_sink
    let error_sink = error
  end
end

* sourcing, the first point is 0.9 V
foreach out 0 1 2 3
  alter vsink{$out}_set dc = 0
  alter vsource{$out}_set dc = 1
end
foreach load vtester vload_b vload_c vload_d
  dc $load 0.9 $&top $&step
  let current = i($load)
  wrdata source_compliance_{$load}.dat current
  let error = vecmax(abs(current/current[0] - 1))
  if error gt error_source
    let error_source = error
  end
end

let error_pct = 100*error_sink
let source_error_pct = 100*error_source
echo "error_pct = $&error_pct"
echo "source_error_pct = $&source_error_pct"
.endc
.end
