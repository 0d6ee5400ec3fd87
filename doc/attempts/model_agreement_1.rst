Model agreement at 5 and 10 ns, attempt 1: a slow doublet
=========================================================

Rows: ``model_agreement_5ns`` (at most 5 mV) and ``model_agreement_10ns`` (at most 1 mV), the model
against the transistors 5 and 10 ns into the amplify phase on the held-out steps.

Run: the ``model`` bench with these equations, ``signoff sim signoff/arnstage.toml model --corner C
-j 1``, at tt and ff_hot on commit f301f19 with the circuit of 1b2a183, and at ss_hot and ss_cold on
d47f422. Figures are the worst held-out step at 20, 5 and 10 ns.

Change: TAU from a tail read from 20 mV and a slow doublet (its time constant at least 1.5·TAU), with
TAU read again after the fitted doublet was taken off the records, three times.

Result: 0.458, 16.2 and 2.53 mV at tt; 4.78, 81.3 and 15.1 mV at ff_hot, where the doublet ran to
−4.6 % and TAU to 3.09 ns. At ss_hot and ss_cold every fit ended with the doublet on a bound, so the
bench failed. Not kept.
