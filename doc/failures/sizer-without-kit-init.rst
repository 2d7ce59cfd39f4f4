Sizer's first run simulated without the kit's start-up settings
===============================================================

Seen when the preamp gain bench gave 3.73 at ff_hot, 0.08 V, in a plain ngspice run and 3.06 in
signoff sim on the same netlist and models.

Cause. The kit's ngspice start-up file sets HSPICE compatibility (set ngbehavior=hsa), which its
models expect, and signoff's runs have it. The sizer, and the quick DC checks made while the blocks
were drawn up, ran ngspice in a folder without it. The sizer's first run (22 candidates) was
scored in that mode, and its best sizes had already been applied.

Fix. The sizer writes the kit's start-up file into every candidate's run folder. Its first results
were discarded and the search was run again, and sizing/results.csv holds only the second run,
whose candidate 0 (the sizes then in ip/) reproduced signoff's access time at tt (8.337 ns). Its
best candidate (mirror length 1 um instead of 0.8 um) is what ip/ now holds. Figures from the quick
DC checks are marked as such in these notes.
