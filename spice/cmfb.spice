.subckt cmfb outp outn cmc vcm vbcm ph1 ph1b ph2 ph2b vdd vss

* SENSE
xsensep cmc outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, half of the 0.1 pF a side
xsensen cmc outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* REFRESH, POSITIVE SIDE
xrefreshp topp bottomp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xchargep1n bottomp ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 kohm worst at ss_cold, 0.7 ns on 53 fF
xchargep1p bottomp ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchargep2n topp ph1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchargep2p topp ph1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharep1n bottomp ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharep1p bottomp ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharep2n topp ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharep2p topp ph2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFRESH, NEGATIVE SIDE
xrefreshn topn bottomn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xchargen1n bottomn ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchargen1p bottomn ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchargen2n topn ph1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchargen2p topn ph1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharen1n bottomn ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharen1p bottomn ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharen2n topn ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharen2p topn ph2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cwcmc cmc vss 5f
.ends cmfb
