ARNSTAGE datasheet
==================

ARNSTAGE is the 2.5-bit first stage of a 10-bit, 20 MS/s pipeline ADC on SKY130. It samples a ±0.8 V
differential input, resolves it into a code of 0 to 6 with six comparators, and amplifies the residue
``Vres = 4·Vin − (code − 3)·Vref`` by four within a 20 ns amplify phase, with ``Vref = VREFP − VREFN =
0.8 V``. The comparator thresholds sit at ±100, ±300 and ±500 mV, so a comparator may be off by up to
±100 mV before the residue leaves the back end's ±0.8 V range.

The residue amplifier is a fully differential switched-capacitor stage. Each side samples the input on
four 250 fF cap_mim_m3_1 units (Cs, about 1 pF) while one unit (Cf) is reset, then the bottom plates of
three Cs units switch to the DAC levels and Cf closes the loop from the output. The OTA is a folded
cascode whose NMOS and PMOS cascodes are gain-boosted, and a switched-capacitor CMFB holds the output
common mode at VCM. The encoder is registered SystemVerilog.

Block diagram
-------------

::

   vinp/vinn ──┬──► mdac: Cs, Cf, switches ◄── up/dn ◄── encoder (SV) ◄── clk, rst_n
               │      sum │   ▲ out                       ▲ t1..t6
               │          ▼   │                           │
               │         ota ◄─ cmfb               6 × comparator ◄── ladder ◄── vrefp/vrefn
               │          ▲                               ▲
               └──────────┼───────────────────────────────┘
   ibias ──► bias ────────┘ (ota, boosters, cmfb, vcmi)
   ph1, ph1e, ph2 ──► drivers ──► mdac, cmfb, comparators

Pins
----

The analog stage (``arnstage``) and the encoder (``encoder``) are separate blocks. In the stage runs the
encoder's ``up`` and ``dn`` drive the stage's DAC select, and the stage's decisions ``t1`` to ``t6`` are
the encoder's ``therm``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Range
   * - ``vdd``, ``vss``
     - supply
     - power
     - 1.62 to 1.98 V
   * - ``vinp``, ``vinn``
     - input
     - analog
     - common mode 0.8 V ± 50 mV, ±0.8 V differential
   * - ``vrefp``, ``vrefn``
     - input
     - analog
     - 1.2 V and 0.4 V, 50 µA into the ladder
   * - ``vcm``
     - input
     - analog
     - 0.8 V, output common mode and DAC mid level
   * - ``ibias``
     - input
     - current
     - 20 µA into the pin
   * - ``ph1``, ``ph1e``, ``ph2``
     - input
     - clock, CMOS
     - 0 to VDD, 100 ps edges
   * - ``up1`` … ``up3``, ``dn1`` … ``dn3``
     - input
     - logic, CMOS
     - 0 to VDD, valid 1.664 ns after clk, before the drivers' ph2late gates them in
   * - ``t1`` … ``t6``
     - output
     - logic, CMOS
     - thresholds −500, −300, −100, +100, +300, +500 mV, valid within 1.5 ns of ph1e falling (0.5 ns
       before clk)
   * - ``voutp``, ``voutn``
     - output
     - analog
     - common mode 0.8 V, ±0.8 V differential, for a 0.5 pF switched load a side whose switches settle it
       within the amplify phase (the testbenches' next stage is cleared to VCM in ph1 and samples through
       20 µm low-threshold CMOS switches)
   * - ``clk``, ``rst_n`` (encoder)
     - input
     - logic
     - 20 MHz, rising edge 2.0 ns after ph1e falls; reset active low, asynchronous
   * - ``therm[5:0]`` (encoder)
     - input
     - logic
     - t1 … t6, arriving 0.5 ns before clk
   * - ``code[2:0]``, ``up[2:0]``, ``dn[2:0]`` (encoder)
     - output
     - logic
     - code = Σ therm (0 … 6); unit i takes t_i + t_(i+3) − 1

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.8 V (1.62 to 1.98 V), one supply
   * - Temperature
     - −40 to 85 °C
   * - Conversion rate
     - 20 MS/s, 50 ns period
   * - Process corners
     - tt; ss at 85 °C and −40 °C with high resistors and capacitors; ff at −40 °C and 1.98 V and at 85 °C
       and 1.62 V with low resistors and capacitors
   * - Reference source impedance
     - 5 Ω and 100 pF a pin (as in the testbenches)
   * - Input source impedance
     - 50 Ω a side

