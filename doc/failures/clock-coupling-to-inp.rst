Clock coupled to INP more than to INN
=====================================

Seen in the first extraction of sense_latch: 1.10 fF from CLK to INP against 0.12 fF to INN.

Cause. The CLK trunk on metal3 ran 17 um beside the INP trunk at a 0.8 um pitch, while nothing
of CLK ran near INN. An unequal clock kick on the two inputs, fed from the preamp's high output
resistance, acts as an input offset of the latch.

Fix. The CLK trunk was moved out to the edge of the n-well and the INP and INN trunks in, and
both CLK tracks now reach as far right as left, so they cross INP and INN alike. The coupling is
0.55 fF to INP and 0.33 fF to INN.
