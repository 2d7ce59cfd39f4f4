Metal3 spacing at the sizer's optimum
=====================================

Seen when the sizer's optimum (clamps w=96) was drawn and signoff run signoff/bias_mirror.toml was run on it: Magic found 12 and KLayout 1 metal3
spacing errors on the block's centre line in bias_mirror. The layout stage of the sizer had drawn
and extracted the same candidate without complaint, because it checks LVS and not DRC.

Cause. The clamp-gate replica was drawn in clamp_w / 32 fingers, 3 for w=96. With an odd count its
middle strip is a drain, so the VCLAMP and REP_S trunks landed 0.64 um either side of the VBP
trunk that runs down the centre line.

Fix. The replica is drawn in an even count, 2 x round(clamp_w / 64) fingers, in the layout
script and in the sizer's finger rule alike, which puts a source strip on the centre line as
for w=128.
