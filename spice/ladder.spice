.subckt ladder vrefp vrefn tap3 tap5 tap7 tap9 tap11 tap13 vss

* SEGMENTS
* About 1 kohm each (221 ohm heads plus 3.21 um of body at 1.41 um), 50 uA from 0.8 V
xr16 vrefp tap15 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr15 tap15 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr14 tap14 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr13 tap13 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr12 tap12 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr11 tap11 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr10 tap10 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr9 tap9 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr8 tap8 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xr1 tap1 vrefn vss sky130_fd_pr__res_high_po w=1.41 l=3.21

* WIRE LOADS
cw3 tap3 vss 5f
cw5 tap5 vss 5f
cw7 tap7 vss 5f
cw9 tap9 vss 5f
cw11 tap11 vss 5f
cw13 tap13 vss 5f
.ends ladder
