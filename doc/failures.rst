Design failures
===============

Each failure met while the stage was designed, with its cause and the fix. The newest is last.

OTA and bias
------------

- **Singular matrix at vbnc.** The bias used the ibias pin itself as the vbnc net and left the vbnc port
  floating. A res_high_po now joins the two. It carries no DC current and filters the pin.
- **Source and sink currents 7.5 % off their design values.** The 180 um devices and the 6 um reference
  unit sat at different narrow-width points of the model. Wide devices now use ``nf`` so that each finger
  equals the reference unit.
- **PMOS booster phase margin of 32 to 40 degrees.** Long lvt fold cascodes (L = 1 um) and a slow mirror
  put their poles near the booster crossover, where the OTA's second pole also sits. The fold cascodes,
  input pair and mirror were shortened and the branch set to 25 uA.
- **Gain fell to 89 dB once the boosters were made faster.** The PMOS source had 0.28 V across it at
  0.21 V of saturation voltage and set the output resistance. It was lengthened to 0.75 um and widened,
  and the booster tail went back to 30 uA.
- **gain_0p8_db of 57.7 dB at ss_hot.** A 0.3 V bias resistor drop grew to 0.37 V with the high
  resistance corner and heat, and left the PMOS cascode in triode at 1.2 V out. The drop was cut to
  0.22 V and both PMOS devices widened. ss_hot then gave 78.2 dB.
- **Wrong p2 from the boosted OTA.** The booster resonance sits inside the short-circuit
  transconductance. p2 is now taken from the core with its cascode gates held.
- **Sub-cells not found.** A deck that instantiates only ``ota_core`` does not pull in ``ota.spice``,
  because signoff includes a cell's file for its own name. Every deck that probes the sub-cells also
  instantiates ``ota``.

Switched-capacitor network, CMFB and drivers
--------------------------------------------

- **Duplicate instance name.** Two instances in the drivers were both named ``xph2c`` and ngspice stopped
  with "device already exists". They were renamed.
- **cmc floating at the operating point.** The SC CMFB gives cmc no DC path, and the operating point left
  it near vdd/2. The whole-stage benches put a 1 Gohm resistor from cmc to vbcm (1 ms time constant), so
  the run starts from the refreshed level and is not disturbed.
- **Output short released after the DAC.** Both paths were five gates deep, so the short opened about
  25 ps after the DAC switches closed. The release is now gated by ph2 through a NAND directly, which
  gives a 60 ps lead at tt.
- **Switch overdrive at ss_cold.** A 10 um lvt CMOS switch is about 2.1 kohm near 0.9 V, and a regular
  PMOS is off. Reaching 100 ohm on every single switch would take over 200 um a unit, so the switches
  are sized for Ron times C of at most 0.1 ns a unit (four 350 ohm input switches act as 87 ohm on the
  1 pF of Cs).
- **DAC select changed inside ph2.** A scratch check moved up and dn in the middle of the amplify phase
  and gave wrong residues. Every bench changes the selects outside ph2 only.

Comparator and ladder
---------------------

- **Kickback turned into offset.** With the input switches closed during the decision, the latch kick
  (about 50 mV common mode) returned faster on the 0.55 V tap side than on the 1.05 V side, about 30 mV
  of differential error. The input switches now open on clkc rising, before the latch fires, and each
  bottom plate has 100 fF of ballast.
- **Charge injection that follows the input.** The opening input switches put a level-dependent step of
  about 3 mV on the top plates. Minimum switches and the ballast leave -2.7 mV at the +500 mV threshold.
- **Slow decision at ss_cold.** A regular-Vt input pair at 0.8 V common mode took 2.0 to 2.2 ns at
  1 mV. An lvt pair, 0.2 um latch devices, a sized clock path and a NAND SR latch bring it to 1.06 ns.
- **Hysteresis from the SR latch.** With the StrongARM outputs at the top of the NAND stacks the load
  depended on the stored state, and the trip point moved over 5 mV toward the last decision. Those
  devices now sit at the bottom of the stacks.
