* behavioural stand-ins of the sky130 logic transistors for the bench tests, gate capacitance and leakage only

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
cgate g s 1f
rleak d s 1g
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
cgate g s 1f
rleak d s 1g
.ends sky130_fd_pr__pfet_01v8
