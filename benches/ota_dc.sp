ARNSTAGE OTA DC gain over the differential output range
.include lib/supplies.inc
.include ../spice/ota.spice

* BIAS AND OTA
xbias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss bias
xota inp inn outp outn cmc vss vbn vbp vbnc vbpc vsetn vsetp vdd vss ota

* NEXT-STAGE LOAD
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF sampling capacitor
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* BENCH EQUIPMENT: DIFFERENTIAL SERVO
* The servo holds the differential output at the target through a 1e9 s low-pass,
* so it sets the operating point and is open at the 10 Hz measurement frequency.
vtarget target 0 dc 0
eoutdiff outdiff 0 outp outn 1
eservo servo 0 target outdiff 1
rservo servo slow 1g
cservo slow 0 1
vstimulus drive slow dc 0 ac 1
einp inp_s vcmi drive 0 0.5
einn inn_s vcmi drive 0 -0.5
rinp inp_s inp 50
rinn inn_s inn 50

* BENCH EQUIPMENT: COMMON-MODE SERVO
bcm cmc 0 v = v(vbcm) + 10*((v(outp) + v(outn))/2 - v(vcm))

.control
set num_threads=1
set gain04 = 1000
set gain06 = 1000
set gain08 = 1000

* incremental gain at each output level, least over each range
foreach target -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  alter vtarget dc = $target
  ac lin 1 10 10
  let gain = db(mag(v(outp) - v(outn))/mag(v(inp) - v(inn)))
  let level = abs($target)
  echo "point $target $&gain"
  let least = $gain04
  if level < 0.401 & gain < least
    set gain04 = "$&gain"
  end
  let least = $gain06
  if level < 0.601 & gain < least
    set gain06 = "$&gain"
  end
  let least = $gain08
  if level > 0.799 & gain < least
    set gain08 = "$&gain"
  end
end

* device tables for the headroom of each group, at -0.6, 0 and +0.6 V out
alter vtarget dc = -0.6
op
show m : vds vdsat > margins_low.txt
alter vtarget dc = 0
op
show m : vds vdsat > margins_mid.txt
alter vtarget dc = 0.6
op
show m : vds vdsat > margins_high.txt

echo "gain_0p4_db = $gain04"
echo "gain_0p6_db = $gain06"
echo "gain_0p8_db = $gain08"
.endc
.end
