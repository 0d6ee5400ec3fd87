model_stage: residue steps to fit at every DAC level, then held-out steps across the input range
* KLU gave the same figures as the default Sparse solver at tt, in three quarters of the time.
.options klu
.include lib/supplies.inc
.include lib/clocks.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* One level a cycle, stepped at 35 ns while the input switches are open, and the DAC level of the
* table below. Cycle 0 (0 V) warms the CMFB up and is neither fitted nor judged. Cycles 1 to 11 are
* fitted, and cycles 12 to 18 are held out of the fit, so the agreement rows are read on them alone.
* No held-out step mirrors a fitted one.
*
*   cycle  vin (V)  level  residue (V)
*   1      -0.10     0     -0.4
*   2      +0.20     0     +0.8      slews
*   3      +0.65    +3     +0.2
*   4      -0.55    -3     +0.2
*   5      +0.45    +2     +0.2
*   6      -0.35    -2     +0.2
*   7      -0.30    -1     -0.4
*   8      +0.58    +2     +0.72     redundancy region
*   9      -0.58    -2     -0.72     redundancy region
*   10     +0.42    +3     -0.72     redundancy region
*   11     -0.42    -3     +0.72     redundancy region
*   12     +0.78    +3     +0.72     upper end of the ramp
*   13     -0.78    -3     -0.72     lower end of the ramp
*   14     +0.22    +2     -0.72
*   15     -0.38    -1     -0.72
*   16     +0.02    +1     -0.72
*   17     -0.18     0     -0.72
*   18     +0.52    +3     -0.32
vinp_src vinp_s 0 pwl(0 0.8 34.95n 0.8 35.05n 0.75 84.95n 0.75 85.05n 0.9 134.95n 0.9 135.05n 1.125
+ 184.95n 1.125 185.05n 0.525 234.95n 0.525 235.05n 1.025 284.95n 1.025 285.05n 0.625 334.95n 0.625
+ 335.05n 0.65 384.95n 0.65 385.05n 1.09 434.95n 1.09 435.05n 0.51 484.95n 0.51 485.05n 1.01
+ 534.95n 1.01 535.05n 0.59 584.95n 0.59 585.05n 1.19 634.95n 1.19 635.05n 0.41 684.95n 0.41
+ 685.05n 0.91 734.95n 0.91 735.05n 0.61 784.95n 0.61 785.05n 0.81 834.95n 0.81 835.05n 0.71
+ 884.95n 0.71 885.05n 1.06)
rinp vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 0.8 34.95n 0.8 35.05n 0.85 84.95n 0.85 85.05n 0.7 134.95n 0.7 135.05n 0.475
+ 184.95n 0.475 185.05n 1.075 234.95n 1.075 235.05n 0.575 284.95n 0.575 285.05n 0.975 334.95n 0.975
+ 335.05n 0.95 384.95n 0.95 385.05n 0.51 434.95n 0.51 435.05n 1.09 484.95n 1.09 485.05n 0.59
+ 534.95n 0.59 535.05n 1.01 584.95n 1.01 585.05n 0.41 634.95n 0.41 635.05n 1.19 684.95n 1.19
+ 685.05n 0.69 734.95n 0.69 735.05n 0.99 784.95n 0.99 785.05n 0.79 834.95n 0.79 835.05n 0.89
+ 884.95n 0.89 885.05n 0.54)
rinn vinn_s vinn 50

