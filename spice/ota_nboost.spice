* NMOS-cascode booster, a PMOS pair folded onto NMOS cascodes with a simple PMOS mirror
.subckt ota_nboost sense ref out vbn vbp vbnc vbpc vdd vss
xtail common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, one reference unit

* INPUT PAIR
xsense foldsense sense common common sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA near weak inversion, gate at 0.23 V
xref foldref ref common common sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLD
xsinksense foldsense vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 uA, one reference unit
xsinkref foldref vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcassense out vbnc foldsense vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 10 uA at the density of the vbnc reference
xcasref mirror vbnc foldref vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* MIRROR
xloadout out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.35 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ short for the mirror pole
xloadin mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.35 ad=0.61 as=0.61 pd=4.78 ps=4.78

* WIRE LOADS
cwout out vss 5f
.ends ota_nboost
