* PMOS-cascode booster, an NMOS pair folded onto PMOS cascodes with a cascoded NMOS mirror
.subckt ota_pboost sense ref out vbn vbp vbnc vbpc vdd vss
xtail common vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 uA, two reference units

* INPUT PAIR
* Most of the current goes to the pair and little to the folded branch, so that the fold sources
* and the mirror add little to the pair's noise.
xsense foldsense sense common vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 20 uA, short for the fold pole
xref foldref ref common vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16

* FOLD
xsrcsense foldsense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.75 nf=2 ad=5.57 as=5.57 pd=39.58 ps=39.58 $ 32 uA at the reference density
xsrcref foldref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.75 nf=2 ad=5.57 as=5.57 pd=39.58 ps=39.58
xcassense out vbpc foldsense vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 uA at the density of the vbpc reference
xcasref mirror vbpc foldref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MIRROR
xmircasout out vbnc mirout vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ output reaches down to 0.35 V
xmircasin mirror vbnc mirin vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
xmirout mirout mirror vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ short, for the mirror pole
xmirin mirin mirror vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78

* COMPENSATION
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ sets the unity gain between the loop's -3 dB and the fold pole
.ends ota_pboost
