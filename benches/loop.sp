ARNSTAGE amplify-phase loop gain
.include lib/supplies.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include lib/amplify_network.inc


* BIAS
xbias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss bias

* MAIN LOOP
xota sumn sump otaoutp otaoutn cmc vss vbn vbp vbnc vbpc vsetn vsetp vdd vss ota
xnetwork sump sumn outp outn vcm vcmi vdd vss amplify_network
bcm cmc 0 v = v(vbcm) + 10*((v(outp) + v(outn))/2 - v(vcm)) $ bench CM servo

* BENCH EQUIPMENT: LOOP PROBES
vprobep outp otaoutp dc 0 ac 0
vproben outn otaoutn dc 0 ac 0
iprobep 0 otaoutp dc 0 ac 0
iproben 0 otaoutn dc 0 ac 0

* BOOSTER LOOPS
* A second network holds the OTA assembled from its parts as in its own cell,
* so that a booster loop can be opened at its cascode gate.
xcore bsumn bsump boutp boutn bcmc vss foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss ota_core
xnboostp sinkp vsetn nboostout vbn vbp vbnc vbpc vdd vss ota_nboost
xnboostn sinkn vsetn ncascn vbn vbp vbnc vbpc vdd vss ota_nboost
xpboostp foldp vsetp pboostout vbn vbp vbnc vbpc vdd vss ota_pboost
xpboostn foldn vsetp pcascn vbn vbp vbnc vbpc vdd vss ota_pboost
xnetworkb bsump bsumn boutp boutn vcm vcmi vdd vss amplify_network
bcmb bcmc 0 v = v(vbcm) + 10*((v(boutp) + v(boutn))/2 - v(vcm)) $ bench CM servo

* BENCH EQUIPMENT: BOOSTER PROBES
vprobenb ncascp nboostout dc 0 ac 0
iprobenb 0 nboostout dc 0 ac 0
vprobepb pcascp pboostout dc 0 ac 0
iprobepb 0 pboostout dc 0 ac 0

* SECOND POLE
* The core alone, with its cascode gates held at their operating point and its outputs at 0.8 V,
* gives the short-circuit transconductance. Its phase falls by 45 degrees at the fold pole.
xcoregm gminp gminn gmoutp gmoutn vbcm vss gmfoldp gmfoldn gmsinkp gmsinkn gmpcascp gmpcascn gmncascp gmncascn vbn vbp vdd vss ota_core
vgmpcascp gmpcascp 0 1
vgmpcascn gmpcascn 0 1
vgmncascp gmncascp 0 1
vgmncascn gmncascn 0 1
vgmstim gmdrive 0 dc 0 ac 1
egminp gminp vcmi gmdrive 0 0.5
egminn gminn vcmi gmdrive 0 -0.5
vgmoutp gmoutp gmcm 0
vgmoutn gmoutn gmcm 0
vgmcm gmcm 0 0.8

.control
set num_threads=1
op
let gate = v(pcascp)
alter vgmpcascp dc = $&gate
alter vgmpcascn dc = $&gate
let gate = v(ncascp)
alter vgmncascp dc = $&gate
alter vgmncascn dc = $&gate

* Middlebrook double injection gives T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage run (plot ac1)
* and a current run (plot ac2)
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 1k 20g
let tv = -(v(otaoutp) - v(otaoutn))/(v(outp) - v(outn))
let gm = i(vgmoutn) - i(vgmoutp)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1k 20g
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
let load = i(vproben) - i(vprobep)
let ti = (2 - load)/load
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
* The principal phase is read at unity and taken into (-360, 0], because the unwrapped phase
* can pick up a whole turn below unity on the extracted OTA.
let tph = ph(t)*180/pi
meas ac unity_hz when tdb=0 fall=1
meas ac unity_phase find tph when tdb=0 fall=1
if unity_phase > 0
  let unity_phase = unity_phase - 360
end
let closed = mag(t/(1 + t))
let halfpower = closed[0]/sqrt(2)
meas ac closed_3db_hz when closed=$&halfpower fall=1
let gmph = cph(ac1.gm)*180/pi
let gmph45 = gmph[0] - 45
meas ac fold_pole_hz when gmph=$&gmph45 fall=1
set wr_singlescale
set wr_vecnames
wrdata loop.dat tdb tph

* NMOS-cascode booster on the outp side, plots ac3 and ac4
alter @vprobenb[acmag] = 1
ac dec 40 1k 20g
let tv = -v(nboostout)/v(ncascp)
alter @vprobenb[acmag] = 0
alter @iprobenb[acmag] = 1
ac dec 40 1k 20g
alter @iprobenb[acmag] = 0
let load = -i(vprobenb)
let ti = (1 - load)/load
let tv = ac3.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
meas ac nbooster_unity_hz when tdb=0 fall=1

* PMOS-cascode booster on the outp side, plots ac5 and ac6
alter @vprobepb[acmag] = 1
ac dec 40 1k 20g
let tv = -v(pboostout)/v(pcascp)
alter @vprobepb[acmag] = 0
alter @iprobepb[acmag] = 1
ac dec 40 1k 20g
alter @iprobepb[acmag] = 0
let load = -i(vprobepb)
let ti = (1 - load)/load
let tv = ac5.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
meas ac pbooster_unity_hz when tdb=0 fall=1

* FIGURES
let pm = 180 + ac2.unity_phase
let lower = ac4.nbooster_unity_hz
if pbooster_unity_hz < lower
  let lower = pbooster_unity_hz
end
let ratio = lower/ac2.closed_3db_hz
let spread = ac2.fold_pole_hz/ac2.unity_hz
let ugf = ac2.unity_hz/1e6
let f3db = ac2.closed_3db_hz/1e6
echo "pm_deg = $&pm"
echo "booster_ratio = $&ratio"
echo "ugf_mhz = $&ugf"
echo "f3db_mhz = $&f3db"
echo "p2_ratio = $&spread"
.endc
.end
