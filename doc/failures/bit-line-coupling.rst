Word line edge coupled an unselected fuse to 0.62 V
===================================================

Seen in the fuse_voltage bench at the crossing ss, res high, 1.98 V, -40 C (make crossings, with
the extracted core): 0.620 V on FUSE3, a 1 MOhm fuse in an unselected column of the selected row,
12 ns after RDEN rose. The selected open fuse stayed near 0.52 V.

Cause. The bit lines of unselected columns floated. When a word line rises, each access NMOS in
that row couples the edge through its gate capacitance into its bit line and fuse, and a
high-resistance fuse holds that charge for tens of ns. Doubling the access NMOS to w=32 doubled
the coupling, and at 1.98 V the edge is largest.

Fix. Each bit line has a weak NMOS hold to VSS (XPD, w=0.5 l=0.5) gated by its column's
inverted select, so only the selected bit line is released. The same crossing then gave 0.522 V (CI run of f146ce2, extracted core, other blocks schematic).
The case is kept as the project row fuse_voltage_slow_cold_high_supply (ss_cold at 1.98 V).