Every clock edge is placed as below in each 50 ns cycle.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (ns)
   * - ph1 and ph1e rise: the MDAC tracks, the comparator capacitors move from their taps to the input
     - 0
   * - ph1e falls: the summing nodes are released and the comparators latch
     - 22.0
   * - ph1 falls: the input switches open, and the output short stays closed
     - 22.5
   * - clk rises: the encoder registers the DAC select decoded from ``therm``
     - 24.0
   * - ph2 rises: the DAC plates and unit 4 are driven, and Cf closes the loop
     - 25.5
   * - the output short is released, once a replica of the slowest plate switch has charged its dummy
       unit to vcm
     - 25.5 + 0.65 to 1.5
   * - ph2 falls: the next stage samples the residue
     - 45.5

Results
-------

Each figure is marked by where it comes from:

- *extracted OTA*: the whole stage in ngspice, with the OTA's core, its two boosters and the bias
  extracted from their layouts (devices and capacitance) and every other block schematic with estimated
  wire loads
- *extracted OTA, flat*: the drawn top cell of the OTA with its bias, extracted flat with the straps between
  its leaves
- *schematic*: the block's hand-written netlist
- *model*: the real-number SystemVerilog model, with its parameters fitted from transistor runs at the same
  corner
- *RTL* and *routed encoder*: the encoder's testbenches in Icarus, and the encoder after the OpenROAD flow

.. include:: results.rst

Area
----

The OTA, its boosters and its bias are drawn (``make layout``), and their sizes below are the bounding
boxes of the built GDS. The rest of the stage is not drawn. Its area is estimated from the capacitors that
it must hold, which dominate it: the MDAC's ten 11 × 11 µm units, the CMFB's four 5 × 5 µm capacitors and
the comparators' 24 input and bottom-plate capacitors, 3,100 µm² of MIM in all, taken at 1.5 times that
area for spacing and wiring. The transistors of the comparators, switches and drivers and the ladder are
counted at 3,000 µm². The estimate is not a layout and is marked as one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
     - From
   * - ``ota`` (core and four boosters, top cell)
     - 58.0 × 139.1
     - 8,068
     - drawn
   * - ``ota_core``
     - 45.0 × 73.0
     - 3,285
     - drawn
   * - ``ota_nboost`` (placed twice)
     - 20.8 × 29.8
     - 620
     - drawn
   * - ``ota_pboost`` (placed twice)
     - 18.7 × 22.4
     - 419
     - drawn
   * - ``bias``
     - 54.3 × 60.5
     - 3,287
     - drawn
   * - Capacitors, switches, comparators, ladder and drivers
     -
     - about 7,700
     - estimate
   * - ``arnstage``
     -
     - about 19,100 (0.019 mm²)
     - drawn cells plus the estimate

Power
-----

The stage takes 3.08 mW at tt from its supply, the references and the bias current, over 20 clocked
cycles of a full-scale ramp (``power`` in the CI run named under Results). The split below comes from the same deck with each block fed
through its own ammeter (``python3 -m arnstage.power_blocks``, a deck generated from ``benches/power.sp``
and ``spice/arnstage.spice``), run once at tt on the tree of commit e6bad63 with the d_cosim delay of
1.36 ns then in use.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Share (%)
   * - OTA core and boosters
     - 2.593
     - 84.9
   * - Bias (and the 20 µA into ``ibias``, 0.036 mW)
     - 0.218
     - 7.1
   * - Drivers
     - 0.152
     - 5.0
   * - Comparators
     - 0.047
     - 1.5
   * - References (ladder and DAC charge)
     - 0.039
     - 1.3
   * - CMFB, MDAC switches and the next-stage sampler
     - 0.007
     - 0.2
   * - Total
     - 3.056
     -

Noise
-----

``noise`` is a ``.noise`` estimate, because ngspice has no periodic noise analysis. The sampled term is kT
of the whole summing node over Cs², which at tt and 85 °C is 1430 fF and 119.6 µV, above the 102.9 µV of the
``.noise`` run of the sampling network, so the larger is used. The summing-node capacitance is measured
with equal and opposite probes on both summing nodes, so the input pair's Cgs counts whole. By hand,
√(2kT·1430 fF)/(4 × 248.65 fF) at 358.15 K is 119.57 µV, as the run prints. The amplify-phase noise
splits over the device groups as below, in percent of its output noise power, from ngspice's per-device noise in the
``noise`` runs at 85 °C of the CI run named under Results. The tail and the bias give under 0.001 %.

