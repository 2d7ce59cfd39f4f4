Preamp gain at margin-low lost to split diode loads
===================================================

Seen while drawing the preamp. For a common-centroid ABBA row the diode loads were first
split into two fingers of 2 um each (w=4 l=1 nf=2). The schematic's margin-low gain at ff_hot
fell from 3.08 to 3.00, with the limit at 3.

Cause. The kit's models are binned on the finger width, so a 2 um finger is not the same
device as a 4 um one, although W and L are unchanged.

Fix. The loads keep one finger each (nf=1) and are drawn as two mirrored fingers on a shared
source with dummies at both ends. The extracted margin-low gain at ff_hot was 3.10 then, and 6.08 with the cross-coupled loads (CI run of commit f146ce2). Any later
change to the load or sink fingers must be rerun at ff_hot, because the margin is thin.
