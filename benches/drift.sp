rodwell-bias drift over temperature with the trim code held
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control

* sweeps kept in the run folder for the datasheet
set wr_singlescale
set wr_vecnames

* results kept in the const plot, which every analysis can see
setplot const
let drift = 0
let ia_27 = 0
let ib_27 = 0

foreach range 0 1
  alter vrange_set dc = $range
  dc temp 27 27 1
  let ia_27 = -i(vtester)
  let ib_27 = -i(vload_b)
  dc temp -40 125 5
  let ia_sweep = -i(vtester)
  let ib_sweep = -i(vload_b)
  wrdata drift_range{$range}.dat ia_sweep ib_sweep
  let da = vecmax(abs(ia_sweep/ia_27 - 1))
  let db = vecmax(abs(ib_sweep/ib_27 - 1))
  if da gt drift
    let drift = da
  end
  if db gt drift
    let drift = db
  end
end
let drift_pct = 100*drift
echo "drift_pct = $&drift_pct"
.endc
.end
