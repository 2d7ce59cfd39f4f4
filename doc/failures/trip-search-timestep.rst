Trip search aborted at fs_cold, sample 27
=========================================

Seen in the CI run of commit 8c05116: one of the 200 trip_margin_high runs (fs_cold, mismatch
sample 27) printed ``Timestep too small`` at about 5.5 fs into two of its transients, with the
trouble on an internal drain and source of the sense latch (xlatch.x10, xlatch.x12). signoff takes
such a run as one that gave no value, so efuse_read ended SIGNOFF FAIL although every figure that
was printed is inside its limits. ``signoff sim signoff/efuse_read.toml trip_high --corner fs_cold
--samples 40`` on the same design repeats it exactly.

Cause, as far as it was followed: the search starts each transient from an operating point in
which the latch sits near its balance point for a fuse close to the trip, and the first trapezoidal
step from that point does not converge. The design changed only in bias_mirror, so the sample's
trip moved and a halving step of its search now lands there.

Not mended. A scratch copy of the deck with ``.option method=gear`` moved sample 26's trip from
3960 to 3969 Ohm (two search steps), and its sample 27 had not finished after 15 minutes, against
about 15 s for the other samples, so gear integration is no mend either. A mend must keep every trip
within a search step of today's or be recorded with its shift.
