rodwell-bias supply current in the 1 uA range, trim logic idle
.include benches/fixture.inc
.include benches/trim_dc.ctl
.control
alter vrange_set dc = 0

* from a transient, since a dc point can land in a false state
tran 0.2u 100u
meas tran idd avg i(vvdd) from=80u to=100u
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
