ARNSTAGE input-referred noise, .noise estimate
.include lib/supplies.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* STATIC PHASES
* sampling = 1 holds the track state, sampling = 0 the amplify state with the DAC at mid code.
* released = 1 opens the summing-node reset alone, the instant at which the charge is frozen.
.param sampling=1
.param released=0
.param parasitic=0
vph1_src ph1 0 {vdd*sampling}
vph1e_src ph1e 0 {vdd*sampling*(1-released)}
vph2_src ph2 0 {vdd*(1-sampling)}
vselect select 0 0

* INPUT
* The source resistors are the driver's and make no noise of the stage.
vinp_src vinp_s 0 dc 0.8 ac 1
rinp vinp_s vinp 50 noisy=0
vinn_src vinn_s 0 0.8
rinn vinn_s vinn 50 noisy=0

* STAGE AND LOADS
xstage vinp vinn voutp voutn vrefp vrefn vcm ibias ph1 ph1e ph2 select select select select select select
+ t1 t2 t3 t4 t5 t6 vdd vss arnstage
xnext voutp voutn ph1 ph2 vcm vdd vss nextstage

* BENCH EQUIPMENT: DC PATHS
* In the amplify state the summing nodes and cmc have no DC path of their own. The differential
* output returns to the summing nodes around vcmi through 1 Gohm, and a CM servo sets cmc through
* 1 Gohm, both far below the band and without noise.
edcp dcp xstage.vcmi voutp voutn 1
edcn dcn xstage.vcmi voutp voutn -1
rdcp dcp xstage.sump 1e9 noisy=0
rdcn dcn xstage.sumn 1e9 noisy=0
bcm cmdrive 0 v = v(xstage.vbcm) + 10*((v(voutp) + v(voutn))/2 - v(vcm))
rcmdc cmdrive xstage.cmc 1e9 noisy=0

* SAMPLED CHARGE
* The whole charge on a summing node over 4 Cu, as an input voltage, differential: the four Cs
* units, Cf, and the parasitic capacitance to ground (the OTA input, switch junctions, wiring), whose
* ratio to 4 Cu the control section measures and puts in the parameter parasitic.
bsampled sampled 0 v = (v(xstage.xmdac.bottomp1) + v(xstage.xmdac.bottomp2) + v(xstage.xmdac.bottomp3)
+ + v(xstage.xmdac.bottomp4))/4 - v(xstage.sump) + (v(voutp) - v(xstage.sump))/4 - parasitic*v(xstage.sump)
+ - (v(xstage.xmdac.bottomn1) + v(xstage.xmdac.bottomn2) + v(xstage.xmdac.bottomn3)
+ + v(xstage.xmdac.bottomn4))/4 + v(xstage.sumn) - (v(voutn) - v(xstage.sumn))/4 + parasitic*v(xstage.sumn)

* BENCH EQUIPMENT: CAPACITANCE PROBES
* Equal and opposite test currents into the summing nodes, and one bench copy of the Cu unit, all
* off during the noise runs. A probe on one node alone lets the tail follow, which hides about half
* of the input pair's Cgs.
iprobep 0 xstage.sump dc 0 ac 0
iproben 0 xstage.sumn dc 0 ac 0
vunit unittop 0 dc 0 ac 0
xunit unittop 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
btemperature kelvin 0 v = temper + 273.15

.control
set num_threads=1
echo "noise: .noise estimate, kT/C sampled in the track state plus the amplify state over 100 kHz to 10 GHz"

* summing-node and unit capacitance at 1 MHz, where the switch resistances are negligible, with
* the reset open so that vcmi's decoupling stays out of it
alterparam released = 1
reset
op
let kelvin = v(kelvin)
set kelvin_value = "$&kelvin"
alter @vinp_src[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
alter @vunit[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let total_f = (imag(1/v(xstage.sump)) - imag(1/v(xstage.sumn)))/(2*omega)
let unit_f = abs(imag(i(vunit)))/omega
let ratio = (total_f - 5*unit_f)/(4*unit_f)
let total_ff = 1e15*total_f
let unit_ff = 1e15*unit_f
let parasitic_ff = total_ff - 5*unit_ff
let hand_uv = 1e6*sqrt(2*1.380649e-23*$kelvin_value*total_f)/(4*unit_f)
echo "summing_node_ff = $&total_ff"
echo "unit_ff = $&unit_ff"
echo "parasitic_ff = $&parasitic_ff"
echo "sampled_hand_uv = $&hand_uv"
alter @vinp_src[acmag] = 1
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vunit[acmag] = 0
alterparam parasitic = $&ratio
alterparam released = 0
reset

noise v(sampled) vinp_src dec 20 100k 10g
let sampled_uv = 1e6 * onoise_total
echo "sampled_uv = $&sampled_uv"

alterparam sampling=0
reset
noise v(voutp,voutn) vinp_src dec 20 100k 10g 1
set width=400
print all > noise_devices.txt
let amplify_output_uv = 1e6 * onoise_total
let amplify_uv = amplify_output_uv / 4
echo "amplify_uv = $&amplify_uv"

* The sampled term is the larger of the .noise run and kT of the whole summing-node capacitance.
let sampled_term = noise2.sampled_uv
if ac1.hand_uv > sampled_term
  let sampled_term = ac1.hand_uv
end
let input_uv = sqrt(sampled_term^2 + amplify_uv^2)
echo "input_uv = $&input_uv"
.endc
.end
