rodwell-bias off leakage of every output, pin at 0.45 V and at vdd - 0.45 V
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
setplot const
let leak = 0
let carried = 1
let low_pin = 0.45
let high_pin = @vvdd[dc] - 0.45

* an output that is on must carry its current here, or an off reading of zero means nothing
alter vrange_set dc = 0
op
foreach load vtester vload_b vload_c vload_d
  let current = -i($load)
  if current lt 0.5e-6
    echo "error: $load carries $&current A with its output sinking"
    let carried = 0
  end
end

* every output off, both ranges, every pin at each level
foreach out 0 1 2 3
  alter vsink{$out}_set dc = 0
  alter vsource{$out}_set dc = 0
end
foreach range 0 1
  alter vrange_set dc = $range
  foreach level $&low_pin $&high_pin
    foreach load vtester vload_b vload_c vload_d
      alter $load dc = $level
    end
    op
    foreach load vtester vload_b vload_c vload_d
      let current = abs(i($load))
      if current gt leak
        let leak = current
      end
    end
  end
end

let off_leak_na = 1e9*leak
if carried
  echo "off_leak_na = $&off_leak_na"
end
.endc
.end
