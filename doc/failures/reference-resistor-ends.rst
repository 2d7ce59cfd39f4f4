Reference taps a third above their simulated value
==================================================

Seen when the reference branch's wiring was worked out by hand for the drawn macro (wiring
resistance note) and checked against Magic's resistance extraction of ref_select. The 2 kOhm tap
reads 2802.7 Ohm at tt, 3021.0 at ss_cold and 2705.5 at ff_hot from SNR with its switches
(signoff/ref_select_drawn.toml in the CI run of commit 283cabc, resistance extraction), against
2081.7, 2293.8 and 1986.3 Ohm on the capacitance extraction that every row of the read path
simulates (signoff/ref_select.toml, same run).

Cause. Each tap is a chain of unit segments of sky130_fd_pr__res_generic_po, and the kit's model
(rp1 times l over w) covers only the body under the resistor marker, which is what LVS extracts.
Each segment end adds a row of licon cuts on poly, about 2 um of plain poly between that row and
the body, and the chain adds single-cut links between segments: about 34% of every tap (170, 670
and 1334 Ohm on lo, nom and hi). bias_mirror's Rclamp and Rspl are built of the same kind of
segments. No simulation of the project saw these parts, so the trips and the clamp ceiling of
silicon would sit about a third above the simulated ones.

Fix. Not made yet. The row r_nom_drawn holds the drawn tap to the block row's window and stays in
signoff/pending until it is met. The mend is a unit segment whose body and ends together give the
unit's value (a shorter body, or a wider segment with fewer ends), drawn alike in ref_select and
bias_mirror, with the margin-high centring and the clamp ceiling centred again on it.