- **Incomplete top-plate reset at ss_cold.** 0.42 um lvt reset switches left 0.3 mV of the last kick,
  about 0.4 mV of memory between cycles. They were widened to 1.5 um (NMOS) and 1.0 um (PMOS), which
  leaves 0.02 mV.
- **Floating bias pin in the comparator bench.** The shared 20 uA source drove an unconnected node.
  The bench returns it through a bench-only 10 kohm resistor.


Five corners and the drawn OTA
------------------------------

- **OTA gain of 75.7 dB at ff_hot.** The cascode gates took their headroom from res_high_po drops,
  which shrink with low resistors while the saturation voltages grow hot. Every cascode gate and sink
  reference now comes from a transistor replica at the cascode's own current density (a wide-swing
  bias), and ``ota_dc`` prints the least Vds − Vdsat of each device group.
- **A bias state with no current.** The wide-swing references (vbnc, vbp and vbpc) feed each other, so
  the bias can also rest with every branch off. A start-up device lifts vbnc while it is low and is held
  off once the bias runs, and two diodes clamp the ibias pin until the cascoded reference diode conducts.
- **Slow operating points.** With the wide-swing bias, ngspice's dynamic gmin
  stepping failed again and again in ``ota_dc``. Every bench now runs with ``rshunt=1e12``, a
  1 Tohm path from each node to ground that carries under 2 pA. ``ota_dc`` at tt gave 96.68 dB over
  ±0.6 V both with and without it.
- **Boosters gave a third of the amplify-phase noise.** Most of each booster's current now flows in its
  input pair and little in the folded branch, so the fold devices and the mirror add little to the
  pair's noise. A MIM capacitor on each booster output sets its unity gain between the loop's −3 dB
  frequency and the fold pole.
- **Amplify-phase noise bandwidth set by the OTA alone.** Two MIM units across the outputs, turned
  opposite ways, add 0.3 pF a side for the differential mode and narrow the noise bandwidth, which the
  settling time can spare.
- **Sampled noise term too low.** It counted the charge on Cs and Cf only. The charge frozen when ph1e
  falls includes the summing node's parasitics, so ``noise`` now measures the whole summing-node
  capacitance and takes the larger of the ``.noise`` run and kT of that capacitance.
- **Stage gain fitted over a small residue.** Inputs of ±80 mV left the full-swing OTA gain out. The fit
  now spans inputs to ±0.2 V at mid code. At a 100 ps step the next stage's switch kick at the end of
  ph2 smeared into the sample, so the residue is read 0.5 ns before ph2 falls.
- **Loop phase margin of 446.8° on the extracted OTA.** The loop is broken at the OTA output, and the
  drawn core couples each output to the input that it feeds back positively. With the output driven by
  the probe, this local path gives the return ratio a right-half-plane pole, and the unwrapped phase
  gained a whole turn before unity. ``loop`` and ``ota_loop`` now read the principal phase at unity.
- **Stage gain error of 0.178 % at tt with the drawn core.** The metal3 risers of the inputs ran one
  track beside those of the outputs, which put 0.53 fF from each output onto the input that it feeds
  back positively, against 0.24 pF of Cf. The input risers now sit at the centre between the two tail
  risers, equally far from both outputs. The net coupling fell to about 0.09 fF, and ``gain`` at tt gave
  0.020 %.
