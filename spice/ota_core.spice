.subckt ota_core inp inn outp outn cmc tailsource foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss
* Wide devices are drawn in fingers that share each drain and source strip between
* two gates, and get ad = as = 0.15*W and pd = ps = W.

* INPUT PAIR
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=55.04 l=0.25 nf=16 ad=8.256 as=8.256 pd=55.04 ps=55.04 $ 4.8 mS at 0.3 mA, 15 units of the vcmi replica
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=55.04 l=0.25 nf=16 ad=8.256 as=8.256 pd=55.04 ps=55.04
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
.ends ota_core
