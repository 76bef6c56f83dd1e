rodwell-bias compliance in the 5 uA range from 0.9 V down to 0.45 V
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
* sweeps kept in the run folder for the datasheet
set wr_singlescale
set wr_vecnames

setplot const
let eb = 0
alter vrange_set dc = 1

* the last sweep point is 0.9 V
dc vload_b 0.45 0.9 0.01
let ib = -i(vload_b)
wrdata compliance_b.dat ib
let eb = vecmax(abs(ib/ib[length(ib)-1] - 1))
dc vtester 0.45 0.9 0.01
let ia = -i(vtester)
wrdata compliance_a.dat ia
let ea = vecmax(abs(ia/ia[length(ia)-1] - 1))

let worst = ea
if eb gt worst
  let worst = eb
end
let error_pct = 100*worst
echo "error_pct = $&error_pct"
.endc
.end
