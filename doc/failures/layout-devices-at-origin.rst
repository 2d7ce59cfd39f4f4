Layout script stacked every ref_select device at the origin
============================================================

Seen in the first build of the ref_select layout, now layout/ref_select.tcl: extraction found two
resistors with negative widths and no transistors, and the GDS held one column of overlapping
devices at (0, 0).

Cause. The kit's ``sky130::<device>_draw`` procedures reset the box to the origin before they
draw, so the point given to them was ignored. A second fault showed up in the same build.
``sky130::guard_ring`` sets a FIXED_BBOX property on the cell it draws in, and its value is twice
the ring's size, so the top cell got a boundary of 100 um by 100 um.

Fix. Each device is made by ``magic::gencell``, its instance is deleted and its cell is placed
again with ``getcell ... child 0 0 parent X Y``, which puts the device centre on the point. The
tap ring helper clears FIXED_BBOX after drawing the ring.
