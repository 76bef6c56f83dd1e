rodwell comparator input offset by binary search
.param vdiff=0

.option reltol=1e-4

vsupply vdd 0 {vdd}
xdut vdd 0 inp inn clk en out rodwell_comparator

* trim pin, 200 kohm and 10 pF
vpin pinlevel 0 {vtrim_ref-vdiff}
rpin pinlevel inn 200k
cpin inn 0 10p

* reference level from the tester, loaded like the trim pin
vref reflevel 0 {vtrim_ref}
rref reflevel inp 10k
cref inp 0 10p

* clock and enable from the sequencer
vclk clksource 0 pulse(0 {vdd} 5u 5n 5n 10u 20u)
rclk clksource clk 1k
venable ensource 0 pulse(0 {vdd} 1u 5n 5n 1 2)
renable ensource en 1k

* logic input on the output
xloadn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload out 0 2f

.control
set num_threads=1
save out vdd

* three decisions a step, the last one read
let low = -25.6e-3
let high = 25.6e-3
let vmid = 0
let decision = 0
let step = 0
while step lt 10
  let vmid = (low + high) / 2
  alterparam vdiff = $&vmid
  reset
  tran 100n 50u
  let decision = out[length(out) - 1] - vdd[length(vdd) - 1] / 2
  if decision gt 0
    let high = vmid
  else
    let low = vmid
  end
  setplot const
  destroy all
  let step = step + 1
end

let offset_mv = 500 * (low + high)
print offset_mv
.endc
.end
