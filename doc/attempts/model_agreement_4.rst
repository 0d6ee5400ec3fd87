Model agreement at 5 and 10 ns, attempt 4: settled transfer from the tails read from 20 mV
==========================================================================================

Rows: ``model_agreement_5ns`` (at most 5 mV) and ``model_agreement_10ns`` (at most 1 mV), the model
against the transistors 5 and 10 ns into the amplify phase on the held-out steps.

Change: the settled transfer taken from the settled values that each step's late tail extrapolates
to, the tail read from 20 mV.

Run: the ``model`` bench itself, ``signoff sim signoff/arnstage.toml model --corner C -j 1`` at tt and
ff_hot, commit 9d22d2b.

Result: 0.361, 14.9 and 2.37 mV at tt; 0.446, 15.5 and 0.733 mV at ff_hot, at 20, 5 and 10 ns. The
model now reads the tail from 5 mV, the start that gave the least 20 ns error on the fitted steps.

The misses at 5 ns come from the ±0.78 V ends of the ramp, which start later than the dwell term
extrapolates from the fitted inputs (which reach only ±0.65 V), and from small inputs at codes +1 and
+2 at the hot corners, where the model runs ahead with almost no dwell. A second dwell term in the
residue's magnitude moved none of these by more than 0.5 mV.
