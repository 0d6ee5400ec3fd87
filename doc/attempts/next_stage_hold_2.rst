Next-stage hold, attempt 2: more capacitance on the outputs
===========================================================

Row: ``next_stage_hold`` (at most 0.8 mV), figure as in the row.

Change: 0.3 pF of MIM capacitance more on each output, to take the sampler's kick on more
capacitance.

Run: the scratch ``gain`` deck copy of attempt 1, at tt, seven residues.

Result: 37.5 mV, against 38.6 mV without the change; the stage's own share 6.2 mV. The capacitance
would also slow the loop, the effective load growing from about 0.91 to 1.2 pF; the settling rows
were not run with it. Not kept.
