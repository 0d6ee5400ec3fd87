.subckt mdac vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b
+ seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vdd vss

* CAPACITORS, POSITIVE SIDE
* Cf stays across the amplifier in every phase. Its charge is set in ph1 by the summing-node
* reset and the output short, so no switch sits in the feedback path.
xcsp1 sump bottomp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF unit, bottom plate on the driven side
xcsp2 sump bottomp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 sump bottomp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 sump bottomp4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* INPUT SWITCHES, POSITIVE SIDE
xinp1 bottomp1 track vinp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 350 ohm worst (0.9 V) at ss_cold, 90 ohm for the four units of a side
xipp1 bottomp1 trackb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ PMOS carries the top of the 0.4 to 1.2 V range
xinp2 bottomp2 track vinp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xipp2 bottomp2 trackb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinp3 bottomp3 track vinp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xipp3 bottomp3 trackb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinp4 bottomp4 track vinp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xipp4 bottomp4 trackb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DAC SWITCHES, POSITIVE SIDE
xrpp1 bottomp1 selup1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 320 ohm at 1.2 V ss_cold, 80 ps on one unit
xrnp1 bottomp1 seldn1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 210 ohm at 0.4 V ss_cold
xmnp1 bottomp1 selmid1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 310 ohm as a pair at 0.8 V ss_cold
xmpp1 bottomp1 selmid1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpp2 bottomp2 selup2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrnp2 bottomp2 seldn2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnp2 bottomp2 selmid2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpp2 bottomp2 selmid2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpp3 bottomp3 selup3b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrnp3 bottomp3 seldn3 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnp3 bottomp3 selmid3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpp3 bottomp3 selmid3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmnp4 bottomp4 amp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpp4 bottomp4 ampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CAPACITORS, NEGATIVE SIDE
xcsn1 sumn bottomn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 sumn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 sumn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 sumn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* INPUT SWITCHES, NEGATIVE SIDE
xinn1 bottomn1 track vinn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xipn1 bottomn1 trackb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn2 bottomn2 track vinn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xipn2 bottomn2 trackb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn3 bottomn3 track vinn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xipn3 bottomn3 trackb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn4 bottomn4 track vinn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xipn4 bottomn4 trackb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DAC SWITCHES, NEGATIVE SIDE
xrpn1 bottomn1 seldn1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrnn1 bottomn1 selup1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnn1 bottomn1 selmid1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpn1 bottomn1 selmid1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpn2 bottomn2 seldn2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrnn2 bottomn2 selup2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnn2 bottomn2 selmid2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpn2 bottomn2 selmid2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpn3 bottomn3 seldn3b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrnn3 bottomn3 selup3 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnn3 bottomn3 selmid3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpn3 bottomn3 selmid3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmnn4 bottomn4 amp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpn4 bottomn4 ampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* SUMMING-NODE RESET
* Released on ph1e falling, which is the sampling instant. Kept near 350 ohm at ss_cold because
* a wider device adds junction to the summing node and charge at release.
xrsp sump resetb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.5 ns on 1.45 pF at ss_cold
xrsn sumn resetb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OUTPUT SHORT
* Closed from ph1 rising until just before ph2 rises, so the amplifier never runs open loop.
xsnp outp short vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 470 ohm at ss_cold, 0.3 ns on the load
xspp outp shortb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsnn outn short vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspn outn shortb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsnd outp short outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspd outp shortb outn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PLATE REPLICA
* A copy of the slowest plate switch, the mid-level pair of a DAC unit with its own copy of the
* gate path, charges one dummy unit from vss to vcm in ph2. The drivers hold the output short
* until it has landed, so that the kick of the opening input switches never reaches a free OTA.
xcreplica vss replica sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ one unit, top plate grounded, a little more load than a live unit
xmnreplica replica selreplica vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xmnp1
xmpreplica replica selreplicab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xmpp1
xmnreplicaload vcm selreplica vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate load of the other side's pair
xmpreplicaload vcm selreplicab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnreplicaclear replica track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the unit in ph1, 0.2 ns
cwreplica replica vss 8f

* OUTPUT LOAD
* Two units across the outputs, turned opposite ways, double as 0.3 pF a side for the differential
* mode. They set the amplify-phase noise bandwidth, which the settling time can spare.
xloadp outp outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xloadn outn outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* WIRE LOADS
* The kit's MIM model has no bottom-plate parasitic, so each bottom plate carries it here with its routing.
cwsump sump vss 15f
cwsumn sumn vss 15f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwbottomp1 bottomp1 vss 8f
cwbottomp2 bottomp2 vss 8f
cwbottomp3 bottomp3 vss 8f
cwbottomp4 bottomp4 vss 8f
cwbottomn1 bottomn1 vss 8f
cwbottomn2 bottomn2 vss 8f
cwbottomn3 bottomn3 vss 8f
cwbottomn4 bottomn4 vss 8f
.ends mdac
