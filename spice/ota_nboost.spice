* NMOS-cascode booster, a PMOS pair folded onto NMOS cascodes with a simple PMOS mirror
.subckt ota_nboost sense ref out vbn vbp vbnc vbpc vdd vss
xtail common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 40 uA, two reference units

* INPUT PAIR
* Most of the current goes to the pair and little to the folded branch, so that the fold sinks and
* the mirror add little to the pair's noise.
xsense foldsense sense common common sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 20 uA near weak inversion, gate at 0.2 V
xref foldref ref common common sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* FOLD
xsinksense foldsense vbn vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 28 uA at the reference density
xsinkref foldref vbn vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1 ad=2.44 as=2.44 pd=17.38 ps=17.38
xcassense out vbnc foldsense vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 8 uA at the density of the vbnc reference
xcasref mirror vbnc foldref vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38

* MIRROR
xloadout out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ short for the mirror pole
xloadin mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58

* COMPENSATION
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ sets the unity gain between the loop's -3 dB and the fold pole
.ends ota_nboost