===========  ====  ===============  =======  ======
Group        tt    ss_hot, ss_cold  ff_cold  ff_hot
===========  ====  ===============  =======  ======
Input pair   47.0  46.3             46.6     45.5
Sinks        21.3  21.7             20.8     20.7
Sources      14.3  13.8             14.6     14.3
Boosters     14.1  13.4             15.1     15.4
Cascodes     1.9   2.4              1.9      2.4
Switches     1.5   2.4              1.1      1.7
===========  ====  ===============  =======  ======

The OTA
-------

Each leaf of the OTA is drawn from the kit's device generators by a short Magic Tcl script under
``layout/``. The input pair is common-centroid with dummies, and each matched pair of sources, cascodes
and sinks is interdigitated with end dummies. Each booster is drawn once and placed twice. The top cell
``ota`` places the core and the four boosters with their pins facing, is DRC-clean, and matches
``spice/ota.spice`` in LVS (``signoff/ota.toml``).

The stage runs simulate the leaves extracted but leave out the straps between them. Their capacitance,
summed over every capacitor of each net in ``signoff extract signoff/ota.toml``, is small against the
leaves' own:

===============  ================  ==================
Net              Top cell (fF)     Leaves alone (fF)
===============  ================  ==================
foldp / foldn    112.38 / 112.61   112.31 / 112.53
sinkp / sinkn    38.82 / 38.06     38.73 / 37.96
pcascp / pcascn  35.39 / 36.54     35.34 / 36.50
ncascp / ncascn  19.52 / 18.22     19.41 / 18.11
===============  ================  ==================

The supply reaches the core on metal4. A 2 µm metal4 rail beside the core carries each supply pin, every
source and sink row has a metal4 strap of its own, and each strap is fed from its row's metal2 rail line
through nine via2 and via3 stacks. Each segment carries its current within the kit's limits at 90 °C:

===========================  ==================================  ==========  ===================  =============
Net                          Segment                             Current     Width or cuts        Limit
===========================  ==================================  ==========  ===================  =============
vdd                          metal4 rail and pin                 1.44 mA     2.0 µm               13.6 mA
vdd                          core spine, metal4                  1.20 mA     3.0 µm               20.4 mA
vdd                          strap over source row 7 and row 8   0.60 mA     6.0 µm               40.8 mA
vss                          metal4 rail and pin                 0.84 mA     2.0 µm               13.6 mA
vss                          strap over the sink row             0.60 mA     5.0 µm               34 mA
tailsource                   strap over the tail row and pin     0.60 mA     5.0 µm               34 mA
vdd, vss, tailsource         via2 and via3 stacks of a strap     0.60 mA     9 × (6 + 6) cuts     0.48 mA a cut
vdd, vss, tailsource         row rail line, metal2               0.60 mA     1.0 µm               2.8 mA
vdd, vss, tailsource         rail strip, via1                    40 µA       3 cuts               0.87 mA
vdd, vss                     rail to a booster bus, via2, via3   0.128 mA    3 + 3 cuts           1.44 mA
vdd, vss                     booster bus, metal2                 0.128 mA    0.4 µm               1.12 mA
foldp, foldn                 drain line to riser, via2           0.32 mA     1 cut                0.48 mA
foldp, foldn                 riser, metal3                       0.60 mA     0.4 µm               2.72 mA
sinks, outputs, tail         riser, via2                         0.30 mA     1 cut                0.48 mA
===========================  ==================================  ==========  ===================  =============

The core's currents are from the capacitance-only extraction at tt, and the boosters' are their design
values (56 µA a rail for each NMOS-cascode booster, 64 µA for each PMOS-cascode one). A stack carries at
most 0.10 mA a cut even if it took its row's whole current. ``make rc-check``, outside CI, runs
``ota_loop`` at tt and ff_hot on the top cell extracted with wire resistance as well, and writes its
figures to the supply-drop note beside this datasheet, which names the commit it ran on. There the
lowest source terminal of the core sits 0.99 mV below the vdd pin (33.7 mV on commit 0443d94, before the
rails were redrawn, with only the check added), against the 3 mV that the design allows, and the core's source current is within 1.2 % of the
capacitance-only run.

The output risers run to the left of the input pair and both input pins leave on the right, so no input
line crosses an output. The capacitance from each output to each input, in the capacitance-only
extraction of the top cell (``signoff extract signoff/ota.toml ota``) on the commits named, is:

===========  ==================  ===============
Pair         0443d94 (fF)        54cfdad (fF)
===========  ==================  ===============
inp, outp    0.1858              0.0483
inn, outn    0.1253              0.0082
inp, outn    0.0897              0.0070
inn, outp    0.0414              0.0222
===========  ==================  ===============

