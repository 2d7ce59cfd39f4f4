Wiring resistance of the read branches
======================================

A read compares two branches that each carry about 100 uA at the trip. The fuse branch runs from
the SNF pin of column_mux through the common TG and the column TG to the bit line, and through
the access NMOS of fuse_array to the FUSE pin. The reference branch runs from the SNR pin of
ref_select through the select TG, the replica column TG and the replica access NMOS to the top
pad of the selected tap's poly resistor. Both branches are built from the same devices (NMOS of
w = 32, nf = 4 and PMOS of w = 16, nf = 2 from the kit's generator), so only the wiring between
and on the devices can differ.

signoff extracts capacitance only (parasitics = "c"), so no simulation sees this wiring, and we
match it by hand from the drawn geometry. The two branches may differ by at most 5 Ohm, which is
0.25% of the normal trip.

Method
------

Every figure below is a hand calculation from the drawn geometry.

- A wire is counted in squares of its layer. A via array is one cut's resistance over the number
  of its cuts, which are counted in the block's GDS.
- A source or drain strip takes its current evenly along its 8 um and hands it to the via1 column
  on it. We take the strip's power-equivalent resistance (its first metal and the column's cuts
  solved as a ladder) weighted by the square of the strip's share of the device current, 1/4, 1/2
  and 1/4 on the three strips of one terminal and 1/2 on each of the two of the other.
- The PMOS halves of the TGs are left out in both branches. At the sense levels (0.05 to 0.55 V)
  their gate drive is near threshold and the NMOS carries nearly all the current.
- The devices' own contacts (licon on diffusion, li and mcon in the generator's strips) are left
  out in both branches, because both have the same ones.

The kit's typical values, as Magic's extraction in the PDK uses them:

.. list-table::
   :header-rows: 1

   * - Layer
     - Resistance
   * - li
     - 12.8 Ohm/sq
   * - metal1, metal2
     - 0.125 Ohm/sq
   * - metal3, metal4
     - 0.047 Ohm/sq
   * - mcon
     - 9.3 Ohm a cut
   * - via1
     - 4.5 Ohm a cut
   * - via2, via3
     - 3.41 Ohm a cut
   * - licon on poly
     - 152 Ohm a cut
   * - poly
     - 48.2 Ohm/sq

Fuse branch
-----------

From the drawn column_mux and fuse_array. The bit line and the access NMOS's source strap trade
length with the row, so the sum hardly changes from row to row.

.. list-table::
   :header-rows: 1

   * - Part
     - Row 0 (Ohm)
     - Row 3 (Ohm)
   * - column_mux, SNF pin to the BL pin of its farthest column (1.8 of it the via columns and
       strips of the two TGs)
     - 2.7
     - 2.7
   * - fuse_array bit line, pin to the row's drains
     - 0.3
     - 1.25
   * - access NMOS source strap and fuse wire to the FUSE pin
     - 2.54
     - 1.01
   * - Total
     - 5.54
     - 4.96

Reference branch
----------------

Each NMOS has a column of 8 via1 cuts on every strip, as in the column mux's common TG, with one
terminal's columns in the top half of the device and the other's in the bottom half. Each series
node is a second metal plate, 3.1 um tall, over the halves of the two devices it joins, so it
crosses the gap between them with no via. SNR comes from a third metal bus above the select TGs,
and tap_3 goes down to the resistor on third metal, to stacked via arrays on the top pad of the
segment nearest its access NMOS.

.. list-table::
   :header-rows: 1

   * - Part
     - lo (Ohm)
     - nom (Ohm)
     - hi (Ohm)
   * - SNR pin pad, via2 arrays (30 cuts)
     - 0.11
     - 0.11
     - 0.11
   * - SNR bus and drop to the select TG (metal3)
     - 0.34
     - 0.14
     - 0.34
   * - via2 array onto the SNR plate (63 cuts) and the plate
     - 0.07
     - 0.07
     - 0.07
   * - select TG strips and via columns
     - 0.91
     - 0.91
     - 0.91
   * - tap_1 plate across the gap (metal2)
     - 0.15
     - 0.15
     - 0.15
   * - column TG strips and via columns
     - 0.91
     - 0.91
     - 0.91
   * - tap_2 plate across the gap (metal2)
     - 0.15
     - 0.15
     - 0.15
   * - access NMOS strips and via columns
     - 0.91
     - 0.91
     - 0.91
   * - tap_3 plate and its via2 array (63 cuts)
     - 0.07
     - 0.07
     - 0.07
   * - tap_3 drop and run to the resistor (metal3)
     - 0.19
     - 0.27
     - 0.16
   * - via2 and via1 arrays on the resistor's top pad (lo 36 and 55 cuts, nom and hi 16 and 25)
     - 0.18
     - 0.39
     - 0.39
   * - Total
     - 3.98
     - 4.09
     - 4.17

