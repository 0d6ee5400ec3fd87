ARNSTAGE power over 20 clocked cycles
* KLU gave the same figures as the default Sparse solver at tt, in three quarters of the time.
.options klu
* reltol 1e-3 read 3.0555 mW against 3.0549 mW at reltol 1e-4, at tt, in two thirds of the time.
.options reltol=1e-3
* The encoder's XSPICE devices make ngspice cut trtol to 1 for the whole circuit. xtrtol=7 keeps its
* default of 7: it read 3.0811 against 3.0817 mW at trtol 1, at tt, in 72 % of the CPU time.
.options xtrtol=7
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/encoder.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* A full-scale ramp, so that every code and DAC level is used
vinp_src vinp_s 0 pwl(0 0.41 122n 0.41 1072n 1.19)
vinn_src vinn_s 0 pwl(0 1.19 122n 1.19 1072n 0.41)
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
save vdd vrefp_s vrefn_s vcm_s vsupply#branch vrefp_src#branch vrefn_src#branch vcm_src#branch
* A 200 ps step read 3.055 mW against 3.056 mW at 50 ps, at tt.
tran 200p 1.1u 0 200p

* Average over 20 cycles after two warm-up cycles; the supply current includes the bias current.
let supply = -v(vdd) * vsupply#branch
let references = -v(vrefp_s) * vrefp_src#branch - v(vrefn_s) * vrefn_src#branch - v(vcm_s) * vcm_src#branch
meas tran supply_w avg supply from=100n to=1.1u
meas tran references_w avg references from=100n to=1.1u
let total_mw = 1e3 * (supply_w + references_w)
let supply_mw = 1e3 * supply_w
echo "total_mw = $&total_mw"
echo "supply_mw = $&supply_mw"
.endc
.end
