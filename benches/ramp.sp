ARNSTAGE ramp over 100 cycles, encoder in d_cosim
* The default Sparse solver, not KLU: with KLU the operating point of this deck failed at ss_cold
* (gmin and source stepping both failed, and ngspice fell back to a transient operating point),
* while the Sparse solver finds it at every corner.
* reltol 1e-3 halves the time points. With a 200 ps step it read the residue error within 0.011 mV
* of a 100 ps step at reltol 1e-4, and a 400 ps step read every cycle's residue within 0.067 mV of
* the 200 ps step, both at tt. An 800 ps step read every cycle's residue within 0.14 mV of the 400 ps
* step at tt and 0.042 mV at ff_hot, with the same codes.
.options reltol=1e-3
* The encoder's XSPICE devices make ngspice cut trtol to 1 for the whole circuit. xtrtol=7 keeps its
* default of 7. Against a 100 ps step at reltol 1e-4 (trtol 1) over the 100 cycles at tt, it read
* every cycle's residue within 0.48 mV and the largest error as 2.006 against 2.036 mV, with the
* same codes; trtol 1 at 800 ps read them within 0.18 mV and 2.014 mV. With the Sparse solver and
* xtrtol 7 the run took 488 CPU-s at tt (2.006 mV) and 510 CPU-s at ss_cold (1.939 against 2.03 mV
* at trtol 1 in the CI run of 74eba97).
.options xtrtol=7
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/encoder.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* -0.78 to +0.78 V differential over the 100 recorded cycles
.param incm=0.8
vinp_src vinp_s 0 pwl(0 {incm-0.39} 122n {incm-0.39} 5072n {incm+0.39})
vinn_src vinn_s 0 pwl(0 {incm+0.39} 122n {incm+0.39} 5072n {incm-0.39})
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
save ph1e ph2 xstage.xdrivers.ph2late vinp vinn voutp voutn xnext.holdp xnext.holdn code2 code1 code0 up1 up2 up3 dn1 dn2 dn3

* Two warm-up cycles are left out of the record.
tran 800p 5.1u 100n

set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(ph1e) v(ph2) v(xstage.xdrivers.ph2late) v(vinp,vinn) v(voutp,voutn) v(xnext.holdp,xnext.holdn) v(code2) v(code1) v(code0)
+ v(up1) v(up2) v(up3) v(dn1) v(dn2) v(dn3)
.endc
.end