The taps lie within 0.19 Ohm of each other. The fuse branch has 0.8 to 1.6 Ohm more than the
reference branch over the four rows and the three taps (0.79 Ohm for hi against row 3, 1.56 Ohm
for lo against row 0), within the 5 Ohm allowed.

We checked the redraw of this branch (failure note ref-select-replica-wiring) against Magic's
resistance extraction of the block before and after it (``signoff sim`` of ref_select_alone at
tt on a scratch copy of signoff/ref_select.toml with parasitics = "rc", not a sign-off and not
committed). Summed as power-equivalent resistance over the four nets of the branch (SNR, tap_1,
tap_2 and tap_3), the extraction falls by 73.0, 70.9 and 87.9 Ohm on lo, nom and hi, and the
hand calculation by 73.1, 70.9 and 87.9 Ohm.

Inside the reference resistors
------------------------------

The kit's res_generic_po models only the body under the resistor marker, which is what LVS
extracts (l = 20.17 um a segment, 20.46 um on the 500 Ohm tap). Three parts inside each tap's
chain add to the reference and are in no simulation. Each segment end contacts its poly through
one row of licon cuts, 5 on a segment of w = 2 and 11 on one of w = 4. Between that row and the
body lies about 1.99 um of plain poly under the end's li pad. The segments are linked in second
metal through single via1 cuts.

.. list-table::
   :header-rows: 1

   * - Tap
     - Segments
     - Body (Ohm)
     - licon, each end (Ohm)
     - licon, all ends (Ohm)
     - Poly beyond the body (Ohm)
     - Links (Ohm)
     - Sum (of the body)
   * - lo
     - 2 of w = 4
     - 493
     - 13.8
     - 55.3
     - 95.7
     - 19.1
     - 170 Ohm (34.5%)
   * - nom
     - 4 of w = 2
     - 1944
     - 30.4
     - 243.2
     - 382.7
     - 43.7
     - 670 Ohm (34.4%)
   * - hi
     - 8 of w = 2
     - 3889
     - 30.4
     - 486.4
     - 765.4
     - 82.2
     - 1334 Ohm (34.3%)

At tt the block's signoff run (extracted, capacitance only)
gives the three taps 573.3, 2081.7 and 4100.8 Ohm, and the scratch run with resistance 791.9,
2802.7 and 5515.6 Ohm, both on the layout as drawn now. The difference agrees with the sums
above plus the branch's wiring, the devices' own contacts and the VSS return. With resistance the
block row r_nom (1700 to 2600 Ohm) would read 2802.7 Ohm. The poly beyond the body follows the
body over the res corners, while the kit's licon resistance on poly (rcp1) runs from 25 to 243
Ohm a cut over them. The resistors are unchanged, and the taps are not yet sized for these parts.

Routes between the blocks
-------------------------

The macro's top level (layout/efuse_read.tcl) adds three parts to the branches. The figures are
hand calculations from the drawn top level and the cut counts of its GDS (``make layout`` of
commit 283cabc).

- SNF and SNR run on metal4, 2 um wide and 119.36 um long each along their centre lines, with a
  row of 10 via3 cuts where each leaves its block and a column of 10 via3 cuts on its clamp's pin.
  SNF drops straight from the column mux's SNF pin to the SNF clamp. SNR leaves ref_select's third
  metal SNR bus, turns twice and drops to the SNR clamp. Each route has 2.81 Ohm of metal4 and
  0.68 Ohm of cuts. The two bends of SNR take about 0.04 Ohm off it, so the pair differs by 0.04
  Ohm.
- SNR lands on ref_select's bus 11.7 um right of the pin pad, so the pad's via2 arrays (0.11 Ohm)
  leave the reference branch and the bus carries the current 32.7, 11.7 and 9.3 um (4.8 um of
  third metal) to the lo, nom and hi select TGs. The reference branch then has 3.98, 4.09 and
  3.94 Ohm.
- Each bit line crosses the 3 um gap from the column mux to the array on second metal 4 um wide
  (0.09 Ohm), and each fuse track runs on 20 um further to the macro's top edge (0.82 Ohm), so
  the fuse branch has 5.87 (row 3) to 6.45 Ohm (row 0).

.. list-table::
   :header-rows: 1

   * - Branch, from the clamp's pin
     - Route (Ohm)
     - Block wiring (Ohm)
     - Total (Ohm)
   * - fuse, row 0 to row 3
     - 3.49
     - 6.45 to 5.87
     - 9.94 to 9.36
   * - reference, lo, nom and hi
     - 3.45
     - 3.98, 4.09, 3.94
     - 7.43, 7.54, 7.39

The fuse branch has 1.8 to 2.6 Ohm more wiring than the reference branch, within the 5 Ohm
allowed, which moves the normal trip by at most 0.13%.