- **No operating point at ss_cold_low.** Among the crossings, ``ota_dc`` and ``booster`` at ss,
  1.62 V, −40 °C with low resistors and capacitors did not finish in 30 minutes, and where they did
  finish a point, at −0.3 and −0.1 V, it showed 21 to 25 dB with both boosters at a rail. That state
  was made by the benches, not by the OTA. Newton's method from zero fails at this corner, gmin and
  source stepping often fail after it, and ngspice then falls back on its transient operating point,
  which runs for 10 µs. The ``ota_dc`` servo integrated through 1 GΩ into 1 F, and the amplify network
  fed the summing nodes through 1 GΩ, so neither could move in that time. The OTA sat open loop on its
  own input (−5.5 mV) and railed, with the servo 1.27 V off its target. Three more points were met
  on the way to the fix:

  - a servo gain of 100 in place of the integrator still defeated Newton's method, where a gain of one
    does not;
  - ``.nodeset`` values from tt did not help, because the booster loops need seeds from their own
    corner on their internal nodes;
  - at ff_cold the sampler's gate buffers in the amplify network, left unseeded, sent every booster
    operating point to gmin stepping.

  The ``ota_dc`` servo now drives the input from the output error with unity gain and no integrator,
  and the network's DC path is 1 MΩ. Both benches first solve one operating point at reltol 1e-3, whose
  node voltages seed every later operating point of the run, and the sampler's buffers are seeded at
  the rails. Every later point then converges by Newton's method alone. At ss_cold_low ``ota_dc`` gives
  94.0 dB over ±0.6 V and 92.0 dB at ±0.8 V in 9 s, and ``booster`` 51.3° in 19 s. The design review
  also found that a stage started from the railed state recovers within one ph1 (0.010 mV at 20 ns
  into the next amplify phase), so no clamp or start-up path is needed for the boosters.


Real-number model
-----------------

- **A single step response missed by 17 mV at 5 ns.** The first model slewed at a hard limit and
  then settled with one time constant and a doublet, all scaled by the residue. At mid code it followed
  the transistors, but away from mid code the four bottom plates swing by 4·vin (2.6 V for +0.65 V at
  code 6) while the residue is only 0.2 V, and the output first moves the wrong way by up to 0.17 V at
  tt. Its fit gave 17.0 mV at 5 ns, 1.18 mV at 10 ns and 0.33 mV at 20 ns at tt. A second form, which
  let the DAC units switch a fitted skew after the input part and kicked the output through Cf, did no
  better (19.4 mV at 5 ns), so it was dropped. The model now slews as tanh of the remaining error, as
  the input pair steers its tail, and its doublet is excited by the bottom plates' swing (4·vin) as
  well as by the residue. The fit weighs every sample by the agreement asked at its instant and adds
  the instants that the rows read, from several starts, and keeps the fit whose worst instant is least.
  At tt this gives 3.73, 0.48 and 0.11 mV at 5, 10 and 20 ns.
- **The fitted doublet is not the slow tail.** At several corners the doublet's amplitude sits at its
  ±50 % bound with a time constant near TAU, where it shapes the main settling like a second pole. The
  slow tail of 0.1 to 0.2 mV seen after 12 ns stays below what these fits resolve, so ``doublet_pct``
  and ``doublet_tau_ns`` must not be read as the booster doublet.
- **Agreement read on the fitted steps.** The rows were read on the 12 steps that the fit used, at the
  instants it weighted most. On 12 other steps within the stage's range the same fit missed by far more:
  11.7, 4.17 and 0.484 mV at 5, 10 and 20 ns at ss_hot, against 4.29, 0.79 and 0.142 mV on the fitted
  steps. The worst were the ends of the ramp (±0.78 V at ±3) and ±0.72 V residues in the redundancy
  region. The deck now holds 11 fitted steps, four of them ±0.72 V residues at ±2 and ±3, and 7 held-out
  steps that include the ramp's ends and ±0.72 V residues at levels +2, +1, 0 and −1. The rows read the
  held-out steps only, and the fitted steps are printed beside them (``fit_agreement*_mv``).
