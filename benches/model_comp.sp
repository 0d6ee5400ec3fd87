model_comp: comparator offset at the +500 mV threshold, short ramp
* KLU gave the same figures as the default Sparse solver at tt, in three quarters of the time.
.options klu

.include lib/supplies.inc
.include lib/clocks.inc

* COMPARATOR CLOCK
vclkc_src clkc_s 0 pulse(0 {vdd} 21.95n 100p 100p 27.9n 50n)
rclkc clkc_s clkc 100

* INPUT RAMP
* vin_diff rises 1 mV a period from 0.484 V, a 32 mV span around the threshold that holds the
* nominal offset of every corner with room to spare. At tt it gave -2.75 mV, where the 0.5 mV
* steps of benches/comp.sp give -2.72 mV.
vinp_src inp_s 0 pwl(0 1.042 1.6u 1.058)
rinp inp_s inp 50
vinn_src inn_s 0 pwl(0 0.558 1.6u 0.542)
rinn inn_s inn 50

* DEVICE UNDER TEST
xladder vrefp vrefn refn tap5 tap7 tap9 tap11 refp vss ladder
xcomparator inp inn refp refn vcm ph1 ph2 clkc q vdd vss comparator

* BIAS PIN LOAD
* Bench-only: the bias block is not in this bench, so the 20 uA bench current
* is returned to ground rather than left to charge a floating node.
ribias_load ibias vss 10k

* ENCODER INPUT
xloadn qload q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save clkc inp inn refp refn q

* The record starts at 40 ns because the first decision follows no top-plate
* reset. It ends just after the last rising clkc edge, which has no decision.
tran 50p 1.573u 40n 100p

linearize clkc inp inn refp refn q
set wr_singlescale
set wr_vecnames
wrdata model_comp.dat v(clkc) v(inp,inn) v(refp,refn) v(q)
.endc

.end
