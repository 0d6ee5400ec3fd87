gain: stage gain from inputs that share the mid code
* KLU gave the same figures as the default Sparse solver at tt, in three quarters of the time.
.options klu
* reltol 1e-3 read the error 0.0011 % below reltol 1e-4 (0.00787 against 0.00899 %) at tt, in
* two thirds of the time.
.options reltol=1e-3
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* One level a cycle, stepped at 35 ns while the input switches are open: 0 (first cycle, not
* fitted), then -200, -100, -20, +20, +100 and +200 mV differential around 0.8 V, so that the
* residue spans the whole +-0.8 V, where the OTA gain is lowest.
vinp_src vinp_s 0 pwl(0 0.800 34.95n 0.800 35.05n 0.700 84.95n 0.700 85.05n 0.750 134.95n 0.750
+ 135.05n 0.790 184.95n 0.790 185.05n 0.810 234.95n 0.810 235.05n 0.850
+ 284.95n 0.850 285.05n 0.900)
rinp vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 0.800 34.95n 0.800 35.05n 0.900 84.95n 0.900 85.05n 0.850 134.95n 0.850
+ 135.05n 0.810 184.95n 0.810 185.05n 0.790 234.95n 0.790 235.05n 0.750
+ 284.95n 0.750 285.05n 0.700)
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
* A 200 ps step read the error 0.0016 % above a 20 ps step (0.0216 against 0.0200 %), at tt.
tran 200p 350n
linearize v(ph1e) v(ph2) v(vinp) v(vinn) v(voutp) v(voutn)
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(ph1e) v(ph2) v(vinp,vinn) v(voutp,voutn)
.endc
.end
