settle: 0.8 V residue step from the ph1 reset, long amplify phase
* KLU gave the same figures as the default Sparse solver at tt, in three quarters of the time.
.options klu
.include lib/supplies.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* PHASES
* Two standard cycles, then a third whose ph2 stays high to the end of the run, so the record
* ends on the final value. 100 ps edges through 100 ohm, as in the standard clocks.
vph1_src ph1_s 0 pwl(0 {vdd} 22.45n {vdd} 22.55n 0 49.95n 0 50.05n {vdd} 72.45n {vdd} 72.55n 0
+ 99.95n 0 100.05n {vdd} 122.45n {vdd} 122.55n 0)
rph1 ph1_s ph1 100
vph1e_src ph1e_s 0 pwl(0 {vdd} 21.95n {vdd} 22.05n 0 49.95n 0 50.05n {vdd} 71.95n {vdd} 72.05n 0
+ 99.95n 0 100.05n {vdd} 121.95n {vdd} 122.05n 0)
rph1e ph1e_s ph1e 100
vph2_src ph2_s 0 pwl(0 0 25.45n 0 25.55n {vdd} 45.45n {vdd} 45.55n 0 75.45n 0 75.55n {vdd}
+ 95.45n {vdd} 95.55n 0 125.45n 0 125.55n {vdd})
rph2 ph2_s ph2 100

* INPUT
* +0.2 V differential with the DAC at mid code gives a 0.8 V residue.
vinp_src vinp_s 0 0.9
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.7
rinn vinn_s vinn 50

* DAC SELECT
vselect select_s 0 0
rup1 select_s up1 100
rup2 select_s up2 100
rup3 select_s up3 100
rdn1 select_s dn1 100
rdn2 select_s dn2 100
rdn3 select_s dn3 100

* STAGE
xstage vinp vinn voutp voutn vrefp vrefn vcm ibias ph1 ph1e ph2 up1 up2 up3 dn1 dn2 dn3
+ t1 t2 t3 t4 t5 t6 vdd vss arnstage

* OPERATING POINT
* Bench only. The CMFB's cmc net has no DC path, so this resistor puts it on vbcm for the
* operating point, which is where the SC CMFB sits once refreshed. Its 1 ms time constant
* leaves the run alone.
rcmcdc xstage.cmc xstage.vbcm 1G

* LOADS
xnext voutp voutn ph1 ph2 vcm vdd vss nextstage
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f
ct4 t4 0 5f
ct5 t5 0 5f
ct6 t6 0 5f

.control
set num_threads=1
save v(ph2) v(voutp) v(voutn) v(vcm) v(xstage.short) v(xstage.shortb) v(xstage.sump) v(xstage.sumn)
+ v(xstage.xmdac.bottomp1) v(xstage.xmdac.bottomp2) v(xstage.xmdac.bottomp3) v(xstage.xmdac.bottomp4)
+ v(xstage.xmdac.bottomn1) v(xstage.xmdac.bottomn2) v(xstage.xmdac.bottomn3) v(xstage.xmdac.bottomn4)
* A 200 ps step read within 0.001 mV of a 10 ps step at 20 ns, at tt, ss_hot and ff_hot.
tran 200p 300n
set wr_singlescale
set wr_vecnames

* The gate edges and plate landings are read on the simulator's own time points, which crowd
* round each edge, and the settling on the even grid.
wrdata settle_edges.dat v(ph2) v(vcm) v(xstage.short) v(xstage.shortb) v(xstage.sump) v(xstage.sumn)
+ v(xstage.xmdac.bottomp1) v(xstage.xmdac.bottomp2) v(xstage.xmdac.bottomp3) v(xstage.xmdac.bottomp4)
+ v(xstage.xmdac.bottomn1) v(xstage.xmdac.bottomn2) v(xstage.xmdac.bottomn3) v(xstage.xmdac.bottomn4)
linearize v(ph2) v(voutp) v(voutn)
wrdata settle.dat v(ph2) v(voutp,voutn)
.endc
.end
