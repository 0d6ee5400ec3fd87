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
     - Slew is budgeted, and the model fits it from ``settle``.
     - ``model`` (not built yet).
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
     - The encoder registers the decisions with no logic ahead of the flops and decodes after them. The
       flow must constrain the thermometer inputs to arrive 0.5 ns before clk and the selects to be
       valid 1.5 ns after it, less the driver delay.
     - The flow (not built yet, listed in ``signoff/pending``). ``ramp`` prints ``select_margin_ns``.
   * - SR-4
     - The next stage sampled on the edge that opens this stage's loop. A late sampler reads an output
       that is already moving.
     - medium
     - The drivers open the DAC and Cf loop two inverters after the next stage's sampler has opened
       (0.40 ns after ph2 falls at tt).
     - Drivers timing read from the ``settle`` waveforms. A check of the value that the next stage holds
       is still open, because the next-stage model in the testbenches samples on its top plate and adds
       its own charge injection (14 mV in the fast-input run).
