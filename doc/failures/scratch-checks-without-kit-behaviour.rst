Bias mirror exploration run without the kit's HSPICE behaviour
==============================================================

Seen when, in a scratch variant of the bias mirror (not committed), one mismatch sample of trip_high at ss, res high, 1.62 V, 125 C gave 5142 Ohm in
signoff sim and 4465 Ohm when its own run.sp was run again by hand in the same folder.

Cause. signoff's start-up file sets ``set ngbehavior=hsa``, which the kit's models expect. The
scratch DC sweeps used to explore the bias mirror ran plain ngspice, whose default behaviour
evaluates the kit's model files differently. The reference current came out about 15% low and
the mismatch draws differed, so the first six candidate mirrors looked better than they were.
The same trap was met once before by the sizer (its own failure note).

Fix. The scratch runs were repeated with signoff's start-up file (SPICE_USERINIT_DIR pointing at
the folder that signoff writes), which reproduced signoff sim's figure exactly. Only those runs,
and signoff sim runs, were used to choose the new mirror. No figure in the docs comes from the
discarded runs.
