ARNSTAGE drivers: DAC select against ph2late, whole stage with the encoder in d_cosim
.include ../benches/lib/supplies.inc
.include ../benches/lib/clocks.inc
.include ../benches/lib/encoder.inc
.include ../benches/lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* INPUT
* +0.4 V differential for two cycles, then -0.4 and +0.4 V (codes 5, 1, 5), so that a mid select
* falls and rises behind an up line and behind a dn line. The first cycle is a warm-up, because the
* comparators hold no tap sample before the first ph2. Each step lands early in the track phase.
vinp_src vinp_s 0 pwl(0 1.0 105n 1.0 105.1n 0.6 155n 0.6 155.1n 1.0)
vinn_src vinn_s 0 pwl(0 0.6 105n 0.6 105.1n 1.0 155n 1.0 155.1n 0.6)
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

* ROUTES TO THE ENCODER
* 100 um of metal at about 0.2 fF/um on every decision and select line
croute_t1 t1 0 20f
croute_t2 t2 0 20f
croute_t3 t3 0 20f
croute_t4 t4 0 20f
croute_t5 t5 0 20f
croute_t6 t6 0 20f
croute_up1 up1 0 20f
croute_up2 up2 0 20f
croute_up3 up3 0 20f
croute_dn1 dn1 0 20f
croute_dn2 dn2 0 20f
croute_dn3 dn3 0 20f

.control
set num_threads=1
save vdd clk ph2 up1 up1_d dn3 t3 xstage.xdrivers.ph2late xstage.xdrivers.mid1 xstage.xdrivers.mid3
tran 20p 180n
let half = v(vdd)[0] / 2
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* MID-SELECT NOR
* At the clk edge of 124 ns up1 falls and dn3 rises, and at 174 ns both turn back.
meas tran nor_up_rise_s trig v(up1) val=$&half td=150n rise=1 targ v(xstage.xdrivers.mid1) val=$&half td=150n fall=1
meas tran nor_up_fall_s trig v(up1) val=$&half td=100n fall=1 targ v(xstage.xdrivers.mid1) val=$&half td=100n rise=1
meas tran nor_dn_rise_s trig v(dn3) val=$&half td=100n rise=1 targ v(xstage.xdrivers.mid3) val=$&half td=100n fall=1
meas tran nor_dn_fall_s trig v(dn3) val=$&half td=150n fall=1 targ v(xstage.xdrivers.mid3) val=$&half td=150n rise=1

* PH2LATE BEHIND PH2
meas tran late_s trig v(ph2) val=$&half td=100n rise=1 targ v(xstage.xdrivers.ph2late) val=$&half td=100n rise=1

* SELECT AGAINST PH2LATE
* The encoder's delay from clk to up1, and the lead of the later mid select over ph2late at 124 ns
meas tran select_delay_s trig v(clk) val=$&half td=150n rise=1 targ v(up1) val=$&half td=150n rise=1
meas tran mid1_at when v(xstage.xdrivers.mid1)=$&half td=100n rise=1
meas tran mid3_at when v(xstage.xdrivers.mid3)=$&half td=100n fall=1
meas tran late_at when v(xstage.xdrivers.ph2late)=$&half td=100n rise=1

* COMPARATOR OUTPUT EDGES
* 20 to 80 %, as the Liberty slews. t3 falls at the decision before 124 ns and rises before 174 ns.
meas tran therm_fall_s trig v(t3) val=$&high td=100n fall=1 targ v(t3) val=$&low td=100n fall=1
meas tran therm_rise_s trig v(t3) val=$&low td=150n rise=1 targ v(t3) val=$&high td=150n rise=1

* SELECT LINE LOAD
* Charge through the 100 ohm output resistor while up1 rises at 174 ns, route included
let up1_current = (v(up1_d) - v(up1)) / 100
meas tran up1_charge integ up1_current from=173.5n to=178n

let nor_ns = 1e9 * max(max(nor_up_rise_s, nor_up_fall_s), max(nor_dn_rise_s, nor_dn_fall_s))
let late_ns = 1e9 * late_s
let drivers_delay_ns = nor_ns - late_ns
let therm_transition_ns = 1e9 * max(therm_fall_s, therm_rise_s)
let select_load_ff = 1e15 * up1_charge / v(vdd)[0]
let select_delay_ns = 1e9 * select_delay_s
let select_lead_ns = 1e9 * (late_at - max(mid1_at, mid3_at))
let nor_up_rise_ns = 1e9 * nor_up_rise_s
let nor_up_fall_ns = 1e9 * nor_up_fall_s
let nor_dn_rise_ns = 1e9 * nor_dn_rise_s
let nor_dn_fall_ns = 1e9 * nor_dn_fall_s
echo "nor_up_rise_ns = $&nor_up_rise_ns"
echo "nor_up_fall_ns = $&nor_up_fall_ns"
echo "nor_dn_rise_ns = $&nor_dn_rise_ns"
echo "nor_dn_fall_ns = $&nor_dn_fall_ns"
echo "nor_ns = $&nor_ns"
echo "late_ns = $&late_ns"
echo "drivers_delay_ns = $&drivers_delay_ns"
echo "therm_transition_ns = $&therm_transition_ns"
echo "select_load_ff = $&select_load_ff"
echo "select_delay_ns = $&select_delay_ns"
echo "select_lead_ns = $&select_lead_ns"
.endc
.end