- **Held-out steps missed at 5 and 10 ns, and at 20 ns at ff_hot.** Three attempts were recorded.

  1. The equations above, fitted to the new set (``signoff sim signoff/arnstage.toml model --corner C
     -j 1`` at each corner, commit f93c5a7). Held-out steps at 20, 5 and 10 ns: 0.124, 22.8 and 2.77 mV
     at tt, 0.289, 6.06 and 2.84 mV at ss_hot, 0.205, 7.35 and 0.989 mV at ss_cold, 0.195, 4.54 and
     1.38 mV at ff_cold, 0.523, 15.9 and 1.89 mV at ff_hot. The worst step is always +0.78 V or −0.78 V
     at ±3.
  2. New equations, fitted outside the bench to all 28 steps of a trial run at tt (the 16 steps of a
     first fit set and 12 held-out ones), so each figure is the worst error on fitted steps. A
     feed-through kick on the output, excited by the input and the residue and decaying on its own, with
     the amplifier slewing as tanh of the error it sees on the kicked output, gave 12.3 mV at 5 ns. A
     residue that reaches the amplifier in two parts, the input's fast and the DAC's slower, through a
     feed-forward path, gave 6.4 mV on its own 16 fitted steps but 22.2 mV on the held-out ones. Separate
     time constants for the doublets of the input and the residue gave 10.8 mV, and an input excitation
     that saturates (tanh with a fitted knee) ran its knee to the bound and gave 13.4 mV. The equations
     in use give 13.4 mV on the same 28 steps, so none was kept.
  3. A heavier weight on the 20 ns instant, which the binding row reads: three times gave 0.485 mV at
     ff_hot and ten times 0.480 mV, with 0.34 mV or less at the other corners (three times), on the
     held-out steps of the runs in 1. It was not kept, because it was chosen after the held-out figure at ff_hot was seen,
     and a margin of 0.015 mV chosen that way says little.

  The 5 and 10 ns misses come from the output's first move the wrong way. In the first 0.4 ns it is
  about −0.3·vin at every level, and it saturates near 0.18 V. At codes away from mid the output then
  stays there longer: a 0.72 V residue crosses zero about 0.75, 1.0, 1.55 and 1.95 ns after ph2 at
  levels 0, 1, 2 and 3 at tt. One set of parameters in these forms does not follow that.

  The 20 ns miss at ff_hot has another cause, and attempt 3 aimed at the wrong one. It is a static
  compression at the ends of the range. A line in vin and level through the 20 ns values of the fitted
  steps already misses the held-out ±0.78 V steps by +0.415 and −0.479 mV, and the same line with a
  vin³ term misses them by 0.144 mV (a rerun of attempt 1 at ff_hot at commit 0443d94, which gave its
  figures again). No setting of the settling terms can make up for a transfer that has no third-order
  term.
- **Fitted parameters on their bounds.** The fit of the three attempts above returned curve-fit values
  rather than the quantities named. ``doublet_pct`` sat on its +50 % bound at tt, ss_cold and ff_hot,
  and TAU was 0.94 ns at ff_hot, where the transistor error decays with 1.9 to 2.3 ns, and nothing
  failed. A fitted parameter that ends within 0.1 % of its range from a bound now fails the model bench,
  and the ranges are physical ones.
