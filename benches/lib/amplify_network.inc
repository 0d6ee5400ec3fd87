* AMPLIFY-PHASE NETWORK
* Bottom plates sit on the DAC levels, 25 ohm standing for four DAC switches of 100 ohm.
.subckt amplify_network sump sumn outp outn vcm vcmi vdd vss
xcsp1 sump bottomp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 sump bottomp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 sump bottomp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 sump bottomp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
rdacp bottomp vcm 25
xcsn1 sumn bottomn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 sumn bottomn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 sumn bottomn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 sumn bottomn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
rdacn bottomn vcm 25
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* switch junctions and wiring on the summing nodes, an estimate
cinp sump vss 100f
cinn sumn vss 100f

* output load capacitor, next stage sampling (ph1 low, ph2 high), CMFB sense capacitor, output wiring
xloadp outp outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xloadn outn outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xnext outp outn vss vdd vcm vdd vss nextstage
xcmfbp outp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcmfbn outn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwirep outp vss 100f
cwiren outn vss 100f

* BENCH EQUIPMENT: DC PATH
* Only the differential output feeds back, so the summing nodes sit at vcmi. 1 Mohm puts the
* path's corner near 100 kHz, three decades below the loop's unity-gain frequency, and lets
* ngspice's transient operating point move the summing nodes within its 10 us.
edcp dcp vcmi outp outn 1
edcn dcn vcmi outp outn -1
rdcp dcp sump 1meg
rdcn dcn sumn 1meg
.ends amplify_network