Each output feeds back positively to the input on its own side, so the net coupling is 0.041 fF at inp and
−0.014 fF at inn, against 0.096 and 0.084 fF before and the 0.05 fF that the gain budget allows.

.. figure:: ota_layout.png

   The drawn OTA: the core with the four boosters, from the built GDS (``make layout-plot``).

.. figure:: loop_gain.png

   Loop gain of the amplify phase at each corner, extracted OTA (``loop`` runs of the CI run named under
   Results, ``python3 -m arnstage.plot --loop``).

Transfer and settling
---------------------

.. figure:: ramp_tt.png

   Residue and its signed error against the ideal transfer with the stage's own code, at tt, from a
   ``signoff sim`` run of ``ramp`` (``make ramp``). The ideal transfer uses the nominal 0.8 V reference,
   so the DAC-step error of about 0.07 % at tt shows as an error that grows by about 0.5 mV a code step.

.. figure:: settling.png

   The 0.8 V step of the ``model`` bench at each corner: transistors (solid), the fitted model (dashed)
   and the SystemVerilog model in Icarus at 5, 10 and 20 ns (dots), against the fitted final value
   (``python3 -m arnstage.plot --settling`` on the ``model`` runs of the CI run named under Results).

The model
---------

The real-number model (``model/arnstage_model.sv``) samples the input and latches six comparators with
their offsets when ph1e falls, subtracts the DAC level, and follows the amplify phase term by term:

- the settled residue, 4·(1 − g)·(vin − d·Vref·(1 − e)/4) + offset + cubic·(vin/Vref)³, whose cubic term
  takes the capacitors' voltage coefficient and the OTA's compression at full swing;
- the summing node's kick before the plates land (KICK·vin) and its step when they land
  (−FEEDBACK·(target − vout)), read from the summing nodes that the bench saves;
- the output held across the closed short (−SHORT_GAIN times the summing node), released after
  DEAD_TIME + DWELL·|vin|;
- slewing as tanh of the error that the input pair sees, dv/dt = SLEW·tanh(FEEDBACK·e/knee), with
  knee = FEEDBACK·SLEW·TAU;
- linear settling with TAU, read from the late tail of every step between 5 and 0.5 mV;
- a doublet, (DOUBLET·step + DOUBLET_INPUT·4·vin)·(exp(−t/DOUBLET_TAU) − exp(−t/TAU)).

The ``model`` bench fits these at each corner from a whole-stage run of 11 residue steps of both signs
(0.4 and 0.8 V at mid code, 0.2 to 0.4 V at ±1 to ±3, and ±0.72 V at ±2 and ±3) and one comparator run,
and fails if a fitted parameter ends on its bound. It then runs the model in Icarus through these and
through 7 held-out steps of the same run, among them the ramp's ends (±0.78 V at ±3) and ±0.72 V residues
at levels +2, +1, 0 and −1, and the agreement rows read the held-out steps only. If the DAC select changes
inside ph2 (a reset asserted there), the model restarts its response from its present output. The
fitted doublet is faster than TAU (0.3 to 0.8 ns), so it is the faster of the two settling modes and not
the booster doublet, and the slow part of 0.1 to 0.2 mV seen after 12 ns is not modelled. The long
records (an 8192-point spectrum and a 10-bit code-density ramp) are run by ``make linearity`` and
reported in the linearity note beside this datasheet.

The encoder
-----------

The encoder decodes the six decisions into the DAC select ahead of its own six flops, which take it on
the rising edge of ``clk``, so ``up`` and ``dn`` leave the block straight from flops. ``code`` is summed
from the same flops as 3 + Σ up − Σ dn, which equals the number of decisions above threshold for every
word, bubbles included. Code and DAC select therefore come from one set of flops, and a decision edge
near ``clk`` can't give a code that the DAC did not subtract. Reset (``rst_n`` low) is asynchronous and
sets mid code: ``code`` = 3 and no unit selected.

