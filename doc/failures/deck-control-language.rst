Bench control blocks that measured nothing
==========================================

Seen in the first read at tt: every read was counted as a miss, with "RHS invalid" errors, and
a file named "supply" appeared in the run folder.

Cause. Two habits of ngspice's control language. A "<" or ">" in a let line is taken as a
redirection of the output to a file, so the comparisons were never made. And a vector made with
let after the first analysis belongs to that analysis's plot, so after the next tran or reset it
is gone. The trip search had passed only because the values it happened to keep were right.

Fix. Every comparison in the decks is written with lt and gt, and every vector that a loop keeps
is made before the first analysis, in the const plot. The count of correct bits, the gain, the wake-up time and the clock-to-DOUT delay have ngspice
tests on waveforms with known answers. The wake-up and clock-to-DOUT measurements also stop the run
when the node never settles or DOUT never arrives, so they can't print a figure that was not measured.
