Replica path wiring of ref_select far above the fuse path's
===========================================================

Seen in a hand calculation of both read branches' wiring from the drawn layouts (the note
wiring_resistance.rst), which the block row cannot show, because signoff extracts capacitance
only. The reference branch had 41.5 Ohm from the SNR pin to nom_2 alone, about 39 Ohm more than
column_mux from its SNF pin to a bit line (2.7 Ohm). Carried on to the top pad of each tap's
resistor it had 77.0, 75.0 and 92.0 Ohm (lo, nom, hi), against 5.0 to 5.5 Ohm in the fuse
branch, and the taps differed from each other by 17 Ohm.

Cause. The replica path was wired with single via1 cuts and thin straps. Every strip of the
switches had one via1 cut, the straps were 0.3 um of second metal and the gap wires 0.3 um of
first metal, each strap end and level change had one cut, and SNR and each tap_3 ran to their
ends on 0.3 um second metal tracks up to 45 um long. The path to nom_2 alone held six single
via1 cuts in series (about 27 Ohm) and about 12 um of 0.3 um first metal from the SNR track
(5 Ohm).

Fix. Every NMOS strip has a column of 8 via1 cuts, as in the column mux's common TG, and each
series node is a 3.1 um tall second metal plate over the halves of the two devices it joins, so
it crosses its gap without a via. SNR comes down from a third metal bus onto the select TG through
63 via2 cuts. tap_3 leaves through 63 via2 cuts and runs on third metal to stacked via arrays on
the top pad of the segment nearest its access NMOS (the H and N chains now start from their
right-hand end, with the same links). The hand calculation now gives 3.98, 4.09 and 4.17 Ohm,
0.8 to 1.6 Ohm under the fuse branch, and Magic's resistance extraction of a scratch run confirms
the fall of each tap to within 0.1 Ohm. The block keeps its devices, pins and outline. Its row reads the same before and after
(``signoff run signoff/ref_select.toml`` on commit 35f96e8 and on its parent, extracted with capacitance only: 2081.72 Ohm at tt,
2293.81 at ss_cold, 1986.25 at ff_hot), because it does not see wiring resistance.