``make flow`` takes the encoder through the stock OpenROAD flow on sky130hd with the slow (ss, 1.60 V,
100 °C) and fast (ff, 1.95 V, −40 °C) Liberty corners and no port buffers, and ``flow/timing.tcl`` then
times the routed block with its extracted parasitics and a 5 % derate (early 0.95, late 1.05) at these
two and at ss, 1.60 V, −40 °C, which is slower for this block than ss at 100 °C. The flow repairs
against the first two only. The extraction uses the platform's one set of RC rules at every corner. The
constraints in ``flow/encoder.sdc`` follow the stage's timing, with the worst of each driver figure
from ``make driver-timing`` (the whole stage at ss_hot and ss_cold, deck ``flow/driver_timing.sp``):

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Origin
   * - ``clk``
     - 50 ns period, 0.1 ns edges
     - phases with 100 ps edges
   * - ``therm``
     - valid 0.5 ns before ``clk``, held until 48 ns after it, 0.297 ns edges (20 to 80 %, ss_cold)
     - the comparators latch when ph1e falls, 2.0 ns before ``clk``
   * - ``up``, ``dn``
     - valid 1.664 ns after ``clk``
     - ph2 at 1.5 ns, ph2late 0.298 ns behind it (ss_hot), the mid-select NOR 0.134 ns (ss_cold)
   * - ``code``
     - valid 21.5 ns after ``clk``
     - drives nothing in the stage, and is taken with the residue when ph2 falls
   * - ``rst_n``
     - released 36 ns after ``clk``
     - released 10 ns into the cycle in the transistor runs
   * - every output
     - 40.6 fF load (ss_hot)
     - the drivers' gates and a 100 µm route

The routed block (``signoff sim signoff/arnstage.toml flow --corner tt``) has its least setup slack,
0.061 ns, at ss, −40 °C (0.139 ns at ss, 100 °C and 0.378 ns at ff), and its least hold slack, 0.464 ns,
at ff. Its select reaches the pins 1.557 ns after ``clk`` at ss, −40 °C and 1.525 ns at ss, 100 °C.

The transistor runs model the routed encoder in d_cosim: a delay of 1.39 ns, and the 0.174 ns that the
bridges and the 100 Ω outputs add, give 1.564 ns from ``clk`` to ``up1``, just above the later of the two
routed clock-to-select delays. The later mid select then settles 0.123 ns before ph2late rises at ss_hot,
0.103 ns before it at ss_cold and 0.037 ns before it at ff_cold, where the slow corner's delay is kept
(``make driver-timing DRIVER_CORNERS="ss_hot ss_cold ff_cold"``). Over the 100-cycle ramp at ff_cold the
last select change comes at least 0.082 ns ahead of ph2late (``select_margin_ns`` of ``signoff sim
signoff/arnstage.toml ramp --corner ff_cold``), so the select never changes while ph2late is high there.

``make gate-level`` runs the routed netlist in Icarus with the cells' timing models and the late delays
of an SDF that OpenSTA writes from the flow's extraction, once at each of the three Liberty corners. For
every step between neighbouring codes, both ways, the one decision that changes moves from 0.6 ns before
to 0.6 ns after the ``clk`` pin in 0.05 ns steps (300 cases). Ten nanoseconds later ``code`` − 3 must
equal the DAC level of ``up`` and ``dn`` and be the old or the new code, with no unknown bit, and each
step must take the old word at some offsets and the new one at others. Note that Icarus applies no timing
checks, so a flop inside its setup window takes the value at its clock edge and never goes unknown, and
that it cannot annotate the 28 wires to and from the block's ports (2 ps at most), which are dropped.
On the routed block above no case splits at any corner, with the select 1.449, 1.481 and 0.499 ns after
``clk`` (slow, cold and fast, not derated). The former encoder, which counted ``code`` from a second
register of the decisions, split 69, 80 and 24 of the 300 cases when routed with the same constraints.

The encoder's testbench (``benches/logic/encoder_tb.sv``) closes the loop through the real-number model
with its default parameters. The model's decisions go into the encoder, and the encoder's ``up`` and
``dn`` set the model's DAC level. Over 444 cycles the input ramps slowly from −0.78 to +0.78 V and back,
then takes random levels. In the last 64 cycles every 6-bit word is forced into the flops in turn, and
before them about one cycle in six gets a bubble between the model and the encoder. Reset is held for the
first two cycles and asserted twice more, once in ph1 and once inside ph2. Every cycle the bench checks
``code``, ``up`` and ``dn`` against the DAC rule applied to the word that the flops took (or mid code in
reset). It checks the residue held at ph2 falling against the ideal transfer within 0.8 mV, at the DAC
level that the select carried when ph2 rose, and the residue within ±0.8 V on every cycle without a
bubble or reset. The reset inside ph2 sets mid code while the DAC switches are closed, and the model then
restarts its response from its present output towards the new level. That cycle has too little of the
phase left to settle, so the bench counts and prints it and does not check its residue, and it fails if
no such cycle occurred. The reset test (``benches/logic/encoder_reset_tb.sv``)
clocks unknown decisions into the encoder, asserts reset between two edges and counts the output bits
that are X or Z 1 ns after the assertion and 1 ns after the next ``clk`` edge.