- **Settling after the phase order change.** With the output short held until the plates land, the
  wrong-way move is gone. The output now sits near zero until about 1 ns after ph2 (the 0.8 V step
  passes 50 mV at 1.0 ns at tt and 1.3 ns at ss_hot), then settles with two modes: a late tail of 1.3
  to 2.3 ns and a faster part that has died out by the time the error is 5 mV. The model now takes, in
  this order:

  - the settled transfer, 4·(1 − g)·(vin − d·Vref·(1 − e)/4) + offset + cubic·(vin/Vref)³, fitted to
    the settled value that the late tail of each step extrapolates to;
  - the summing node before and after the plates land (KICK·vin, then −FEEDBACK·(target − vout)) and
    the landing instant, read from the saved summing nodes;
  - the output across the closed short, −SHORT_GAIN times the summing node;
  - the release at DEAD_TIME + DWELL·|vin|, because a larger input holds the OTA further into overdrive
    while the short is closed;
  - slewing as tanh of the summing-node error, dv/dt = SLEW·tanh(FEEDBACK·e/knee), with
    knee = FEEDBACK·SLEW·TAU;
  - TAU, the late tail's time constant, read from 5 mV down to 0.5 mV of every step;
  - a doublet (DOUBLET·step + DOUBLET_INPUT·4·vin)·(exp(−t/DOUBLET_TAU) − exp(−t/TAU)).

  The fitted doublet comes out faster than TAU (0.31 to 0.76 ns, 17 to 50 % of the step), so it is the
  faster of the two modes rather than a slow booster tail. The 0.1 to 0.2 mV slow part seen after 12 ns
  is not resolved by it. The 5 and 10 ns rows are still missed. At 5 ns the worst held-out steps are
  ±0.78 V at ±3 at tt, where the transistors start later than DWELL extrapolates from the fitted inputs
  (which reach only ±0.65 V), and +0.02 V at +1 and +0.22 V at +2 at ff_hot and ss_hot, where the model
  runs ahead with almost no dwell. At 10 ns they are the ±0.78 V steps at tt and ss_hot. A second dwell
  term in the residue's magnitude moved none of these by more than 0.5 mV. Attempts on the new
  circuit, each at 20, 5 and 10 ns on the held-out steps (bench runs of ``signoff sim
  signoff/arnstage.toml model --corner C -j 1``; the tt and ff_hot records came from commit f301f19 with
  the circuit of 1b2a183, the ss_hot and ss_cold records from d47f422, and attempts 2 and 3 were fitted
  to those records outside the bench):

  1. TAU from a tail read from 20 mV and a slow doublet (at least 1.5·TAU), with TAU read again after
     the fitted doublet was taken off the records, three times: 0.458, 16.2 and 2.53 mV at tt, 4.78,
     81.3 and 15.1 mV at ff_hot (the doublet ran to −4.6 % and TAU to 3.09 ns). At ss_hot and ss_cold
     every fit ended with the doublet on a bound, so the bench failed.
  2. The doublet's time constant read from the tail and TAU fitted below it, with the held output and
     the dwell: 0.315, 13.2 and 2.26 mV at tt, 0.355, 15.6 and 0.766 mV at ff_hot, 0.928, 9.18 and
     2.07 mV at ss_hot. At ss_cold TAU ended on its bound.
  3. TAU from the tail, the doublet free on either side of it, and the settled transfer fitted with the
     settling terms: 0.320, 13.0 and 2.23 mV at tt, 0.364, 15.2 and 0.693 mV at ff_hot, 0.870, 7.08 and
     1.67 mV at ss_hot, 0.158, 1.51 and 0.217 mV at ss_cold. The cubic term and the input-driven
     settling terms trade off inside the fitted range and part at ±0.78 V.
  4. The settled transfer from the tails' settled values, read from 20 mV (commit 9d22d2b): 0.361, 14.9
     and 2.37 mV at tt, 0.446, 15.5 and 0.733 mV at ff_hot.

  The tail is now read from 5 mV, the start that gave the least 20 ns error on the fitted steps at tt,
  ss_hot, ss_cold and ff_hot (0.301 mV worst, against 0.526 mV from 20 mV). The held-out figures of commit a992022
  are in the table below. ``model_agreement_5ns`` and ``model_agreement_10ns`` stay in
  ``signoff/pending`` with these figures.

  ==========  =========  ========  =========  =============
  Corner      20 ns      5 ns      10 ns      SNDR (model)
  ==========  =========  ========  =========  =============
  tt          0.267 mV   12.8 mV   2.63 mV    61.6 dB
  ss_hot      0.292 mV   10.0 mV   1.90 mV    61.5 dB
  ss_cold     0.342 mV   2.65 mV   0.402 mV   61.6 dB
  ff_cold     0.134 mV   7.53 mV   1.05 mV    61.6 dB
  ff_hot      0.098 mV   15.4 mV   0.891 mV   61.5 dB
  ==========  =========  ========  =========  =============
