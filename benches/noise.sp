ARNSTAGE input-referred noise, .noise estimate
.include lib/supplies.inc
.include lib/nextstage.inc
.include ../spice/ota.spice
.include ../spice/arnstage.spice

* STATIC PHASES
* sampling = 1 holds the track state, sampling = 0 the amplify state with the DAC at mid code.
.param sampling=1
vph1_src ph1 0 {vdd*sampling}
vph1e_src ph1e 0 {vdd*sampling}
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
* Charge on the four Cs units and Cf of a side over 4 Cu, as an input voltage, differential.
bsampled sampled 0 v = (v(xstage.xmdac.bottomp1) + v(xstage.xmdac.bottomp2) + v(xstage.xmdac.bottomp3)
+ + v(xstage.xmdac.bottomp4))/4 - v(xstage.sump) + (v(voutp) - v(xstage.sump))/4
+ - (v(xstage.xmdac.bottomn1) + v(xstage.xmdac.bottomn2) + v(xstage.xmdac.bottomn3)
+ + v(xstage.xmdac.bottomn4))/4 + v(xstage.sumn) - (v(voutn) - v(xstage.sumn))/4

.control
set num_threads=1
echo "noise: .noise estimate, kT/C sampled in the track state plus the amplify state over 100 kHz to 10 GHz"

noise v(sampled) vinp_src dec 20 100k 10g
let sampled_uv = 1e6 * onoise_total
echo "sampled_uv = $&sampled_uv"

alterparam sampling=0
reset
noise v(voutp,voutn) vinp_src dec 20 100k 10g
let amplify_output_uv = 1e6 * onoise_total
let amplify_uv = amplify_output_uv / 4
echo "amplify_uv = $&amplify_uv"

let input_uv = sqrt(noise2.sampled_uv^2 + amplify_uv^2)
echo "input_uv = $&input_uv"
.endc
.end
