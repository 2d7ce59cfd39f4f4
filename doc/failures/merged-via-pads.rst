Kit via pads too wide for the sense latch's wiring
==================================================

Seen in the first ``signoff run signoff/sense_latch.toml`` after the three layout scripts were
merged onto one set of common procs: 14 m1.2, 12 m1.6 and 10 m2.2 errors in KLayout, 126
met1.2 and 48 met2.2 in Magic, and an LVS mismatch with 29 nets in the layout against 15.

Cause. The common ``via`` draws the kit's pads, which stretch metal1 across and metal2 along
the cut. The latch's 0.23 um tracks at their tight pitch had been drawn with pads stretched
along each wire and with wire ends run on by half their width, so the kit's pads met the
neighbouring tracks and some short wires no longer covered the pads they ended on.

Fix. The latch keeps its own ``sense_latch_via``, built on the common ``rect``, draws its wires
with the common ``wire`` with ends ``over``, which runs them on by half their width, and so draws
the geometry that was signed off before the merge.
