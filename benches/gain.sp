gain: stage gain from inputs that share the mid code
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* One level a cycle, stepped at 35 ns while the input switches are open: 0 (first cycle, not
* fitted), then -80, -20, +20, +80 and +50 mV differential around 0.8 V.
vinp_src vinp_s 0 pwl(0 0.8 34.95n 0.8 35.05n 0.76 84.95n 0.76 85.05n 0.79 134.95n 0.79 135.05n 0.81
+ 184.95n 0.81 185.05n 0.84 234.95n 0.84 235.05n 0.825)
rinp vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 0.8 34.95n 0.8 35.05n 0.84 84.95n 0.84 85.05n 0.81 134.95n 0.81 135.05n 0.79
+ 184.95n 0.79 185.05n 0.76 234.95n 0.76 235.05n 0.775)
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
save v(ph1e) v(ph2) v(vinp) v(vinn) v(voutp) v(voutn)
tran 10p 300n
linearize v(ph1e) v(ph2) v(vinp) v(vinn) v(voutp) v(voutn)
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(ph1e) v(ph2) v(vinp,vinn) v(voutp,voutn)
.endc
.end
