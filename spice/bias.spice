.subckt bias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss

* NMOS REFERENCE
* One branch on the bench current sets vbn, vbnc and vsetn. Every other branch hangs from vbn,
* which leaves the bias no zero-current state.
rnref ibias vbn vss sky130_fd_pr__res_high_po w=1 l=38 $ 12.5 kohm, 0.25 V at 20 uA
rnfilter ibias vbnc vss sky130_fd_pr__res_high_po w=1 l=30 $ no DC current, keeps pin noise off the cascode gates
xnrefc vbn vbnc vsetn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same density as the booster cascodes
xnref vsetn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the OTA sinks and tail

* PMOS REFERENCE
xpref vsetp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the OTA sources
xprefc vbp vbpc vsetp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA/um like the booster cascodes
xprefnc vbp vbnc prefn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds the sink below at vsetn
xprefn prefn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS CASCODE GATE
rpcas vdd pcastop vss sky130_fd_pr__res_high_po w=1 l=34 $ 0.22 V, sized for 0.42 V of top headroom at ss_hot
xpcas vbpc vbpc pcastop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the PMOS cascodes
xpcasnc vbpc vbnc pcasn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn pcasn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT COMMON MODE
* A replica of one input device at its own current density stands on 0.25 V,
* so the tail keeps that drop over corners.
xcmisrc cmisrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, one reference unit
xcmisrcc vcmi vbpc cmisrc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmirep vcmi vcmi cmitail vss sky130_fd_pr__nfet_01v8 w=3.67 l=0.25 ad=1.064 as=1.064 pd=7.92 ps=7.92 $ 5.45 uA/um as the input pair
rcmi cmitail vss vss sky130_fd_pr__res_high_po w=1 l=38 $ same 12.5 kohm as the NMOS reference
xcmidecouple vcmi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF against the summing-node reset

* CMFB REFERENCE
xcmsrc cmsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, one reference unit
xcmsrcc vbcm vbpc cmsrc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmrefc vbcm vbnc cmref vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcmref cmref vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the sinks on cmc
xcmdecouple vbcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against the CMFB refresh charge

.ends bias
