model_stage: residue steps of both signs at mid code and at every other DAC level
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* One level a cycle, stepped at 35 ns while the input switches are open. Cycle 0 (0 V) warms the
* CMFB up and is not fitted. Cycles 1 to 6 sit at mid code: +-25, +-100 and +-200 mV give residues
* of +-0.1, +-0.4 and +-0.8 V, the last of which slews. Cycles 7 to 12 take the DAC to +3, -3, +2,
* -2, +1 and -1 with residues of 0.2 to 0.4 V, so that the DAC step and the gain can be told apart.
vinp_src vinp_s 0 pwl(0 0.8 34.95n 0.8 35.05n 0.8125 84.95n 0.8125 85.05n 0.7875 134.95n 0.7875
+ 135.05n 0.85 184.95n 0.85 185.05n 0.75 234.95n 0.75 235.05n 0.9 284.95n 0.9 285.05n 0.7
+ 334.95n 0.7 335.05n 1.125 384.95n 1.125 385.05n 0.525 434.95n 0.525 435.05n 1.025
+ 484.95n 1.025 485.05n 0.625 534.95n 0.625 535.05n 0.95 584.95n 0.95 585.05n 0.65)
rinp vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 0.8 34.95n 0.8 35.05n 0.7875 84.95n 0.7875 85.05n 0.8125 134.95n 0.8125
+ 135.05n 0.75 184.95n 0.75 185.05n 0.85 234.95n 0.85 235.05n 0.7 284.95n 0.7 285.05n 0.9
+ 334.95n 0.9 335.05n 0.475 384.95n 0.475 385.05n 1.075 434.95n 1.075 435.05n 0.575
+ 484.95n 0.575 485.05n 0.975 534.95n 0.975 535.05n 0.65 584.95n 0.65 585.05n 0.95)
rinn vinn_s vinn 50

* DAC SELECT
* Each cycle's select changes 0.1 ns after clk, as the encoder's registered outputs do, and is
* held until the next clk. Levels +3 .. -3 in cycles 7 to 12.
vup1_src up1_s 0 pwl(0 0 374.1n 0 374.2n {vdd} 424.1n {vdd} 424.2n 0 474.1n 0 474.2n {vdd}
+ 524.1n {vdd} 524.2n 0 574.1n 0 574.2n {vdd} 624.1n {vdd} 624.2n 0)
rup1 up1_s up1 100
vup2_src up2_s 0 pwl(0 0 374.1n 0 374.2n {vdd} 424.1n {vdd} 424.2n 0 474.1n 0 474.2n {vdd}
+ 524.1n {vdd} 524.2n 0)
rup2 up2_s up2 100
vup3_src up3_s 0 pwl(0 0 374.1n 0 374.2n {vdd} 424.1n {vdd} 424.2n 0)
rup3 up3_s up3 100
vdn1_src dn1_s 0 pwl(0 0 424.1n 0 424.2n {vdd} 474.1n {vdd} 474.2n 0 524.1n 0 524.2n {vdd}
+ 574.1n {vdd} 574.2n 0 624.1n 0 624.2n {vdd})
rdn1 dn1_s dn1 100
vdn2_src dn2_s 0 pwl(0 0 424.1n 0 424.2n {vdd} 474.1n {vdd} 474.2n 0 524.1n 0 524.2n {vdd}
+ 574.1n {vdd} 574.2n 0)
rdn2 dn2_s dn2 100
vdn3_src dn3_s 0 pwl(0 0 424.1n 0 424.2n {vdd} 474.1n {vdd} 474.2n 0)
rdn3 dn3_s dn3 100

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
save v(ph1e) v(ph2) v(vinp) v(vinn) v(voutp) v(voutn) v(up1) v(up2) v(up3) v(dn1) v(dn2) v(dn3)
* A 200 ps step read every step within 0.14, 0.014 and 0.05 mV of a 50 ps step at 5, 10 and 20 ns,
* at tt. reltol 1e-3 moved the 20 ns values by 0.43 mV, so the bench keeps 1e-4.
tran 200p 650n
set wr_singlescale
set wr_vecnames
wrdata model_stage.dat v(ph1e) v(ph2) v(vinp,vinn) v(voutp,voutn) v(up1) v(up2) v(up3) v(dn1) v(dn2) v(dn3)
.endc
.end
