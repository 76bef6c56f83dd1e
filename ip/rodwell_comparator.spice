.subckt rodwell_comparator vdd vss inp inn clk en out

* clock and enable buffers
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for balanced edges
xm3 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm4 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for balanced edges
xm5 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm6 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for balanced edges
xm7 enable enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm8 enable enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for balanced edges

* latch clock, held low while disabled
xm9 gateb clkd gate1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack
xm10 gate1 enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack
xm11 gateb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic, matches the pull-down
xm12 gateb enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic, matches the pull-down
xm13 latch gateb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates
xm14 latch gateb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four reset gates

* strongarm core
xm15 tail latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak tail, the pins kick back little before the decision
xm16a drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 30 um2 a side in two fingers for 1.4 mv pair sigma, lvt for 0.55 v inputs at ss
xm16b drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ second finger, drawn on the other diagonal of the quad
xm17a drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 30 um2 a side in two fingers for 1.4 mv pair sigma, lvt for 0.55 v inputs at ss
xm17b drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ second finger, drawn on the other diagonal of the quad
xm18 outn outp drainp vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, offset divided by the pair gain
xm19 outp outn drainn vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, offset divided by the pair gain
xm20 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, acts after the nfet latch
xm21 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, acts after the nfet latch

* reset to vdd
xm22 drainp latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the reset takes nanoseconds of a long low phase
xm23 drainn latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the reset takes nanoseconds of a long low phase
xm24 outn latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the reset takes nanoseconds of a long low phase
xm25 outp latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the reset takes nanoseconds of a long low phase

* decision buffers, equal loads on outp and outn
xm26 winp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm27 winp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for balanced edges
xm28 winn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm29 winn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for balanced edges

* nor latch, cleared while disabled
xm30 hold winn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm31 hold holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm32 hold enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm33 hold1 winn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tripled for the series stack
xm34 hold2 holdb hold1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tripled for the series stack
xm35 hold enb hold2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tripled for the series stack
xm36 holdb winp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm37 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, l=0.3 for low leakage at 125 c
xm38 holdb3 winp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack
xm39 holdb hold holdb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack

* output buffer
xm40 out holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one logic input and its wire
xm41 out holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for balanced edges

.ends rodwell_comparator
