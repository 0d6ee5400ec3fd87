Next-stage hold, attempt 1: DAC and loop switches opened later
==============================================================

Row: ``next_stage_hold`` (at most 0.8 mV). Figure as in the row: the largest difference between the
value held on the next stage's capacitors and the stage's output as ph2 falls, after the mean over the
record is removed.

Change: the DAC and loop switches opened two inverters later after ph2 falls (two more inverters in
the drivers' delay chain), so that the stage's output is still driven while the next stage's sampler
opens.

Run: a scratch copy of the ``gain`` deck at tt (commit ef3d082), seven residues from −0.8 to +0.8 V in
one code, with the ramp's next-stage sampler on the stage's output and a second sampler driven through
ideal buffers from the outputs low-passed at 1 ns, a kick-free copy of the residue. Read 2 ns after ph2
falls, with the mean over the seven levels removed.

Result: 40.5 mV, against 38.6 mV without the change; the stage's own share (real sampler minus the
kick-free one) 8.8 mV against 8.2 mV. The share comes from the sampler's own edge, not from the stage
moving after it. Not kept.

Design failures, section Next stage, holds the cause of the row's miss.
