* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* REFERENCES
* 5 ohm source and 100 pF decoupling a pin, standing for the off-chip reference buffer, whose
* noise is not the stage's
vrefp_src vrefp_s 0 1.2
rrefp vrefp_s vrefp 5 noisy=0
crefp vrefp 0 100p
vrefn_src vrefn_s 0 0.4
rrefn vrefn_s vrefn 5 noisy=0
crefn vrefn 0 100p

* COMMON MODE AND BIAS CURRENT
vcm_src vcm_s 0 0.8
rcm vcm_s vcm 5 noisy=0
ccm vcm 0 100p
ibias_src vdd ibias 20u
