* STANDARD 20 MS/S PHASES
* 50 ns period, 100 ps edges centred on the nominal times, 100 ohm drivers
vph1_src ph1_s 0 pulse(0 {vdd} -50p 100p 100p 22.4n 50n)
rph1 ph1_s ph1 100
vph1e_src ph1e_s 0 pulse(0 {vdd} -50p 100p 100p 21.9n 50n)
rph1e ph1e_s ph1e 100
vph2_src ph2_s 0 pulse(0 {vdd} 25.45n 100p 100p 19.9n 50n)
rph2 ph2_s ph2 100
vclk_src clk_s 0 pulse(0 {vdd} 23.95n 100p 100p 24.9n 50n)
rclk clk_s clk 100
