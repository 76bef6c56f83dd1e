.subckt rodwell_cascode vdd vss ibias range sink0 sink1 sink2 sink3 da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
+ dc1 dc2 dc3 dc4 dc5 dd1 dd2 dd3 dd4 dd5 df1 df2 df3 df4 df5 iout_a iout_b iout_c iout_d pref pbias

* range input
xmrg1n rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmrg1p rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrg2n rangeon rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrg2p rangeon rangeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cascode bias
* the diode runs at four times the cascode density and sits on eight unit segments,
* so every unit device keeps 0.12 to 0.15 v across it over corners and temperature.
xmb ibias ibias xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w/l 2.5 against 10 in the cascodes
xrb1 xb xb1 vss sky130_fd_pr__res_high_po w=0.69 l=80 $ mirror segment, tracks the unit drop
xrb2 xb1 xb2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb3 xb2 xb3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb4 xb3 xb4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb5 xb4 xb5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb6 xb5 xb6 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb7 xb6 xb7 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb8 xb7 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xcb1 ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pf in two plates, takes the refill of the output rails
xcb2 ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* feeder cascodes, always on
xmcf1 pref ibias df1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcf2 pref ibias df2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcf3 pref ibias df3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcf4 pref ibias df4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcf5 pbias ibias df5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iout_a: sink input
xmsa1n sinkb_a sink0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsa1p sinkb_a sink0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsa2n sinkon_a sinkb_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsa2p sinkon_a sinkb_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsa3n pinoff_a sinkon_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsa3p pinoff_a sinkon_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, so a gate is pulled off only after its partner is on
xmsa4n dumpoff_a sinkb_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsa4p dumpoff_a sinkb_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_a: own bias rail
* a gate that switches takes its charge from this rail, which refills slowly from ibias,
* so the other outputs see the step only as a slow sag of ibias.
xrva1 ibias vca1 vss sky130_fd_pr__res_high_po w=0.69 l=80 $ four segments, 153 kohm
xrva2 vca1 vca2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrva3 vca2 vca3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrva4 vca3 vcas_a vss sky130_fd_pr__res_high_po w=0.69 l=80
xcva1 vcas_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pf in two plates, 0.55 us with the segments
xcva2 vcas_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ a steered gate then pulls its own rail down by about 25 mv, not 90

