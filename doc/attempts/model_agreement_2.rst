Model agreement at 5 and 10 ns, attempt 2: doublet time constant from the tail
==============================================================================

Rows: ``model_agreement_5ns`` (at most 5 mV) and ``model_agreement_10ns`` (at most 1 mV), the model
against the transistors 5 and 10 ns into the amplify phase on the held-out steps.

Run: the transistor records of attempt 1's ``model`` bench runs (tt and ff_hot from commit f301f19
with the circuit of 1b2a183, ss_hot and ss_cold from d47f422), fitted outside the bench with the
changed equations. Figures are the worst held-out step at 20, 5 and 10 ns.

Change: the doublet's time constant read from the tail and TAU fitted below it, with the held output
and the dwell.

Result: 0.315, 13.2 and 2.26 mV at tt; 0.355, 15.6 and 0.766 mV at ff_hot; 0.928, 9.18 and 2.07 mV at
ss_hot. At ss_cold TAU ended on its bound. Not kept.
