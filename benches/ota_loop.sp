ARNSTAGE amplify-phase loop gain around the drawn OTA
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

.control
set num_threads=1
op

* Middlebrook double injection gives T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage run (plot ac1)
* and a current run (plot ac2)
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 1k 20g
let tv = -(v(otaoutp) - v(otaoutn))/(v(outp) - v(outn))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1k 20g
let load = i(vproben) - i(vprobep)
let ti = (2 - load)/load
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = ph(t)*180/pi
meas ac unity_hz when tdb=0 fall=1
meas ac unity_phase find tph when tdb=0 fall=1

* The phase is read as its principal value, because the unwrapped one gained a whole turn
* on the extracted OTA. A principal value above zero is a lag past 180 degrees.
if unity_phase > 0
  let unity_phase = unity_phase - 360
end

* FIGURES
let pm = 180 + unity_phase
echo "pm_deg = $&pm"
.endc
.end
