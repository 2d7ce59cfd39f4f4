Standby current of 190 uA at ff_hot from a metastable output latch
==================================================================

Seen in the standby bench at every corner but tt: 190 uA at ff_hot, 54 uA at sf_hot.

Cause. The bench held RDEN low from the start, so the transient began from an operating point in
which the NAND SR latch sat at its symmetric solution (Q and QB both at 0.93 V), and a noiseless
transient never leaves it. Both NAND gates and the output buffer then conduct. A part would fall to
one side within nanoseconds, so this was a bench fault, not a circuit one.

Fix. The standby bench now reads one bit exactly t_EN after RDEN rises, drops RDEN 150 ns later,
and averages the supply current from 1 us to 3 us after that, as in use. The figure at ff_hot is
0.86 uA.
