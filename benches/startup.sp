startup: supply ramp with clocks running, output common mode and tail current
* KLU gave the same figures as the default Sparse solver at tt, in three quarters of the time.
.options klu
* reltol 1e-3 gave the start-up time within one cycle and the final CM error within 1.6 mV of
* reltol 1e-4 at tt, -40 and 85 C, in half the time.
.options reltol=1e-3
.include lib/supplies.inc
.include lib/nextstage.inc
.include ../spice/ota.spice

* SUPPLY RAMP
* Bench only. The stage runs from its own 2 us ramp, so supplies.inc keeps feeding only the
* bench current, the references and vcm.
vramp vddramp 0 pwl(0 0 2u {vdd})

* PHASES
* Standard timing, with each clock's high level following the ramp.
vph1_unit ph1_u 0 pulse(0 1 -50p 100p 100p 22.4n 50n)
bph1 ph1_s 0 v = v(vddramp)*v(ph1_u)
rph1 ph1_s ph1 100
vph1e_unit ph1e_u 0 pulse(0 1 -50p 100p 100p 21.9n 50n)
bph1e ph1e_s 0 v = v(vddramp)*v(ph1e_u)
rph1e ph1e_s ph1e 100
vph2_unit ph2_u 0 pulse(0 1 25.45n 100p 100p 19.9n 50n)
bph2 ph2_s 0 v = v(vddramp)*v(ph2_u)
rph2 ph2_s ph2 100

* DAC SELECT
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

* STAGE WITHOUT COMPARATORS
xbias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vddramp vss bias
xota sumn sump voutp voutn cmc tailsource vbn vbp vbnc vbpc vsetn vsetp vddramp vss ota
vtail tailsource vss 0
xcmfb voutp voutn cmc vcm vbcm track trackb amp ampb vddramp vss cmfb
xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn voutp voutn track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vddramp vss mdac
xdrivers ph1 ph1e ph2 up1 up2 up3 dn1 dn2 dn3 ph1c ph2c clkc track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vddramp vss drivers

* LOADS
xnext voutp voutn ph1 ph2 vcm vddramp vss nextstage
cph1c ph1c 0 20f
cph2c ph2c 0 20f
cclkc clkc 0 20f

.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) i(vtail)
tran 1n 4u
linearize v(voutp) v(voutn) v(vcm) i(vtail)

* Output common mode at the end of each amplify phase (45 ns into the cycle); in ph1 the
* outputs are shorted to vcm, so only the amplify phase shows the CMFB.
let cm_error = abs(0.5*(v(voutp)+v(voutn)) - v(vcm))
let cycles = 80
let last_bad = -1
let k = 0
while k < cycles
  let index = k*50 + 45
  if cm_error[index] > 0.025
    let last_bad = k
  end
  let k = k + 1
end
let settled_at = (last_bad + 1)*50e-9 + 45e-9
let time_us = (settled_at - 2e-6)*1e6
if time_us < 0
  let time_us = 0
end
let final_cm_mv = cm_error[(cycles - 1)*50 + 45]*1e3

* Tail current over the settled part of the last amplify phase, against the 0.6 mA design value
meas tran tail_a avg i(vtail) from=3.98u to=3.995u
let bias_error_pct = abs(tail_a/0.6e-3 - 1)*100
let tail_ua = tail_a*1e6

echo "time_us = $&time_us"
echo "bias_error_pct = $&bias_error_pct"
let settled_us = settled_at*1e6
echo "settled_us = $&settled_us"
echo "cm_error_mv = $&final_cm_mv"
echo "tail_ua = $&tail_ua"
.endc
.end