- **Model parameters dropped on the way to Icarus.** The settled transfer comes from numpy, and the
  repr of a numpy scalar (``np.float64(...)``) handed to ``iverilog -P`` left the parameter at its
  default without an error, so the SV model ran with no gain, DAC or cubic error (1.57 mV at tt at
  commit 0cab08f, against 0.361 mV from the same fit in Python). The parameters are now passed as plain floats, and the test
  that compares the SV model with the Python equations hands it numpy values.


Encoder and flow
----------------

- **DAC select 0.84 ns late at the slow corner.** The select was decoded behind the decision flops, so
  after routing it reached its pins 2.52 ns after ``clk``: 0.46 ns of clock tree, 1.17 ns for a set flop,
  then the decode and a port buffer. ph2late allows 1.685 ns. The select is now decoded ahead of its own
  flops, and the ports carry no buffer, each of which cost about 0.3 ns. The routed select then arrives
  1.53 ns after ``clk``, and the decode in front of the flops still leaves 0.28 ns of setup slack.
- **code 4 ns outside the select window.** The bubble-tolerant count is a chain of full adders and
  reached its pins 5.7 ns after ``clk`` at the slow corner. code drives nothing in the stage, so it is
  held to the instant at which the residue is taken, ph2 falling.
- **Select margin lost with the routed delay.** ``ramp`` measured the margin of the select against ph2,
  and with the routed delay in d_cosim the select changes 0.03 to 0.05 ns after ph2 at tt, which left it
  with no margin to report. The drivers gate the select with ph2late, so the margin is now read against
  ph2late, and a change while ph2late is high counts as negative.
- **Drivers' delays read on a wrong first decision.** The comparators hold no tap sample before the first
  ph2, so the first decision of a run is not the input's, and the mid select never switched where the
  timing deck expected it. ``flow/driver_timing.sp`` now keeps its first cycle as a warm-up.

Encoder after the design review
-------------------------------

- **Code and DAC select split by a late decision.** ``code`` was counted from a register of the
  decisions, while ``up`` and ``dn`` took the same decisions through an and2 or nor2 into flops of their
  own. A decision edge that reached the pins between the two capture windows was taken by one set of
  flops and not the other. On the routed netlist with SDF at ss, 1.60 V, 100 °C, a t4 fall 0.10 to
  0.45 ns after the ``clk`` pin gave code 3 with DAC level +1, which leaves the residue a whole Vref away
  from what the code tells the back end. The decision register is gone, and ``code`` is summed as
  3 + Σ up − Σ dn from the six select flops. This equals the count for every word, and ``code`` has until
  ph2 falls, so the adder behind the flops costs nothing. ``make gate-level`` now sweeps a decision edge
  across ``clk`` at every code step on the routed netlist. It finds 69, 80 and 24 of 300 cases split at
  the slow, cold and fast corners on the former RTL (routed with the new constraints), and none on the
  new one.
- **Flow's slow corner not the slowest.** The routed block was timed at ss, 100 °C only, but ss at
  −40 °C is slower for it: the review found 0.115 ns of setup slack there against 0.156 ns, and a
  clock-to-select delay of 1.558 ns against the 1.534 ns that d_cosim modelled. The drivers' deck at
  ss_cold also gave a slower mid-select NOR (0.134 ns against 0.113 ns) and slower decision edges
  (0.297 ns against 0.252 ns). ``flow/timing.tcl`` now times the routed block at ss, −40 °C as well, the
  SDC takes the worst of each driver figure over ss_hot and ss_cold, and d_cosim takes its delay from the
  later clock-to-select of the two slow corners. With the new RTL the block keeps 0.061 ns of setup slack
  at ss, −40 °C, its select arrives 1.557 ns after ``clk`` there, and d_cosim takes 1.39 ns.
- **The model fault lost its row.** Once the agreement rows read the held-out steps, ``model_agreement``
  missed at ff_hot without any fault (0.523 mV), and signoff refused the fault on the feedback capacitors
  because its row fails without it. The stretch row ``model_sndr`` (22 dB with the fault at tt, against
  61.6 dB) can't take its place: a run of that row alone judged nothing. The fault stayed built and run,
  and was listed in ``signoff/pending`` until ``model_agreement`` was met again with the cubic term of
  the static transfer. On a copy of commit a992022 with the fault applied, the model bench then gave
  51.6, 73.6 and 56.1 mV at tt, ff_hot and ss_cold, and the fault left the list.

