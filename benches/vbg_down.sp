rodwell-bias outputs with vbg held at 0 V, every output sinking, against their values with vbg up
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
setplot const
let vbg_up = @vvbg[dc]
let up = vector(4)
let down = vector(4)
let ratio = 0
let least = 10
let most = 0

foreach out 0 1 2 3
  alter vsink{$out}_set dc = 1
  alter vsource{$out}_set dc = 0
end

* the start-up holds the converter alive while the bandgap is down, so the outputs carry its current
foreach range 0 1
  alter vrange_set dc = $range
  alter vvbg dc = $&vbg_up
  op
  let up[0] = -i(vtester)
  let up[1] = -i(vload_b)
  let up[2] = -i(vload_c)
  let up[3] = -i(vload_d)
  alter vvbg dc = 0
  op
  let down[0] = -i(vtester)
  let down[1] = -i(vload_b)
  let down[2] = -i(vload_c)
  let down[3] = -i(vload_d)
  foreach pin 0 1 2 3
    let ratio = down[$pin]/up[$pin]
    echo "range $range, output $pin: $&ratio of its value"
    if ratio lt least
      let least = ratio
    end
    if ratio gt most
      let most = ratio
    end
  end
end
let vbg_down_least_pct = 100*least
let vbg_down_most_pct = 100*most
echo "vbg_down_least_pct = $&vbg_down_least_pct"
echo "vbg_down_most_pct = $&vbg_down_most_pct"
.endc
.end
