.subckt rodwell_cascode vdd vss ibias range da1 da2 da3 da4 da5 db1 db2 db3 db4 db5 iout_a iout_b

* range input
xmi1n rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmi1p rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n rangeon rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p rangeon rangeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

* gate switch for fingers 2 to 5
xmsn ibias rangeon vsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries gate charge only
xmsp ibias rangeb vsw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd vsw rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut leakage off vcas

* cascodes, output a
xmca1 iout_a ibias da1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l 10 in weak inversion, short l for low off leakage
xmca2 iout_a vsw da2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmca3 iout_a vsw da3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmca4 iout_a vsw da4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmca5 iout_a vsw da5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes, output b
xmcb1 iout_b ibias db1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb2 iout_b vsw db2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb3 iout_b vsw db3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb4 iout_b vsw db4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb5 iout_b vsw db5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
