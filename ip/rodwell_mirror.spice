.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5

* reference leg, 5 uA in two devices
xmr1 ngate ngate sref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ w/l 20 keeps 2.5 uA in weak inversion, w*l 80 for matching
xmr2 ngate ngate sref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
rtie iref ngate sky130_fd_pr__res_generic_m1 w=1 l=1 $ metal link, iref and ngate are one net

* reference resistor, about 40.3 kohm (9.6 high_po, 30.7 generic_po)
* the generic_po share sets the temperature slope. the high_po part is four unit
* segments in parallel, so it interdigitates with the unit legs.
xrr1 sref rref vss sky130_fd_pr__res_high_po w=0.69 l=80 $ unit segment, 38.2 kohm
xrr2 sref rref vss sky130_fd_pr__res_high_po w=0.69 l=80
xrr3 sref rref vss sky130_fd_pr__res_high_po w=0.69 l=80
xrr4 sref rref vss sky130_fd_pr__res_high_po w=0.69 l=80
xrg1 rref rref1 sky130_fd_pr__res_generic_po w=1 l=75.18 $ 30.7 kohm in eight pieces, length trims i_unit to 1.00 ua
xrg2 rref1 rref2 sky130_fd_pr__res_generic_po w=1 l=75.18
xrg3 rref2 rref3 sky130_fd_pr__res_generic_po w=1 l=75.18
xrg4 rref3 rref4 sky130_fd_pr__res_generic_po w=1 l=75.18
xrg5 rref4 rref5 sky130_fd_pr__res_generic_po w=1 l=75.18
xrg6 rref5 rref6 sky130_fd_pr__res_generic_po w=1 l=75.18
xrg7 rref6 rref7 sky130_fd_pr__res_generic_po w=1 l=75.18
xrg8 rref7 vss sky130_fd_pr__res_generic_po w=1 l=75.18

* unit legs, output a
xma1 da1 ngate sa1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xra1_1 sa1 sa1_1 vss sky130_fd_pr__res_high_po w=0.69 l=80 $ six segments, 229 kohm
xra1_2 sa1_1 sa1_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra1_3 sa1_2 sa1_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra1_4 sa1_3 sa1_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra1_5 sa1_4 sa1_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra1_6 sa1_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xma2 da2 ngate sa2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xra2_1 sa2 sa2_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra2_2 sa2_1 sa2_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra2_3 sa2_2 sa2_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra2_4 sa2_3 sa2_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra2_5 sa2_4 sa2_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra2_6 sa2_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xma3 da3 ngate sa3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xra3_1 sa3 sa3_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra3_2 sa3_1 sa3_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra3_3 sa3_2 sa3_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra3_4 sa3_3 sa3_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra3_5 sa3_4 sa3_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra3_6 sa3_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xma4 da4 ngate sa4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xra4_1 sa4 sa4_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra4_2 sa4_1 sa4_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra4_3 sa4_2 sa4_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra4_4 sa4_3 sa4_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra4_5 sa4_4 sa4_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra4_6 sa4_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xma5 da5 ngate sa5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xra5_1 sa5 sa5_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra5_2 sa5_1 sa5_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra5_3 sa5_2 sa5_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra5_4 sa5_3 sa5_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra5_5 sa5_4 sa5_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xra5_6 sa5_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80

* unit legs, output b
xmb1 db1 ngate sb1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb1_1 sb1 sb1_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb1_2 sb1_1 sb1_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb1_3 sb1_2 sb1_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb1_4 sb1_3 sb1_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb1_5 sb1_4 sb1_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb1_6 sb1_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xmb2 db2 ngate sb2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb2_1 sb2 sb2_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb2_2 sb2_1 sb2_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb2_3 sb2_2 sb2_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb2_4 sb2_3 sb2_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb2_5 sb2_4 sb2_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb2_6 sb2_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xmb3 db3 ngate sb3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb3_1 sb3 sb3_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb3_2 sb3_1 sb3_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb3_3 sb3_2 sb3_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb3_4 sb3_3 sb3_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb3_5 sb3_4 sb3_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb3_6 sb3_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xmb4 db4 ngate sb4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb4_1 sb4 sb4_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb4_2 sb4_1 sb4_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb4_3 sb4_2 sb4_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb4_4 sb4_3 sb4_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb4_5 sb4_4 sb4_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb4_6 sb4_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
xmb5 db5 ngate sb5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb5_1 sb5 sb5_1 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb5_2 sb5_1 sb5_2 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb5_3 sb5_2 sb5_3 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb5_4 sb5_3 sb5_4 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb5_5 sb5_4 sb5_5 vss sky130_fd_pr__res_high_po w=0.69 l=80
xrb5_6 sb5_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=80

.ends
