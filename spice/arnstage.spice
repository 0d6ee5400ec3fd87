.subckt arnstage vinp vinn voutp voutn vrefp vrefn vcm ibias ph1 ph1e ph2 up1 up2 up3 dn1 dn2 dn3
+ t1 t2 t3 t4 t5 t6 vdd vss

* BIAS AND AMPLIFIER
* sump feeds the inverting input, so the residue is 4 vin - d Vref with no sign flip.
xbias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss bias
xota sumn sump voutp voutn cmc vss vbn vbp vbnc vbpc vsetn vsetp vdd vss ota
xcmfb voutp voutn cmc vcm vbcm track trackb amp ampb vdd vss cmfb

* SWITCHED-CAPACITOR NETWORK
xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn voutp voutn
+ track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b
+ seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vdd vss mdac
xdrivers ph1 ph1e ph2 up1 up2 up3 dn1 dn2 dn3 ph1c ph2c clkc
+ track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b
+ seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vdd vss drivers

* FLASH
xladder vrefp vrefn tap3 tap5 tap7 tap9 tap11 tap13 vss ladder
xcomparator1 vinp vinn tap3 tap13 vcm ph1c ph2c clkc t1 vdd vss comparator
xcomparator2 vinp vinn tap5 tap11 vcm ph1c ph2c clkc t2 vdd vss comparator
xcomparator3 vinp vinn tap7 tap9 vcm ph1c ph2c clkc t3 vdd vss comparator
xcomparator4 vinp vinn tap9 tap7 vcm ph1c ph2c clkc t4 vdd vss comparator
xcomparator5 vinp vinn tap11 tap5 vcm ph1c ph2c clkc t5 vdd vss comparator
xcomparator6 vinp vinn tap13 tap3 vcm ph1c ph2c clkc t6 vdd vss comparator

* WIRE LOADS
* Routing between the blocks; the output share completes the 0.1 pF a side of the load budget.
cwoutp voutp vss 60f
cwoutn voutn vss 60f
cwsump sump vss 5f
cwsumn sumn vss 5f
cwcmc cmc vss 5f
.ends arnstage
