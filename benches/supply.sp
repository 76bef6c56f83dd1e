rodwell-bias supply current excluding output current, trim logic idle, in every mode of the outputs
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
setplot const
let idd_low = 0
let idd_high = 0

* an output draws its dumped fingers from vdd whatever the others do, so the three uniform modes and one
* mixed mode bound every combination: states 0 off, 1 sink, 2 source, one digit an output from a to d
foreach range 0 1
  alter vrange_set dc = $range
  foreach modes 1111 2222 0000 1201
    let states = vector(4)
    let states[0] = floor($modes/1000)
    let states[1] = floor($modes/100) - 10*floor($modes/1000)
    let states[2] = floor($modes/10) - 10*floor($modes/100)
    let states[3] = $modes - 10*floor($modes/10)
    foreach out 0 1 2 3
      let sinking = states[$out] eq 1
      let sourcing = states[$out] eq 2
      alter vsink{$out}_set dc = $&sinking
      alter vsource{$out}_set dc = $&sourcing
    end

    * from a transient, since a dc point can land in a false state; sourced current comes from vdd
    tran 0.2u 60u
    let sourced = (states[0] eq 2)*i(vtester) + (states[1] eq 2)*i(vload_b) + (states[2] eq 2)*i(vload_c) + (states[3] eq 2)*i(vload_d)
    let excluded = -i(vvdd) - sourced
    meas tran idd avg excluded from=40u to=60u
    let idd_now = 1e6*idd
    echo "range $range, modes $modes: $&idd_now uA"
    if $range eq 0
      if idd_now gt idd_low
        let idd_low = idd_now
      end
    else
      if idd_now gt idd_high
        let idd_high = idd_now
      end
    end
  end
end
let idd_ua = idd_low
let idd_5ua_ua = idd_high
echo "idd_ua = $&idd_ua"
echo "idd_5ua_ua = $&idd_5ua_ua"
.endc
.end
