Clamp-gate MIM lost in LVS: VCLAMP shorted to VSS
=================================================

Seen in the first LVS of the drawn bias_mirror (signoff run --only drc,lvs): no cap_mim_m3_1 was
extracted, and VCLAMP with its three gates and two drains had merged into VSS. The KLayout deck
also flagged fourth-metal spacing (m4.5ab) at the top edge of the array.

Cause. The kit's generator joins the top plates of each column, but not the two columns, and it
brings each column's bottom plate up to fourth-metal strips that reach the array's top and bottom
edges as well. The bar that joined the two top-plate columns was drawn across the array's top edge,
so it crossed a bottom-plate strip. Before that, the array had also overlapped the rows, because
the generator centres the array on the point given instead of placing its lower-left corner there.

Fix. The array is moved by its measured bounding box. The top-plate stubs are extended past the
array's edge and joined by a bar 0.9 um above the ends of the bottom-plate strips. The bottom
plates are joined in third metal under the lower units and taken to the substrate ring.
