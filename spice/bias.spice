.subckt bias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss

* NMOS REFERENCE
* The bench current enters a cascoded diode whose lower device sets vbn.
xnrefc ibias vbnc vsetn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same density as the booster cascodes
xnref vsetn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the OTA sinks and tail
rnfilter ibias vbn vss sky130_fd_pr__res_high_po w=1.41 l=42 $ no DC current, keeps pin noise off the sinks

* NMOS CASCODE GATE
* A diode at several times the cascode density puts vsetn, and so every sink's drain, a share of
* the sink's own overdrive above its saturation edge.
xnbcsrc nbcsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, one reference unit
xnbcsrcc vbnc vbpc nbcsrc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ about eight times the cascode density

* START-UP
* vbnc, vbp and vbpc feed each other and also have a state with no current. While vbnc is low,
* startx rises and lifts vbnc; once vbnc is up the sense device holds startx at ground.
xstartload startx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA
xstartsense startx vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartpull vdd startx vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PIN CLAMP
* Until vbnc is up the bench current has no path, so two diodes hold the pin near 1.3 V; in
* operation the pin sits at one Vgs and they carry nothing.
xclampupper ibias ibias clampmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamplower clampmid clampmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS REFERENCE
xpref vsetp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the OTA sources
xprefc vbp vbpc vsetp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.38 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ longer than the OTA cascodes, which moves 23 to 30 mV of Vds from the sources to the cascodes
xprefnc vbp vbnc prefn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds the sink below at vsetn
xprefn prefn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS CASCODE GATE
* The same for vsetp and the sources.
xpbc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 ad=0.39 as=0.39 pd=3.28 ps=3.28 $ about seven times the cascode density
xpbcnc vbpc vbnc pbcn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbcn pbcn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT COMMON MODE
* A replica of one input device at its own current density stands on 0.25 V,
* so the tail keeps that drop over corners.
xcmisrc cmisrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, one reference unit
xcmisrcc vcmi vbpc cmisrc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmirep vcmi vcmi cmitail vss sky130_fd_pr__nfet_01v8 w=3.67 l=0.25 ad=1.064 as=1.064 pd=7.92 ps=7.92 $ 5.45 uA/um as the input pair
rcmi cmitail vss vss sky130_fd_pr__res_high_po w=1.41 l=54.05 $ 12.5 kohm, 0.25 V at 20 uA
xcmidecouple vcmi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF against the summing-node reset

* CMFB REFERENCE
xcmsrc cmsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, one reference unit
xcmsrcc vbcm vbpc cmsrc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmrefc vbcm vbnc cmref vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcmref cmref vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the sinks on cmc
xcmdecouple vbcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against the CMFB refresh charge

.ends bias
