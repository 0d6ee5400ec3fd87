* ENCODER IN D_COSIM
* Thresholds at vdd/2 and 100 ps edges, because the XSPICE defaults (1.0 V high) half-drive the DAC
* gates. The routed encoder drives its selects at most 1.557 ns after clk, at ss and -40 C of the two
* slow Liberty corners (make flow), and the bridges and the 100 ohm outputs add 0.174 ns to the delay
* of d_cosim, which therefore gets 1.39 ns.
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"] delay=1.39e-9
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10)
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10)

aencoder_in [rst_n clk t6 t5 t4 t3 t2 t1] [d_rst_n d_clk d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] to_logic
aencoder [d_rst_n d_clk d_t6 d_t5 d_t4 d_t3 d_t2 d_t1]
+ [d_code2 d_code1 d_code0 d_up3 d_up2 d_up1 d_dn3 d_dn2 d_dn1] encoder_logic
aencoder_out [d_code2 d_code1 d_code0 d_up3 d_up2 d_up1 d_dn3 d_dn2 d_dn1]
+ [code2 code1 code0 up3_d up2_d up1_d dn3_d dn2_d dn1_d] to_level

* Output drive of the select lines
rup1 up1_d up1 100
rup2 up2_d up2 100
rup3 up3_d up3 100
rdn1 dn1_d dn1 100
rdn2 dn2_d dn2 100
rdn3 dn3_d dn3 100

* Input load of the flops on each decision
ct1 t1 0 2f
ct2 t2 0 2f
ct3 t3 0 2f
ct4 t4 0 2f
ct5 t5 0 2f
ct6 t6 0 2f

* Reset for the first 10 ns
vrst_src rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
