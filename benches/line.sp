rodwell-bias line regulation from 1.62 to 1.98 V, every output sinking and sourcing
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
* sweeps kept in the run folder for the datasheet
set wr_singlescale
set wr_vecnames

setplot const
let sinking = 0
let sign = 1
let worst = 0
let spread = 0
let line_sink = 0
let line_source = 0

* mode 0 sinks on every output, mode 1 sources; the sweep point at index 9 is 1.80 V
foreach mode 0 1
  let sinking = 1 - $mode
  let sign = 1 - 2*$mode
  foreach out 0 1 2 3
    alter vsink{$out}_set dc = $&sinking
    alter vsource{$out}_set dc = $mode
  end
  foreach range 0 1
    alter vrange_set dc = $range
    dc vvdd 1.62 1.98 0.02
    let ia = -sign*i(vtester)
    let ib = -sign*i(vload_b)
    let ic = -sign*i(vload_c)
    let id = -sign*i(vload_d)
    wrdata line_mode{$mode}_range{$range}.dat ia ib ic id

    * the larger of two values is (x + y + |x - y|) / 2
    let worst = 0
    foreach pin a b c d
      let spread = (vecmax(i{$pin}) - vecmin(i{$pin}))/i{$pin}[9]
      let worst = (worst + spread + abs(worst - spread))/2
    end
    if $mode eq 0
      if worst gt line_sink
        let line_sink = worst
      end
    else
      if worst gt line_source
        let line_source = worst
      end
    end
  end
end
let line_pct = 100*line_sink
let source_line_pct = 100*line_source
echo "line_pct = $&line_pct"
echo "source_line_pct = $&source_line_pct"
.endc
.end