Phase order
-----------

- **Output short released before the plates landed.** The short was opened by ph2 through a NAND two
  gates behind ph2, 0.15 ns after ph2 at tt, while the plate switches' gates crossed mid-supply only at
  0.29 to 0.36 ns. The opening input switches leave the summing nodes 35 to 115 mV apart in the gap
  (``sum_kick_mv`` of ``settle``), and the freed OTA slewed the wrong way on that kick until the plates
  landed. The earlier note above, which moved the release ahead of the DAC, had the order the wrong way
  round. The short is now held by a replica of the slowest plate switch (the mid-level pair of a DAC unit
  with a copy of its NAND and inverter) charging a dummy unit from vss to vcm, and released once a
  detector on that unit has tripped. Settling before the change, in the CI run of 8636206: 0.0777,
  0.354, 0.0505, 0.116 and 0.437 mV at 20 ns at tt, ss_hot, ss_cold, ff_cold and ff_hot, and 3.9 mV at
  10 ns at tt (``settling_10ns``, stretch). After it, in the CI run of a313522, which also holds the
  metal4 rails and the new bias: 0.0718, 0.287, 0.0482, 0.092 and 0.229 mV, and 4.12 mV at 10 ns. The
  summing nodes sit 34.9 to 115 mV apart in the last nanosecond before ph2 in that run (51.7 mV at
  tt). Smaller or balanced input-switch charge was not tried.
- **Thin release gap at the hot corners.** With the detector and two stages behind it, the short's
  gates crossed mid-supply only 0.01 ns after the last plate had come within 1 mV of its final level at
  ss_hot and 0.05 ns after it at ff_hot, against 0.17 and 0.19 ns at tt and ss_cold. The detector's regular NMOS, whose gate reaches only vcm, conducts earlier
  when hot, while the lvt plate switches are slower there. Four more light stages behind the detector
  give 0.16 ns or more at every corner.
- **Landing read on a moving reference.** Read against each plate's final level, the landing time
  followed the vcm pin, which recovers from the charge of all the plates through the bench's 5 ohm and
  100 pF over about a nanosecond, and the short's own gate edge, which kicks the plates by about 1.5 mV
  through the outputs and Cf as it starts. ``settle`` now reads each plate against the vcm pin (at mid
  code every plate is driven there) and takes the release from the first 20 mV of either gate's edge.

Next stage
----------

- **Held value off by 4.9 % of the residue.** ``ramp`` at tt (``signoff sim``, commit 1b2a183) gave 35.7 mV between the value held on the
  next stage's capacitors and the residue as ph2 falls, after the mean over the record (0.42 mV) was
  removed, against 0.8 mV. The error grows with the residue, about 4.9 % of it. The CI run of 74eba97
  gave 22.4 to 47.7 mV over the five corners.
- **Cause, split into its two parts.** A scratch copy of the ``gain`` deck at tt (seven residues from
  -0.8 to +0.8 V in one code, commit ef3d082) carried a second next-stage sampler beside the real one,
  driven through ideal buffers from the stage's outputs low-passed at 1 ns, so that it samples the same
  residue without the kick of its own switch on the stage's output. Read 2 ns after ph2 falls, with the
  mean over the seven levels removed:

  ============================================  =================
  Held value against the residue                Largest, mV
  ============================================  =================
  Real sampler on the stage's output            38.6
  Same sampler, kick-free drive                 33.7
  Difference, the stage's own share             8.2
  ============================================  =================

  The kick-free sampler holds 1.6, 12.3 and 33.6 mV high at 0.08, 0.4 and 0.8 V: its CMOS switch puts
  a signal-dependent charge on its own top-plate capacitors, since the NMOS and PMOS channel charges
  move the same way with the signal. That part is the next-stage model's and is out of this stage's
  reach. The stage's share comes from the half of the channel charge that lands on the stage's output
  while the switch is still closing. An earlier note put that share at 0.5 %, from ideal levels driving
  the sampler; a kick-free copy of the real residue puts it at up to 2 % at 0.4 V.
