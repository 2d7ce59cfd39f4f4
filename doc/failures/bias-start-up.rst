Bias stayed off after RDEN when the NMOS reference feed was cascoded
====================================================================

Seen in the fuse_voltage bench at sf_hot (signoff sim): the largest fuse voltage fell to 0.36 V,
although a DC operating point with an open fuse, taken with RDEN high from the start, gave about
0.57 V.

Cause. A cascode, biased from VBPC, had been added to the PMOS that feeds the NMOS reference, to
remove the 14% error that its larger VSD gave. But VBPC is itself made from that reference, so the
bias had a second stable state with every current at zero. Starting from standby the transient
found it, and the mirror never turned on. The DC operating point, which starts with RDEN high,
hid it.

Fix. The feed has no cascode, and the bleed ratio (9x) takes its 5.7 uA into account. The IBIAS
current now reaches VBN without passing a device biased from VBPC. Every reading bench starts from
standby, so the wake-up is exercised at every corner.
