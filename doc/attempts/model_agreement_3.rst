Model agreement at 5 and 10 ns, attempt 3: settled transfer fitted with the settling terms
==========================================================================================

Rows: ``model_agreement_5ns`` (at most 5 mV) and ``model_agreement_10ns`` (at most 1 mV), the model
against the transistors 5 and 10 ns into the amplify phase on the held-out steps.

Run: the transistor records of attempt 1's ``model`` bench runs (tt and ff_hot from commit f301f19
with the circuit of 1b2a183, ss_hot and ss_cold from d47f422), fitted outside the bench with the
changed equations. Figures are the worst held-out step at 20, 5 and 10 ns.

Change: TAU from the tail, the doublet free on either side of it, and the settled transfer fitted
together with the settling terms.

Result: 0.320, 13.0 and 2.23 mV at tt; 0.364, 15.2 and 0.693 mV at ff_hot; 0.870, 7.08 and 1.67 mV at
ss_hot; 0.158, 1.51 and 0.217 mV at ss_cold. The cubic term and the input-driven settling terms trade
off inside the fitted range and part at ±0.78 V. Not kept.
