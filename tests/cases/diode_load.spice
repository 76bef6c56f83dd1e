* behavioural stand-ins of the sky130 lvt transistors as diode loads for the bench tests, 1 kohm from drain to source

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1k
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1k
.ends sky130_fd_pr__pfet_01v8_lvt