- **Three attempts on the stage's timing and output**, each in the scratch deck above at tt, figure as
  in the row (largest held error after the mean):

  1. DAC and loop switches opened two inverters later after ph2 falls (two more inverters in the
     drivers' delay chain): 40.5 mV, share 8.8 mV. The share comes from the sampler's own edge, not from the stage moving after it.
  2. 0.3 pF MIM more on each output, to take the kick on more capacitance: 37.5 mV, share 6.2 mV. It
     would also slow the loop, CLeff growing from about 0.91 to 1.2 pF; the settling rows were not run
     with it.
  3. A dummy switch pair on each output, its gates driven the other way from ph2, so that its channel
     takes the charge that the sampler's switch gives back: 29.8, 21.2 and 18.1 mV with dummies of 10,
     20 and 30 um against the sampler's 20 um. The cancellation flattens out, because the charge that
     sets the held value is the part on the hold side, which a dummy on the other side reaches only
     through the closing switch; it also tunes this stage to one assumed load.

  None came within a factor of 20 of 0.8 mV, and none went into the design. With the next stage
  sampling on its top plate through a CMOS switch, 33.7 mV of the figure is that sampler's own, so the
  row stays in ``signoff/pending`` with its best CI figure, printed as out of reach with these three
  records.
- **CM loop lost at ss_cold.** After the phase-order change and the new bias, ``cmloop`` at ss_cold gave no
  unity-gain crossing in the clean-clone CI run of d962c2e: Newton's method from zero failed, and gmin and
  source stepping then ended on a state with both outputs at 0.04 V and cmc above vdd, where the loop
  gain stays below 0 dB. The drivers were right in that state (short open, replica at vcm). A nodeset
  that starts both outputs on vcm leads the stepping to the working point, with 86.9° at ss_cold and 90.5
  to 95.4° at the other corners.

Run time
--------

- **Operating point lost with KLU at ss_cold.** With ``.options klu`` in ``ramp`` and ``overload``, the
  nominal runs at ss_cold (``signoff sim``, commit c1e217b, each run of every bench stopped once its
  initial solution was logged) failed both gmin and source stepping, and ngspice fell back to a
  transient operating point. ``overload`` then stayed in that solve for over 3 minutes. ``ramp``, run to
  its end, read 119.8 and 23.6 mV of residue error on its first two cycles, which started from a wrong
  state, against at most 1.94 mV on the rest. Every other deck, corner and mismatch sample found its
  operating point by stepping with KLU. The cause was not traced further than the solver: with the
  default Sparse solver both decks found the point at every corner (``ramp`` in the CI run of 74eba97,
  ``overload`` in the runs below). Fix: ``ramp`` and ``overload`` keep Sparse and keep ``xtrtol=7``.
  Sparse with xtrtol 7 read the ramp at 2.006 mV at tt (as with KLU) and 1.939 mV at ss_cold, in 488
  and 510 CPU-s, and the overload recovery at 0.043, 0.015, 0.093, 0.091 and 0.0091 mV at tt, ss_hot,
  ss_cold, ff_cold and ff_hot.
- **Out-of-reach records read as file names.** The recorded attempts of ``next_stage_hold`` and the 5 and
  10 ns agreement rows were written into ``signoff/arnstage.toml`` as sentences. signoff reads each entry
  of ``out_of_reach`` as the path of a record, so in the CI run of a313522 the three rows ended as errors
  ("there is no file ...") rather than as pending misses with their figures. Each attempt is now a record
  of its own under ``doc/attempts/``, and in the CI run of a57d19d the three rows read as failed and
  pending, with their figures.
