* trim by a dc search at 27 C and 1.8 V, as the on-chip search does it
.control
set num_threads=1
setplot const
let supply_corner = @vvdd[dc]
alter vvdd dc = 1.8
alter vrange_set dc = 1
alter vhalf_set dc = 1

* trim mode: iout_a sinks, the other outputs are off
alter vsink0_set dc = 1
foreach out 1 2 3
  alter vsink{$out}_set dc = 0
  alter vsource{$out}_set dc = 0
end
alter vsource0_set dc = 0

* string bits from the msb, kept while the pin is below trim_ref
let trim_code = 0
foreach bit 4 3 2 1 0
  alter vcode{$bit}_set dc = 1
  dc temp 27 27 1
  if v(iout_a) lt v(trim_ref)
    let trim_code = trim_code + 2^$bit
  else
    alter vcode{$bit}_set dc = 0
  end
end
echo "code = $&trim_code"

* normal mode: half step in, every output sinking into 0.9 V, corner supply back
alter vhalf_set dc = 0
foreach out 1 2 3
  alter vsink{$out}_set dc = 1
end
alter rtester = 1
alter vtester dc = 0.9
alter vvdd dc = $&supply_corner
.endc
