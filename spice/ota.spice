.subckt ota inp inn outp outn cmc tailsource vbn vbp vbnc vbpc vsetn vsetp vdd vss
xcore inp inn outp outn cmc tailsource foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss ota_core

* BOOSTERS
xnboostp sinkp vsetn ncascp vbn vbp vbnc vbpc vdd vss ota_nboost
xnboostn sinkn vsetn ncascn vbn vbp vbnc vbpc vdd vss ota_nboost
xpboostp foldp vsetp pcascp vbn vbp vbnc vbpc vdd vss ota_pboost
xpboostn foldn vsetp pcascn vbn vbp vbnc vbpc vdd vss ota_pboost
.ends ota

* Wide devices are drawn in fingers that share each drain and source strip between
* two gates, and get ad = as = 0.15*W and pd = ps = W.
.subckt ota_core inp inn outp outn cmc tailsource foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss

* INPUT PAIR
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=55.05 l=0.25 nf=15 ad=8.26 as=8.26 pd=55.05 ps=55.05 $ 4.8 mS at 0.3 mA, 15 units of the vcmi replica
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=55.05 l=0.25 nf=15 ad=8.26 as=8.26 pd=55.05 ps=55.05
xtail tail vbn tailsource vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=30 ad=27 as=27 pd=180 ps=180 $ 0.6 mA, 30 reference units

* PMOS SOURCES
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.75 nf=30 ad=54 as=54 pd=360 ps=360 $ 0.6 mA in 30 reference units, L for output resistance
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.75 nf=30 ad=54 as=54 pd=360 ps=360

* PMOS CASCODES
xpcasp outp pcascp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=15 ad=22.5 as=22.5 pd=150 ps=150 $ 2 uA/um, short for the fold pole
xpcasn outn pcascn foldn vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=15 ad=22.5 as=22.5 pd=150 ps=150

* NMOS CASCODES
xncasp outp ncascp sinkp vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=10 ad=7.5 as=7.5 pd=50 ps=50 $ 6 uA/um, 0.1 V saturation
xncasn outn ncascn sinkn vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=10 ad=7.5 as=7.5 pd=50 ps=50

* NMOS SINKS
* Seven of the fifteen sink units follow cmc
xsinkp sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=7.2 as=7.2 pd=48 ps=48 $ 0.16 mA in 8 reference units
xsinkcmp sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=7 ad=6.3 as=6.3 pd=42 ps=42 $ 0.14 mA, enough range for the CMFB
xsinkn sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=7.2 as=7.2 pd=48 ps=48
xsinkcmn sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=7 ad=6.3 as=6.3 pd=42 ps=42

* WIRE LOADS
cwfoldp foldp vss 10f
cwfoldn foldn vss 10f
cwsinkp sinkp vss 5f
cwsinkn sinkn vss 5f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwinp inp vss 5f
cwinn inn vss 5f
.ends ota_core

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
