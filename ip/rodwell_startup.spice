.subckt rodwell_startup vdd vss pgate isense

* sense mirror
* l=4 keeps the sense node near 0.7 v, well below the copy's drain limit
xsense isense isense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcompare kick isense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak pull-up
* four l=20 devices in series give 0.08 to 0.2 uA, which sets the release point at 8 to 20% of isense
xpull0 kick vss pull0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1 pull0 vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2 pull1 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull3 pull2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pgate pull-down
* small and l=1 so that it leaks under 0.1 nA at fast, 125 c once released
xkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rodwell_startup
