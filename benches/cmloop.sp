cmloop: common-mode loop gain in the amplify phase, broken at the CMFB output
.include lib/supplies.inc
.include lib/nextstage.inc
.include ../spice/ota.spice

* PHASES
* Held in the amplify phase: ph2 high, ph1 and ph1e low, DAC at mid code.
vph1_src ph1_s 0 0
rph1 ph1_s ph1 100
vph1e_src ph1e_s 0 0
rph1e ph1e_s ph1e 100
vph2_src ph2_s 0 {vdd}
rph2 ph2_s ph2 100
vselect select_s 0 0
rup1 select_s up1 100
rup2 select_s up2 100
rup3 select_s up3 100
rdn1 select_s dn1 100
rdn2 select_s dn2 100
rdn3 select_s dn3 100

* INPUT
vinp_src vinp_s 0 0.8
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.8
rinn vinn_s vinn 50

* AMPLIFY-PHASE NETWORK
xbias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss bias
xota sumn sump voutp voutn cmcota vss vbn vbp vbnc vbpc vsetn vsetp vdd vss ota
xcmfb voutp voutn cmcfb vcm vbcm track trackb amp ampb vdd vss cmfb
xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn voutp voutn track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vdd vss mdac
xdrivers ph1 ph1e ph2 up1 up2 up3 dn1 dn2 dn3 ph1c ph2c clkc track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vdd vss drivers
xnext voutp voutn ph1 ph2 vcm vdd vss nextstage
cph1c ph1c 0 20f
cph2c ph2c 0 20f
cclkc clkc 0 20f

* OPERATING POINT
* Bench only. The summing nodes and cmc hold charge, not a DC level, so 1 kH inductors
* give them their settled levels for the operating point and open above a few kHz.
* The cmc level follows the refreshed CMFB, which holds vcm - vbcm across the sense capacitors.
lsump sump vcmi 1k
lsumn sumn vcmi 1k
bcmc cmcdc 0 v = 0.5*(v(voutp)+v(voutn)) - v(vcm) + v(vbcm)
lcmc cmcdc cmcfb 1k

* Newton from zero fails at ss_cold, and the stepping that follows can land on a state with both
* outputs near vss and cmc above vdd. Starting the outputs on vcm leads it to the working point.
.nodeset v(voutp)=0.8 v(voutn)=0.8

* INJECTION
* Bench only. Voltage and current injection at the break, combined as Middlebrook's double injection.
vinject cmcota cmcfb dc 0 ac 1
iinject 0 cmcota dc 0 ac 0

.control
set num_threads=1
ac dec 40 100k 10g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100k 10g
let tv = -ac1.v(cmcfb)/ac1.v(cmcota)
let ti = ac2.i(vinject)/(1 - ac2.i(vinject))
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let low_db = gain_db[0]
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&low_db"
.endc
.end
