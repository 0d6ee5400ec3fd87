* OTA core in Magic's extracted form: one device a finger, numbered, drain and source either way round
.subckt ota_core inp inn outp outn cmc tailsource foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss
X0 sinkn ncascn outn vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.25
X1 foldp inn tail vss sky130_fd_pr__nfet_01v8 ad=0.4988 pd=3.73 as=0.4988 ps=3.73 w=3.44 l=0.25
X2 tail inp foldn vss sky130_fd_pr__nfet_01v8 ad=0.4988 pd=3.73 as=0.4988 ps=3.73 w=3.44 l=0.25
X3 tailsource vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X4 vss vbn sinkn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X5 foldp pcascp outp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.35
X6 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.75
X7 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X8 outn pcascn foldn vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X9 vdd vbp foldp vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.75
X10 sinkp ncascp outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.25
X11 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X12 vss cmc sinkn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X13 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.75
.ends
