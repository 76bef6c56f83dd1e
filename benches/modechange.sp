rodwell-bias mode change: iout_a turned off, on, to source and back in each range, and the range changed
.include benches/sources.inc
.include benches/pins.inc
.include ip/rodwell_bias.spice

* range and mode lines with their transient sequence; the dc levels serve the trim search
* iout_b sinks, iout_c sources and iout_d sinks throughout
vrange_set range_set 0 dc 0 pwl(0 1 190u 1 190.005u 0 340u 0 340.005u 1)
vsink0_set sink0_set 0 dc 1 pwl(0 1 70u 1 70.005u 0 100u 0 100.005u 1 130u 1 130.005u 0 160u 0 160.005u 1
+ 220u 1 220.005u 0 250u 0 250.005u 1 280u 1 280.005u 0 310u 0 310.005u 1)
vsource0_set source0_set 0 dc 0 pwl(0 0 130u 0 130.005u 1 160u 1 160.005u 0 280u 0 280.005u 1 310u 1 310.005u 0)
vsink1_set sink1_set 0 dc 1 pwl(0 1)
vsource1_set source1_set 0 dc 0 pwl(0 0)
vsink2_set sink2_set 0 dc 1 pwl(0 0)
vsource2_set source2_set 0 dc 0 pwl(0 1)
vsink3_set sink3_set 0 dc 1 pwl(0 1)
vsource3_set source3_set 0 dc 0 pwl(0 0)
brange range_drive 0 v = v(vdd)*v(range_set)
bsink0 sink0_drive 0 v = v(vdd)*v(sink0_set)
bsink1 sink1_drive 0 v = v(vdd)*v(sink1_set)
bsink2 sink2_drive 0 v = v(vdd)*v(sink2_set)
bsink3 sink3_drive 0 v = v(vdd)*v(sink3_set)
bsource0 source0_drive 0 v = v(vdd)*v(source0_set)
bsource1 source1_drive 0 v = v(vdd)*v(source1_set)
bsource2 source2_drive 0 v = v(vdd)*v(source2_set)
bsource3 source3_drive 0 v = v(vdd)*v(source3_set)
rrange range_drive range 1k
rsink0 sink0_drive sink0 1k
rsink1 sink1_drive sink1 1k
rsink2 sink2_drive sink2 1k
rsink3 sink3_drive sink3 1k
rsource0 source0_drive source0 1k
rsource1 source1_drive source1 1k
rsource2 source2_drive source2 1k
rsource3 source3_drive source3 1k
crange range 0 5f
csink0 sink0 0 5f
csource0 source0 0 5f

xdut vdd 0 vbg iout_a iout_b iout_c iout_d range sink0 sink1 sink2 sink3 source0 source1 source2 source3
+ trim_ref code0 code1 code2 code3 code4 half comp_clk comp_en comp_out rodwell_bias

* next stages of the outputs left alone: the diode of a receiving mirror with 1 pF of input and wire on the pin,
* a pmos diode on a sinking output and an nmos diode to vss on a sourcing one; the current is taken in the diode,
* as the next stage copies it. the pmos diodes sit on the next stage's own rail, since the ip's supply pin
* bounces by 80 uV through its 1 ohm when the mode lines switch
vnext next 0 {vdd}
xload_b mirror_b mirror_b next next sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeter_b mirror_b iout_b 0
cpin_b iout_b 0 1p
xload_c mirror_c mirror_c 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeter_c iout_c mirror_c 0
cpin_c iout_c 0 1p
xload_d mirror_d mirror_d next next sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeter_d mirror_d iout_d 0
cpin_d iout_d 0 1p

.include benches/trim_dc.ctl
.control

* the operating point takes the dc levels, so they must match the sequence at time 0
alter vsink2_set dc = 0
alter vsource2_set dc = 1

* the receiving diodes alone load iout_b to iout_d from here on
alter rload_b = 1e12
alter rload_c = 1e12
alter rload_d = 1e12
save i(vtester) i(vmeter_b) i(vmeter_c) i(vmeter_d)
tran 0.05u 370u 0 0.1u

* pin currents, positive while sinking
let current_a = -i(vtester)
let current_b = i(vmeter_b)
let current_c = -i(vmeter_c)
let current_d = i(vmeter_d)
set wr_singlescale
set wr_vecnames
wrdata modechange.dat current_a current_b current_c current_d

* events: the time in us and then the output that changes as its last digit (4: every output, a range change)
let settle = 0
let excursion = 0
let start = 0
let stop = 0
let changed = 0
let out = 0
let scale = 0
let late = 0
let moved = 0
foreach event 700 1000 1300 1600 1904 2200 2500 2800 3100 3404
  let start = 1e-6*floor($event/10)
  let stop = start + 29u
  let changed = $event - 10*floor($event/10)
  let window = (time gt start) * (time le stop)
  let out = 0
  foreach name current_a current_b current_c current_d
    meas tran before find $name at=$&start
    meas tran final find $name at=$&stop
    if changed eq 4 or changed eq out
      let scale = abs(before)
      if abs(final) gt scale
        let scale = abs(final)
      end
      let late = vecmax(window*time*(abs($name - final) gt 0.01*scale)) - start
      if late gt settle
        let settle = late
      end
    else
      let moved = vecmax(window*abs($name - before))/abs(before)
      if moved gt excursion
        let excursion = moved
      end
    end
    let out = out + 1
  end
end

let settle_us = 1e6*settle
let excursion_pct = 100*excursion
echo "settle_us = $&settle_us"
echo "excursion_pct = $&excursion_pct"
.endc
.end
