* stand-in mirror for the model bench's reading of resistor pieces: three res_high_po pieces in parallel
* and five res_generic_po in series for R_ref, four res_high_po in series for each unit leg

.subckt rodwell_mirror vss iref ngate da1 da2 da3 da4 da5 db1 db2 db3 db4 db5
xmr1 ngate ngate sref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1
rtie iref ngate sky130_fd_pr__res_generic_m1 w=1 l=1
xrr1 sref rref vss sky130_fd_pr__res_high_po w=0.69 l=50 $ parallel
xrr2 sref rref vss sky130_fd_pr__res_high_po w=0.69 l=50
xrr3 rref sref vss sky130_fd_pr__res_high_po w=0.69 l=50
xrg1 rref g1 sky130_fd_pr__res_generic_po w=1 l=40
xrg2 g1 g2 sky130_fd_pr__res_generic_po w=1 l=40
xrg3 g3 g2 sky130_fd_pr__res_generic_po w=1 l=40
xrg4 g3 g4 sky130_fd_pr__res_generic_po w=1 l=40
xrg5 g4 vss sky130_fd_pr__res_generic_po w=1 l=40
xma1 da1 ngate sa1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1
xra1_1 sa1 sa1_1 vss sky130_fd_pr__res_high_po w=0.69 l=70
xra1_2 sa1_1 sa1_2 vss sky130_fd_pr__res_high_po w=0.69 l=70
xra1_3 sa1_2 sa1_3 vss sky130_fd_pr__res_high_po w=0.69 l=70
xra1_4 sa1_3 vss vss sky130_fd_pr__res_high_po w=0.69 l=70
xra2_1 sa2 vss vss sky130_fd_pr__res_high_po w=0.69 l=300
.ends
