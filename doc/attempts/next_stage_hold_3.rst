Next-stage hold, attempt 3: dummy switches on the outputs
=========================================================

Row: ``next_stage_hold`` (at most 0.8 mV), figure as in the row.

Change: a dummy switch pair on each output, its gates driven the other way from ph2, so that its
channel takes the charge that the sampler's switch gives back; dummies of 10, 20 and 30 um against the
sampler's 20 um.

Run: the scratch ``gain`` deck copy of attempt 1, at tt, seven residues.

Result: 29.8, 21.2 and 18.1 mV for the three sizes (best 18.1 mV). The cancellation flattens out,
because the charge that sets the held value is the part on the hold side, which a dummy on the other
side reaches only through the closing switch; it also tunes this stage to one assumed load. Not kept.

The kick-free next-stage sampler alone holds 33.7 mV at tt in the same deck: its CMOS switch puts a
signal-dependent charge on its own top-plate capacitors, which the mean over the record cannot remove.
That part belongs to the next-stage model, which the row's bench must keep as it is, so the row is out
of reach while the next stage samples this way.
