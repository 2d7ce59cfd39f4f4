Metal1 spacing errors on the replica stack's thin gates
=======================================================

Seen in the first DRC of the drawn bias_mirror: m1.2 and m1.6 errors (KLayout and Magic) on the
replica select and column devices (l = 0.15 um) of both misc rows.

Cause. They were drawn as one generator call of two or three fingers. At l = 0.15 um the kit's
generator offsets each gate contact from its gate and puts them alternately at the bottom and the
top, even with botc 0. The first-metal stubs that took each gate up to its channel assumed a pad
centred on the gate at the top.

Fix. Every l = 0.15 um device is a call of one finger, whose pad is centred on the gate. The
series nodes of the replica stack (REP_1, REP_2) are joined in second metal.
