ARNSTAGE fast full-scale input, encoder in d_cosim
* KLU gave the same figures as the default Sparse solver at tt, in three quarters of the time.
.options klu
* A 200 ps step at reltol 1e-3 read the residue error within 0.015 mV of a 100 ps step at 1e-4,
* at tt.
.options reltol=1e-3
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/encoder.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* Full scale at 9.5 MHz (19/40 of the clock), up to 46 mV/ns, so 20 cycles visit 20 phases
vinp_src vinp_s 0 sin(0.8 0.39 9.5meg 0 0 0)
vinn_src vinn_s 0 sin(0.8 -0.39 9.5meg 0 0 0)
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
tran 200p 1.1u 100n

set wr_singlescale
set wr_vecnames
wrdata sine.dat v(ph1e) v(ph2) v(xstage.xdrivers.ph2late) v(vinp,vinn) v(voutp,voutn) v(xnext.holdp,xnext.holdn) v(code2) v(code1) v(code0)
+ v(up1) v(up2) v(up3) v(dn1) v(dn2) v(dn3)
.endc
.end
