Trip search aborted at fs_cold, sample 27
=========================================

Seen in the CI run of commit 8c05116: one of the 200 trip_margin_high runs (fs_cold, mismatch
sample 27) printed ``Timestep too small`` at about 5.5 fs into two of its transients, with the
trouble on an internal drain and source of the sense latch (xlatch.x10, xlatch.x12). signoff takes
such a run as one that gave no value, so efuse_read ended SIGNOFF FAIL although every figure that
was printed is inside its limits. ``signoff sim signoff/efuse_read.toml trip_high --corner fs_cold
--samples 40`` on the same design repeats it exactly.

Cause: the operating point that starts the failing transients (the third and fourth halvings, at
4750 and 4225 Ohm, not near the trip) was false. The sense latch's tail node floats while CLK is
low, and Newton's method left it at 4391 V; the transient could not leave that point. The true
level is about 0.4 V (the operating points of the other transients in the same run).

Tried first: ``.option method=gear`` on a scratch copy. Sample 26's trip moved from 3960 to 3969
Ohm and sample 27 had not finished after 15 minutes, against about 15 s for the other samples.

Fix: every trip deck and bench/first_read.sp carry ``.option
rshunt=1e13``, 10 TOhm from every node to ground, which gives the tail a DC level and carries under
0.2 pA. A scratch copy of sample 27's deck with it gave 3952.25 Ohm, the figure the failed run had
printed, and its tail sat at 0.48 V at every operating point. ``signoff sim signoff/efuse_read.toml
trip_high --corner fs_cold --samples 40`` with the fix: all 40 runs finished, 3878.4-4210.6 Ohm,
sigma 75.2 (before: 3878-4207, sample 27 aborted). 39 samples moved by at most one search step
(4.1 Ohm), or not at all.

Sample 19 moved from 3960.45 to 3919.43 Ohm. The cause is in the bench's decision, not in the
option: fixed-fuse transients of that sample's deck, started once with the output stage's q
node held low and once high by ``.nodeset`` (the read path's operating point otherwise the same),
kept that start state as DOUT anywhere from 3920 to 3970 Ohm. At fs, 1.62 V, -40 C the latch's input pair
sits at a common mode of about 0.55 V at margin-high, so after the strobe latn and latp fall from
about 1.71 V to only 1.2-1.4 V in the 10 ns before the trip decks sample DOUT; near the trip the
output stage has not flipped by then and keeps whatever state the operating point gave it. The
search then lands anywhere in that 50 Ohm band (1.3 percent), and the option changed which state
Newton's method picked at one halving. The band is far inside the 3-5 kOhm limits and was left as
it is; the latch's slow evaluation at cold with a low input common mode is a note for the latch, not
for the trip search.

Every figure here is on the extracted core (bias_mirror, ref_select, preamp and sense_latch from
their layouts, the other blocks from their schematics). The scratch copies of the decks (gear,
sample 27 with the shunt, sample 19's fixed-fuse transients) were made from signoff's run folders
and are not committed.

Guard added after the review of this change: a trip search, and each step of the first-read bench,
now fails when a tran ended before its stop time, so a decision or a figure can no longer come
from an aborted run even where the simulator's own message is missed (test: a breakpoint that halts
every tran at 5 ns fails the search).

In the CI run of commit 5387869, with the shunt, every trip run finished and efuse_read ended with
only the two pending fuse-voltage rows open. Against the CI run of commit 8c05116 the extremes
moved by a few search steps: trip_margin_high at ff_hot from 3464 to 3476 Ohm, its res-high 125 C
row from 4707 to 4674 Ohm, trip_margin_low from 430.2-572.7 to 427.1-569.7 Ohm, trip_normal at
ss_cold from 2205 to 2201 Ohm, the same order as the decision band above.
