Open fuse above 0.6 V at sf_hot, and margin-high compressed at ss_cold
======================================================================

Seen in the fuse_voltage bench at sf_hot (0.616 V) and in trip_high with 40 samples at ss_cold
(3887 to 4824 Ohm, sigma 232 Ohm), both from signoff sim on the schematic.

Cause. The clamp ceiling must sit above the margin-high sense level, and the open fuse sits at
the ceiling plus the clamp's VGS swing from the read current to the bleed current. At sf_hot the
margin-high level was near 0.52 V, of which about 0.12 V was the drop across the two TGs and the
access NMOS (w=4), in a DC check run without the kit's start-up settings. The ceiling was only a few tens of mV above that level, so the
clamps limited the margin-high signal and small offsets moved the trip by hundreds of Ohm.

Fix, in four steps, each run at sf_hot and ss_cold:

- The NMOS of every TG and the access NMOS went from w=4 to w=16. The margin-high level at
  sf_hot fell to 0.47 V.
- The bleeds went from 25 to 51 uA with the mirror at 150 uA a branch (2:30), so the clamp swings
  over a current ratio of 3 instead of 5.
- The clamps are w=48 l=0.5, the clamp-gate resistor 18.5 kOhm.
- The clamp-gate decoupling went from 2 to 4 pF, which halves the kick that an intact-to-open
  column change gives VCLAMP.

The sizer then chose clamps of w=32 l=0.5, with the replica at 1/6 of that. In the CI run of
signoff, fuse_voltage at sf_hot is 0.579 V and trip_high at sf_hot spans 4230 to 4793 Ohm, so the
margin-high trip at the hot corners has the least room of the trip rows.
