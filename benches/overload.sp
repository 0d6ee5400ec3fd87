ARNSTAGE overload recovery: one cycle at each end past full scale between normal cycles, encoder in d_cosim
* The default Sparse solver, not KLU: with KLU the operating point of this deck failed at ss_cold
* (gmin and source stepping both failed, and ngspice fell back to a transient operating point),
* while the Sparse solver finds it at every corner.
.options reltol=1e-3
* A 400 ps step read the recovery within 0.005 mV of a 50 ps step at reltol 1e-4 (0.010 against
* 0.015 mV at tt).
* The encoder's XSPICE devices make ngspice cut trtol to 1 for the whole circuit. xtrtol=7 keeps its
* default of 7: it read the recovery as 0.043 against 0.0094 mV at trtol 1, and the normal residue
* within 0.1 mV, at tt, in 60 % of the CPU time.
.options xtrtol=7
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/encoder.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* 0.24 V differential (code 4, a 0.16 V residue) in every cycle but the fourth (+1.2 V) and the
* seventh (-1.2 V). Each level changes 35 ns into the cycle before it, while ph2 is high.
.param incm=0.8 normal=0.12 over=0.6
vinp_src vinp_s 0 pwl(0 {incm+normal} 135n {incm+normal} 136n {incm+over} 185n {incm+over}
+ 186n {incm+normal} 285n {incm+normal} 286n {incm-over} 335n {incm-over} 336n {incm+normal})
vinn_src vinn_s 0 pwl(0 {incm-normal} 135n {incm-normal} 136n {incm-over} 185n {incm-over}
+ 186n {incm-normal} 285n {incm-normal} 286n {incm+over} 335n {incm+over} 336n {incm-normal})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* STAGE AND NEXT STAGE
xstage vinp vinn voutp voutn vrefp vrefn vcm ibias ph1 ph1e ph2 up1 up2 up3 dn1 dn2 dn3
+ t1 t2 t3 t4 t5 t6 vdd vss arnstage
xnext voutp voutn ph1 ph2 vcm vdd vss nextstage

* OPERATING POINT
* The CMFB's cmc net has no DC path. This resistor puts it on vbcm for the operating point, and its
* 1 ms time constant leaves the run alone.
rcmcdc xstage.cmc xstage.vbcm 1G

.control
set num_threads=1
save ph1e ph2 vinp vinn voutp voutn code2 code1 code0

* Two warm-up cycles are left out of the record.
tran 400p 400n 100n

set wr_singlescale
set wr_vecnames
wrdata overload.dat v(ph1e) v(ph2) v(vinp,vinn) v(voutp,voutn) v(code2) v(code1) v(code0)
.endc
.end
