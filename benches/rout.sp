rodwell-bias output resistance in the 1 uA range at 0.9 V
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
setplot const
let rout_b = 0
alter vrange_set dc = 0

* small-signal resistance at 1 Hz from the in-phase current, so the pin capacitance drops out
alter vload_b acmag = 1
ac lin 1 1 1
let rout_b = 1/abs(real(i(vload_b))) - 1
alter vload_b acmag = 0
alter vtester acmag = 1
ac lin 1 1 1
let rout_a = 1/abs(real(i(vtester))) - 1

let rout = rout_a
if rout_b lt rout
  let rout = rout_b
end
let rout_mohm = rout/1e6
echo "rout_mohm = $&rout_mohm"
.endc
.end
