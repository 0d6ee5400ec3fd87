Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and were given only
the requirements and the plan. A second set of cases was found later by reading the plan against the
specification. Each case below was worked through against the plan and held. The plan carries the fix, and
the last column names the test or run that covers it. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A four-input StrongARM compares the input and the tap at different common modes. At an input
       common mode of 0.75 V the +500 mV threshold moves to about 595 mV, at 0.85 V to about 430 mV, and
       with a 3-sigma offset the residue leaves the back end's range.
     - high
     - Every comparator samples the input minus its tap on its own capacitors and has one input pair.
     - ``comp`` on the +500 mV comparator. ``ramp`` at tt with the input common mode at 0.75 and 0.85 V
       (recorded in the results table of the README).
   * - DR-2
     - At ss_cold the regular PMOS has a threshold near 1.0 to 1.2 V, so the PMOS cascode gate sits below
       the floor of an NMOS-input booster.
     - high
     - PMOS cascodes in pfet_01v8_lvt, PMOS booster with a folded output reaching about 0.25 V.
     - ``ota_dc`` at ss_cold (with the corners).
   * - DR-3
     - A signed error meets a lone maximum only by being negative.
     - high
     - Every error figure is printed as a magnitude. The comparator offset is the one signed figure,
       because its row takes a sigma (second review, case 2).
     - ``tests/test_measure.py`` and ``tests/test_post.py``: negative deviations come back as positive
       errors of the same size.
   * - DR-4
     - The gain-error budget summed to 0.20 % before the summing-node coupling was counted.
     - medium
     - OTA at least 90 dB over +-0.4 V, coupling at most 0.05 fF, mismatch on the differential gain.
     - ``gain_error_mismatch`` (20 samples). ``ota_dc`` also prints ``gain_0p4_db``.
   * - DR-5
     - With p2 at four times the loop unity-gain frequency the booster window had no width.
     - medium
     - p2 at least eight times the loop unity-gain frequency at every corner.
     - ``loop`` prints ``p2_ratio`` beside ``booster_ratio``. ``booster_phase_margin`` at every corner.
   * - DR-6
     - Between amplify phases the OTA ran open loop and could start the next phase from a rail.
     - medium
     - The outputs are shorted to each other and to VCM outside the amplify phase.
     - ``settle`` steps from the clocked reset. ``ramp`` alternates full-scale residues.
   * - DR-7
     - A transfer built on ideal thresholds reads 800 mV of error whenever a comparator picks the other
       redundant code.
     - medium
     - The residue error uses the stage's own registered code. The code is counted apart.
     - ``tests/test_measure.py`` (redundant code is no error). ``ramp`` prints ``code_misses``.
   * - DR-8
     - At ss_cold the VCMI reset switch has no overdrive.
     - medium
     - VCMI reset and signal switches in lvt devices where needed, below 100 ohm at ss_cold.
     - ``settle`` and ``ramp`` at ss_cold (with the corners).
   * - DR-9
     - An input common-mode error lands on the summing nodes, not on the output common mode.
     - medium
     - Tail sized for 0.21 V at ss_cold.
     - ``settle`` and ``gain`` at ss_cold with the input common mode at 0.85 V (with the corners).
   * - DR-10
     - The d_cosim output delay (1 ns) and the dac_bridge high level (1.0 V) defaults leave 0.3 ns before
       ph2 and half-driven DAC gates.
     - medium
     - d_cosim delay 100 ps, bridges from 0 to VDD with 100 ps edges.
     - ``ramp`` prints ``select_margin_ns``, the least time from a DAC-select change to ph2.
   * - DR-11
     - The budget said the stage does not slew. The 0.8 V step steers the whole tail.
     - low
     - Slew is budgeted, and the model fits it, in a tanh form, from whole-stage steps at each corner.
     - ``model`` prints ``slew_v_per_ns`` at every corner (0.34 to 0.41 V/ns in the CI run of 8636206).
   * - DR-12
     - A whole sign-off run takes 150 to 170 CPU-minutes against a 120-minute CI limit on two cores.
     - low
     - ``startup`` runs without comparators and logic. ``ramp`` and ``startup`` save only measured nodes.
     - CI time recorded with each whole run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Every figure is a magnitude, and the offset row takes the sigma over 30 samples. The sigma of
       magnitudes of a zero-mean normal offset is 0.60 of the true sigma, so a 24 mV comparator would
       pass the 15 mV limit.
     - high
     - ``comp`` prints the signed offset (named in the bench's ``as_printed``), and the row takes the
       sigma of the signed values.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` with a known offset of each sign.
       ``comparator_offset`` over 30 samples.
   * - SR-2
     - The summing nodes were released at 22.0 ns and the output short at 22.5 ns, but the loop closed
       only at 25.5 ns. An offset or a fast input could drive the open-loop output to a rail before the
       amplify phase.
     - medium
     - Cf stays across the OTA in every phase, and the output short is held by its own latch from ph1
       until ph2 rises, so the OTA is never open loop.
     - ``sine`` (row ``function_fast_input``) at tt, a 9.5 MHz full-scale input (up to 46 mV/ns),
       judged against the input at its fitted sampling lag (0.21 ns, the source and switch RC), with the lag
       itself held to 0.5 ns by the row ``function_fast_input_lag``. A hand
       run of the same input with a 5 mV source at the OTA input shifted every residue by a static
       28.5 mV (5.7 times the offset, the noise gain) and left the same 2.0 mV largest error after the lag,
       with the output within 0.21 mV of its final value over the last 5 ns.
   * - SR-3
     - Nothing held the encoder to its 0.5 ns input and 1.5 ns output windows, so a slow encoder would
       pass the flow with positive slack and pass the transistor runs with zero-delay logic.
     - medium
     - The flow constrains the thermometer inputs to arrive 0.5 ns before clk and the selects to be
       valid 1.5 ns after it, less the drivers' delay, and the d_cosim delay of the transistor runs follows
       the routed clock-to-select delay at the slowest corner.
     - ``flow_setup`` and ``flow_hold``. ``ramp`` prints ``select_margin_ns``. The select is now decoded ahead
       of its own flops (MR-1, MR-3), with the thermometer inputs still held to 0.5 ns before clk.
   * - SR-4
     - The next stage sampled on the edge that opens this stage's loop. A late sampler reads an output
       that is already moving.
     - medium
     - The drivers open the DAC and Cf loop two inverters after the next stage's sampler has opened
       (0.40 ns after ph2 falls at tt).
     - Drivers timing read from the ``settle`` waveforms. A check of the value that the next stage holds
       is still open, because the next-stage model in the testbenches samples on its top plate and adds
       its own charge injection (14 mV in the fast-input run).

Review of the built stage
-------------------------

The stage as first landed was read as netlists, benches and waveforms, and a few benches were run again,
including short benches at ff, 85 °C and 1.62 V. The figures in the last column are from ``signoff sim``
runs of each bench at the five corners with the drawn OTA leaves and bias extracted, unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - At ff, 85 °C and 1.62 V with low resistors the OTA gave 75.7 dB over ±0.6 V, because the cascode
       headroom came from res_high_po drops that shrink there while the saturation voltages grow.
     - high
     - Fifth corner ``ff_hot``. Every cascode gate and sink reference comes from a transistor replica at
       the same current density. ``ota_dc`` prints the least Vds − Vdsat of each device group.
     - ``ota_gain_0p6`` and ``ota_gain_0p8`` at five corners: 88.6 and 80.4 dB at ff_hot. The PMOS
       cascodes keep the least margin there (4.6 mV at the worst output level).
   * - RV-2
     - ``input_noise`` was 202.8 µV at ff_cold, with the sources, sinks and boosters giving more than half
       of the amplify share.
     - high
     - Quieter boosters, a 0.3 pF differential output load for the noise bandwidth, and the share of each
       device group printed by ``noise``.
     - ``input_noise`` at five corners: 170.5 to 190.9 µV. The boosters give 11 to 14 % of the amplify
       noise power, the input pair 46 to 48 %.
   * - RV-3
     - ``gain`` fitted a residue of ±0.32 V, while the OTA gain is lowest at ±0.8 V.
     - medium
     - The fit spans inputs to ±0.2 V at mid code, a residue to ±0.8 V.
     - ``gain_error`` at five corners (0.009 to 0.036 %) and ``gain_error_mismatch``.
   * - RV-4
     - The last CI run took 237 CPU-minutes at four corners on the schematic, 95 of them in ``gain`` at a
       10 ps step.
     - medium
     - Each bench runs at the coarsest step that agrees with a fine-step run of it.
     - CPU-minutes of each bench in the README, from the last whole run.
   * - RV-5
     - With held levels the residue error grows by about 0.5 mV a code step from mid code. The ladder's
       50 µA through the 5 Ω reference sources lowers VREFP − VREFN by about 0.5 mV, so the DAC subtracts
       about 0.06 % too little against the nominal 0.8 V.
     - medium
     - The ideal transfer keeps the nominal 0.8 V reference. The back end resolves the residue against
       the same nominal reference, so a drop at this stage's reference pins is an error of the stage and
       must be counted, not calibrated away by the bench. The model carries the DAC-step error.
     - ``function_typical`` and ``function_corners`` against the nominal reference. The model fits
       ``dac_error_pct`` (0.062 to 0.095 %), and the datasheet's transfer plot shows the signed error.
   * - RV-6
     - After 12 ns the settling error has a slow part of 0.1 to 0.2 mV with a time constant of several
       nanoseconds, from the doublet or the CMFB refresh.
     - low
     - The model carries a doublet, fitted at each corner.
     - ``model_agreement`` and its 5 and 10 ns rows. The fitted doublet shapes the main settling and does
       not resolve the slow tail, and the rows miss on the held-out steps (MR-2).
   * - RV-7
     - Booster phase margins were 52 to 56° before extraction, and wiring on the boosters' inner nodes
       lowers them.
     - low
     - Each booster is drawn once, with its inner nodes short, and placed twice.
     - ``booster_phase_margin`` at five corners, extracted: 46.6 to 53.4° (limit 45), least at ff_cold
       in the PMOS-cascode booster.

Review of the plan change
-------------------------

The change that added the fifth corner, split the OTA into leaf cells and planned its layout was
reviewed once by reading the specification, the plan, the locked limits and the sign-off tool's help.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC-1
     - A larger resistor drop would only move the gain failure to ss with high resistors, where ±0.8 V
       leaves 0.40 and 0.42 V for each pair of devices.
     - high
     - Wide-swing bias from transistor replicas.
     - ``ota_gain_0p6`` at ff_hot (88.6 dB) and at ss_hot (92.3 dB). ``ota_dc`` at ss with low
       resistors, among the crossings, found no operating point and is listed in ``signoff/pending``.
   * - PC-2
     - With wire loads kept as plain capacitors in ``spice/ota.spice``, LVS of the drawn top cell fails.
     - high
     - ``spice/ota.spice`` holds only the five instances, and the drawn leaves have no wire loads.
     - ``lvs`` of ``signoff/ota.toml``, every cell.
   * - PC-3
     - The drawn top cell was held only to its DC gain, which capacitance extraction can't change, and the
       stage runs leave out the wiring between the leaves.
     - medium
     - The top cell's row is the main-loop phase margin on its flat extraction. The leaves face each
       other, so the nets between them are short straps, and their capacitance is given beside the
       leaves' own.
     - ``loop_phase_margin_drawn`` at five corners: 85.9 to 90.3°. The strap table in the README.
   * - PC-4
     - The sampled term counted the charge on Cs and Cf but not on the summing node's parasitics, so it
       read about 96 µV instead of 115 to 120 µV.
     - medium
     - ``noise`` measures the whole summing-node capacitance, prints kT of it beside the ``.noise``
       figure, and takes the larger.
     - ``input_noise``: at tt and 85 °C the summing node is 1379 fF and kT/C gives 117.4 µV
       (``sampled_hand_uv``), above the 99.2 µV of the ``.noise`` run, so 117.4 µV is used.
   * - PC-5
     - A fifth corner takes the run to 260 to 300 CPU-minutes, about 40 minutes on 8 cores.
     - medium
     - Each bench timed once at five corners and given the coarsest step that agrees with a fine-step run.
     - The step checks and the CPU-minutes per bench in the README's run-time section.

Review of the model and the encoder's timing
--------------------------------------------

The model, its bench and fault, and the move of the DAC select ahead of its own flops were reviewed once
by a reviewer who had no part in them. The reviewer read the specification, the plan, the RTL, the flow
files, the drivers and the model sources, and ran the flow, OpenSTA on the routed block at three Liberty
corners, a gate-level run of the routed netlist with an SDF from its parasitics, the drivers' timing deck
and a comparator decision deck at ss_cold, the ``model`` bench at ss_hot and ss_cold, and twelve further
residue steps against the model.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR-1
     - ``code`` came from the decision flops and the select from its own flops behind an and2 or nor2. A
       decision edge 0.10 to 0.45 ns after the clk pin (routed netlist, ss_100C_1v60) was taken by one
       set and not the other, giving code 3 with DAC level +1: the residue sits a whole Vref from what
       the code says. At ss_cold this needs an overdrive of about 15 to 260 nV, roughly once in a million
       samples (an estimate).
     - high
     - ``code`` is 3 + Σup − Σdn from the select flops, so code and DAC level come from one sample.
     - ``make gate-level`` (outside CI), a decision edge swept from −0.6 to +0.6 ns around clk at every code
       step on the routed netlist at the three Liberty corners: no case of 300 splits (69, 80 and 24 did on
       the former RTL). ``logic_bench`` and the planted logic fault.
   * - MR-2
     - The model's agreement was judged on the steps that the fit used. Twelve other steps gave 11.7, 4.17
       and 0.484 mV at 5, 10 and 20 ns at ss_hot (4.29, 0.79 and 0.142 mV on the fitted steps).
     - medium
     - The agreement rows are judged on steps that the fit does not use, and the fit set takes the
       residues near ±0.72 V at codes away from mid.
     - ``model_agreement``, ``model_agreement_5ns`` and ``model_agreement_10ns`` on seven held-out steps:
       missed at 0.523 mV (ff_hot), 22.8 mV (tt) and 2.84 mV (ss_hot), and listed in ``signoff/pending`` with
       three recorded attempts.
   * - MR-3
     - The flow's slow corner (ss, 100 °C) is not the slowest: at ss, −40 °C the setup slack is 0.115 ns
       against 0.156 ns and the clock-to-select 1.558 ns against the 1.534 ns that d_cosim modelled. The
       drivers are slower at ss_cold too.
     - low
     - The routed block is timed at ss, −40 °C as well, the SDC takes the worst drivers' figures of
       ss_hot and ss_cold, and the d_cosim delay follows the slowest clock-to-select.
     - ``flow_setup`` and ``flow_hold`` over ss 100 °C, ss −40 °C and ff −40 °C (0.061 ns of setup slack at
       ss −40 °C). ``ramp`` at ff_cold, where the select changed 0.082 ns before ph2late rose.
   * - MR-4
     - A reset asserted inside ph2 changes the select while ph2late is high, but the model read the
       select only when ph2 rose, and the encoder's bench compared the residue with the level at that
       rise.
     - low
     - The model restarts its response from its present output when the select changes in ph2, and the
       encoder's bench skips, counts and prints such cycles.
     - ``logic_bench`` (one such cycle in its run), and ``tests/cases/model_restart_tb.sv``
   * - MR-5
     - The model fault (both feedback capacitors at half a unit) is caught only because the doubled
       residue clips, which a linear gain can't follow.
     - low
     - The fault's note and the README say so.
     - The ``faults`` check of ``signoff/arnstage.toml``

Review of the drawn OTA, the model and the benches
--------------------------------------------------

The stage with its drawn OTA, model, encoder and flow was read once more as netlists, layout scripts,
benches and waveforms, and the top cell was run with its wire resistance extracted. The cases below were
each checked against the files and fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DV-1
     - The top cell's supply ran on 0.4 µm metal2 buses with single via2 cuts, past the kit's current
       limits at 90 °C. With wire resistance extracted the core's sources sat 33.7 mV below the vdd pin,
       each source finger carried 14 to 15 µA of its 20 µA and the outputs sat at 0.16 V.
     - high
     - Metal4 rails and a metal4 strap over every source and sink row, fed through via arrays. Every
       segment within the kit's limits (datasheet, the drawn OTA).
     - ``make rc-check`` (outside CI) and its results: 0.99 mV at tt and ff_hot.
       ``loop_phase_margin_drawn`` in ``signoff/ota.toml``.
   * - DV-2
     - Source row 7 reached vdd only through the tap rings and the n-well, 4.5 to 6 mV below row 8.
     - medium
     - Row 7 strapped like row 8.
     - ``make rc-check``: the source terminals spread by 0.60 mV.
   * - DV-3
     - The output risers crossed the input pair and the input pins: 0.186 fF inp to outp, about 0.09 fF
       net against the 0.05 fF that the gain budget allows.
     - low
     - Both output risers left of the pair, both input pins on the right.
     - The coupling table of the datasheet (0.041 and −0.014 fF net). ``gain_error`` on the extracted core.
   * - DV-4
     - ``model_agreement`` missed at ff_hot on a static compression at the ends of the range, which the
       model's linear transfer could not take, and the failure note blamed the first wrong-way move.
     - high
     - A third-order input term in the model's static transfer and in its fit. Note and pending rows
       corrected.
     - ``model_agreement`` at five corners on the held-out steps.
   * - DV-5
     - The output short opened 0.15 ns after ph2 at tt, before the plate switches' gates had crossed
       mid-supply, so the OTA slewed the wrong way on the kick of the opening input switches.
     - medium
     - The short is held until a replica of the slowest plate switch has charged a dummy unit to vcm.
     - ``short_release_gap`` at five corners (``settle``), which also prints the summing node's kick.
       ``settling_10ns`` (stretch), ``model_agreement_5ns`` and ``model_agreement_10ns``.
   * - DV-6
     - Fitted parameters sat on their bounds, and tau was a curve-fit value rather than the late tail's.
     - medium
     - A fitted parameter that ends on its bound fails the model bench. Tau is read from the late tail.
     - The ``model`` bench's own exit status at each corner.
   * - DV-7
     - The "second equilibrium" of ``ota_dc`` and ``booster`` at ss_cold_low was made by the benches'
       servos, which integrated through 1 GΩ into 1 F and could not move during ngspice's transient
       operating point.
     - medium
     - Servos without the slow integrator, every operating point seeded from one solved at reltol 1e-3.
       An overload bench shows that the stage recovers from the railed state.
     - ``ota_gain_0p6``, ``ota_gain_0p8`` and ``booster_phase_margin`` at ss_cold_low (``make crossings``:
       94.0 dB, 92.0 dB, 51.3°). ``overload_recovery`` at five corners.
   * - DV-8
     - The noise bench's capacitance probe drove one summing node, so half of the input pair's Cgs was
       missed and the sampled term read 117.4 µV instead of about 119 µV.
     - low
     - Equal and opposite probes on both summing nodes.
     - ``input_noise``: the sampled term at tt is 119.6 µV, as the hand check gives.
   * - DV-9
     - The loop benches' amplify network stood for the four DAC switches with 25 Ω.
     - low
     - Each bottom plate on its own closed mid-level switch pair, with the open switches beside it.
     - ``loop_phase_margin``, ``booster_ratio``, ``booster_phase_margin`` at five corners.
   * - DV-10
     - The PMOS cascodes kept 4.6 mV of Vds − Vdsat at ±0.6 V at ff_hot.
     - low
     - The PMOS cascode replica in the bias at L = 0.38 µm and its gate diode at 1.35 µm wide. Every OTA
       device keeps 35 mV or more at ±0.6 V at every corner. The bias block's ``cmisrc`` keeps 17.1 mV at
       ss_cold, because more would take a wider ``cmisrcc``.
     - The margins that ``ota_dc`` prints at five corners.

Review of the plan change for the drawn blocks and the modes
------------------------------------------------------------

The plan change was reviewed once by reading the specification, the plan, the built netlists, benches and
configurations. The two cases that bear on the stage as it is now are below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PL-2
     - A plate gate crossing mid-supply is not a landed plate: at ss_cold the unit-4 VCM switch has
       about 10 mV of gate drive then, and each plate needs a few RC after its gate settles.
     - medium
     - The short stays closed through the gap and is released from a replica of the slowest plate switch
       on a dummy unit. The gap from the last landing to the release is a project row.
     - ``short_release_gap`` at five corners.
   * - PL-5
     - CI extracts capacitance only, so a later layout edit can bring back the supply drop unseen.
     - medium
     - ``make rc-check`` is rerun with every change to a layout script, and its results name the commit
       they ran on and the last change under ``layout/``.
     - The results of ``make rc-check``.