* DAC SELECT
* Each cycle's select changes 0.1 ns after clk, as the encoder's registered outputs do, and is
* held until the next clk.
vup1_src up1_s 0 pwl(0 0 174.1n 0 174.2n {vdd} 224.1n {vdd} 224.2n 0 274.1n 0 274.2n {vdd}
+ 324.1n {vdd} 324.2n 0 424.1n 0 424.2n {vdd} 474.1n {vdd} 474.2n 0 524.1n 0 524.2n {vdd}
+ 574.1n {vdd} 574.2n 0 624.1n 0 624.2n {vdd} 674.1n {vdd} 674.2n 0 724.1n 0 724.2n {vdd}
+ 774.1n {vdd} 774.2n 0 824.1n 0 824.2n {vdd} 874.1n {vdd} 874.2n 0 924.1n 0 924.2n {vdd})
rup1 up1_s up1 100
vup2_src up2_s 0 pwl(0 0 174.1n 0 174.2n {vdd} 224.1n {vdd} 224.2n 0 274.1n 0 274.2n {vdd}
+ 324.1n {vdd} 324.2n 0 424.1n 0 424.2n {vdd} 474.1n {vdd} 474.2n 0 524.1n 0 524.2n {vdd}
+ 574.1n {vdd} 574.2n 0 624.1n 0 624.2n {vdd} 674.1n {vdd} 674.2n 0 724.1n 0 724.2n {vdd}
+ 774.1n {vdd} 774.2n 0 924.1n 0 924.2n {vdd})
rup2 up2_s up2 100
vup3_src up3_s 0 pwl(0 0 174.1n 0 174.2n {vdd} 224.1n {vdd} 224.2n 0 524.1n 0 524.2n {vdd}
+ 574.1n {vdd} 574.2n 0 624.1n 0 624.2n {vdd} 674.1n {vdd} 674.2n 0 924.1n 0 924.2n {vdd})
rup3 up3_s up3 100
vdn1_src dn1_s 0 pwl(0 0 224.1n 0 224.2n {vdd} 274.1n {vdd} 274.2n 0 324.1n 0 324.2n {vdd}
+ 424.1n {vdd} 424.2n 0 474.1n 0 474.2n {vdd} 524.1n {vdd} 524.2n 0 574.1n 0 574.2n {vdd}
+ 624.1n {vdd} 624.2n 0 674.1n 0 674.2n {vdd} 724.1n {vdd} 724.2n 0 774.1n 0 774.2n {vdd}
+ 824.1n {vdd} 824.2n 0)
rdn1 dn1_s dn1 100
vdn2_src dn2_s 0 pwl(0 0 224.1n 0 224.2n {vdd} 274.1n {vdd} 274.2n 0 324.1n 0 324.2n {vdd}
+ 374.1n {vdd} 374.2n 0 474.1n 0 474.2n {vdd} 524.1n {vdd} 524.2n 0 574.1n 0 574.2n {vdd}
+ 624.1n {vdd} 624.2n 0 674.1n 0 674.2n {vdd} 724.1n {vdd} 724.2n 0)
rdn2 dn2_s dn2 100
vdn3_src dn3_s 0 pwl(0 0 224.1n 0 224.2n {vdd} 274.1n {vdd} 274.2n 0 574.1n 0 574.2n {vdd}
+ 624.1n {vdd} 624.2n 0 674.1n 0 674.2n {vdd} 724.1n {vdd} 724.2n 0)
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
* The summing nodes give the model its kick, the plates' landing and the feedback factor.
save v(ph1e) v(ph2) v(vinp) v(vinn) v(voutp) v(voutn) v(xstage.sump) v(xstage.sumn) v(up1) v(up2) v(up3) v(dn1) v(dn2) v(dn3)
* At tt a 50 ps step gave held-out agreements of 0.237, 12.64 and 2.619 mV at 20, 5 and 10 ns, against
* 0.267, 12.75 and 2.634 mV at 200 ps, with the fit rerun on each. reltol 1e-3 moved the 20 ns values
* by 0.43 mV in the check before the phase order change, so the bench keeps 1e-4.
tran 200p 950n
set wr_singlescale
set wr_vecnames
wrdata model_stage.dat v(ph1e) v(ph2) v(vinp,vinn) v(voutp,voutn) v(xstage.sump,xstage.sumn) v(up1) v(up2) v(up3) v(dn1) v(dn2) v(dn3)
.endc
.end