* iout_a: gate drivers, finger 1 on the sink line
xmga1p ga_pin1 sinkb_a vcas_a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, since a regular pfet with 1 v across it barely conducts at ss, -40 c; off at vgs +0.6 v
xmga1n ga_pin1 pinoff_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut leakage off the rail
xmga2p ga_dump1 sinkon_a vcas_a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmga2n ga_dump1 dumpoff_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_a: gate drivers, fingers 2 to 5 on the sink line and range
xmga3p vra rangeb vcas_a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmga4p ga_pin sinkb_a vra vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmga4n ga_pin pinoff_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmga5n ga_pin rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmga6p ga_dump sinkon_a vra vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmga6n ga_dump dumpoff_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmga7n ga_dump rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_a: cascode pairs, pin side and dump side
xmpa1 iout_a ga_pin1 da1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l 10 in weak inversion, regular vt leaks little when off
xmqa1 vdd ga_dump1 da1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the pin side, so the unit drain holds its level
xmpa2 iout_a ga_pin da2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqa2 vdd ga_dump da2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa3 iout_a ga_pin da3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqa3 vdd ga_dump da3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa4 iout_a ga_pin da4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqa4 vdd ga_dump da4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa5 iout_a ga_pin da5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqa5 vdd ga_dump da5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iout_b: sink input
xmsb1n sinkb_b sink1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb1p sinkb_b sink1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb2n sinkon_b sinkb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb2p sinkon_b sinkb_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb3n pinoff_b sinkon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb3p pinoff_b sinkon_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb4n dumpoff_b sinkb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb4p dumpoff_b sinkb_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_b: own bias rail
xrvb1 ibias vcb1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvb2 vcb1 vcb2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvb3 vcb2 vcb3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvb4 vcb3 vcas_b vss sky130_fd_pr__res_high_po w=0.69 l=80
xcvb1 vcas_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvb2 vcas_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* iout_b: gate drivers
xmgb1p gb_pin1 sinkb_b vcas_b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgb1n gb_pin1 pinoff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgb2p gb_dump1 sinkon_b vcas_b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgb2n gb_dump1 dumpoff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgb3p vrb rangeb vcas_b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgb4p gb_pin sinkb_b vrb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgb4n gb_pin pinoff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgb5n gb_pin rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgb6p gb_dump sinkon_b vrb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgb6n gb_dump dumpoff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgb7n gb_dump rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_b: cascode pairs
xmpb1 iout_b gb_pin1 db1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb1 vdd gb_dump1 db1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb2 iout_b gb_pin db2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb2 vdd gb_dump db2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb3 iout_b gb_pin db3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb3 vdd gb_dump db3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb4 iout_b gb_pin db4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb4 vdd gb_dump db4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb5 iout_b gb_pin db5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb5 vdd gb_dump db5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iout_c: sink input
xmsc1n sinkb_c sink2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsc1p sinkb_c sink2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsc2n sinkon_c sinkb_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsc2p sinkon_c sinkb_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsc3n pinoff_c sinkon_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsc3p pinoff_c sinkon_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsc4n dumpoff_c sinkb_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsc4p dumpoff_c sinkb_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_c: own bias rail
xrvc1 ibias vcc1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvc2 vcc1 vcc2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvc3 vcc2 vcc3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvc4 vcc3 vcas_c vss sky130_fd_pr__res_high_po w=0.69 l=80
xcvc1 vcas_c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvc2 vcas_c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* iout_c: gate drivers
xmgc1p gc_pin1 sinkb_c vcas_c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgc1n gc_pin1 pinoff_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgc2p gc_dump1 sinkon_c vcas_c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgc2n gc_dump1 dumpoff_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgc3p vrc rangeb vcas_c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgc4p gc_pin sinkb_c vrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgc4n gc_pin pinoff_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgc5n gc_pin rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgc6p gc_dump sinkon_c vrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgc6n gc_dump dumpoff_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgc7n gc_dump rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_c: cascode pairs
xmpc1 iout_c gc_pin1 dc1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqc1 vdd gc_dump1 dc1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc2 iout_c gc_pin dc2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqc2 vdd gc_dump dc2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc3 iout_c gc_pin dc3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqc3 vdd gc_dump dc3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc4 iout_c gc_pin dc4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqc4 vdd gc_dump dc4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc5 iout_c gc_pin dc5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqc5 vdd gc_dump dc5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iout_d: sink input
xmsd1n sinkb_d sink3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd1p sinkb_d sink3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsd2n sinkon_d sinkb_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd2p sinkon_d sinkb_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsd3n pinoff_d sinkon_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd3p pinoff_d sinkon_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd4n dumpoff_d sinkb_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd4p dumpoff_d sinkb_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_d: own bias rail
xrvd1 ibias vcd1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvd2 vcd1 vcd2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvd3 vcd2 vcd3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrvd4 vcd3 vcas_d vss sky130_fd_pr__res_high_po w=0.69 l=80
xcvd1 vcas_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvd2 vcas_d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* iout_d: gate drivers
xmgd1p gd_pin1 sinkb_d vcas_d vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd1n gd_pin1 pinoff_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgd2p gd_dump1 sinkon_d vcas_d vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd2n gd_dump1 dumpoff_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgd3p vrd rangeb vcas_d vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgd4p gd_pin sinkb_d vrd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd4n gd_pin pinoff_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgd5n gd_pin rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgd6p gd_dump sinkon_d vrd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd6n gd_dump dumpoff_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgd7n gd_dump rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iout_d: cascode pairs
xmpd1 iout_d gd_pin1 dd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqd1 vdd gd_dump1 dd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd2 iout_d gd_pin dd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqd2 vdd gd_dump dd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd3 iout_d gd_pin dd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqd3 vdd gd_dump dd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd4 iout_d gd_pin dd4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqd4 vdd gd_dump dd4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd5 iout_d gd_pin dd5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqd5 vdd gd_dump dd5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
