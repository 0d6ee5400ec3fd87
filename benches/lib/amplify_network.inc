* AMPLIFY-PHASE NETWORK
* The DAC at mid code: every bottom plate sits on vcm through its own closed switch, with the
* other switches of its unit open beside it. Their far ends sit on vcm, an AC ground like the
* pins that they reach in the stage.
.subckt amplify_network sump sumn outp outn vcm vcmi vdd vss

* CAPACITORS
xcsp1 sump bottomp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 sump bottomp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 sump bottomp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 sump bottomp4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1 sumn bottomn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 sumn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 sumn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 sumn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* DAC UNITS
xunitp1 bottomp1 vcm vdd vss dac_unit
xunitp2 bottomp2 vcm vdd vss dac_unit
xunitp3 bottomp3 vcm vdd vss dac_unit
xunitp4 bottomp4 vcm vdd vss fixed_unit
xunitn1 bottomn1 vcm vdd vss dac_unit
xunitn2 bottomn2 vcm vdd vss dac_unit
xunitn3 bottomn3 vcm vdd vss dac_unit
xunitn4 bottomn4 vcm vdd vss fixed_unit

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

* OPERATING-POINT SEEDS
* The sampler's gate buffers sit at the rails, which Newton's method does not always find from zero.
.nodeset v(xnext.sample)={vdd} v(xnext.sampleb)=0 v(xnext.clear)=0 v(xnext.clearb)={vdd}
.nodeset v(xnext.holdp)=0.8 v(xnext.holdn)=0.8

* BENCH EQUIPMENT: DC PATH
* Only the differential output feeds back, so the summing nodes sit at vcmi. 1 Mohm puts the
* path's corner near 100 kHz, three decades below the loop's unity-gain frequency, and lets
* ngspice's transient operating point move the summing nodes within its 10 us.
edcp dcp vcmi outp outn 1
edcn dcn vcmi outp outn -1
rdcp dcp sump 1meg
rdcn dcn sumn 1meg
.ends amplify_network

* DAC UNIT AT MID CODE
* The mid switch pair of the MDAC closed, its reference and input switches open.
.subckt dac_unit bottom vcm vdd vss
xmidn bottom vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmidp bottom vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrefp bottom vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrefn bottom vss vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinputn bottom vss vcm vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinputp bottom vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
cwire bottom vss 8f $ bottom-plate parasitic and routing, as in the MDAC
.ends dac_unit

* FIXED UNIT
* The fourth unit has no reference switches and goes to vcm in every amplify phase.
.subckt fixed_unit bottom vcm vdd vss
xmidn bottom vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmidp bottom vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinputn bottom vss vcm vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinputp bottom vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
cwire bottom vss 8f
.ends fixed_unit
