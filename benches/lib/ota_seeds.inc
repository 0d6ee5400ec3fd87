* OPERATING-POINT SEEDS
* Nodesets on the OTA cell (instance xota) and on the bias outputs. The defaults are the typical
* operating point, and a bench replaces them with the values of its own corner through
* lib/ota_seeds.ctl and a reset. Nodes on the positive rail are given from vdd.

* OTA CORE
.param seedfoldp={vdd-0.27} seedfoldn={vdd-0.27} seedsinkp=0.22 seedsinkn=0.22
.param seedpcascp={vdd-0.76} seedpcascn={vdd-0.76} seedncascp={vdd-0.77} seedncascn={vdd-0.77}
.param seedtail=0.26
.nodeset v(xota.foldp)={seedfoldp} v(xota.foldn)={seedfoldn}
.nodeset v(xota.sinkp)={seedsinkp} v(xota.sinkn)={seedsinkn}
.nodeset v(xota.pcascp)={seedpcascp} v(xota.pcascn)={seedpcascn}
.nodeset v(xota.ncascp)={seedncascp} v(xota.ncascn)={seedncascn}
.nodeset v(xota.xcore.tail)={seedtail}

* NMOS-CASCODE BOOSTERS
.param seedxnboostpcommon=0.64 seedxnboostpfoldref=0.21 seedxnboostpfoldsense=0.22 seedxnboostpmirror=0.67
.param seedxnboostncommon=0.64 seedxnboostnfoldref=0.21 seedxnboostnfoldsense=0.22 seedxnboostnmirror=0.67
.nodeset v(xota.xnboostp.common)={seedxnboostpcommon} v(xota.xnboostp.foldref)={seedxnboostpfoldref}
.nodeset v(xota.xnboostp.foldsense)={seedxnboostpfoldsense} v(xota.xnboostp.mirror)={seedxnboostpmirror}
.nodeset v(xota.xnboostn.common)={seedxnboostncommon} v(xota.xnboostn.foldref)={seedxnboostnfoldref}
.nodeset v(xota.xnboostn.foldsense)={seedxnboostnfoldsense} v(xota.xnboostn.mirror)={seedxnboostnmirror}

* PMOS-CASCODE BOOSTERS
.param seedxpboostpcommon=0.72 seedxpboostpfoldref={vdd-0.27} seedxpboostpfoldsense={vdd-0.25}
.param seedxpboostpmirror=0.73 seedxpboostpmirin=0.22 seedxpboostpmirout=0.22
.param seedxpboostncommon=0.72 seedxpboostnfoldref={vdd-0.27} seedxpboostnfoldsense={vdd-0.25}
.param seedxpboostnmirror=0.73 seedxpboostnmirin=0.22 seedxpboostnmirout=0.22
.nodeset v(xota.xpboostp.common)={seedxpboostpcommon} v(xota.xpboostp.foldref)={seedxpboostpfoldref}
.nodeset v(xota.xpboostp.foldsense)={seedxpboostpfoldsense} v(xota.xpboostp.mirror)={seedxpboostpmirror}
.nodeset v(xota.xpboostp.mirin)={seedxpboostpmirin} v(xota.xpboostp.mirout)={seedxpboostpmirout}
.nodeset v(xota.xpboostn.common)={seedxpboostncommon} v(xota.xpboostn.foldref)={seedxpboostnfoldref}
.nodeset v(xota.xpboostn.foldsense)={seedxpboostnfoldsense} v(xota.xpboostn.mirror)={seedxpboostnmirror}
.nodeset v(xota.xpboostn.mirin)={seedxpboostnmirin} v(xota.xpboostn.mirout)={seedxpboostnmirout}

* BIAS OUTPUTS
.param seedvbn=0.75 seedvbp=0.61 seedvbnc={vdd-0.81} seedvbpc={vdd-0.75} seedvsetn=0.22 seedvsetp={vdd-0.27}
.param seedvbcm=0.75 seedvcmi={vdd-0.74}
.nodeset v(vbn)={seedvbn} v(vbp)={seedvbp} v(vbnc)={seedvbnc} v(vbpc)={seedvbpc}
.nodeset v(vsetn)={seedvsetn} v(vsetp)={seedvsetp} v(vbcm)={seedvbcm} v(vcmi)={seedvcmi}
.nodeset v(ibias)={seedvbn}
