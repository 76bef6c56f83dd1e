rodwell-bias output resistance in the 1 uA range at 0.9 V, every output sinking and sourcing
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
setplot const
let sinking = 0
let rout = 0
alter vrange_set dc = 0
let rout_sink = 1e30
let rout_source = 1e30

* small-signal resistance at 1 Hz from the in-phase current, so the pin capacitance drops out;
* the 1 ohm of each load is taken off
foreach mode 0 1
  let sinking = 1 - $mode
  foreach out 0 1 2 3
    alter vsink{$out}_set dc = $&sinking
    alter vsource{$out}_set dc = $mode
  end
  foreach load vtester vload_b vload_c vload_d
    alter $load acmag = 1
    ac lin 1 1 1
    let rout = 1/abs(real(i($load))) - 1
    alter $load acmag = 0
    if $mode eq 0
      if rout lt rout_sink
        let rout_sink = rout
      end
    else
      if rout lt rout_source
        let rout_source = rout
      end
    end
  end
end

let rout_mohm = rout_sink/1e6
let source_rout_mohm = rout_source/1e6
echo "rout_mohm = $&rout_mohm"
echo "source_rout_mohm = $&source_rout_mohm"
.endc
.end
