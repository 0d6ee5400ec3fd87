* OTA core in schematic form with a dummy, after a booster leaf that the groups leave out
.subckt ota_nboost sense ref out vbn vbp vbnc vbpc vdd vss
xamp out sense vbnc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends ota_nboost

.subckt ota_core inp inn outp outn cmc tailsource foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss

* INPUT PAIR AND TAIL
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=55.04 l=0.25 nf=16 $ 4.8 mS at 0.3 mA
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=55.04 l=0.25 nf=16
xtail tail vbn tailsource vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=30

* SOURCES AND CASCODES
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.75 nf=30
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.75 nf=30
xpcasp outp pcascp foldp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=150 l=0.35 nf=15
xpcasn outn pcascn foldn vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=15
xncasp outp ncascp sinkp vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=10
xncasn outn ncascn sinkn vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=10

* SINKS
xsinkp sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8
xsinkcmp sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=7
xsinkn sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8
xsinkcmn sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=7
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1
.ends ota_core
