rodwell-bias line regulation from 1.62 to 1.98 V
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
* sweeps kept in the run folder for the datasheet
set wr_singlescale
set wr_vecnames

setplot const
let line = 0

* the sweep point at index 9 is 1.80 V
foreach range 0 1
  alter vrange_set dc = $range
  dc vvdd 1.62 1.98 0.02
  let ia = -i(vtester)
  let ib = -i(vload_b)
  wrdata line_range{$range}.dat ia ib
  let la = (vecmax(ia) - vecmin(ia))/ia[9]
  let lb = (vecmax(ib) - vecmin(ib))/ib[9]
  if la gt line
    let line = la
  end
  if lb gt line
    let line = lb
  end
end
let line_pct = 100*line
echo "line_pct = $&line_pct"
.endc
.end
