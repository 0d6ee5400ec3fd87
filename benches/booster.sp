ARNSTAGE booster loop margins
.include lib/supplies.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include lib/amplify_network.inc
.include lib/ota_seeds.inc

* BIAS
xbias ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss bias

* OTA FROM ITS PARTS
* The OTA is assembled from its parts as in its own cell, so that a booster loop can be opened
* at its cascode gate. Its outp-side boosters are probed, one loop at a time.
xcore sumn sump outp outn cmc vss foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss ota_core
xnboostp sinkp vsetn nboostout vbn vbp vbnc vbpc vdd vss ota_nboost
xnboostn sinkn vsetn ncascn vbn vbp vbnc vbpc vdd vss ota_nboost
xpboostp foldp vsetp pboostout vbn vbp vbnc vbpc vdd vss ota_pboost
xpboostn foldn vsetp pcascn vbn vbp vbnc vbpc vdd vss ota_pboost
xnetwork sump sumn outp outn vcm vcmi vdd vss amplify_network
bcm cmc 0 v = v(vbcm) + 10*((v(outp) + v(outn))/2 - v(vcm)) $ bench CM servo

* BENCH EQUIPMENT: BOOSTER PROBES
vprobenb ncascp nboostout dc 0 ac 0
iprobenb 0 nboostout dc 0 ac 0
vprobepb pcascp pboostout dc 0 ac 0
iprobepb 0 pboostout dc 0 ac 0

* ASSEMBLY CHECK
* The OTA cell itself in the same network must reach the same cascode gate voltages.
xota csumn csump coutp coutn ccmc vss vbn vbp vbnc vbpc vsetn vsetp vdd vss ota
xnetworkc csump csumn coutp coutn vcm vcmi vdd vss amplify_network
bcmc ccmc 0 v = v(vbcm) + 10*((v(coutp) + v(coutn))/2 - v(vcm)) $ bench CM servo

* OPERATING-POINT SEEDS
* The parts take the seeds of the cell, which sits in the same network.
.nodeset v(foldp)={seedfoldp} v(foldn)={seedfoldn} v(sinkp)={seedsinkp} v(sinkn)={seedsinkn}
.nodeset v(pcascp)={seedpcascp} v(pboostout)={seedpcascp} v(pcascn)={seedpcascn}
.nodeset v(ncascp)={seedncascp} v(nboostout)={seedncascp} v(ncascn)={seedncascn}
.nodeset v(xcore.tail)={seedtail}
.nodeset v(xnboostp.common)={seedxnboostpcommon} v(xnboostp.foldref)={seedxnboostpfoldref}
.nodeset v(xnboostp.foldsense)={seedxnboostpfoldsense} v(xnboostp.mirror)={seedxnboostpmirror}
.nodeset v(xnboostn.common)={seedxnboostncommon} v(xnboostn.foldref)={seedxnboostnfoldref}
.nodeset v(xnboostn.foldsense)={seedxnboostnfoldsense} v(xnboostn.mirror)={seedxnboostnmirror}
.nodeset v(xpboostp.common)={seedxpboostpcommon} v(xpboostp.foldref)={seedxpboostpfoldref}
.nodeset v(xpboostp.foldsense)={seedxpboostpfoldsense} v(xpboostp.mirror)={seedxpboostpmirror}
.nodeset v(xpboostp.mirin)={seedxpboostpmirin} v(xpboostp.mirout)={seedxpboostpmirout}
.nodeset v(xpboostn.common)={seedxpboostncommon} v(xpboostn.foldref)={seedxpboostnfoldref}
.nodeset v(xpboostn.foldsense)={seedxpboostnfoldsense} v(xpboostn.mirror)={seedxpboostnmirror}
.nodeset v(xpboostn.mirin)={seedxpboostnmirin} v(xpboostn.mirout)={seedxpboostnmirout}
.nodeset v(sump)={seedvcmi} v(sumn)={seedvcmi} v(csump)={seedvcmi} v(csumn)={seedvcmi}
.nodeset v(outp)=0.8 v(outn)=0.8 v(coutp)=0.8 v(coutn)=0.8

.control
set num_threads=1

* SEEDS
* Newton's method from zero fails at ss_cold_low, so one operating point at reltol 1e-3 seeds
* the rest, and the reset restores the deck's own options.
option reltol=1e-3
op
.include lib/ota_seeds.ctl
reset

* ASSEMBLY
op
let offset = abs(v(pcascp) - v(xota.pcascp)) + abs(v(ncascp) - v(xota.ncascp))
let assembly = 1000*offset
echo "assembly_mv = $&assembly"

* Middlebrook double injection gives T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage run and a current run
* NMOS-cascode booster on the outp side
alter @vprobenb[acmag] = 1
ac dec 40 1k 20g
let tv = -v(nboostout)/v(ncascp)
set voltageplot = $curplot
alter @vprobenb[acmag] = 0
alter @iprobenb[acmag] = 1
ac dec 40 1k 20g
set nplot = $curplot
alter @iprobenb[acmag] = 0
let load = -i(vprobenb)
let ti = (1 - load)/load
let tv = {$voltageplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac nbooster_unity_hz when tdb=0 fall=1
meas ac nbooster_phase find tph when tdb=0 fall=1

* PMOS-cascode booster on the outp side
alter @vprobepb[acmag] = 1
ac dec 40 1k 20g
let tv = -v(pboostout)/v(pcascp)
set voltageplot = $curplot
alter @vprobepb[acmag] = 0
alter @iprobepb[acmag] = 1
ac dec 40 1k 20g
alter @iprobepb[acmag] = 0
let load = -i(vprobepb)
let ti = (1 - load)/load
let tv = {$voltageplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac pbooster_unity_hz when tdb=0 fall=1
meas ac pbooster_phase find tph when tdb=0 fall=1

* FIGURES
let npm = 180 + {$nplot}.nbooster_phase
let ppm = 180 + pbooster_phase
let pm = npm
if ppm < pm
  let pm = ppm
end
let nugf = {$nplot}.nbooster_unity_hz/1e6
let pugf = pbooster_unity_hz/1e6
echo "pm_deg = $&pm"
echo "nbooster_pm_deg = $&npm"
echo "pbooster_pm_deg = $&ppm"
echo "nbooster_ugf_mhz = $&nugf"
echo "pbooster_ugf_mhz = $&pugf"
.endc
.end
