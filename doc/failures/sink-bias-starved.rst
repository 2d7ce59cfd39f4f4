Preamp sink bias starved at the cold corners
============================================

Seen in a DC check of the preamp between the bias mirror and the latch (both inputs at 0.08,
0.23 and 0.47 V, two operating points each). The gain was 2.2 at ss_cold and 0.7 at fs_cold,
against 3.8 at tt. The check ran in plain ngspice without the kit's start-up settings (see the
note on the sizer's first run), so these figures are only indicative; the starved bias diode
that caused them is a circuit fault in either mode.

Cause. The sink bias diode was fed through an NMOS enable switch in series with its drain.
With EN at 1.62 V and the diode near 0.76 V the switch had almost no overdrive at -40 C, so the
bias diode carried 3.9 uA instead of 10 uA. The sinks then took far less than their share and
the diode loads ran at 23 uA, with three times the intended gm.

Fix. The series switch was removed. The bias PMOS stops by itself in standby (VBP is pulled to
VDD), and a small NMOS pulls the sink gates low while EN is low.
