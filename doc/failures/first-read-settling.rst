Clamp gate and margin-high reference still settling at the first strobe
=======================================================================

Seen in the first_read bench, which starts RDEN and the bias sink together from standby and
strobes a margin-high read of a fuse 3% under the settled trip exactly t_EN = 1 us after RDEN. The
settling band is a tenth of that fuse's margin-high signal (the fall of SNF from a fuse at the
trip). All figures are from the schematic, with
``signoff sim signoff/efuse_read.toml first_read --corner ss_cold --schematic -j 1`` on the work
tree of commit cf48165 plus the bench, which also runs the row case ``--at temp=125``. The layout
of bias_mirror does not yet hold the margin-high splitter, so no extracted run was possible.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (ss, res high, 1.62 V, -40 C)
     - ss_cold at 125 C
   * - trip_ohm, settled margin-high trip
     - 4399.3 Ohm
     - 4444.4 Ohm
   * - signal_mv, fuse 3% under the trip
     - 1.21 mV
     - 14.2 mV
   * - t_settle_vclamp_ns
     - 2284 ns
     - 1849 ns
   * - t_settle_snr_ns
     - 2222 ns
     - 1215 ns
   * - vclamp_short_mv at the strobe
     - 48.2 mV
     - 53.6 mV
   * - snr_short_mv at the strobe
     - 38.0 mV
     - 8.4 mV
   * - first_read_intact
     - 1
     - 1

The first read is right at both cases, but neither node is within its band at 1 us, so the
wake-up rows on VCLAMP and on SNR miss and stand in signoff/pending.

Cause
-----

The mirror itself is up about 0.4 us after RDEN at 125 C. VCLAMP then charges its 8 pF from the
25 uA source alone and approaches its level with a time constant of about 0.2 us, set by the
16 kOhm replica stack and by the source, which at 1.62 V and 125 C has only about 0.34 V of room
under VDD (VCLAMP 1.283 V). Until VCLAMP is within some 30 mV of its level the clamps are starved,
the mirror drains rise towards VDD, and both sense nodes follow VCLAMP rather than I x R.

At -40 C the clamps stay starved when settled (REF_D 1.33 V and FUSE_D 1.25 V against a VCLAMP of
1.293 V), so the margin-high sense levels sit at the clamp ceiling and a 3% fuse change moves SNF
by only 1.2 mV. The band there is 0.12 mV, and VCLAMP's slow tail sets the settling of both nodes.

Fix tried, not taken
--------------------

A start-up copy of the clamp-gate generator was tried in the CLAMP GATE section, devices added and
none resized:

- a copy of the 25 uA source and of the replica stack at twice the current (10 mirror units with
  their cascode, replica w=24 l=0.35, half-size select, column and access switches, 16 tap units
  of poly), tied to VCLAMP by a PMOS link, so the node settles about three times faster towards
  the same level;
- the copy's mirror gate switched between VBP and VDD, because a series switch in its drain left
  it about 40 mV under the main source's level at 125 C, where that source has no room to spare;
- a window that opens with EN and ends when a timer node, charged by a copy of the NMOS reference
  current through a PMOS diode of its own, crosses a NOR threshold, followed by two inverters so
  that the link opens before the copy's source stops.

On the schematic at 125 C this gave t_settle_vclamp_ns 911 ns and t_settle_snr_ns 867 ns, shortfalls
of -0.5 and -0.8 mV at the strobe. At -40 C it gave 1494 and 1440 ns, because the tail into a
0.12 mV band remains. It was not taken, because the copy follows the mirror's own start-up
overshoot (VBP falls to about 0.2 V for some 100 ns before the cascode bias forms). VCLAMP then
overshoots by about 70 mV, and the largest fuse voltage at ss_cold with ``--at temp=125 --at
vdd=1.98`` (``signoff sim signoff/efuse_read.toml fuse_voltage``, schematic) rose from 0.586 V to
0.657 V, over the 0.6 V limit.

Two earlier forms were worse. A copy at four times the current kicked VBPC at the end of the window
hard enough to move SNR for 0.2 us. A timer discharged by a long device on VBN moved the bleeds and
both sense nodes by about 1.5 mV when that device left saturation at the bottom of its ramp.

Fix
---

Margin-high reads get their own t_EN of 3 us in the datasheet, and the first_read bench strobes
exactly then. Normal and margin-low reads keep 1 us, because their sense levels sit well under the
ceiling long before VCLAMP has settled.

The later change that made the ceiling follow the centring (margin-high window note) lengthened
Rclamp from 32 to 58 tap units and took part of the clamp bias current into the tracking copy, so
VCLAMP charged more slowly. With 8 pF the normal reference at ss_cold was then still moving 100 ns
before the first strobe at 1 us, and the access bench stopped without a wake-up figure at 10 uA
and at 8 uA (``signoff sim signoff/efuse_read.toml access --corner ss_cold``, extracted core). Cclamp
is now 4 pF, four units of 22.6 um a side. That gave wake-up figures of 643 ns at 10 uA and 735 ns
at 8 uA on the schematic, and the open fuse rose by 3 to 5 mV from the larger column-change kick.

With 4 pF on the extracted core (``signoff sim signoff/efuse_read.toml first_read --corner
ss_cold``), VCLAMP settles into its band in 1464 ns at ss_cold, 1894 ns at 125 C and 2180 ns at
125 C with 8 uA, and SNR in 1022, 1390 and 1444 ns. Every first read at the strobe reads the fuse
3% under the trip as intact.

What is left
------------

- A start-up copy that closes only after the VBP overshoot has passed could bring the margin-high
  t_EN back towards 1 us. It needs a second threshold or a second timer.
