* PMOS-cascode booster, an NMOS pair folded onto PMOS cascodes with a cascoded NMOS mirror
.subckt ota_pboost sense ref out vbn vbp vbnc vbpc vdd vss
xtail common vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 30 uA, so each cascode keeps 25 uA

* INPUT PAIR
xsense foldsense sense common vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short, for the fold pole
xref foldref ref common vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLD
xsrcsense foldsense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 40 uA, two reference units
xsrcref foldref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcassense out vbpc foldsense vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 uA, short for the fold pole
xcasref mirror vbpc foldref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR
xmircasout out vbnc mirout vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output reaches down to 0.35 V
xmircasin mirror vbnc mirin vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirout mirout mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, for the mirror pole
xmirin mirin mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WIRE LOADS
cwout out vss 5f
.ends ota_pboost
