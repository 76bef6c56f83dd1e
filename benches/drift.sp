rodwell-bias drift over temperature with the trim code held, every output sinking and sourcing
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control

* sweeps kept in the run folder for the datasheet
set wr_singlescale
set wr_vecnames

* results kept in the const plot, which every analysis can see
setplot const
let sinking = 0
let sign = 1
let worst = 0
let spread = 0
let ia_27 = 0
let ib_27 = 0
let ic_27 = 0
let id_27 = 0
let drift_sink = 0
let drift_source = 0

* mode 0 sinks on every output, mode 1 sources; pin currents are taken as positive in both
foreach mode 0 1
  let sinking = 1 - $mode
  let sign = 1 - 2*$mode
  foreach out 0 1 2 3
    alter vsink{$out}_set dc = $&sinking
    alter vsource{$out}_set dc = $mode
  end
  foreach range 0 1
    alter vrange_set dc = $range
    dc temp 27 27 1
    let ia_27 = -sign*i(vtester)
    let ib_27 = -sign*i(vload_b)
    let ic_27 = -sign*i(vload_c)
    let id_27 = -sign*i(vload_d)
    * 16 points with both ends; a top that falls between two of them reads low by its curvature times (5.5 K)^2 at most
    dc temp -40 125 11
    let ia_sweep = -sign*i(vtester)
    let ib_sweep = -sign*i(vload_b)
    let ic_sweep = -sign*i(vload_c)
    let id_sweep = -sign*i(vload_d)
    wrdata drift_mode{$mode}_range{$range}.dat ia_sweep ib_sweep ic_sweep id_sweep

    * the larger of two values is (x + y + |x - y|) / 2
    let worst = 0
    foreach pin a b c d
      let spread = vecmax(abs(i{$pin}_sweep/i{$pin}_27 - 1))
      let worst = (worst + spread + abs(worst - spread))/2
    end
    if $mode eq 0
      if worst gt drift_sink
        let drift_sink = worst
      end
    else
      if worst gt drift_source
        let drift_source = worst
      end
    end
  end
end
let drift_pct = 100*drift_sink
let source_drift_pct = 100*drift_source
echo "drift_pct = $&drift_pct"
echo "source_drift_pct = $&source_drift_pct"
.endc
.end
