Bit lines of the fuse array coupled 6 mV from a switching neighbour
===================================================================

Seen in the first extraction of the drawn fuse_array (signoff run signoff/fuse_array.toml on the
first layout, extracted): 0.208 fF from BL0 to BL1 against 65.1 fF of wiring on BL0. A 1.98 V
step on BL1 then moves a floating BL0 by 6.3 mV, over the 5 mV that the array allows, and that
is before the drain junctions are counted.

Cause. Neighbouring bit lines are 4.6 um wide metal2 with a 1.4 um gap. The metal2 bar of each
fuse node's via ladder stood in that gap only over the ladder itself, from the source strap to
below the word line, so about 2 um of every 11 um row and the strip under the bottom row faced
the neighbour with nothing between them.

Fix. Each ladder's metal2 bar runs the whole row, 0.15 um short of the next row's bar, so the gap
between two bit lines is filled by fuse nodes over its full length. The next extraction gave
0.0154 fF against 65.6 fF, 0.46 mV for the same step (signoff run of commit b5d6c34, extracted).
