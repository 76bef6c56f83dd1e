.subckt rodwell_converter vdd vss vbg fb top code0 code1 code2 code3 code4 half pgate iref ibias isense

* ota bias, two degenerated pmos copies into a diode that the tail mirrors
* the copies, the tail and the load diode close a positive loop around pgate. the source resistors
* hold its gain near 0.3 (0.37 at fast). a drop of 90 mv would leave 0.53 at fast.
xbias0 nbias pgate sbias0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ twelve units wide, so 0.13 v of drop still leaves 0.35 ua at typical
xrbias0_1 vdd sbias0_1 vss sky130_fd_pr__res_high_po w=0.69 l=191 $ 360 kohm in four segments
xrbias0_2 sbias0_1 sbias0_2 vss sky130_fd_pr__res_high_po w=0.69 l=191
xrbias0_3 sbias0_2 sbias0_3 vss sky130_fd_pr__res_high_po w=0.69 l=191
xrbias0_4 sbias0_3 sbias0 vss sky130_fd_pr__res_high_po w=0.69 l=191
xbias1 nbias pgate sbias1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xrbias1_1 vdd sbias1_1 vss sky130_fd_pr__res_high_po w=0.69 l=191
xrbias1_2 sbias1_1 sbias1_2 vss sky130_fd_pr__res_high_po w=0.69 l=191
xrbias1_3 sbias1_2 sbias1_3 vss sky130_fd_pr__res_high_po w=0.69 l=191
xrbias1_4 sbias1_3 sbias1 vss sky130_fd_pr__res_high_po w=0.69 l=191
* l=4 for tail output resistance, tail near 0.50 v at slow, -40 c
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ota
* fb sits on the diode side of the load, so a rising top raises pgate
* input pair w/l 4 in weak inversion for gm and a low tail
xinfb mirror fb tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinbg pgate vbg tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloado pgate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pass device, five units
* w*l of 2000 holds the copy ratio's sigma under 0.3% at slow, -40 c, where w=40 l=20 gave 0.35%.
* l=20 is the longest with a model at every corner, and w/l 5 keeps vsg near 0.73 v at slow, -40 c.
* each unit is drawn as two fingers of w=50
xpass0 top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xpass1 top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xpass2 top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xpass3 top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xpass4 top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* reference leg copy, five units
xref0 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xref1 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xref2 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xref3 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xref4 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* mirror gate decoupling
* switching an output's fingers between pin and dump couples about 35 fC into the mirror's gate line, which
* moved the other outputs by 1.5% for 20 ns against 17 pF of gates. four moscaps of 5.7 pF in inversion cut it to
* a fifth. lvt, so each stays inverted with the gate line at 0.5 v at fast, 125 c
xdecap0 vss iref vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap1 vss iref vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap2 vss iref vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap3 vss iref vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode bias and start-up sense copies
xibias ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xisense isense pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* miller compensation
* 6.5 pf and 50 kohm give 61 degrees at fast, 64 at typical and 70 at slow against the copies' 130 pf on pgate
xcomp pgate zero sky130_fd_pr__cap_mim_m3_1 w=57 l=57
xnull zero top vss sky130_fd_pr__res_high_po w=0.69 l=105

* string body
* long pieces keep the head resistance, which has no temperature coefficient in the models, near 1% of the body.
* the length centres the trim range between a slow part with low resistors and a fast part with high ones
xbody0 top body0 vss sky130_fd_pr__res_high_po w=0.69 l=97.15
xbody1 body0 body1 vss sky130_fd_pr__res_high_po w=0.69 l=97.15
xbody2 body1 body2 vss sky130_fd_pr__res_high_po w=0.69 l=97.15
xbody3 body2 seg16 vss sky130_fd_pr__res_high_po w=0.69 l=97.15

* trim segments of one-step units, 4.44 kohm each
* the kit's mos corners also move the poly sheets, so the output spreads -18 to +19% at mid code over
* process and resistor corners together, and 31 steps must span an output ratio of about 1.5
xr16_0 seg16 s16_0 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_1 s16_0 s16_1 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_2 s16_1 s16_2 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_3 s16_2 s16_3 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_4 s16_3 s16_4 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_5 s16_4 s16_5 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_6 s16_5 s16_6 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_7 s16_6 s16_7 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_8 s16_7 s16_8 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_9 s16_8 s16_9 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_10 s16_9 s16_10 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_11 s16_10 s16_11 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_12 s16_11 s16_12 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_13 s16_12 s16_13 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_14 s16_13 s16_14 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr16_15 s16_14 seg8 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_0 seg8 s8_0 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_1 s8_0 s8_1 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_2 s8_1 s8_2 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_3 s8_2 s8_3 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_4 s8_3 s8_4 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_5 s8_4 s8_5 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_6 s8_5 s8_6 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr8_7 s8_6 seg4 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr4_0 seg4 s4_0 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr4_1 s4_0 s4_1 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr4_2 s4_1 s4_2 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr4_3 s4_2 seg2 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr2_0 seg2 s2_0 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr2_1 s2_0 seg1 vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xr1_0 seg1 seghalf vss sky130_fd_pr__res_high_po w=0.69 l=8.311
* half step is two units in parallel
xrh_0 seghalf vss vss sky130_fd_pr__res_high_po w=0.69 l=8.311
xrh_1 seghalf vss vss sky130_fd_pr__res_high_po w=0.69 l=8.311

* segment bypass switches
* w=20 gives 49 ohm (0.02% of the string) with 0.24 v on the source at slow, -40 c, 1.62 v
xsw16 seg16 on4 seg8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw8 seg8 on3 seg4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw4 seg4 on2 seg2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw2 seg2 on1 seg1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw1 seg1 on0 seghalf vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswh seghalf onh vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input inverter pairs, minimum size
* code bits take a third inverter, since a set bit opens its switch
xi0an in0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0ap in0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0bn buf0 in0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0bp buf0 in0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0cn on0 buf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0cp on0 buf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xi1an in1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1ap in1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1bn buf1 in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1bp buf1 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1cn on1 buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1cp on1 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xi2an in2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2ap in2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2bn buf2 in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2bp buf2 in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2cn on2 buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2cp on2 buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xi3an in3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3ap in3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3bn buf3 in3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3bp buf3 in3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3cn on3 buf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3cp on3 buf3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xi4an in4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4ap in4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4bn buf4 in4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4bp buf4 in4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4cn on4 buf4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4cp on4 buf4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xihan inh half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihap inh half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xihbn onh inh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihbp onh inh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends rodwell_converter
