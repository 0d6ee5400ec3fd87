ARNSTAGE OTA DC gain over the differential output range
.include lib/supplies.inc
.include ../spice/ota.spice
.include lib/ota_seeds.inc

* BIAS AND OTA
xbias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss bias
xota inp inn outp outn cmc vss vbn vbp vbnc vbpc vsetn vsetp vdd vss ota

* NEXT-STAGE LOAD
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF sampling capacitor
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* BENCH EQUIPMENT: DIFFERENTIAL SERVO
* The servo drives the input from the output error with no integrator, so that every
* operating-point method sees the loop closed. A stiffer servo defeats Newton's method at
* ss_cold_low. The gain is read between the OTA's own pins, which the closed loop leaves exact.
vtarget target 0 dc 0
eoutdiff outdiff 0 outp outn 1
eservo servo 0 target outdiff 1
vstimulus drive servo dc 0 ac 1
einp inp_s vcmi drive 0 0.5
einn inn_s vcmi drive 0 -0.5
rinp inp_s inp 50
rinn inn_s inn 50

* BENCH EQUIPMENT: COMMON-MODE SERVO
bcm cmc 0 v = v(vbcm) + 10*((v(outp) + v(outn))/2 - v(vcm))

.nodeset v(outp)=0.8 v(outn)=0.8 v(inp)={seedvcmi} v(inn)={seedvcmi}

.control
set num_threads=1

* SEEDS
* Newton's method from zero fails at ss_cold_low, where the fallbacks do not finish at reltol
* 1e-4. One operating point at reltol 1e-3 seeds every later one, and the reset restores the
* deck's own options.
option reltol=1e-3
op
.include lib/ota_seeds.ctl
reset

* GAIN AT EACH OUTPUT LEVEL
* Each plot is destroyed once read, so that a point whose analysis fails leaves its line
* without a value and cannot repeat the one before.
echo "target gain_db" > gain_points.txt
foreach target -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  alter vtarget dc = $target
  ac lin 1 10 10
  let gain = db(mag(v(outp) - v(outn))/mag(v(inp) - v(inn)))
  echo "$target $&gain" >> gain_points.txt
  destroy $curplot
end

* DEVICE TABLES AT -0.6, 0 AND +0.6 V OUT
echo "target held_v" > held.txt
foreach target -0.6 0 0.6
  alter vtarget dc = $target
  op
  let held = v(outp) - v(outn)
  echo "$target $&held" >> held.txt
  if $target < 0
    show m : vds vdsat > margins_low.txt
  end
  if $target = 0
    show m : vds vdsat > margins_mid.txt
  end
  if $target > 0
    show m : vds vdsat > margins_high.txt
  end
  destroy $curplot
end
.endc
.end
